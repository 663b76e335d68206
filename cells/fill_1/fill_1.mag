magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 92 1088
<< pwell >>
rect 0 0 92 544
<< locali >>
rect 0 1071 29 1105
rect 63 1071 92 1105
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 1071 63 1105
rect 29 -17 63 17
<< metal1 >>
rect 0 1105 92 1184
rect 0 1071 29 1105
rect 63 1071 92 1105
rect 0 992 92 1071
rect 0 17 92 96
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -96 92 -17
<< labels >>
flabel metal1 0 -96 92 96 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground default
flabel pwell 0 0 92 544 0 FreeSans 0 0 0 0 VNB
port 2 nsew ground default
flabel nwell 0 544 92 1088 0 FreeSans 0 0 0 0 VPB
port 3 nsew power default
flabel metal1 0 992 92 1184 0 FreeSans 0 0 0 0 VPWR
port 4 nsew power default
<< properties >>
string FIXED_BBOX 0 0 92 1088
string GENERATOR usdyn/layout/magic.py from cells/fill_1/fill_1.stick
string MASKHINTS_NSDM 0 -38 92 544
string MASKHINTS_PSDM 0 544 92 1126
<< end >>
