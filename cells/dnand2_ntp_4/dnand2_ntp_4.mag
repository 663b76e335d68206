magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 920 1088
<< pwell >>
rect 0 0 920 544
<< nmos >>
rect 108 58 138 408
rect 211 58 241 335
rect 313 58 343 335
rect 399 58 429 335
rect 485 58 515 335
rect 580 58 610 408
rect 675 58 705 158
rect 767 58 797 158
<< pmos >>
rect 108 900 138 1030
rect 203 946 248 1030
rect 305 946 350 1030
rect 580 900 610 1030
rect 675 630 705 1030
rect 767 630 797 1030
<< ndiff >>
rect 51 396 108 408
rect 51 70 63 396
rect 97 70 108 396
rect 51 58 108 70
rect 138 335 188 408
rect 530 335 580 408
rect 138 58 211 335
rect 241 58 313 335
rect 343 323 399 335
rect 343 70 354 323
rect 388 70 399 323
rect 343 58 399 70
rect 429 58 485 335
rect 515 58 580 335
rect 610 158 660 408
rect 610 146 675 158
rect 610 70 627 146
rect 661 70 675 146
rect 610 58 675 70
rect 705 146 767 158
rect 705 70 719 146
rect 753 70 767 146
rect 705 58 767 70
rect 797 146 857 158
rect 797 70 811 146
rect 845 70 857 146
rect 797 58 857 70
<< pdiff >>
rect 51 1018 108 1030
rect 51 912 63 1018
rect 97 912 108 1018
rect 51 900 108 912
rect 138 1018 203 1030
rect 138 958 158 1018
rect 192 958 203 1018
rect 138 946 203 958
rect 248 1018 305 1030
rect 248 958 260 1018
rect 294 958 305 1018
rect 248 946 305 958
rect 350 1018 408 1030
rect 350 958 362 1018
rect 396 958 408 1018
rect 350 946 408 958
rect 523 1018 580 1030
rect 138 900 188 946
rect 523 912 535 1018
rect 569 912 580 1018
rect 523 900 580 912
rect 610 1018 675 1030
rect 610 912 627 1018
rect 661 912 675 1018
rect 610 900 675 912
rect 625 630 675 900
rect 705 1018 767 1030
rect 705 642 719 1018
rect 753 642 767 1018
rect 705 630 767 642
rect 797 1018 857 1030
rect 797 642 811 1018
rect 845 642 857 1018
rect 797 630 857 642
<< ndiffc >>
rect 63 70 97 396
rect 354 70 388 323
rect 627 70 661 146
rect 719 70 753 146
rect 811 70 845 146
<< pdiffc >>
rect 63 912 97 1018
rect 158 958 192 1018
rect 260 958 294 1018
rect 362 958 396 1018
rect 535 912 569 1018
rect 627 912 661 1018
rect 719 642 753 1018
rect 811 642 845 1018
<< poly >>
rect 108 1030 138 1056
rect 203 1030 248 1056
rect 305 1030 350 1056
rect 580 1030 610 1056
rect 675 1030 705 1056
rect 767 1030 797 1056
rect 203 920 248 946
rect 305 920 350 946
rect 108 543 138 900
rect 211 781 241 920
rect 193 765 259 781
rect 193 731 209 765
rect 243 731 259 765
rect 193 715 259 731
rect 90 527 156 543
rect 90 493 106 527
rect 140 493 156 527
rect 90 477 156 493
rect 108 408 138 477
rect 211 335 241 715
rect 313 543 343 920
rect 467 765 533 781
rect 467 731 483 765
rect 517 731 533 765
rect 467 715 533 731
rect 313 527 401 543
rect 313 493 351 527
rect 385 525 401 527
rect 385 493 429 525
rect 313 477 429 493
rect 313 335 343 477
rect 399 335 429 477
rect 485 335 515 715
rect 580 543 610 900
rect 562 527 628 543
rect 562 493 578 527
rect 612 493 628 527
rect 562 477 628 493
rect 580 408 610 477
rect 675 389 705 630
rect 767 407 797 630
rect 767 391 861 407
rect 767 389 811 391
rect 675 359 811 389
rect 675 158 705 359
rect 767 357 811 359
rect 845 357 861 391
rect 767 341 861 357
rect 767 158 797 341
rect 108 32 138 58
rect 211 32 241 58
rect 313 32 343 58
rect 399 32 429 58
rect 485 32 515 58
rect 580 32 610 58
rect 675 32 705 58
rect 767 32 797 58
<< polycont >>
rect 209 731 243 765
rect 106 493 140 527
rect 483 731 517 765
rect 351 493 385 527
rect 578 493 612 527
rect 811 357 845 391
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
rect 891 1071 920 1105
rect 63 1018 97 1034
rect 158 1018 192 1071
rect 260 1018 294 1034
rect 158 942 192 958
rect 259 958 260 1003
rect 259 942 294 958
rect 362 1018 396 1071
rect 362 942 396 958
rect 535 1018 569 1034
rect 259 935 293 942
rect 63 901 75 912
rect 63 896 97 901
rect 535 896 569 901
rect 627 1018 661 1071
rect 627 896 661 912
rect 719 1018 753 1034
rect 209 765 243 781
rect 397 765 431 799
rect 483 765 517 781
rect 243 731 483 765
rect 209 715 243 731
rect 483 715 517 731
rect 106 629 612 663
rect 106 527 140 629
rect 106 477 140 493
rect 351 527 385 543
rect 578 527 612 629
rect 719 527 753 642
rect 811 1018 845 1071
rect 811 626 845 642
rect 385 493 431 527
rect 673 493 753 527
rect 351 477 385 493
rect 578 477 612 493
rect 63 396 97 412
rect 354 323 388 339
rect 351 153 354 187
rect 63 17 97 70
rect 354 54 388 70
rect 627 146 661 162
rect 627 17 661 70
rect 719 146 753 493
rect 811 391 845 407
rect 811 341 845 357
rect 719 54 753 70
rect 811 146 845 162
rect 811 17 845 70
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
rect 891 -17 920 17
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
rect 75 912 97 935
rect 97 912 109 935
rect 75 901 109 912
rect 259 901 293 935
rect 535 912 569 935
rect 535 901 569 912
rect 351 289 354 323
rect 354 289 385 323
rect 811 357 845 391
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
<< metal1 >>
rect 0 1105 920 1184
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
rect 891 1071 920 1105
rect 0 992 920 1071
rect 69 935 115 947
rect 253 935 299 947
rect 529 935 575 947
rect 69 901 75 935
rect 109 901 259 935
rect 293 901 535 935
rect 569 901 845 935
rect 69 889 115 901
rect 253 889 299 901
rect 529 889 575 901
rect 345 323 391 335
rect 535 323 569 889
rect 811 403 845 901
rect 805 391 851 403
rect 805 357 811 391
rect 845 357 851 391
rect 805 345 851 357
rect 345 289 351 323
rect 385 289 569 323
rect 345 277 391 289
rect 0 17 920 96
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
rect 891 -17 920 17
rect 0 -96 920 -17
<< labels >>
flabel locali 397 493 431 527 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel locali 397 765 431 799 0 FreeSans 0 0 0 0 B
port 2 nsew
flabel locali 397 629 431 663 0 FreeSans 0 0 0 0 CLK
port 3 nsew
flabel metal1 0 -96 920 96 0 FreeSans 0 0 0 0 VGND
port 4 nsew ground default
flabel pwell 0 0 920 544 0 FreeSans 0 0 0 0 VNB
port 5 nsew
flabel nwell 0 544 920 1088 0 FreeSans 0 0 0 0 VPB
port 6 nsew
flabel metal1 0 992 920 1184 0 FreeSans 0 0 0 0 VPWR
port 7 nsew power default
flabel locali 673 493 707 527 0 FreeSans 0 0 0 0 Y
port 8 nsew
flabel locali 351 153 385 187 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 920 1088
string GENERATOR usdyn/layout/magic.py from cells/dnand2_ntp_4/dnand2_ntp_4.stick
string MASKHINTS_NSDM 0 -38 920 544
string MASKHINTS_PSDM 0 544 920 1126
<< end >>
