magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 276 1088
<< pwell >>
rect 0 0 276 544
<< nmos >>
rect 123 58 153 142
<< pmos >>
rect 123 946 153 1030
<< ndiff >>
rect 63 130 123 142
rect 63 70 75 130
rect 109 70 123 130
rect 63 58 123 70
rect 153 130 213 142
rect 153 70 167 130
rect 201 70 213 130
rect 153 58 213 70
<< pdiff >>
rect 63 1018 123 1030
rect 63 958 75 1018
rect 109 958 123 1018
rect 63 946 123 958
rect 153 1018 213 1030
rect 153 958 167 1018
rect 201 958 213 1018
rect 153 946 213 958
<< ndiffc >>
rect 75 70 109 130
rect 167 70 201 130
<< pdiffc >>
rect 75 958 109 1018
rect 167 958 201 1018
<< poly >>
rect 123 1030 153 1056
rect 123 747 153 946
rect 123 731 217 747
rect 123 699 167 731
rect 151 697 167 699
rect 201 697 217 731
rect 151 681 217 697
rect 59 391 125 407
rect 59 357 75 391
rect 109 389 125 391
rect 109 357 153 389
rect 59 341 153 357
rect 123 142 153 341
rect 123 32 153 58
<< polycont >>
rect 167 697 201 731
rect 75 357 109 391
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
rect 75 1018 109 1034
rect 75 459 109 958
rect 167 1018 201 1071
rect 167 942 201 958
rect 29 425 109 459
rect 75 391 109 425
rect 75 341 109 357
rect 167 731 201 747
rect 167 663 201 697
rect 167 629 247 663
rect 75 130 109 146
rect 75 17 109 70
rect 167 130 201 629
rect 167 51 201 70
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 1105 276 1184
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
rect 0 992 276 1071
rect 0 17 276 96
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -96 276 -17
<< labels >>
flabel metal1 0 -96 276 96 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground default
flabel pwell 0 0 276 544 0 FreeSans 0 0 0 0 VNB
port 2 nsew ground default
flabel nwell 0 544 276 1088 0 FreeSans 0 0 0 0 VPB
port 3 nsew power default
flabel metal1 0 992 276 1184 0 FreeSans 0 0 0 0 VPWR
port 4 nsew power default
flabel locali 29 425 63 459 0 FreeSans 0 0 0 0 HI
port 5 nsew
flabel locali 213 629 247 663 0 FreeSans 0 0 0 0 LO
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 276 1088
string GENERATOR usdyn/layout/magic.py from cells/conb_1/conb_1.stick
string MASKHINTS_NSDM 0 -38 276 544
string MASKHINTS_PSDM 0 544 276 1126
<< end >>
