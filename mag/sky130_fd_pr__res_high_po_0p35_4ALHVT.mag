magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1378 -2276 1378 2276
<< xpolycontact >>
rect -118 584 -48 1016
rect -118 -1016 -48 -584
rect 48 584 118 1016
rect 48 -1016 118 -584
<< ppolyres >>
rect -118 -584 -48 584
rect 48 -584 118 584
<< viali >>
rect -102 601 -64 998
rect 64 601 102 998
rect -102 -998 -64 -601
rect 64 -998 102 -601
<< metal1 >>
rect -108 998 -58 1010
rect -108 601 -102 998
rect -64 601 -58 998
rect -108 589 -58 601
rect 58 998 108 1010
rect 58 601 64 998
rect 102 601 108 998
rect 58 589 108 601
rect -108 -601 -58 -589
rect -108 -998 -102 -601
rect -64 -998 -58 -601
rect -108 -1010 -58 -998
rect 58 -601 108 -589
rect 58 -998 64 -601
rect 102 -998 108 -601
rect 58 -1010 108 -998
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 6 m 1 nx 2 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 6.595k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
