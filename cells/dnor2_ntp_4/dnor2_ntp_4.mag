magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 920 1088
<< pwell >>
rect 0 0 920 544
<< nmos >>
rect 120 58 150 408
rect 215 58 245 324
rect 307 58 337 324
rect 399 58 429 324
rect 491 58 521 324
rect 586 58 616 408
rect 681 58 711 158
rect 767 58 797 158
<< pmos >>
rect 120 830 150 1030
rect 215 946 245 1030
rect 307 946 337 1030
rect 586 830 616 1030
rect 681 630 711 1030
rect 767 630 797 1030
<< ndiff >>
rect 63 396 120 408
rect 63 70 75 396
rect 109 70 120 396
rect 63 58 120 70
rect 150 324 200 408
rect 536 324 586 408
rect 150 312 215 324
rect 150 70 167 312
rect 201 70 215 312
rect 150 58 215 70
rect 245 312 307 324
rect 245 70 259 312
rect 293 70 307 312
rect 245 58 307 70
rect 337 312 399 324
rect 337 70 351 312
rect 385 70 399 312
rect 337 58 399 70
rect 429 312 491 324
rect 429 70 443 312
rect 477 70 491 312
rect 429 58 491 70
rect 521 312 586 324
rect 521 70 535 312
rect 569 70 586 312
rect 521 58 586 70
rect 616 158 666 408
rect 616 146 681 158
rect 616 70 627 146
rect 661 70 681 146
rect 616 58 681 70
rect 711 146 767 158
rect 711 70 722 146
rect 756 70 767 146
rect 711 58 767 70
rect 797 146 857 158
rect 797 70 811 146
rect 845 70 857 146
rect 797 58 857 70
<< pdiff >>
rect 63 1018 120 1030
rect 63 842 75 1018
rect 109 842 120 1018
rect 63 830 120 842
rect 150 1018 215 1030
rect 150 958 167 1018
rect 201 958 215 1018
rect 150 946 215 958
rect 245 946 307 1030
rect 337 1018 397 1030
rect 337 958 351 1018
rect 385 958 397 1018
rect 337 946 397 958
rect 523 1018 586 1030
rect 150 830 200 946
rect 523 842 535 1018
rect 569 842 586 1018
rect 523 830 586 842
rect 616 1018 681 1030
rect 616 842 627 1018
rect 661 842 681 1018
rect 616 830 681 842
rect 631 630 681 830
rect 711 1018 767 1030
rect 711 642 722 1018
rect 756 642 767 1018
rect 711 630 767 642
rect 797 1018 857 1030
rect 797 642 811 1018
rect 845 642 857 1018
rect 797 630 857 642
<< ndiffc >>
rect 75 70 109 396
rect 167 70 201 312
rect 259 70 293 312
rect 351 70 385 312
rect 443 70 477 312
rect 535 70 569 312
rect 627 70 661 146
rect 722 70 756 146
rect 811 70 845 146
<< pdiffc >>
rect 75 842 109 1018
rect 167 958 201 1018
rect 351 958 385 1018
rect 535 842 569 1018
rect 627 842 661 1018
rect 722 642 756 1018
rect 811 642 845 1018
<< poly >>
rect 120 1030 150 1056
rect 215 1030 245 1056
rect 307 1030 337 1056
rect 586 1030 616 1056
rect 681 1030 711 1056
rect 767 1030 797 1056
rect 120 781 150 830
rect 102 765 168 781
rect 102 731 118 765
rect 152 731 168 765
rect 102 715 168 731
rect 120 408 150 715
rect 215 543 245 946
rect 307 679 337 946
rect 289 663 355 679
rect 289 629 305 663
rect 339 629 355 663
rect 289 613 355 629
rect 473 663 539 679
rect 473 629 489 663
rect 523 629 539 663
rect 473 613 539 629
rect 197 527 263 543
rect 197 493 213 527
rect 247 493 263 527
rect 197 477 263 493
rect 215 324 245 477
rect 307 324 337 613
rect 381 527 447 543
rect 381 493 397 527
rect 431 493 447 527
rect 381 477 447 493
rect 399 324 429 477
rect 491 324 521 613
rect 586 543 616 830
rect 568 527 634 543
rect 568 493 584 527
rect 618 493 634 527
rect 568 477 634 493
rect 586 408 616 477
rect 681 389 711 630
rect 767 407 797 630
rect 767 391 861 407
rect 767 389 811 391
rect 681 359 811 389
rect 681 158 711 359
rect 767 357 811 359
rect 845 357 861 391
rect 767 341 861 357
rect 767 158 797 341
rect 120 32 150 58
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
rect 491 32 521 58
rect 586 32 616 58
rect 681 32 711 58
rect 767 32 797 58
<< polycont >>
rect 118 731 152 765
rect 305 629 339 663
rect 489 629 523 663
rect 213 493 247 527
rect 397 493 431 527
rect 584 493 618 527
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
rect 75 1018 109 1034
rect 167 1018 201 1071
rect 167 942 201 958
rect 351 1018 385 1034
rect 351 935 385 958
rect 535 1018 569 1034
rect 75 826 109 842
rect 535 826 569 842
rect 627 1018 661 1071
rect 627 826 661 842
rect 722 1018 756 1034
rect 118 765 152 781
rect 29 731 118 765
rect 152 731 618 765
rect 29 697 63 731
rect 118 715 152 731
rect 305 663 339 679
rect 489 663 523 679
rect 339 629 489 663
rect 305 613 339 629
rect 489 613 523 629
rect 213 527 247 543
rect 397 527 431 543
rect 247 493 397 527
rect 213 477 247 493
rect 397 477 431 493
rect 584 527 618 731
rect 584 477 618 493
rect 719 642 722 663
rect 719 626 756 642
rect 811 1018 845 1071
rect 811 626 845 642
rect 719 527 753 626
rect 719 493 799 527
rect 75 396 109 412
rect 75 17 109 70
rect 167 312 201 328
rect 167 54 201 70
rect 259 323 293 328
rect 259 54 293 70
rect 351 312 385 328
rect 351 54 385 70
rect 443 323 477 328
rect 443 54 477 70
rect 535 312 569 328
rect 719 162 753 493
rect 811 391 845 407
rect 811 341 845 357
rect 535 54 569 70
rect 627 146 661 162
rect 719 146 756 162
rect 719 119 722 146
rect 627 17 661 70
rect 722 54 756 70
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
rect 75 901 109 935
rect 351 901 385 935
rect 535 901 569 935
rect 167 153 201 187
rect 259 312 293 323
rect 259 289 293 312
rect 351 153 385 187
rect 443 312 477 323
rect 443 289 477 312
rect 535 153 569 187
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
rect 345 935 391 947
rect 529 935 575 947
rect 69 901 75 935
rect 109 901 351 935
rect 385 901 535 935
rect 569 901 845 935
rect 69 889 115 901
rect 345 889 391 901
rect 529 889 575 901
rect 253 323 299 335
rect 351 323 385 889
rect 811 403 845 901
rect 805 391 851 403
rect 805 357 811 391
rect 845 357 851 391
rect 805 345 851 357
rect 437 323 483 335
rect 253 289 259 323
rect 293 289 443 323
rect 477 289 483 323
rect 253 277 299 289
rect 437 277 483 289
rect 161 187 207 199
rect 345 187 391 199
rect 529 187 575 199
rect 161 153 167 187
rect 201 153 351 187
rect 385 153 535 187
rect 569 153 575 187
rect 161 141 207 153
rect 345 141 391 153
rect 529 141 575 153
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
flabel locali 213 493 247 527 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel locali 489 629 523 663 0 FreeSans 0 0 0 0 B
port 2 nsew
flabel locali 29 697 63 731 0 FreeSans 0 0 0 0 CLK
port 3 nsew
flabel metal1 0 -96 920 96 0 FreeSans 0 0 0 0 VGND
port 4 nsew ground default
flabel pwell 0 0 920 544 0 FreeSans 0 0 0 0 VNB
port 5 nsew
flabel nwell 0 544 920 1088 0 FreeSans 0 0 0 0 VPB
port 6 nsew
flabel metal1 0 992 920 1184 0 FreeSans 0 0 0 0 VPWR
port 7 nsew power default
flabel locali 765 493 799 527 0 FreeSans 0 0 0 0 Y
port 8 nsew
flabel locali 259 85 293 119 0 FreeSans 0 0 0 0 X
<< properties >>
string FIXED_BBOX 0 0 920 1088
string GENERATOR usdyn/layout/magic.py from cells/dnor2_ntp_4/dnor2_ntp_4.stick
string MASKHINTS_NSDM 0 -38 920 544
string MASKHINTS_PSDM 0 544 920 1126
<< end >>
