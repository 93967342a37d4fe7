magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1378 -5676 1378 5676
<< xpolycontact >>
rect -118 3984 -48 4416
rect -118 -4416 -48 -3984
rect 48 3984 118 4416
rect 48 -4416 118 -3984
<< ppolyres >>
rect -118 -3984 -48 3984
rect 48 -3984 118 3984
<< viali >>
rect -102 4001 -64 4398
rect 64 4001 102 4398
rect -102 -4398 -64 -4001
rect 64 -4398 102 -4001
<< metal1 >>
rect -108 4398 -58 4410
rect -108 4001 -102 4398
rect -64 4001 -58 4398
rect -108 3989 -58 4001
rect 58 4398 108 4410
rect 58 4001 64 4398
rect 102 4001 108 4398
rect 58 3989 108 4001
rect -108 -4001 -58 -3989
rect -108 -4398 -102 -4001
rect -64 -4398 -58 -4001
rect -108 -4410 -58 -4398
rect 58 -4001 108 -3989
rect 58 -4398 64 -4001
rect 102 -4398 108 -4001
rect 58 -4410 108 -4398
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 40 m 1 nx 2 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 37.661k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
