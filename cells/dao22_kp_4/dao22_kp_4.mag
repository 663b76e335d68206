magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 1932 1088
<< pwell >>
rect 0 0 1932 544
<< nmos >>
rect 123 58 153 408
rect 215 58 245 408
rect 307 58 337 408
rect 399 58 429 408
rect 491 58 521 408
rect 583 58 613 408
rect 859 58 889 408
rect 951 58 981 408
rect 1043 58 1073 408
rect 1135 58 1165 408
rect 1411 58 1441 142
rect 1687 58 1717 158
rect 1779 58 1809 158
<< pmos >>
rect 123 880 153 1030
rect 215 880 245 1030
rect 575 946 620 1030
rect 1411 946 1441 1030
rect 1687 630 1717 1030
rect 1779 630 1809 1030
<< ndiff >>
rect 63 396 123 408
rect 63 70 75 396
rect 109 70 123 396
rect 63 58 123 70
rect 153 396 215 408
rect 153 70 167 396
rect 201 70 215 396
rect 153 58 215 70
rect 245 58 307 408
rect 337 396 399 408
rect 337 70 351 396
rect 385 70 399 396
rect 337 58 399 70
rect 429 58 491 408
rect 521 396 583 408
rect 521 70 535 396
rect 569 70 583 396
rect 521 58 583 70
rect 613 396 673 408
rect 613 70 627 396
rect 661 70 673 396
rect 613 58 673 70
rect 799 396 859 408
rect 799 70 811 396
rect 845 70 859 396
rect 799 58 859 70
rect 889 58 951 408
rect 981 396 1043 408
rect 981 70 995 396
rect 1029 70 1043 396
rect 981 58 1043 70
rect 1073 58 1135 408
rect 1165 396 1225 408
rect 1165 70 1179 396
rect 1213 70 1225 396
rect 1627 146 1687 158
rect 1165 58 1225 70
rect 1351 130 1411 142
rect 1351 70 1363 130
rect 1397 70 1411 130
rect 1351 58 1411 70
rect 1441 130 1501 142
rect 1441 70 1455 130
rect 1489 70 1501 130
rect 1441 58 1501 70
rect 1627 70 1639 146
rect 1673 70 1687 146
rect 1627 58 1687 70
rect 1717 146 1779 158
rect 1717 70 1731 146
rect 1765 70 1779 146
rect 1717 58 1779 70
rect 1809 146 1869 158
rect 1809 70 1823 146
rect 1857 70 1869 146
rect 1809 58 1869 70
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
rect 1351 1018 1411 1030
rect 1351 958 1363 1018
rect 1397 958 1411 1018
rect 1351 946 1411 958
rect 1441 1018 1501 1030
rect 1441 958 1455 1018
rect 1489 958 1501 1018
rect 1441 946 1501 958
rect 1627 1018 1687 1030
rect 245 880 305 892
rect 1627 642 1639 1018
rect 1673 642 1687 1018
rect 1627 630 1687 642
rect 1717 1018 1779 1030
rect 1717 642 1731 1018
rect 1765 642 1779 1018
rect 1717 630 1779 642
rect 1809 1018 1869 1030
rect 1809 642 1823 1018
rect 1857 642 1869 1018
rect 1809 630 1869 642
<< ndiffc >>
rect 75 70 109 396
rect 167 70 201 396
rect 351 70 385 396
rect 535 70 569 396
rect 627 70 661 396
rect 811 70 845 396
rect 995 70 1029 396
rect 1179 70 1213 396
rect 1363 70 1397 130
rect 1455 70 1489 130
rect 1639 70 1673 146
rect 1731 70 1765 146
rect 1823 70 1857 146
<< pdiffc >>
rect 75 892 109 1018
rect 167 892 201 1018
rect 259 892 293 1018
rect 530 958 564 1018
rect 632 958 666 1018
rect 1363 958 1397 1018
rect 1455 958 1489 1018
rect 1639 642 1673 1018
rect 1731 642 1765 1018
rect 1823 642 1857 1018
<< poly >>
rect 123 1030 153 1056
rect 215 1030 245 1056
rect 575 1030 620 1056
rect 1411 1030 1441 1056
rect 1687 1030 1717 1056
rect 1779 1030 1809 1056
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
rect 841 731 907 747
rect 841 697 857 731
rect 891 697 907 731
rect 841 681 907 697
rect 1117 731 1183 747
rect 1117 697 1133 731
rect 1167 697 1183 731
rect 1117 681 1183 697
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
rect 859 408 889 681
rect 933 527 999 543
rect 933 493 949 527
rect 983 525 999 527
rect 983 495 1073 525
rect 983 493 999 495
rect 933 477 999 493
rect 951 408 981 477
rect 1043 408 1073 495
rect 1135 408 1165 681
rect 1411 475 1441 946
rect 1347 459 1441 475
rect 1347 425 1363 459
rect 1397 425 1441 459
rect 1347 409 1441 425
rect 1411 142 1441 409
rect 1687 407 1717 630
rect 1779 407 1809 630
rect 1687 391 1809 407
rect 1687 357 1731 391
rect 1765 357 1809 391
rect 1687 341 1809 357
rect 1687 158 1717 341
rect 1779 158 1809 341
rect 123 32 153 58
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
rect 491 32 521 58
rect 583 32 613 58
rect 859 32 889 58
rect 951 32 981 58
rect 1043 32 1073 58
rect 1135 32 1165 58
rect 1411 32 1441 58
rect 1687 32 1717 58
rect 1779 32 1809 58
<< polycont >>
rect 581 799 615 833
rect 213 697 247 731
rect 489 697 523 731
rect 857 697 891 731
rect 1133 697 1167 731
rect 121 493 155 527
rect 305 493 339 527
rect 581 493 615 527
rect 949 493 983 527
rect 1363 425 1397 459
rect 1731 357 1765 391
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
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1932 1105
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
rect 1363 1018 1397 1071
rect 1363 942 1397 958
rect 1455 1018 1489 1034
rect 535 935 569 942
rect 259 876 293 892
rect 581 833 615 849
rect 1455 833 1489 958
rect 615 799 1489 833
rect 581 783 615 799
rect 213 731 247 747
rect 489 731 523 747
rect 247 697 489 731
rect 213 681 247 697
rect 489 681 523 697
rect 857 731 891 747
rect 1133 731 1167 747
rect 891 697 1133 731
rect 857 681 891 697
rect 1133 681 1167 697
rect 121 595 615 629
rect 121 527 155 595
rect 305 527 339 543
rect 259 493 305 527
rect 121 477 155 493
rect 305 477 339 493
rect 581 527 615 595
rect 581 477 615 493
rect 949 527 983 543
rect 949 477 983 493
rect 1363 459 1397 493
rect 75 396 109 412
rect 75 17 109 70
rect 167 396 201 412
rect 167 54 201 70
rect 351 396 385 412
rect 351 54 385 70
rect 535 396 569 412
rect 535 54 569 70
rect 627 396 661 412
rect 627 17 661 70
rect 811 396 845 412
rect 811 54 845 70
rect 995 396 1029 412
rect 995 54 1029 70
rect 1179 396 1213 412
rect 1363 409 1397 425
rect 1179 54 1213 70
rect 1363 130 1397 146
rect 1363 17 1397 70
rect 1455 130 1489 799
rect 1455 54 1489 70
rect 1639 1018 1673 1034
rect 1639 527 1673 642
rect 1731 1018 1765 1071
rect 1731 626 1765 642
rect 1823 1018 1857 1034
rect 1823 527 1857 642
rect 1639 493 1857 527
rect 1639 146 1673 493
rect 1731 391 1765 425
rect 1731 341 1765 357
rect 1639 54 1673 70
rect 1731 146 1765 162
rect 1731 17 1765 70
rect 1823 146 1857 493
rect 1823 54 1857 70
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
rect 1685 1071 1719 1105
rect 1777 1071 1811 1105
rect 1869 1071 1903 1105
rect 167 901 201 935
rect 535 901 569 935
rect 1363 493 1397 527
rect 167 153 201 187
rect 351 289 385 323
rect 535 153 569 187
rect 811 153 845 187
rect 995 289 1029 323
rect 1179 153 1213 187
rect 1731 425 1765 459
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
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
<< metal1 >>
rect 0 1105 1932 1184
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
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1932 1105
rect 0 992 1932 1071
rect 161 935 207 947
rect 529 935 575 947
rect 161 901 167 935
rect 201 901 535 935
rect 569 901 1765 935
rect 161 889 207 901
rect 351 335 385 901
rect 529 889 575 901
rect 1363 539 1397 901
rect 1357 527 1403 539
rect 1357 493 1363 527
rect 1397 493 1403 527
rect 1357 481 1403 493
rect 1731 471 1765 901
rect 1725 459 1771 471
rect 1725 425 1731 459
rect 1765 425 1771 459
rect 1725 413 1771 425
rect 345 323 391 335
rect 989 323 1035 335
rect 345 289 351 323
rect 385 289 995 323
rect 1029 289 1035 323
rect 345 277 391 289
rect 989 277 1035 289
rect 161 187 207 199
rect 529 187 575 199
rect 805 187 851 199
rect 1173 187 1219 199
rect 161 153 167 187
rect 201 153 535 187
rect 569 153 811 187
rect 845 153 1179 187
rect 1213 153 1219 187
rect 161 141 207 153
rect 529 141 575 153
rect 805 141 851 153
rect 1173 141 1219 153
rect 0 17 1932 96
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -96 1932 -17
<< labels >>
flabel locali 305 493 339 527 0 FreeSans 0 0 0 0 A1
port 1 nsew
flabel locali 213 697 247 731 0 FreeSans 0 0 0 0 A2
port 2 nsew
flabel locali 949 493 983 527 0 FreeSans 0 0 0 0 B1
port 3 nsew
flabel locali 857 697 891 731 0 FreeSans 0 0 0 0 B2
port 4 nsew
flabel locali 121 493 155 527 0 FreeSans 0 0 0 0 CLK
port 5 nsew
flabel metal1 0 -96 1932 96 0 FreeSans 0 0 0 0 VGND
port 6 nsew ground default
flabel pwell 0 0 1932 544 0 FreeSans 0 0 0 0 VNB
port 7 nsew
flabel nwell 0 544 1932 1088 0 FreeSans 0 0 0 0 VPB
port 8 nsew
flabel metal1 0 992 1932 1184 0 FreeSans 0 0 0 0 VPWR
port 9 nsew power default
flabel locali 1685 493 1719 527 0 FreeSans 0 0 0 0 Y
port 10 nsew
flabel locali 1455 289 1489 323 0 FreeSans 0 0 0 0 KG
flabel locali 351 153 385 187 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 1932 1088
string GENERATOR usdyn/layout/magic.py from cells/dao22_kp_4/dao22_kp_4.stick
string MASKHINTS_NSDM 0 -38 1932 544
string MASKHINTS_PSDM 0 544 1932 1126
<< end >>
