magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 1472 1088
<< pwell >>
rect 0 0 1472 544
<< nmos >>
rect 215 58 245 408
rect 307 58 337 408
rect 399 58 429 408
rect 491 58 521 408
rect 583 58 613 408
rect 675 58 705 408
rect 767 58 797 408
rect 859 58 889 408
rect 951 58 981 408
rect 1043 58 1073 408
rect 1138 58 1168 158
rect 1227 58 1257 158
rect 1322 58 1352 142
<< pmos >>
rect 104 946 149 1030
rect 215 880 245 1030
rect 1043 880 1073 1030
rect 1138 630 1168 1030
rect 1227 630 1257 1030
rect 1322 946 1352 1030
<< ndiff >>
rect 155 396 215 408
rect 155 70 167 396
rect 201 70 215 396
rect 155 58 215 70
rect 245 396 307 408
rect 245 70 259 396
rect 293 70 307 396
rect 245 58 307 70
rect 337 58 399 408
rect 429 396 491 408
rect 429 70 443 396
rect 477 70 491 396
rect 429 58 491 70
rect 521 58 583 408
rect 613 396 675 408
rect 613 70 627 396
rect 661 70 675 396
rect 613 58 675 70
rect 705 58 767 408
rect 797 396 859 408
rect 797 70 811 396
rect 845 70 859 396
rect 797 58 859 70
rect 889 58 951 408
rect 981 396 1043 408
rect 981 70 995 396
rect 1029 70 1043 396
rect 981 58 1043 70
rect 1073 158 1123 408
rect 1073 146 1138 158
rect 1073 70 1087 146
rect 1121 70 1138 146
rect 1073 58 1138 70
rect 1168 146 1227 158
rect 1168 70 1179 146
rect 1213 70 1227 146
rect 1168 58 1227 70
rect 1257 142 1307 158
rect 1257 130 1322 142
rect 1257 70 1271 130
rect 1305 70 1322 130
rect 1257 58 1322 70
rect 1352 130 1409 142
rect 1352 70 1363 130
rect 1397 70 1409 130
rect 1352 58 1409 70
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
rect 983 1018 1043 1030
rect 983 892 995 1018
rect 1029 892 1043 1018
rect 983 880 1043 892
rect 1073 1018 1138 1030
rect 1073 892 1087 1018
rect 1121 892 1138 1018
rect 1073 880 1138 892
rect 1088 630 1138 880
rect 1168 1018 1227 1030
rect 1168 642 1179 1018
rect 1213 642 1227 1018
rect 1168 630 1227 642
rect 1257 1018 1322 1030
rect 1257 958 1271 1018
rect 1305 958 1322 1018
rect 1257 946 1322 958
rect 1352 1018 1409 1030
rect 1352 958 1363 1018
rect 1397 958 1409 1018
rect 1352 946 1409 958
rect 1257 630 1307 946
<< ndiffc >>
rect 167 70 201 396
rect 259 70 293 396
rect 443 70 477 396
rect 627 70 661 396
rect 811 70 845 396
rect 995 70 1029 396
rect 1087 70 1121 146
rect 1179 70 1213 146
rect 1271 70 1305 130
rect 1363 70 1397 130
<< pdiffc >>
rect 59 958 93 1018
rect 167 958 201 1018
rect 259 892 293 1018
rect 995 892 1029 1018
rect 1087 892 1121 1018
rect 1179 642 1213 1018
rect 1271 958 1305 1018
rect 1363 958 1397 1018
<< poly >>
rect 104 1030 149 1056
rect 215 1030 245 1056
rect 1043 1030 1073 1056
rect 1138 1030 1168 1056
rect 1227 1030 1257 1056
rect 1322 1030 1352 1056
rect 104 920 149 946
rect 112 475 142 920
rect 215 543 245 880
rect 657 867 723 883
rect 657 833 673 867
rect 707 833 723 867
rect 657 817 723 833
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
rect 675 408 705 817
rect 933 731 999 747
rect 933 697 949 731
rect 983 697 999 731
rect 933 681 999 697
rect 749 527 815 543
rect 749 493 765 527
rect 799 525 815 527
rect 799 495 889 525
rect 799 493 815 495
rect 749 477 815 493
rect 767 408 797 477
rect 859 408 889 495
rect 951 408 981 681
rect 1043 543 1073 880
rect 1025 527 1091 543
rect 1025 493 1041 527
rect 1075 493 1091 527
rect 1025 477 1091 493
rect 1043 408 1073 477
rect 1138 389 1168 630
rect 1227 389 1257 630
rect 1322 407 1352 946
rect 1304 391 1370 407
rect 1304 389 1320 391
rect 1138 359 1320 389
rect 1138 158 1168 359
rect 1227 158 1257 359
rect 1304 357 1320 359
rect 1354 357 1370 391
rect 1304 341 1370 357
rect 1322 142 1352 341
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
rect 491 32 521 58
rect 583 32 613 58
rect 675 32 705 58
rect 767 32 797 58
rect 859 32 889 58
rect 951 32 981 58
rect 1043 32 1073 58
rect 1138 32 1168 58
rect 1227 32 1257 58
rect 1322 32 1352 58
<< polycont >>
rect 673 833 707 867
rect 305 697 339 731
rect 581 697 615 731
rect 213 493 247 527
rect 75 425 109 459
rect 397 493 431 527
rect 949 697 983 731
rect 765 493 799 527
rect 1041 493 1075 527
rect 1320 357 1354 391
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
rect 1351 1071 1409 1105
rect 1443 1071 1472 1105
rect 59 1018 93 1071
rect 59 942 93 958
rect 167 1018 201 1034
rect 167 935 201 958
rect 259 1018 293 1071
rect 259 876 293 892
rect 995 1018 1029 1034
rect 673 867 707 883
rect 995 876 1029 892
rect 1087 1018 1121 1071
rect 1087 876 1121 892
rect 1179 1018 1213 1034
rect 673 799 707 833
rect 673 765 983 799
rect 305 731 339 747
rect 581 731 615 747
rect 339 697 581 731
rect 305 681 339 697
rect 581 681 615 697
rect 949 731 983 765
rect 949 681 983 697
rect 1271 1018 1305 1071
rect 1271 942 1305 958
rect 1363 1018 1397 1034
rect 1363 901 1397 958
rect 213 595 1075 629
rect 213 527 247 595
rect 213 477 247 493
rect 397 527 431 543
rect 397 477 431 493
rect 765 527 799 543
rect 765 477 799 493
rect 1041 527 1075 595
rect 1041 477 1075 493
rect 1179 527 1213 642
rect 1179 493 1259 527
rect 75 459 109 475
rect 75 289 109 425
rect 167 396 201 412
rect 167 17 201 70
rect 259 396 293 412
rect 259 54 293 70
rect 443 396 477 412
rect 443 54 477 70
rect 627 396 661 412
rect 627 54 661 70
rect 811 396 845 412
rect 811 54 845 70
rect 995 396 1029 412
rect 995 54 1029 70
rect 1087 146 1121 162
rect 1087 17 1121 70
rect 1179 146 1213 493
rect 1320 391 1354 407
rect 1305 357 1320 391
rect 1320 341 1354 357
rect 1179 54 1213 70
rect 1271 130 1305 146
rect 1271 17 1305 70
rect 1363 130 1397 255
rect 1363 54 1397 70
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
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
rect 1409 1071 1443 1105
rect 167 901 201 935
rect 995 901 1029 935
rect 1363 867 1397 901
rect 75 255 109 289
rect 259 153 293 187
rect 443 357 477 391
rect 627 153 661 187
rect 811 357 845 391
rect 995 153 1029 187
rect 1271 357 1305 391
rect 1363 255 1397 289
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
rect 1409 -17 1443 17
<< metal1 >>
rect 0 1105 1472 1184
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
rect 1351 1071 1409 1105
rect 1443 1071 1472 1105
rect 0 992 1472 1071
rect 161 935 207 947
rect 989 935 1035 947
rect 161 901 167 935
rect 201 901 995 935
rect 1029 901 1305 935
rect 161 889 207 901
rect 437 391 483 403
rect 535 391 569 901
rect 989 889 1035 901
rect 1271 403 1305 901
rect 1357 901 1403 913
rect 1357 867 1363 901
rect 1397 867 1403 901
rect 1357 855 1403 867
rect 805 391 851 403
rect 437 357 443 391
rect 477 357 811 391
rect 845 357 851 391
rect 437 345 483 357
rect 805 345 851 357
rect 1265 391 1311 403
rect 1265 357 1271 391
rect 1305 357 1311 391
rect 1265 345 1311 357
rect 1363 301 1397 855
rect 69 289 115 301
rect 1357 289 1403 301
rect 69 255 75 289
rect 109 255 1363 289
rect 1397 255 1403 289
rect 69 243 115 255
rect 1357 243 1403 255
rect 253 187 299 199
rect 621 187 667 199
rect 989 187 1035 199
rect 253 153 259 187
rect 293 153 627 187
rect 661 153 995 187
rect 1029 153 1035 187
rect 253 141 299 153
rect 621 141 667 153
rect 989 141 1035 153
rect 0 17 1472 96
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -96 1472 -17
<< labels >>
flabel locali 397 493 431 527 0 FreeSans 0 0 0 0 A1
port 1 nsew
flabel locali 305 697 339 731 0 FreeSans 0 0 0 0 A2
port 2 nsew
flabel locali 765 493 799 527 0 FreeSans 0 0 0 0 B1
port 3 nsew
flabel locali 673 765 707 799 0 FreeSans 0 0 0 0 B2
port 4 nsew
flabel locali 213 493 247 527 0 FreeSans 0 0 0 0 CLK
port 5 nsew
flabel metal1 0 -96 1472 96 0 FreeSans 0 0 0 0 VGND
port 6 nsew ground default
flabel pwell 0 0 1472 544 0 FreeSans 0 0 0 0 VNB
port 7 nsew
flabel nwell 0 544 1472 1088 0 FreeSans 0 0 0 0 VPB
port 8 nsew
flabel metal1 0 992 1472 1184 0 FreeSans 0 0 0 0 VPWR
port 9 nsew power default
flabel locali 1225 493 1259 527 0 FreeSans 0 0 0 0 Y
port 10 nsew
flabel locali 1363 85 1397 119 0 FreeSans 0 0 0 0 KG
flabel locali 443 153 477 187 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 1472 1088
string GENERATOR usdyn/layout/magic.py from cells/dao22_kp_4/dao22_kp_4.stick
string MASKHINTS_NSDM 0 -38 1472 544
string MASKHINTS_PSDM 0 544 1472 1126
<< end >>
