magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 1380 1088
<< pwell >>
rect 0 0 1380 544
<< nmos >>
rect 123 58 153 408
rect 215 58 245 408
rect 307 58 337 408
rect 399 58 429 408
rect 491 58 521 408
rect 583 58 613 408
rect 859 58 889 142
rect 1135 58 1165 158
rect 1227 58 1257 158
<< pmos >>
rect 123 880 153 1030
rect 215 880 245 1030
rect 575 946 620 1030
rect 859 946 889 1030
rect 1135 630 1165 1030
rect 1227 630 1257 1030
<< ndiff >>
rect 63 396 123 408
rect 63 70 75 396
rect 109 70 123 396
rect 63 58 123 70
rect 153 58 215 408
rect 245 58 307 408
rect 337 396 399 408
rect 337 70 351 396
rect 385 70 399 396
rect 337 58 399 70
rect 429 58 491 408
rect 521 58 583 408
rect 613 396 673 408
rect 613 70 627 396
rect 661 70 673 396
rect 1075 146 1135 158
rect 613 58 673 70
rect 799 130 859 142
rect 799 70 811 130
rect 845 70 859 130
rect 799 58 859 70
rect 889 130 949 142
rect 889 70 903 130
rect 937 70 949 130
rect 889 58 949 70
rect 1075 70 1087 146
rect 1121 70 1135 146
rect 1075 58 1135 70
rect 1165 146 1227 158
rect 1165 70 1179 146
rect 1213 70 1227 146
rect 1165 58 1227 70
rect 1257 146 1317 158
rect 1257 70 1271 146
rect 1305 70 1317 146
rect 1257 58 1317 70
<< pdiff >>
rect 63 1018 123 1030
rect 63 892 75 1018
rect 109 892 123 1018
rect 63 880 123 892
rect 153 1018 215 1030
rect 153 892 167 1018
rect 201 892 215 1018
rect 153 880 215 892
rect 245 1018 305 1030
rect 245 892 259 1018
rect 293 892 305 1018
rect 518 1018 575 1030
rect 518 958 530 1018
rect 564 958 575 1018
rect 518 946 575 958
rect 620 1018 678 1030
rect 620 958 632 1018
rect 666 958 678 1018
rect 620 946 678 958
rect 799 1018 859 1030
rect 799 958 811 1018
rect 845 958 859 1018
rect 799 946 859 958
rect 889 1018 949 1030
rect 889 958 903 1018
rect 937 958 949 1018
rect 889 946 949 958
rect 1075 1018 1135 1030
rect 245 880 305 892
rect 1075 642 1087 1018
rect 1121 642 1135 1018
rect 1075 630 1135 642
rect 1165 1018 1227 1030
rect 1165 642 1179 1018
rect 1213 642 1227 1018
rect 1165 630 1227 642
rect 1257 1018 1317 1030
rect 1257 642 1271 1018
rect 1305 642 1317 1018
rect 1257 630 1317 642
<< ndiffc >>
rect 75 70 109 396
rect 351 70 385 396
rect 627 70 661 396
rect 811 70 845 130
rect 903 70 937 130
rect 1087 70 1121 146
rect 1179 70 1213 146
rect 1271 70 1305 146
<< pdiffc >>
rect 75 892 109 1018
rect 167 892 201 1018
rect 259 892 293 1018
rect 530 958 564 1018
rect 632 958 666 1018
rect 811 958 845 1018
rect 903 958 937 1018
rect 1087 642 1121 1018
rect 1179 642 1213 1018
rect 1271 642 1305 1018
<< poly >>
rect 123 1030 153 1056
rect 215 1030 245 1056
rect 575 1030 620 1056
rect 859 1030 889 1056
rect 1135 1030 1165 1056
rect 1227 1030 1257 1056
rect 575 920 620 946
rect 123 831 153 880
rect 215 831 245 880
rect 583 849 613 920
rect 123 801 245 831
rect 565 833 631 849
rect 123 543 153 801
rect 565 799 581 833
rect 615 799 631 833
rect 565 783 631 799
rect 197 731 263 747
rect 197 697 213 731
rect 247 697 263 731
rect 197 681 263 697
rect 473 731 539 747
rect 473 697 489 731
rect 523 697 539 731
rect 473 681 539 697
rect 105 527 171 543
rect 105 493 121 527
rect 155 493 171 527
rect 105 477 171 493
rect 123 408 153 477
rect 215 408 245 681
rect 289 527 355 543
rect 289 493 305 527
rect 339 525 355 527
rect 339 495 429 525
rect 339 493 355 495
rect 289 477 355 493
rect 307 408 337 477
rect 399 408 429 495
rect 491 408 521 681
rect 565 527 631 543
rect 565 493 581 527
rect 615 493 631 527
rect 565 477 631 493
rect 583 408 613 477
rect 859 475 889 946
rect 795 459 889 475
rect 795 425 811 459
rect 845 425 889 459
rect 795 409 889 425
rect 859 142 889 409
rect 1135 407 1165 630
rect 1227 407 1257 630
rect 1135 391 1257 407
rect 1135 357 1179 391
rect 1213 357 1257 391
rect 1135 341 1257 357
rect 1135 158 1165 341
rect 1227 158 1257 341
rect 123 32 153 58
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
rect 491 32 521 58
rect 583 32 613 58
rect 859 32 889 58
rect 1135 32 1165 58
rect 1227 32 1257 58
<< polycont >>
rect 581 799 615 833
rect 213 697 247 731
rect 489 697 523 731
rect 121 493 155 527
rect 305 493 339 527
rect 581 493 615 527
rect 811 425 845 459
rect 1179 357 1213 391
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
rect 1259 1071 1317 1105
rect 1351 1071 1380 1105
rect 75 1018 109 1071
rect 75 876 109 892
rect 167 1018 201 1034
rect 167 876 201 892
rect 259 1018 293 1071
rect 530 1018 564 1034
rect 632 1018 666 1071
rect 564 958 569 1003
rect 530 942 569 958
rect 632 942 666 958
rect 811 1018 845 1071
rect 811 942 845 958
rect 903 1018 937 1034
rect 535 935 569 942
rect 259 876 293 892
rect 581 833 615 849
rect 903 833 937 958
rect 615 799 937 833
rect 581 783 615 799
rect 213 731 247 747
rect 489 731 523 747
rect 247 697 489 731
rect 213 681 247 697
rect 489 681 523 697
rect 121 595 615 629
rect 121 527 155 595
rect 305 527 339 543
rect 259 493 305 527
rect 121 477 155 493
rect 305 477 339 493
rect 581 527 615 595
rect 581 477 615 493
rect 811 459 845 493
rect 75 396 109 412
rect 75 17 109 70
rect 351 396 385 412
rect 351 54 385 70
rect 627 396 661 412
rect 811 409 845 425
rect 627 17 661 70
rect 811 130 845 146
rect 811 17 845 70
rect 903 130 937 799
rect 903 54 937 70
rect 1087 1018 1121 1034
rect 1087 527 1121 642
rect 1179 1018 1213 1071
rect 1179 626 1213 642
rect 1271 1018 1305 1034
rect 1271 527 1305 642
rect 1087 493 1305 527
rect 1087 146 1121 493
rect 1179 391 1213 425
rect 1179 341 1213 357
rect 1087 54 1121 70
rect 1179 146 1213 162
rect 1179 17 1213 70
rect 1271 146 1305 493
rect 1271 54 1305 70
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
rect 1259 -17 1317 17
rect 1351 -17 1380 17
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
rect 1317 1071 1351 1105
rect 167 901 201 935
rect 535 901 569 935
rect 811 493 845 527
rect 351 289 385 323
rect 1179 425 1213 459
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
rect 1317 -17 1351 17
<< metal1 >>
rect 0 1105 1380 1184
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
rect 1259 1071 1317 1105
rect 1351 1071 1380 1105
rect 0 992 1380 1071
rect 161 935 207 947
rect 529 935 575 947
rect 161 901 167 935
rect 201 901 535 935
rect 569 901 1213 935
rect 161 889 207 901
rect 351 335 385 901
rect 529 889 575 901
rect 811 539 845 901
rect 805 527 851 539
rect 805 493 811 527
rect 845 493 851 527
rect 805 481 851 493
rect 1179 471 1213 901
rect 1173 459 1219 471
rect 1173 425 1179 459
rect 1213 425 1219 459
rect 1173 413 1219 425
rect 345 323 391 335
rect 345 289 351 323
rect 385 289 391 323
rect 345 277 391 289
rect 0 17 1380 96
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
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -96 1380 -17
<< labels >>
flabel locali 305 493 339 527 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel locali 213 697 247 731 0 FreeSans 0 0 0 0 B
port 2 nsew
flabel locali 121 493 155 527 0 FreeSans 0 0 0 0 CLK
port 3 nsew
flabel metal1 0 -96 1380 96 0 FreeSans 0 0 0 0 VGND
port 4 nsew ground default
flabel pwell 0 0 1380 544 0 FreeSans 0 0 0 0 VNB
port 5 nsew
flabel nwell 0 544 1380 1088 0 FreeSans 0 0 0 0 VPB
port 6 nsew
flabel metal1 0 992 1380 1184 0 FreeSans 0 0 0 0 VPWR
port 7 nsew power default
flabel locali 1133 493 1167 527 0 FreeSans 0 0 0 0 Y
port 8 nsew
flabel locali 903 289 937 323 0 FreeSans 0 0 0 0 KG
flabel locali 351 153 385 187 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 1380 1088
string GENERATOR usdyn/layout/magic.py from cells/dnand2_kp_4/dnand2_kp_4.stick
string MASKHINTS_NSDM 0 -38 1380 544
string MASKHINTS_PSDM 0 544 1380 1126
<< end >>
