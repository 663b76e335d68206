magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 1104 1088
<< pwell >>
rect 0 0 1104 544
<< nmos >>
rect 123 58 153 318
rect 215 58 245 318
rect 307 58 337 318
rect 399 58 429 318
rect 491 58 521 318
rect 583 58 613 318
rect 675 58 705 318
rect 767 58 797 318
rect 859 58 889 318
rect 951 58 981 318
<< pmos >>
rect 123 630 153 1030
rect 215 630 245 1030
rect 307 630 337 1030
rect 399 630 429 1030
rect 491 630 521 1030
rect 583 630 613 1030
rect 675 630 705 1030
rect 767 630 797 1030
rect 859 630 889 1030
rect 951 630 981 1030
<< ndiff >>
rect 63 306 123 318
rect 63 70 75 306
rect 109 70 123 306
rect 63 58 123 70
rect 153 306 215 318
rect 153 70 167 306
rect 201 70 215 306
rect 153 58 215 70
rect 245 306 307 318
rect 245 70 259 306
rect 293 70 307 306
rect 245 58 307 70
rect 337 306 399 318
rect 337 70 351 306
rect 385 70 399 306
rect 337 58 399 70
rect 429 306 491 318
rect 429 70 443 306
rect 477 70 491 306
rect 429 58 491 70
rect 521 306 583 318
rect 521 70 535 306
rect 569 70 583 306
rect 521 58 583 70
rect 613 306 675 318
rect 613 70 627 306
rect 661 70 675 306
rect 613 58 675 70
rect 705 306 767 318
rect 705 70 719 306
rect 753 70 767 306
rect 705 58 767 70
rect 797 306 859 318
rect 797 70 811 306
rect 845 70 859 306
rect 797 58 859 70
rect 889 306 951 318
rect 889 70 903 306
rect 937 70 951 306
rect 889 58 951 70
rect 981 306 1041 318
rect 981 70 995 306
rect 1029 70 1041 306
rect 981 58 1041 70
<< pdiff >>
rect 63 1018 123 1030
rect 63 642 75 1018
rect 109 642 123 1018
rect 63 630 123 642
rect 153 1018 215 1030
rect 153 642 167 1018
rect 201 642 215 1018
rect 153 630 215 642
rect 245 1018 307 1030
rect 245 642 259 1018
rect 293 642 307 1018
rect 245 630 307 642
rect 337 1018 399 1030
rect 337 642 351 1018
rect 385 642 399 1018
rect 337 630 399 642
rect 429 1018 491 1030
rect 429 642 443 1018
rect 477 642 491 1018
rect 429 630 491 642
rect 521 1018 583 1030
rect 521 642 535 1018
rect 569 642 583 1018
rect 521 630 583 642
rect 613 1018 675 1030
rect 613 642 627 1018
rect 661 642 675 1018
rect 613 630 675 642
rect 705 1018 767 1030
rect 705 642 719 1018
rect 753 642 767 1018
rect 705 630 767 642
rect 797 1018 859 1030
rect 797 642 811 1018
rect 845 642 859 1018
rect 797 630 859 642
rect 889 1018 951 1030
rect 889 642 903 1018
rect 937 642 951 1018
rect 889 630 951 642
rect 981 1018 1041 1030
rect 981 642 995 1018
rect 1029 642 1041 1018
rect 981 630 1041 642
<< ndiffc >>
rect 75 70 109 306
rect 167 70 201 306
rect 259 70 293 306
rect 351 70 385 306
rect 443 70 477 306
rect 535 70 569 306
rect 627 70 661 306
rect 719 70 753 306
rect 811 70 845 306
rect 903 70 937 306
rect 995 70 1029 306
<< pdiffc >>
rect 75 642 109 1018
rect 167 642 201 1018
rect 259 642 293 1018
rect 351 642 385 1018
rect 443 642 477 1018
rect 535 642 569 1018
rect 627 642 661 1018
rect 719 642 753 1018
rect 811 642 845 1018
rect 903 642 937 1018
rect 995 642 1029 1018
<< poly >>
rect 123 1030 153 1056
rect 215 1030 245 1056
rect 307 1030 337 1056
rect 399 1030 429 1056
rect 491 1030 521 1056
rect 583 1030 613 1056
rect 675 1030 705 1056
rect 767 1030 797 1056
rect 859 1030 889 1056
rect 951 1030 981 1056
rect 123 593 153 630
rect 215 593 245 630
rect 123 563 245 593
rect 123 475 153 563
rect 307 509 337 630
rect 59 459 153 475
rect 59 425 75 459
rect 109 425 153 459
rect 243 493 337 509
rect 243 459 259 493
rect 293 491 337 493
rect 399 491 429 630
rect 491 491 521 630
rect 583 491 613 630
rect 675 491 705 630
rect 767 491 797 630
rect 859 491 889 630
rect 951 491 981 630
rect 293 461 981 491
rect 293 459 337 461
rect 243 443 337 459
rect 59 409 153 425
rect 123 389 153 409
rect 123 359 245 389
rect 123 318 153 359
rect 215 318 245 359
rect 307 318 337 443
rect 399 318 429 461
rect 491 318 521 461
rect 583 318 613 461
rect 675 318 705 461
rect 767 318 797 461
rect 859 318 889 461
rect 951 318 981 461
rect 123 32 153 58
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
rect 491 32 521 58
rect 583 32 613 58
rect 675 32 705 58
rect 767 32 797 58
rect 859 32 889 58
rect 951 32 981 58
<< polycont >>
rect 75 425 109 459
rect 259 459 293 493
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
rect 75 1018 109 1071
rect 75 626 109 642
rect 167 1018 201 1034
rect 167 493 201 642
rect 259 1018 293 1071
rect 259 626 293 642
rect 351 1018 385 1034
rect 351 527 385 642
rect 443 1018 477 1071
rect 443 626 477 642
rect 535 1018 569 1034
rect 535 527 569 642
rect 627 1018 661 1071
rect 627 626 661 642
rect 719 1018 753 1034
rect 719 527 753 642
rect 811 1018 845 1071
rect 811 626 845 642
rect 903 1018 937 1034
rect 903 527 937 642
rect 995 1018 1029 1071
rect 995 626 1029 642
rect 259 493 293 509
rect 75 459 109 475
rect 29 425 75 459
rect 75 409 109 425
rect 167 459 259 493
rect 75 306 109 322
rect 75 17 109 70
rect 167 306 201 459
rect 259 443 293 459
rect 351 493 937 527
rect 167 54 201 70
rect 259 306 293 322
rect 259 17 293 70
rect 351 306 385 493
rect 351 54 385 70
rect 443 306 477 322
rect 443 17 477 70
rect 535 306 569 493
rect 535 54 569 70
rect 627 306 661 322
rect 627 17 661 70
rect 719 306 753 493
rect 719 54 753 70
rect 811 306 845 322
rect 811 17 845 70
rect 903 306 937 493
rect 903 54 937 70
rect 995 306 1029 322
rect 995 17 1029 70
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
flabel locali 29 425 63 459 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel metal1 0 -96 1104 96 0 FreeSans 0 0 0 0 VGND
port 2 nsew ground default
flabel pwell 0 0 1104 544 0 FreeSans 0 0 0 0 VNB
port 3 nsew
flabel nwell 0 544 1104 1088 0 FreeSans 0 0 0 0 VPB
port 4 nsew power default
flabel metal1 0 992 1104 1184 0 FreeSans 0 0 0 0 VPWR
port 5 nsew power default
flabel locali 397 493 431 527 0 FreeSans 0 0 0 0 X
port 6 nsew
flabel locali 167 493 201 527 0 FreeSans 0 0 0 0 mid
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string GENERATOR usdyn/layout/magic.py from cells/buf_16/buf_16.stick
string MASKHINTS_NSDM 0 -38 1104 544
string MASKHINTS_PSDM 0 544 1104 1126
<< end >>
