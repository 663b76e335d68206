magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 544 552 1088
<< pwell >>
rect 0 0 552 544
<< nmos >>
rect 123 58 153 318
rect 215 58 245 318
rect 307 58 337 318
rect 399 58 429 318
<< pmos >>
rect 123 630 153 1030
rect 215 630 245 1030
rect 307 630 337 1030
rect 399 630 429 1030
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
rect 429 306 489 318
rect 429 70 443 306
rect 477 70 489 306
rect 429 58 489 70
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
rect 429 1018 489 1030
rect 429 642 443 1018
rect 477 642 489 1018
rect 429 630 489 642
<< ndiffc >>
rect 75 70 109 306
rect 167 70 201 306
rect 259 70 293 306
rect 351 70 385 306
rect 443 70 477 306
<< pdiffc >>
rect 75 642 109 1018
rect 167 642 201 1018
rect 259 642 293 1018
rect 351 642 385 1018
rect 443 642 477 1018
<< poly >>
rect 123 1030 153 1056
rect 215 1030 245 1056
rect 307 1030 337 1056
rect 399 1030 429 1056
rect 123 475 153 630
rect 59 459 153 475
rect 59 425 75 459
rect 109 457 153 459
rect 215 457 245 630
rect 307 457 337 630
rect 399 457 429 630
rect 109 427 429 457
rect 109 425 153 427
rect 59 409 153 425
rect 123 318 153 409
rect 215 318 245 427
rect 307 318 337 427
rect 399 318 429 427
rect 123 32 153 58
rect 215 32 245 58
rect 307 32 337 58
rect 399 32 429 58
<< polycont >>
rect 75 425 109 459
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 552 1105
rect 75 1018 109 1071
rect 75 626 109 642
rect 167 1018 201 1034
rect 167 527 201 642
rect 259 1018 293 1071
rect 259 626 293 642
rect 351 1018 385 1034
rect 351 527 385 642
rect 443 1018 477 1071
rect 443 626 477 642
rect 167 493 385 527
rect 75 459 109 475
rect 29 425 75 459
rect 75 409 109 425
rect 75 306 109 322
rect 75 17 109 70
rect 167 306 201 493
rect 167 54 201 70
rect 259 306 293 322
rect 259 17 293 70
rect 351 306 385 493
rect 351 54 385 70
rect 443 306 477 322
rect 443 17 477 70
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 1105 552 1184
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 552 1105
rect 0 992 552 1071
rect 0 17 552 96
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -96 552 -17
<< labels >>
flabel locali 29 425 63 459 0 FreeSans 0 0 0 0 A
port 1 nsew
flabel metal1 0 -96 552 96 0 FreeSans 0 0 0 0 VGND
port 2 nsew ground default
flabel pwell 0 0 552 544 0 FreeSans 0 0 0 0 VNB
port 3 nsew
flabel nwell 0 544 552 1088 0 FreeSans 0 0 0 0 VPB
port 4 nsew power default
flabel metal1 0 992 552 1184 0 FreeSans 0 0 0 0 VPWR
port 5 nsew power default
flabel locali 213 493 247 527 0 FreeSans 0 0 0 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 552 1088
string GENERATOR usdyn/layout/magic.py from cells/inv_8/inv_8.stick
string MASKHINTS_NSDM 0 -38 552 544
string MASKHINTS_PSDM 0 544 552 1126
<< end >>
