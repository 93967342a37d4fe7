magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1378 -1926 1378 1926
<< xpolycontact >>
rect -118 234 -48 666
rect -118 -666 -48 -234
rect 48 234 118 666
rect 48 -666 118 -234
<< ppolyres >>
rect -118 -234 -48 234
rect 48 -234 118 234
<< viali >>
rect -102 251 -64 648
rect 64 251 102 648
rect -102 -648 -64 -251
rect 64 -648 102 -251
<< metal1 >>
rect -108 648 -58 660
rect -108 251 -102 648
rect -64 251 -58 648
rect -108 239 -58 251
rect 58 648 108 660
rect 58 251 64 648
rect 102 251 108 648
rect 58 239 108 251
rect -108 -251 -58 -239
rect -108 -648 -102 -251
rect -64 -648 -58 -251
rect -108 -660 -58 -648
rect 58 -251 108 -239
rect 58 -648 64 -251
rect 102 -648 108 -251
rect 58 -660 108 -648
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 2.5 m 1 nx 2 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 3.397k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
