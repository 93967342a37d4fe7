magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -8016 -1816 8016 1816
<< xpolycontact >>
rect -6756 124 -6474 556
rect -6756 -556 -6474 -124
rect -6378 124 -6096 556
rect -6378 -556 -6096 -124
rect -6000 124 -5718 556
rect -6000 -556 -5718 -124
rect -5622 124 -5340 556
rect -5622 -556 -5340 -124
rect -5244 124 -4962 556
rect -5244 -556 -4962 -124
rect -4866 124 -4584 556
rect -4866 -556 -4584 -124
rect -4488 124 -4206 556
rect -4488 -556 -4206 -124
rect -4110 124 -3828 556
rect -4110 -556 -3828 -124
rect -3732 124 -3450 556
rect -3732 -556 -3450 -124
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
rect 3450 124 3732 556
rect 3450 -556 3732 -124
rect 3828 124 4110 556
rect 3828 -556 4110 -124
rect 4206 124 4488 556
rect 4206 -556 4488 -124
rect 4584 124 4866 556
rect 4584 -556 4866 -124
rect 4962 124 5244 556
rect 4962 -556 5244 -124
rect 5340 124 5622 556
rect 5340 -556 5622 -124
rect 5718 124 6000 556
rect 5718 -556 6000 -124
rect 6096 124 6378 556
rect 6096 -556 6378 -124
rect 6474 124 6756 556
rect 6474 -556 6756 -124
<< ppolyres >>
rect -6756 -124 -6474 124
rect -6378 -124 -6096 124
rect -6000 -124 -5718 124
rect -5622 -124 -5340 124
rect -5244 -124 -4962 124
rect -4866 -124 -4584 124
rect -4488 -124 -4206 124
rect -4110 -124 -3828 124
rect -3732 -124 -3450 124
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
rect 3450 -124 3732 124
rect 3828 -124 4110 124
rect 4206 -124 4488 124
rect 4584 -124 4866 124
rect 4962 -124 5244 124
rect 5340 -124 5622 124
rect 5718 -124 6000 124
rect 6096 -124 6378 124
rect 6474 -124 6756 124
<< viali >>
rect -6740 141 -6490 538
rect -6362 141 -6112 538
rect -5984 141 -5734 538
rect -5606 141 -5356 538
rect -5228 141 -4978 538
rect -4850 141 -4600 538
rect -4472 141 -4222 538
rect -4094 141 -3844 538
rect -3716 141 -3466 538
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
rect 3466 141 3716 538
rect 3844 141 4094 538
rect 4222 141 4472 538
rect 4600 141 4850 538
rect 4978 141 5228 538
rect 5356 141 5606 538
rect 5734 141 5984 538
rect 6112 141 6362 538
rect 6490 141 6740 538
rect -6740 -538 -6490 -141
rect -6362 -538 -6112 -141
rect -5984 -538 -5734 -141
rect -5606 -538 -5356 -141
rect -5228 -538 -4978 -141
rect -4850 -538 -4600 -141
rect -4472 -538 -4222 -141
rect -4094 -538 -3844 -141
rect -3716 -538 -3466 -141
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
rect 3466 -538 3716 -141
rect 3844 -538 4094 -141
rect 4222 -538 4472 -141
rect 4600 -538 4850 -141
rect 4978 -538 5228 -141
rect 5356 -538 5606 -141
rect 5734 -538 5984 -141
rect 6112 -538 6362 -141
rect 6490 -538 6740 -141
<< metal1 >>
rect -6746 538 -6484 550
rect -6746 141 -6740 538
rect -6490 141 -6484 538
rect -6746 129 -6484 141
rect -6368 538 -6106 550
rect -6368 141 -6362 538
rect -6112 141 -6106 538
rect -6368 129 -6106 141
rect -5990 538 -5728 550
rect -5990 141 -5984 538
rect -5734 141 -5728 538
rect -5990 129 -5728 141
rect -5612 538 -5350 550
rect -5612 141 -5606 538
rect -5356 141 -5350 538
rect -5612 129 -5350 141
rect -5234 538 -4972 550
rect -5234 141 -5228 538
rect -4978 141 -4972 538
rect -5234 129 -4972 141
rect -4856 538 -4594 550
rect -4856 141 -4850 538
rect -4600 141 -4594 538
rect -4856 129 -4594 141
rect -4478 538 -4216 550
rect -4478 141 -4472 538
rect -4222 141 -4216 538
rect -4478 129 -4216 141
rect -4100 538 -3838 550
rect -4100 141 -4094 538
rect -3844 141 -3838 538
rect -4100 129 -3838 141
rect -3722 538 -3460 550
rect -3722 141 -3716 538
rect -3466 141 -3460 538
rect -3722 129 -3460 141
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
rect 3460 538 3722 550
rect 3460 141 3466 538
rect 3716 141 3722 538
rect 3460 129 3722 141
rect 3838 538 4100 550
rect 3838 141 3844 538
rect 4094 141 4100 538
rect 3838 129 4100 141
rect 4216 538 4478 550
rect 4216 141 4222 538
rect 4472 141 4478 538
rect 4216 129 4478 141
rect 4594 538 4856 550
rect 4594 141 4600 538
rect 4850 141 4856 538
rect 4594 129 4856 141
rect 4972 538 5234 550
rect 4972 141 4978 538
rect 5228 141 5234 538
rect 4972 129 5234 141
rect 5350 538 5612 550
rect 5350 141 5356 538
rect 5606 141 5612 538
rect 5350 129 5612 141
rect 5728 538 5990 550
rect 5728 141 5734 538
rect 5984 141 5990 538
rect 5728 129 5990 141
rect 6106 538 6368 550
rect 6106 141 6112 538
rect 6362 141 6368 538
rect 6106 129 6368 141
rect 6484 538 6746 550
rect 6484 141 6490 538
rect 6740 141 6746 538
rect 6484 129 6746 141
rect -6746 -141 -6484 -129
rect -6746 -538 -6740 -141
rect -6490 -538 -6484 -141
rect -6746 -550 -6484 -538
rect -6368 -141 -6106 -129
rect -6368 -538 -6362 -141
rect -6112 -538 -6106 -141
rect -6368 -550 -6106 -538
rect -5990 -141 -5728 -129
rect -5990 -538 -5984 -141
rect -5734 -538 -5728 -141
rect -5990 -550 -5728 -538
rect -5612 -141 -5350 -129
rect -5612 -538 -5606 -141
rect -5356 -538 -5350 -141
rect -5612 -550 -5350 -538
rect -5234 -141 -4972 -129
rect -5234 -538 -5228 -141
rect -4978 -538 -4972 -141
rect -5234 -550 -4972 -538
rect -4856 -141 -4594 -129
rect -4856 -538 -4850 -141
rect -4600 -538 -4594 -141
rect -4856 -550 -4594 -538
rect -4478 -141 -4216 -129
rect -4478 -538 -4472 -141
rect -4222 -538 -4216 -141
rect -4478 -550 -4216 -538
rect -4100 -141 -3838 -129
rect -4100 -538 -4094 -141
rect -3844 -538 -3838 -141
rect -4100 -550 -3838 -538
rect -3722 -141 -3460 -129
rect -3722 -538 -3716 -141
rect -3466 -538 -3460 -141
rect -3722 -550 -3460 -538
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
rect 3460 -141 3722 -129
rect 3460 -538 3466 -141
rect 3716 -538 3722 -141
rect 3460 -550 3722 -538
rect 3838 -141 4100 -129
rect 3838 -538 3844 -141
rect 4094 -538 4100 -141
rect 3838 -550 4100 -538
rect 4216 -141 4478 -129
rect 4216 -538 4222 -141
rect 4472 -538 4478 -141
rect 4216 -550 4478 -538
rect 4594 -141 4856 -129
rect 4594 -538 4600 -141
rect 4850 -538 4856 -141
rect 4594 -550 4856 -538
rect 4972 -141 5234 -129
rect 4972 -538 4978 -141
rect 5228 -538 5234 -141
rect 4972 -550 5234 -538
rect 5350 -141 5612 -129
rect 5350 -538 5356 -141
rect 5606 -538 5612 -141
rect 5350 -550 5612 -538
rect 5728 -141 5990 -129
rect 5728 -538 5734 -141
rect 5984 -538 5990 -141
rect 5728 -550 5990 -538
rect 6106 -141 6368 -129
rect 6106 -538 6112 -141
rect 6362 -538 6368 -141
rect 6106 -550 6368 -538
rect 6484 -141 6746 -129
rect 6484 -538 6490 -141
rect 6740 -538 6746 -141
rect 6484 -550 6746 -538
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 1.4 m 1 nx 36 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 593.872 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
