magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1401 -3676 1401 3676
<< xpolycontact >>
rect -141 1984 141 2416
rect -141 -2416 141 -1984
<< ppolyres >>
rect -141 -1984 141 1984
<< viali >>
rect -125 2001 125 2398
rect -125 -2398 125 -2001
<< metal1 >>
rect -131 2398 131 2410
rect -131 2001 -125 2398
rect 125 2001 131 2398
rect -131 1989 131 2001
rect -131 -2001 131 -1989
rect -131 -2398 -125 -2001
rect 125 -2398 131 -2001
rect -131 -2410 131 -2398
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 20 m 1 nx 1 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 4.812k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
