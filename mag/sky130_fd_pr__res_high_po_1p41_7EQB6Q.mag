magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2346 -1816 2346 1816
<< xpolycontact >>
rect -1086 124 -804 556
rect -1086 -556 -804 -124
rect -708 124 -426 556
rect -708 -556 -426 -124
rect -330 124 -48 556
rect -330 -556 -48 -124
rect 48 124 330 556
rect 48 -556 330 -124
rect 426 124 708 556
rect 426 -556 708 -124
rect 804 124 1086 556
rect 804 -556 1086 -124
<< ppolyres >>
rect -1086 -124 -804 124
rect -708 -124 -426 124
rect -330 -124 -48 124
rect 48 -124 330 124
rect 426 -124 708 124
rect 804 -124 1086 124
<< viali >>
rect -1070 141 -820 538
rect -692 141 -442 538
rect -314 141 -64 538
rect 64 141 314 538
rect 442 141 692 538
rect 820 141 1070 538
rect -1070 -538 -820 -141
rect -692 -538 -442 -141
rect -314 -538 -64 -141
rect 64 -538 314 -141
rect 442 -538 692 -141
rect 820 -538 1070 -141
<< metal1 >>
rect -1076 538 -814 550
rect -1076 141 -1070 538
rect -820 141 -814 538
rect -1076 129 -814 141
rect -698 538 -436 550
rect -698 141 -692 538
rect -442 141 -436 538
rect -698 129 -436 141
rect -320 538 -58 550
rect -320 141 -314 538
rect -64 141 -58 538
rect -320 129 -58 141
rect 58 538 320 550
rect 58 141 64 538
rect 314 141 320 538
rect 58 129 320 141
rect 436 538 698 550
rect 436 141 442 538
rect 692 141 698 538
rect 436 129 698 141
rect 814 538 1076 550
rect 814 141 820 538
rect 1070 141 1076 538
rect 814 129 1076 141
rect -1076 -141 -814 -129
rect -1076 -538 -1070 -141
rect -820 -538 -814 -141
rect -1076 -550 -814 -538
rect -698 -141 -436 -129
rect -698 -538 -692 -141
rect -442 -538 -436 -141
rect -698 -550 -436 -538
rect -320 -141 -58 -129
rect -320 -538 -314 -141
rect -64 -538 -58 -141
rect -320 -550 -58 -538
rect 58 -141 320 -129
rect 58 -538 64 -141
rect 314 -538 320 -141
rect 58 -550 320 -538
rect 436 -141 698 -129
rect 436 -538 442 -141
rect 692 -538 698 -141
rect 436 -550 698 -538
rect 814 -141 1076 -129
rect 814 -538 820 -141
rect 1070 -538 1076 -141
rect 814 -550 1076 -538
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 1.4 m 1 nx 6 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 593.872 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
