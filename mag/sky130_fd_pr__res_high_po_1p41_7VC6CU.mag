magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1590 -4104 1590 4104
<< xpolycontact >>
rect -330 2412 -48 2844
rect -330 -2844 -48 -2412
rect 48 2412 330 2844
rect 48 -2844 330 -2412
<< ppolyres >>
rect -330 -2412 -48 2412
rect 48 -2412 330 2412
<< viali >>
rect -314 2429 -64 2826
rect 64 2429 314 2826
rect -314 -2826 -64 -2429
rect 64 -2826 314 -2429
<< metal1 >>
rect -320 2826 -58 2838
rect -320 2429 -314 2826
rect -64 2429 -58 2826
rect -320 2417 -58 2429
rect 58 2826 320 2838
rect 58 2429 64 2826
rect 314 2429 320 2826
rect 58 2417 320 2429
rect -320 -2429 -58 -2417
rect -320 -2826 -314 -2429
rect -64 -2826 -58 -2429
rect -320 -2838 -58 -2826
rect 58 -2429 320 -2417
rect 58 -2826 64 -2429
rect 314 -2826 320 -2429
rect 58 -2838 320 -2826
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 24.28 m 1 nx 2 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 5.783k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
