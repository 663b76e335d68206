magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 544 130 1088
<< pwell >>
rect 0 0 92 544
<< psubdiff >>
rect 29 418 63 442
rect 29 68 63 92
<< nsubdiff >>
rect 29 996 63 1020
rect 29 646 63 670
<< psubdiffcont >>
rect 29 92 63 418
<< nsubdiffcont >>
rect 29 670 63 996
<< locali >>
rect 0 1071 29 1105
rect 63 1071 92 1105
rect 29 996 63 1071
rect 29 654 63 670
rect 29 418 63 434
rect 29 17 63 92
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
flabel metal1 0 992 92 1184 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power default
<< properties >>
string FIXED_BBOX 0 0 92 1088
string GENERATOR usdyn/layout/magic.py from cells/tap_1/tap_1.stick
string MASKHINTS_NSDM 0 -38 92 38 0 620 92 1050
string MASKHINTS_PSDM 0 38 92 468 0 1050 92 1126
<< end >>
