magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1378 -3597 1378 3597
<< xpolycontact >>
rect -118 1905 -48 2337
rect -118 -2337 -48 -1905
rect 48 1905 118 2337
rect 48 -2337 118 -1905
<< ppolyres >>
rect -118 -1905 -48 1905
rect 48 -1905 118 1905
<< viali >>
rect -102 1922 -64 2319
rect 64 1922 102 2319
rect -102 -2319 -64 -1922
rect 64 -2319 102 -1922
<< metal1 >>
rect -108 2319 -58 2331
rect -108 1922 -102 2319
rect -64 1922 -58 2319
rect -108 1910 -58 1922
rect 58 2319 108 2331
rect 58 1922 64 2319
rect 102 1922 108 2319
rect 58 1910 108 1922
rect -108 -1922 -58 -1910
rect -108 -2319 -102 -1922
rect -64 -2319 -58 -1922
rect -108 -2331 -58 -2319
rect 58 -1922 108 -1910
rect 58 -2319 64 -1922
rect 102 -2319 108 -1922
rect 58 -2331 108 -2319
<< properties >>
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.350 l 19.21 m 1 nx 2 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 18.665k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
