magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1590 -4163 1590 4163
<< xpolycontact >>
rect -330 2471 -48 2903
rect -330 -2903 -48 -2471
rect 48 2471 330 2903
rect 48 -2903 330 -2471
<< ppolyres >>
rect -330 -2471 -48 2471
rect 48 -2471 330 2471
<< viali >>
rect -314 2488 -64 2885
rect 64 2488 314 2885
rect -314 -2885 -64 -2488
rect 64 -2885 314 -2488
<< metal1 >>
rect -320 2885 -58 2897
rect -320 2488 -314 2885
rect -64 2488 -58 2885
rect -320 2476 -58 2488
rect 58 2885 320 2897
rect 58 2488 64 2885
rect 314 2488 320 2885
rect 58 2476 320 2488
rect -320 -2488 -58 -2476
rect -320 -2885 -314 -2488
rect -64 -2885 -58 -2488
rect -320 -2897 -58 -2885
rect 58 -2488 320 -2476
rect 58 -2885 64 -2488
rect 314 -2885 320 -2488
rect 58 -2897 320 -2885
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 24.87 m 1 nx 2 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 5.917k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
