magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 184 1088
<< pwell >>
rect 0 0 184 544
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 184 1105
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 0 1105 184 1184
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 184 1105
rect 0 992 184 1071
rect 0 17 184 96
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -96 184 -17
<< labels >>
flabel metal1 0 -96 184 96 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground default
flabel pwell 0 0 184 544 0 FreeSans 0 0 0 0 VNB
port 2 nsew ground default
flabel nwell 0 544 184 1088 0 FreeSans 0 0 0 0 VPB
port 3 nsew power default
flabel metal1 0 992 184 1184 0 FreeSans 0 0 0 0 VPWR
port 4 nsew power default
<< properties >>
string FIXED_BBOX 0 0 184 1088
string GENERATOR usdyn/layout/magic.py from cells/fill_2/fill_2.stick
string MASKHINTS_NSDM 0 -38 184 544
string MASKHINTS_PSDM 0 544 184 1126
<< end >>
