magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 1104 1088
<< pwell >>
rect 0 0 1104 544
<< nmos >>
rect 215 58 245 408
rect 307 58 337 408
rect 399 58 429 408
rect 491 58 521 408
rect 583 58 613 408
rect 675 58 705 408
rect 770 58 800 158
rect 859 58 889 158
rect 954 58 984 142
<< pmos >>
rect 104 946 149 1030
rect 215 880 245 1030
rect 675 880 705 1030
rect 770 630 800 1030
rect 859 630 889 1030
rect 954 946 984 1030
<< ndiff >>
rect 155 396 215 408
rect 155 70 167 396
rect 201 70 215 396
rect 155 58 215 70
rect 245 58 307 408
rect 337 58 399 408
rect 429 396 491 408
rect 429 70 443 396
rect 477 70 491 396
rect 429 58 491 70
rect 521 58 583 408
rect 613 58 675 408
rect 705 158 755 408
rect 705 146 770 158
rect 705 70 719 146
rect 753 70 770 146
rect 705 58 770 70
rect 800 146 859 158
rect 800 70 811 146
rect 845 70 859 146
rect 800 58 859 70
rect 889 142 939 158
rect 889 130 954 142
rect 889 70 903 130
rect 937 70 954 130
rect 889 58 954 70
rect 984 130 1041 142
rect 984 70 995 130
rect 1029 70 1041 130
rect 984 58 1041 70
<< pdiff >>
rect 47 1018 104 1030
rect 47 958 59 1018
rect 93 958 104 1018
rect 47 946 104 958
rect 149 1018 215 1030
rect 149 958 167 1018
rect 201 958 215 1018
rect 149 946 215 958
rect 165 880 215 946
rect 245 1018 305 1030
rect 245 892 259 1018
rect 293 892 305 1018
rect 245 880 305 892
rect 615 1018 675 1030
rect 615 892 627 1018
rect 661 892 675 1018
rect 615 880 675 892
rect 705 1018 770 1030
rect 705 892 719 1018
rect 753 892 770 1018
rect 705 880 770 892
rect 720 630 770 880
rect 800 1018 859 1030
rect 800 642 811 1018
rect 845 642 859 1018
rect 800 630 859 642
rect 889 1018 954 1030
rect 889 958 903 1018
rect 937 958 954 1018
rect 889 946 954 958
rect 984 1018 1041 1030
rect 984 958 995 1018
rect 1029 958 1041 1018
rect 984 946 1041 958
rect 889 630 939 946
<< ndiffc >>
rect 167 70 201 396
rect 443 70 477 396
rect 719 70 753 146
rect 811 70 845 146
rect 903 70 937 130
rect 995 70 1029 130
<< pdiffc >>
rect 59 958 93 1018
rect 167 958 201 1018
rect 259 892 293 1018
rect 627 892 661 1018
rect 719 892 753 1018
rect 811 642 845 1018
rect 903 958 937 1018
rect 995 958 1029 1018
<< poly >>
rect 104 1030 149 1056
rect 215 1030 245 1056
rect 675 1030 705 1056
rect 770 1030 800 1056
rect 859 1030 889 1056
rect 954 1030 984 1056
rect 104 920 149 946
rect 112 475 142 920
rect 215 543 245 880
rect 289 731 355 747
rect 289 697 305 731
rect 339 697 355 731
rect 289 681 355 697
rect 565 731 631 747
rect 565 697 581 731
rect 615 697 631 731
rect 565 681 631 697
rect 197 527 263 543
rect 197 493 213 527
rect 247 493 263 527
rect 197 477 263 493
rect 59 459 142 475
rect 59 425 75 459
rect 109 427 142 459
rect 109 425 125 427
rect 59 409 125 425
rect 215 408 245 477
rect 307 408 337 681
rect 381 527 447 543
rect 381 493 397 527
rect 431 525 447 527
rect 431 495 521 525
rect 431 493 447 495
rect 381 477 447 493
rect 399 408 429 477
rect 491 408 521 495
rect 583 408 613 681
rect 675 543 705 880
rect 657 527 723 543
rect 657 493 673 527
rect 707 493 723 527
rect 657 477 723 493
rect 675 408 705 477
rect 770 389 800 630
rect 859 389 889 630
rect 954 407 984 946
rect 936 391 1002 407
rect 936 389 952 391
rect 770 359 952 389
rect 770 158 800 359
rect 859 158 889 359
rect 936 357 952 359
rect 986 357 1002 391
rect 936 341 1002 357
rect 954 142 984 341
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
rect 491 32 521 58
rect 583 32 613 58
rect 675 32 705 58
rect 770 32 800 58
rect 859 32 889 58
rect 954 32 984 58
<< polycont >>
rect 305 697 339 731
rect 581 697 615 731
rect 213 493 247 527
rect 75 425 109 459
rect 397 493 431 527
rect 673 493 707 527
rect 952 357 986 391
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1104 1105
rect 59 1018 93 1071
rect 59 942 93 958
rect 167 1018 201 1034
rect 167 935 201 958
rect 259 1018 293 1071
rect 259 876 293 892
rect 627 1018 661 1034
rect 627 876 661 892
rect 719 1018 753 1071
rect 719 876 753 892
rect 811 1018 845 1034
rect 305 731 339 747
rect 581 731 615 747
rect 339 697 581 731
rect 305 681 339 697
rect 581 681 615 697
rect 903 1018 937 1071
rect 903 942 937 958
rect 995 1018 1029 1034
rect 995 901 1029 958
rect 213 595 707 629
rect 213 527 247 595
rect 213 477 247 493
rect 397 527 431 543
rect 397 477 431 493
rect 673 527 707 595
rect 673 477 707 493
rect 811 527 845 642
rect 811 493 891 527
rect 75 459 109 475
rect 75 221 109 425
rect 167 396 201 412
rect 167 17 201 70
rect 443 396 477 412
rect 443 54 477 70
rect 719 146 753 162
rect 719 17 753 70
rect 811 146 845 493
rect 952 391 986 407
rect 937 357 952 391
rect 952 341 986 357
rect 811 54 845 70
rect 903 130 937 146
rect 903 17 937 70
rect 995 130 1029 187
rect 995 54 1029 70
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 167 901 201 935
rect 627 901 661 935
rect 995 867 1029 901
rect 75 187 109 221
rect 443 289 477 323
rect 903 357 937 391
rect 995 187 1029 221
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
<< metal1 >>
rect 0 1105 1104 1184
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1104 1105
rect 0 992 1104 1071
rect 161 935 207 947
rect 621 935 667 947
rect 161 901 167 935
rect 201 901 627 935
rect 661 901 937 935
rect 161 889 207 901
rect 437 323 483 335
rect 535 323 569 901
rect 621 889 667 901
rect 903 403 937 901
rect 989 901 1035 913
rect 989 867 995 901
rect 1029 867 1035 901
rect 989 855 1035 867
rect 897 391 943 403
rect 897 357 903 391
rect 937 357 943 391
rect 897 345 943 357
rect 437 289 443 323
rect 477 289 569 323
rect 437 277 483 289
rect 995 233 1029 855
rect 69 221 115 233
rect 989 221 1035 233
rect 69 187 75 221
rect 109 187 995 221
rect 1029 187 1035 221
rect 69 175 115 187
rect 989 175 1035 187
rect 0 17 1104 96
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
rect 0 -96 1104 -17
<< labels >>
flabel locali 397 493 431 527 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel locali 305 697 339 731 0 FreeSans 0 0 0 0 B
port 2 nsew
flabel locali 213 493 247 527 0 FreeSans 0 0 0 0 CLK
port 3 nsew
flabel metal1 0 -96 1104 96 0 FreeSans 0 0 0 0 VGND
port 4 nsew ground default
flabel pwell 0 0 1104 544 0 FreeSans 0 0 0 0 VNB
port 5 nsew
flabel nwell 0 544 1104 1088 0 FreeSans 0 0 0 0 VPB
port 6 nsew
flabel metal1 0 992 1104 1184 0 FreeSans 0 0 0 0 VPWR
port 7 nsew power default
flabel locali 857 493 891 527 0 FreeSans 0 0 0 0 Y
port 8 nsew
flabel locali 995 85 1029 119 0 FreeSans 0 0 0 0 KG
flabel locali 443 153 477 187 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string GENERATOR usdyn/layout/magic.py from cells/dnand2_kp_4/dnand2_kp_4.stick
string MASKHINTS_NSDM 0 -38 1104 544
string MASKHINTS_PSDM 0 544 1104 1126
<< end >>
