magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 1288 1088
<< pwell >>
rect 0 0 1288 544
<< nmos >>
rect 123 58 153 408
rect 215 58 245 408
rect 491 58 521 338
rect 583 58 613 338
rect 675 58 705 338
rect 767 58 797 338
rect 1043 58 1073 158
rect 1135 58 1165 158
<< pmos >>
rect 123 900 153 1030
rect 215 900 245 1030
rect 483 946 528 1030
rect 759 946 804 1030
rect 1043 630 1073 1030
rect 1135 630 1165 1030
<< ndiff >>
rect 63 396 123 408
rect 63 70 75 396
rect 109 70 123 396
rect 63 58 123 70
rect 153 396 215 408
rect 153 70 167 396
rect 201 70 215 396
rect 153 58 215 70
rect 245 396 305 408
rect 245 70 259 396
rect 293 70 305 396
rect 245 58 305 70
rect 431 326 491 338
rect 431 70 443 326
rect 477 70 491 326
rect 431 58 491 70
rect 521 58 583 338
rect 613 326 675 338
rect 613 70 627 326
rect 661 70 675 326
rect 613 58 675 70
rect 705 58 767 338
rect 797 326 857 338
rect 797 70 811 326
rect 845 70 857 326
rect 797 58 857 70
rect 983 146 1043 158
rect 983 70 995 146
rect 1029 70 1043 146
rect 983 58 1043 70
rect 1073 146 1135 158
rect 1073 70 1087 146
rect 1121 70 1135 146
rect 1073 58 1135 70
rect 1165 146 1225 158
rect 1165 70 1179 146
rect 1213 70 1225 146
rect 1165 58 1225 70
<< pdiff >>
rect 63 1018 123 1030
rect 63 912 75 1018
rect 109 912 123 1018
rect 63 900 123 912
rect 153 1018 215 1030
rect 153 912 167 1018
rect 201 912 215 1018
rect 153 900 215 912
rect 245 1018 305 1030
rect 245 912 259 1018
rect 293 912 305 1018
rect 426 1018 483 1030
rect 426 958 438 1018
rect 472 958 483 1018
rect 426 946 483 958
rect 528 1018 586 1030
rect 528 958 540 1018
rect 574 958 586 1018
rect 528 946 586 958
rect 702 1018 759 1030
rect 702 958 714 1018
rect 748 958 759 1018
rect 702 946 759 958
rect 804 1018 862 1030
rect 804 958 816 1018
rect 850 958 862 1018
rect 804 946 862 958
rect 983 1018 1043 1030
rect 245 900 305 912
rect 983 642 995 1018
rect 1029 642 1043 1018
rect 983 630 1043 642
rect 1073 1018 1135 1030
rect 1073 642 1087 1018
rect 1121 642 1135 1018
rect 1073 630 1135 642
rect 1165 1018 1225 1030
rect 1165 642 1179 1018
rect 1213 642 1225 1018
rect 1165 630 1225 642
<< ndiffc >>
rect 75 70 109 396
rect 167 70 201 396
rect 259 70 293 396
rect 443 70 477 326
rect 627 70 661 326
rect 811 70 845 326
rect 995 70 1029 146
rect 1087 70 1121 146
rect 1179 70 1213 146
<< pdiffc >>
rect 75 912 109 1018
rect 167 912 201 1018
rect 259 912 293 1018
rect 438 958 472 1018
rect 540 958 574 1018
rect 714 958 748 1018
rect 816 958 850 1018
rect 995 642 1029 1018
rect 1087 642 1121 1018
rect 1179 642 1213 1018
<< poly >>
rect 123 1030 153 1056
rect 215 1030 245 1056
rect 483 1030 528 1056
rect 759 1030 804 1056
rect 1043 1030 1073 1056
rect 1135 1030 1165 1056
rect 483 920 528 946
rect 759 920 804 946
rect 123 695 153 900
rect 215 695 245 900
rect 491 747 521 920
rect 767 831 797 920
rect 675 801 797 831
rect 123 665 245 695
rect 473 731 539 747
rect 473 697 489 731
rect 523 697 539 731
rect 473 681 539 697
rect 123 543 153 665
rect 105 527 171 543
rect 105 493 121 527
rect 155 493 171 527
rect 105 477 171 493
rect 123 408 153 477
rect 215 408 245 665
rect 491 338 521 681
rect 675 543 705 801
rect 749 731 815 747
rect 749 697 765 731
rect 799 697 815 731
rect 749 681 815 697
rect 657 527 723 543
rect 657 525 673 527
rect 583 495 673 525
rect 583 338 613 495
rect 657 493 673 495
rect 707 493 723 527
rect 657 477 723 493
rect 675 338 705 477
rect 767 338 797 681
rect 1043 407 1073 630
rect 1135 407 1165 630
rect 1043 391 1165 407
rect 1043 357 1087 391
rect 1121 357 1165 391
rect 1043 341 1165 357
rect 1043 158 1073 341
rect 1135 158 1165 341
rect 123 32 153 58
rect 215 32 245 58
rect 491 32 521 58
rect 583 32 613 58
rect 675 32 705 58
rect 767 32 797 58
rect 1043 32 1073 58
rect 1135 32 1165 58
<< polycont >>
rect 489 697 523 731
rect 121 493 155 527
rect 765 697 799 731
rect 673 493 707 527
rect 1087 357 1121 391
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
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1288 1105
rect 75 1018 109 1071
rect 75 896 109 912
rect 167 1018 201 1034
rect 167 896 201 901
rect 259 1018 293 1071
rect 438 1018 472 1034
rect 540 1018 574 1071
rect 472 958 477 1003
rect 438 942 477 958
rect 540 942 574 958
rect 714 1018 748 1071
rect 816 1018 850 1034
rect 714 942 748 958
rect 811 958 816 1003
rect 811 942 850 958
rect 995 1018 1029 1034
rect 259 896 293 912
rect 443 935 477 942
rect 811 935 845 942
rect 489 731 523 747
rect 765 731 799 747
rect 523 697 765 731
rect 489 681 523 697
rect 765 681 799 697
rect 121 527 155 543
rect 121 477 155 493
rect 673 527 707 543
rect 995 527 1029 642
rect 1087 1018 1121 1071
rect 1087 626 1121 642
rect 1179 1018 1213 1034
rect 1179 527 1213 642
rect 707 493 753 527
rect 995 493 1213 527
rect 673 477 707 493
rect 75 396 109 412
rect 75 17 109 70
rect 167 396 201 412
rect 167 54 201 70
rect 259 396 293 412
rect 259 17 293 70
rect 443 326 477 342
rect 443 54 477 70
rect 627 326 661 342
rect 627 54 661 70
rect 811 326 845 342
rect 811 54 845 70
rect 995 146 1029 493
rect 1087 391 1121 425
rect 1087 341 1121 357
rect 995 54 1029 70
rect 1087 146 1121 162
rect 1087 17 1121 70
rect 1179 146 1213 493
rect 1179 54 1213 70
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
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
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
rect 1133 1071 1167 1105
rect 1225 1071 1259 1105
rect 167 912 201 935
rect 167 901 201 912
rect 443 901 477 935
rect 811 901 845 935
rect 167 153 201 187
rect 443 153 477 187
rect 627 289 661 323
rect 811 153 845 187
rect 1087 425 1121 459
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
rect 1133 -17 1167 17
rect 1225 -17 1259 17
<< metal1 >>
rect 0 1105 1288 1184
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
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1288 1105
rect 0 992 1288 1071
rect 161 935 207 947
rect 437 935 483 947
rect 805 935 851 947
rect 161 901 167 935
rect 201 901 443 935
rect 477 901 811 935
rect 845 901 1121 935
rect 161 889 207 901
rect 437 889 483 901
rect 627 335 661 901
rect 805 889 851 901
rect 1087 471 1121 901
rect 1081 459 1127 471
rect 1081 425 1087 459
rect 1121 425 1127 459
rect 1081 413 1127 425
rect 621 323 667 335
rect 621 289 627 323
rect 661 289 667 323
rect 621 277 667 289
rect 161 187 207 199
rect 437 187 483 199
rect 805 187 851 199
rect 161 153 167 187
rect 201 153 443 187
rect 477 153 811 187
rect 845 153 851 187
rect 161 141 207 153
rect 437 141 483 153
rect 805 141 851 153
rect 0 17 1288 96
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
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 0 -96 1288 -17
<< labels >>
flabel locali 673 493 707 527 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel locali 489 697 523 731 0 FreeSans 0 0 0 0 B
port 2 nsew
flabel locali 121 493 155 527 0 FreeSans 0 0 0 0 CLK
port 3 nsew
flabel metal1 0 -96 1288 96 0 FreeSans 0 0 0 0 VGND
port 4 nsew ground default
flabel pwell 0 0 1288 544 0 FreeSans 0 0 0 0 VNB
port 5 nsew
flabel nwell 0 544 1288 1088 0 FreeSans 0 0 0 0 VPB
port 6 nsew
flabel metal1 0 992 1288 1184 0 FreeSans 0 0 0 0 VPWR
port 7 nsew power default
flabel locali 1041 493 1075 527 0 FreeSans 0 0 0 0 Y
port 8 nsew
flabel locali 627 153 661 187 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 1288 1088
string GENERATOR usdyn/layout/magic.py from cells/dnand2_ntp_4/dnand2_ntp_4.stick
string MASKHINTS_NSDM 0 -38 1288 544
string MASKHINTS_PSDM 0 544 1288 1126
<< end >>
