magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1461 -3676 1461 3676
<< xpolycontact >>
rect -201 1984 -131 2416
rect -201 -2416 -131 -1984
rect -35 1984 35 2416
rect -35 -2416 35 -1984
rect 131 1984 201 2416
rect 131 -2416 201 -1984
<< ppolyres >>
rect -201 -1984 -131 1984
rect -35 -1984 35 1984
rect 131 -1984 201 1984
<< viali >>
rect -185 2001 -147 2398
rect -19 2001 19 2398
rect 147 2001 185 2398
rect -185 -2398 -147 -2001
rect -19 -2398 19 -2001
rect 147 -2398 185 -2001
<< metal1 >>
rect -191 2398 -141 2410
rect -191 2001 -185 2398
rect -147 2001 -141 2398
rect -191 1989 -141 2001
rect -25 2398 25 2410
rect -25 2001 -19 2398
rect 19 2001 25 2398
rect -25 1989 25 2001
rect 141 2398 191 2410
rect 141 2001 147 2398
rect 185 2001 191 2398
rect 141 1989 191 2001
rect -191 -2001 -141 -1989
rect -191 -2398 -185 -2001
rect -147 -2398 -141 -2001
rect -191 -2410 -141 -2398
rect -25 -2001 25 -1989
rect -25 -2398 -19 -2001
rect 19 -2398 25 -2001
rect -25 -2410 25 -2398
rect 141 -2001 191 -1989
rect 141 -2398 147 -2001
rect 185 -2398 191 -2001
rect 141 -2410 191 -2398
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 20 m 1 nx 3 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 19.387k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
