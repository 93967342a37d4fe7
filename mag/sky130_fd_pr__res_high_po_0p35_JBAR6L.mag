magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1295 -6676 1295 6676
<< xpolycontact >>
rect -35 4984 35 5416
rect -35 -5416 35 -4984
<< ppolyres >>
rect -35 -4984 35 4984
<< viali >>
rect -19 5001 19 5398
rect -19 -5398 19 -5001
<< metal1 >>
rect -25 5398 25 5410
rect -25 5001 -19 5398
rect 19 5001 25 5398
rect -25 4989 25 5001
rect -25 -5001 25 -4989
rect -25 -5398 -19 -5001
rect 19 -5398 25 -5001
rect -25 -5410 25 -5398
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 50 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 46.798k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
