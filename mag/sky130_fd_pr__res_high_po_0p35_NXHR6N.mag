magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1378 -3276 1378 3276
<< xpolycontact >>
rect -118 1584 -48 2016
rect -118 -2016 -48 -1584
rect 48 1584 118 2016
rect 48 -2016 118 -1584
<< ppolyres >>
rect -118 -1584 -48 1584
rect 48 -1584 118 1584
<< viali >>
rect -102 1601 -64 1998
rect 64 1601 102 1998
rect -102 -1998 -64 -1601
rect 64 -1998 102 -1601
<< metal1 >>
rect -108 1998 -58 2010
rect -108 1601 -102 1998
rect -64 1601 -58 1998
rect -108 1589 -58 1601
rect 58 1998 108 2010
rect 58 1601 64 1998
rect 102 1601 108 1998
rect 58 1589 108 1601
rect -108 -1601 -58 -1589
rect -108 -1998 -102 -1601
rect -64 -1998 -58 -1601
rect -108 -2010 -58 -1998
rect 58 -1601 108 -1589
rect 58 -1998 64 -1601
rect 102 -1998 108 -1601
rect 58 -2010 108 -1998
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 16 m 1 nx 2 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 15.732k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
