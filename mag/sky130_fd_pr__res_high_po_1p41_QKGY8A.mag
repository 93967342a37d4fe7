magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -4992 -3676 4992 3676
<< xpolycontact >>
rect -3732 1984 -3450 2416
rect -3732 -2416 -3450 -1984
rect -3354 1984 -3072 2416
rect -3354 -2416 -3072 -1984
rect -2976 1984 -2694 2416
rect -2976 -2416 -2694 -1984
rect -2598 1984 -2316 2416
rect -2598 -2416 -2316 -1984
rect -2220 1984 -1938 2416
rect -2220 -2416 -1938 -1984
rect -1842 1984 -1560 2416
rect -1842 -2416 -1560 -1984
rect -1464 1984 -1182 2416
rect -1464 -2416 -1182 -1984
rect -1086 1984 -804 2416
rect -1086 -2416 -804 -1984
rect -708 1984 -426 2416
rect -708 -2416 -426 -1984
rect -330 1984 -48 2416
rect -330 -2416 -48 -1984
rect 48 1984 330 2416
rect 48 -2416 330 -1984
rect 426 1984 708 2416
rect 426 -2416 708 -1984
rect 804 1984 1086 2416
rect 804 -2416 1086 -1984
rect 1182 1984 1464 2416
rect 1182 -2416 1464 -1984
rect 1560 1984 1842 2416
rect 1560 -2416 1842 -1984
rect 1938 1984 2220 2416
rect 1938 -2416 2220 -1984
rect 2316 1984 2598 2416
rect 2316 -2416 2598 -1984
rect 2694 1984 2976 2416
rect 2694 -2416 2976 -1984
rect 3072 1984 3354 2416
rect 3072 -2416 3354 -1984
rect 3450 1984 3732 2416
rect 3450 -2416 3732 -1984
<< ppolyres >>
rect -3732 -1984 -3450 1984
rect -3354 -1984 -3072 1984
rect -2976 -1984 -2694 1984
rect -2598 -1984 -2316 1984
rect -2220 -1984 -1938 1984
rect -1842 -1984 -1560 1984
rect -1464 -1984 -1182 1984
rect -1086 -1984 -804 1984
rect -708 -1984 -426 1984
rect -330 -1984 -48 1984
rect 48 -1984 330 1984
rect 426 -1984 708 1984
rect 804 -1984 1086 1984
rect 1182 -1984 1464 1984
rect 1560 -1984 1842 1984
rect 1938 -1984 2220 1984
rect 2316 -1984 2598 1984
rect 2694 -1984 2976 1984
rect 3072 -1984 3354 1984
rect 3450 -1984 3732 1984
<< viali >>
rect -3716 2001 -3466 2398
rect -3338 2001 -3088 2398
rect -2960 2001 -2710 2398
rect -2582 2001 -2332 2398
rect -2204 2001 -1954 2398
rect -1826 2001 -1576 2398
rect -1448 2001 -1198 2398
rect -1070 2001 -820 2398
rect -692 2001 -442 2398
rect -314 2001 -64 2398
rect 64 2001 314 2398
rect 442 2001 692 2398
rect 820 2001 1070 2398
rect 1198 2001 1448 2398
rect 1576 2001 1826 2398
rect 1954 2001 2204 2398
rect 2332 2001 2582 2398
rect 2710 2001 2960 2398
rect 3088 2001 3338 2398
rect 3466 2001 3716 2398
rect -3716 -2398 -3466 -2001
rect -3338 -2398 -3088 -2001
rect -2960 -2398 -2710 -2001
rect -2582 -2398 -2332 -2001
rect -2204 -2398 -1954 -2001
rect -1826 -2398 -1576 -2001
rect -1448 -2398 -1198 -2001
rect -1070 -2398 -820 -2001
rect -692 -2398 -442 -2001
rect -314 -2398 -64 -2001
rect 64 -2398 314 -2001
rect 442 -2398 692 -2001
rect 820 -2398 1070 -2001
rect 1198 -2398 1448 -2001
rect 1576 -2398 1826 -2001
rect 1954 -2398 2204 -2001
rect 2332 -2398 2582 -2001
rect 2710 -2398 2960 -2001
rect 3088 -2398 3338 -2001
rect 3466 -2398 3716 -2001
<< metal1 >>
rect -3722 2398 -3460 2410
rect -3722 2001 -3716 2398
rect -3466 2001 -3460 2398
rect -3722 1989 -3460 2001
rect -3344 2398 -3082 2410
rect -3344 2001 -3338 2398
rect -3088 2001 -3082 2398
rect -3344 1989 -3082 2001
rect -2966 2398 -2704 2410
rect -2966 2001 -2960 2398
rect -2710 2001 -2704 2398
rect -2966 1989 -2704 2001
rect -2588 2398 -2326 2410
rect -2588 2001 -2582 2398
rect -2332 2001 -2326 2398
rect -2588 1989 -2326 2001
rect -2210 2398 -1948 2410
rect -2210 2001 -2204 2398
rect -1954 2001 -1948 2398
rect -2210 1989 -1948 2001
rect -1832 2398 -1570 2410
rect -1832 2001 -1826 2398
rect -1576 2001 -1570 2398
rect -1832 1989 -1570 2001
rect -1454 2398 -1192 2410
rect -1454 2001 -1448 2398
rect -1198 2001 -1192 2398
rect -1454 1989 -1192 2001
rect -1076 2398 -814 2410
rect -1076 2001 -1070 2398
rect -820 2001 -814 2398
rect -1076 1989 -814 2001
rect -698 2398 -436 2410
rect -698 2001 -692 2398
rect -442 2001 -436 2398
rect -698 1989 -436 2001
rect -320 2398 -58 2410
rect -320 2001 -314 2398
rect -64 2001 -58 2398
rect -320 1989 -58 2001
rect 58 2398 320 2410
rect 58 2001 64 2398
rect 314 2001 320 2398
rect 58 1989 320 2001
rect 436 2398 698 2410
rect 436 2001 442 2398
rect 692 2001 698 2398
rect 436 1989 698 2001
rect 814 2398 1076 2410
rect 814 2001 820 2398
rect 1070 2001 1076 2398
rect 814 1989 1076 2001
rect 1192 2398 1454 2410
rect 1192 2001 1198 2398
rect 1448 2001 1454 2398
rect 1192 1989 1454 2001
rect 1570 2398 1832 2410
rect 1570 2001 1576 2398
rect 1826 2001 1832 2398
rect 1570 1989 1832 2001
rect 1948 2398 2210 2410
rect 1948 2001 1954 2398
rect 2204 2001 2210 2398
rect 1948 1989 2210 2001
rect 2326 2398 2588 2410
rect 2326 2001 2332 2398
rect 2582 2001 2588 2398
rect 2326 1989 2588 2001
rect 2704 2398 2966 2410
rect 2704 2001 2710 2398
rect 2960 2001 2966 2398
rect 2704 1989 2966 2001
rect 3082 2398 3344 2410
rect 3082 2001 3088 2398
rect 3338 2001 3344 2398
rect 3082 1989 3344 2001
rect 3460 2398 3722 2410
rect 3460 2001 3466 2398
rect 3716 2001 3722 2398
rect 3460 1989 3722 2001
rect -3722 -2001 -3460 -1989
rect -3722 -2398 -3716 -2001
rect -3466 -2398 -3460 -2001
rect -3722 -2410 -3460 -2398
rect -3344 -2001 -3082 -1989
rect -3344 -2398 -3338 -2001
rect -3088 -2398 -3082 -2001
rect -3344 -2410 -3082 -2398
rect -2966 -2001 -2704 -1989
rect -2966 -2398 -2960 -2001
rect -2710 -2398 -2704 -2001
rect -2966 -2410 -2704 -2398
rect -2588 -2001 -2326 -1989
rect -2588 -2398 -2582 -2001
rect -2332 -2398 -2326 -2001
rect -2588 -2410 -2326 -2398
rect -2210 -2001 -1948 -1989
rect -2210 -2398 -2204 -2001
rect -1954 -2398 -1948 -2001
rect -2210 -2410 -1948 -2398
rect -1832 -2001 -1570 -1989
rect -1832 -2398 -1826 -2001
rect -1576 -2398 -1570 -2001
rect -1832 -2410 -1570 -2398
rect -1454 -2001 -1192 -1989
rect -1454 -2398 -1448 -2001
rect -1198 -2398 -1192 -2001
rect -1454 -2410 -1192 -2398
rect -1076 -2001 -814 -1989
rect -1076 -2398 -1070 -2001
rect -820 -2398 -814 -2001
rect -1076 -2410 -814 -2398
rect -698 -2001 -436 -1989
rect -698 -2398 -692 -2001
rect -442 -2398 -436 -2001
rect -698 -2410 -436 -2398
rect -320 -2001 -58 -1989
rect -320 -2398 -314 -2001
rect -64 -2398 -58 -2001
rect -320 -2410 -58 -2398
rect 58 -2001 320 -1989
rect 58 -2398 64 -2001
rect 314 -2398 320 -2001
rect 58 -2410 320 -2398
rect 436 -2001 698 -1989
rect 436 -2398 442 -2001
rect 692 -2398 698 -2001
rect 436 -2410 698 -2398
rect 814 -2001 1076 -1989
rect 814 -2398 820 -2001
rect 1070 -2398 1076 -2001
rect 814 -2410 1076 -2398
rect 1192 -2001 1454 -1989
rect 1192 -2398 1198 -2001
rect 1448 -2398 1454 -2001
rect 1192 -2410 1454 -2398
rect 1570 -2001 1832 -1989
rect 1570 -2398 1576 -2001
rect 1826 -2398 1832 -2001
rect 1570 -2410 1832 -2398
rect 1948 -2001 2210 -1989
rect 1948 -2398 1954 -2001
rect 2204 -2398 2210 -2001
rect 1948 -2410 2210 -2398
rect 2326 -2001 2588 -1989
rect 2326 -2398 2332 -2001
rect 2582 -2398 2588 -2001
rect 2326 -2410 2588 -2398
rect 2704 -2001 2966 -1989
rect 2704 -2398 2710 -2001
rect 2960 -2398 2966 -2001
rect 2704 -2410 2966 -2398
rect 3082 -2001 3344 -1989
rect 3082 -2398 3088 -2001
rect 3338 -2398 3344 -2001
rect 3082 -2410 3344 -2398
rect 3460 -2001 3722 -1989
rect 3460 -2398 3466 -2001
rect 3716 -2398 3722 -2001
rect 3460 -2410 3722 -2398
<< properties >>
string gencell sky130_fd_pr__res_high_po_1p41
string library sky130
string parameters w 1.410 l 20 m 1 nx 20 wmin 1.410 lmin 0.50 class resistor rho 319.8 val 4.812k dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 1.410 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
