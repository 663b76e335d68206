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
rect 491 58 521 358
rect 583 58 613 358
rect 675 58 705 358
rect 767 58 797 358
rect 1043 58 1073 158
rect 1135 58 1165 158
<< pmos >>
rect 123 820 153 1030
rect 215 820 245 1030
rect 583 946 613 1030
rect 675 946 705 1030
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
rect 431 346 491 358
rect 431 70 443 346
rect 477 70 491 346
rect 431 58 491 70
rect 521 346 583 358
rect 521 70 535 346
rect 569 70 583 346
rect 521 58 583 70
rect 613 346 675 358
rect 613 70 627 346
rect 661 70 675 346
rect 613 58 675 70
rect 705 346 767 358
rect 705 70 719 346
rect 753 70 767 346
rect 705 58 767 70
rect 797 346 857 358
rect 797 70 811 346
rect 845 70 857 346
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
rect 63 832 75 1018
rect 109 832 123 1018
rect 63 820 123 832
rect 153 1018 215 1030
rect 153 832 167 1018
rect 201 832 215 1018
rect 153 820 215 832
rect 245 1018 305 1030
rect 245 832 259 1018
rect 293 832 305 1018
rect 523 1018 583 1030
rect 523 958 535 1018
rect 569 958 583 1018
rect 523 946 583 958
rect 613 946 675 1030
rect 705 1018 765 1030
rect 705 958 719 1018
rect 753 958 765 1018
rect 705 946 765 958
rect 983 1018 1043 1030
rect 245 820 305 832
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
rect 443 70 477 346
rect 535 70 569 346
rect 627 70 661 346
rect 719 70 753 346
rect 811 70 845 346
rect 995 70 1029 146
rect 1087 70 1121 146
rect 1179 70 1213 146
<< pdiffc >>
rect 75 832 109 1018
rect 167 832 201 1018
rect 259 832 293 1018
rect 535 958 569 1018
rect 719 958 753 1018
rect 995 642 1029 1018
rect 1087 642 1121 1018
rect 1179 642 1213 1018
<< poly >>
rect 123 1030 153 1056
rect 215 1030 245 1056
rect 583 1030 613 1056
rect 675 1030 705 1056
rect 1043 1030 1073 1056
rect 1135 1030 1165 1056
rect 123 695 153 820
rect 215 695 245 820
rect 123 665 245 695
rect 123 543 153 665
rect 105 527 171 543
rect 105 493 121 527
rect 155 493 171 527
rect 105 477 171 493
rect 123 408 153 477
rect 215 408 245 665
rect 473 527 539 543
rect 473 493 489 527
rect 523 525 539 527
rect 583 525 613 946
rect 523 495 613 525
rect 523 493 539 495
rect 473 477 539 493
rect 491 358 521 477
rect 583 358 613 495
rect 675 729 705 946
rect 749 731 815 747
rect 749 729 765 731
rect 675 699 765 729
rect 675 358 705 699
rect 749 697 765 699
rect 799 697 815 731
rect 749 681 815 697
rect 767 358 797 681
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
rect 121 493 155 527
rect 489 493 523 527
rect 765 697 799 731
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
rect 75 816 109 832
rect 167 1018 201 1034
rect 167 816 201 832
rect 259 1018 293 1071
rect 535 1018 569 1071
rect 535 942 569 958
rect 719 1018 753 1034
rect 719 935 753 958
rect 995 1018 1029 1034
rect 259 816 293 832
rect 765 731 799 747
rect 765 681 799 697
rect 121 527 155 543
rect 489 527 523 543
rect 443 493 489 527
rect 121 477 155 493
rect 489 477 523 493
rect 995 527 1029 642
rect 1087 1018 1121 1071
rect 1087 626 1121 642
rect 1179 1018 1213 1034
rect 1179 527 1213 642
rect 995 493 1213 527
rect 75 396 109 412
rect 75 17 109 70
rect 167 396 201 412
rect 167 54 201 70
rect 259 396 293 412
rect 259 17 293 70
rect 443 346 477 362
rect 443 54 477 70
rect 535 346 569 362
rect 535 54 569 70
rect 627 346 661 362
rect 627 54 661 70
rect 719 346 753 362
rect 719 54 753 70
rect 811 346 845 362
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
rect 167 901 201 935
rect 719 901 753 935
rect 167 153 201 187
rect 443 153 477 187
rect 535 289 569 323
rect 627 153 661 187
rect 719 289 753 323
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
rect 713 935 759 947
rect 161 901 167 935
rect 201 901 719 935
rect 753 901 1121 935
rect 161 889 207 901
rect 529 323 575 335
rect 627 323 661 901
rect 713 889 759 901
rect 1087 471 1121 901
rect 1081 459 1127 471
rect 1081 425 1087 459
rect 1121 425 1127 459
rect 1081 413 1127 425
rect 713 323 759 335
rect 529 289 535 323
rect 569 289 719 323
rect 753 289 759 323
rect 529 277 575 289
rect 713 277 759 289
rect 161 187 207 199
rect 437 187 483 199
rect 621 187 667 199
rect 805 187 851 199
rect 161 153 167 187
rect 201 153 443 187
rect 477 153 627 187
rect 661 153 811 187
rect 845 153 851 187
rect 161 141 207 153
rect 437 141 483 153
rect 621 141 667 153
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
flabel locali 489 493 523 527 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel locali 765 697 799 731 0 FreeSans 0 0 0 0 B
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
flabel locali 535 85 569 119 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 1288 1088
string GENERATOR usdyn/layout/magic.py from cells/dnor2_ntp_4/dnor2_ntp_4.stick
string MASKHINTS_NSDM 0 -38 1288 544
string MASKHINTS_PSDM 0 544 1288 1126
<< end >>
