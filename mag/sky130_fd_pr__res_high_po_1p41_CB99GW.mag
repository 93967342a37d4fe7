magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1590 -2866 1590 2866
<< xpolycontact >>
rect -330 1174 -48 1606
rect -330 -1606 -48 -1174
rect 48 1174 330 1606
rect 48 -1606 330 -1174
<< ppolyres >>
rect -330 -1174 -48 1174
rect 48 -1174 330 1174
<< viali >>
rect -314 1191 -64 1588
rect 64 1191 314 1588
rect -314 -1588 -64 -1191
rect 64 -1588 314 -1191
<< metal1 >>
rect -320 1588 -58 1600
rect -320 1191 -314 1588
rect -64 1191 -58 1588
rect -320 1179 -58 1191
rect 58 1588 320 1600
rect 58 1191 64 1588
rect 314 1191 320 1588
rect 58 1179 320 1191
rect -320 -1191 -58 -1179
rect -320 -1588 -314 -1191
rect -64 -1588 -58 -1191
rect -320 -1600 -58 -1588
rect 58 -1191 320 -1179
rect 58 -1588 64 -1191
rect 314 -1588 320 -1191
rect 58 -1600 320 -1588
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 11.9 m 1 nx 2 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 2.975k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
