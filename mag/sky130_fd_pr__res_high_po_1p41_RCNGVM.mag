magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1401 -3926 1401 3926
<< xpolycontact >>
rect -141 2234 141 2666
rect -141 -2666 141 -2234
<< ppolyres >>
rect -141 -2234 141 2234
<< viali >>
rect -125 2251 125 2648
rect -125 -2648 125 -2251
<< metal1 >>
rect -131 2648 131 2660
rect -131 2251 -125 2648
rect 125 2251 131 2648
rect -131 2239 131 2251
rect -131 -2251 131 -2239
rect -131 -2648 -125 -2251
rect 125 -2648 131 -2251
rect -131 -2660 131 -2648
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 22.5 m 1 nx 1 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 5.379k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
