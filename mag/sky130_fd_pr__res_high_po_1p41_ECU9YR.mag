magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -4614 -1816 4614 1816
<< xpolycontact >>
rect -3354 124 -3072 556
rect -3354 -556 -3072 -124
rect -2976 124 -2694 556
rect -2976 -556 -2694 -124
rect -2598 124 -2316 556
rect -2598 -556 -2316 -124
rect -2220 124 -1938 556
rect -2220 -556 -1938 -124
rect -1842 124 -1560 556
rect -1842 -556 -1560 -124
rect -1464 124 -1182 556
rect -1464 -556 -1182 -124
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
rect 1182 124 1464 556
rect 1182 -556 1464 -124
rect 1560 124 1842 556
rect 1560 -556 1842 -124
rect 1938 124 2220 556
rect 1938 -556 2220 -124
rect 2316 124 2598 556
rect 2316 -556 2598 -124
rect 2694 124 2976 556
rect 2694 -556 2976 -124
rect 3072 124 3354 556
rect 3072 -556 3354 -124
<< ppolyres >>
rect -3354 -124 -3072 124
rect -2976 -124 -2694 124
rect -2598 -124 -2316 124
rect -2220 -124 -1938 124
rect -1842 -124 -1560 124
rect -1464 -124 -1182 124
rect -1086 -124 -804 124
rect -708 -124 -426 124
rect -330 -124 -48 124
rect 48 -124 330 124
rect 426 -124 708 124
rect 804 -124 1086 124
rect 1182 -124 1464 124
rect 1560 -124 1842 124
rect 1938 -124 2220 124
rect 2316 -124 2598 124
rect 2694 -124 2976 124
rect 3072 -124 3354 124
<< viali >>
rect -3338 141 -3088 538
rect -2960 141 -2710 538
rect -2582 141 -2332 538
rect -2204 141 -1954 538
rect -1826 141 -1576 538
rect -1448 141 -1198 538
rect -1070 141 -820 538
rect -692 141 -442 538
rect -314 141 -64 538
rect 64 141 314 538
rect 442 141 692 538
rect 820 141 1070 538
rect 1198 141 1448 538
rect 1576 141 1826 538
rect 1954 141 2204 538
rect 2332 141 2582 538
rect 2710 141 2960 538
rect 3088 141 3338 538
rect -3338 -538 -3088 -141
rect -2960 -538 -2710 -141
rect -2582 -538 -2332 -141
rect -2204 -538 -1954 -141
rect -1826 -538 -1576 -141
rect -1448 -538 -1198 -141
rect -1070 -538 -820 -141
rect -692 -538 -442 -141
rect -314 -538 -64 -141
rect 64 -538 314 -141
rect 442 -538 692 -141
rect 820 -538 1070 -141
rect 1198 -538 1448 -141
rect 1576 -538 1826 -141
rect 1954 -538 2204 -141
rect 2332 -538 2582 -141
rect 2710 -538 2960 -141
rect 3088 -538 3338 -141
<< metal1 >>
rect -3344 538 -3082 550
rect -3344 141 -3338 538
rect -3088 141 -3082 538
rect -3344 129 -3082 141
rect -2966 538 -2704 550
rect -2966 141 -2960 538
rect -2710 141 -2704 538
rect -2966 129 -2704 141
rect -2588 538 -2326 550
rect -2588 141 -2582 538
rect -2332 141 -2326 538
rect -2588 129 -2326 141
rect -2210 538 -1948 550
rect -2210 141 -2204 538
rect -1954 141 -1948 538
rect -2210 129 -1948 141
rect -1832 538 -1570 550
rect -1832 141 -1826 538
rect -1576 141 -1570 538
rect -1832 129 -1570 141
rect -1454 538 -1192 550
rect -1454 141 -1448 538
rect -1198 141 -1192 538
rect -1454 129 -1192 141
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
rect 1192 538 1454 550
rect 1192 141 1198 538
rect 1448 141 1454 538
rect 1192 129 1454 141
rect 1570 538 1832 550
rect 1570 141 1576 538
rect 1826 141 1832 538
rect 1570 129 1832 141
rect 1948 538 2210 550
rect 1948 141 1954 538
rect 2204 141 2210 538
rect 1948 129 2210 141
rect 2326 538 2588 550
rect 2326 141 2332 538
rect 2582 141 2588 538
rect 2326 129 2588 141
rect 2704 538 2966 550
rect 2704 141 2710 538
rect 2960 141 2966 538
rect 2704 129 2966 141
rect 3082 538 3344 550
rect 3082 141 3088 538
rect 3338 141 3344 538
rect 3082 129 3344 141
rect -3344 -141 -3082 -129
rect -3344 -538 -3338 -141
rect -3088 -538 -3082 -141
rect -3344 -550 -3082 -538
rect -2966 -141 -2704 -129
rect -2966 -538 -2960 -141
rect -2710 -538 -2704 -141
rect -2966 -550 -2704 -538
rect -2588 -141 -2326 -129
rect -2588 -538 -2582 -141
rect -2332 -538 -2326 -141
rect -2588 -550 -2326 -538
rect -2210 -141 -1948 -129
rect -2210 -538 -2204 -141
rect -1954 -538 -1948 -141
rect -2210 -550 -1948 -538
rect -1832 -141 -1570 -129
rect -1832 -538 -1826 -141
rect -1576 -538 -1570 -141
rect -1832 -550 -1570 -538
rect -1454 -141 -1192 -129
rect -1454 -538 -1448 -141
rect -1198 -538 -1192 -141
rect -1454 -550 -1192 -538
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
rect 1192 -141 1454 -129
rect 1192 -538 1198 -141
rect 1448 -538 1454 -141
rect 1192 -550 1454 -538
rect 1570 -141 1832 -129
rect 1570 -538 1576 -141
rect 1826 -538 1832 -141
rect 1570 -550 1832 -538
rect 1948 -141 2210 -129
rect 1948 -538 1954 -141
rect 2204 -538 2210 -141
rect 1948 -550 2210 -538
rect 2326 -141 2588 -129
rect 2326 -538 2332 -141
rect 2582 -538 2588 -141
rect 2326 -550 2588 -538
rect 2704 -141 2966 -129
rect 2704 -538 2710 -141
rect 2960 -538 2966 -141
rect 2704 -550 2966 -538
rect 3082 -141 3344 -129
rect 3082 -538 3088 -141
rect 3338 -538 3344 -141
rect 3082 -550 3344 -538
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 1.4 m 1 nx 18 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 593.872 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
