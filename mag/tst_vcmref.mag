magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 9212 9540 12140
rect -905 8140 1735 9212
rect -905 3441 9148 8140
rect -1121 1668 9148 3441
rect -1260 -1260 9540 1668
<< psubdiff >>
rect 139 2157 857 2181
rect 139 2123 243 2157
rect 753 2123 857 2157
rect 139 2099 857 2123
rect 139 2077 221 2099
rect 139 267 163 2077
rect 197 267 221 2077
rect 139 245 221 267
rect 775 2077 857 2099
rect 775 267 799 2077
rect 833 267 857 2077
rect 775 245 857 267
rect 139 221 857 245
rect 139 187 243 221
rect 753 187 857 221
rect 139 163 857 187
<< psubdiffcont >>
rect 243 2123 753 2157
rect 163 267 197 2077
rect 799 267 833 2077
rect 243 187 753 221
<< locali >>
rect 163 2123 243 2157
rect 753 2123 833 2157
rect 163 2077 197 2123
rect 163 221 197 267
rect 799 2077 833 2123
rect 799 221 833 267
rect 163 187 243 221
rect 753 187 833 221
<< viali >>
rect 243 2123 753 2157
rect 163 267 197 2077
rect 799 267 833 2077
rect 243 187 753 221
<< metal1 >>
rect 0 10820 8280 10880
rect 0 10532 60 10820
rect 8220 10532 8280 10820
rect 0 10472 8280 10532
rect 157 2157 839 2163
rect 157 2123 243 2157
rect 753 2123 839 2157
rect 157 2117 839 2123
rect 157 2077 203 2117
rect 157 408 163 2077
rect 0 348 163 408
rect 197 408 203 2077
rect 376 1894 454 1907
rect 376 1814 389 1894
rect 441 1814 454 1894
rect 376 1801 454 1814
rect 556 1513 606 2117
rect 793 2077 839 2117
rect 397 714 599 719
rect 390 706 606 714
rect 390 654 410 706
rect 586 654 606 706
rect 390 614 606 654
rect 793 408 799 2077
rect 197 348 799 408
rect 833 408 839 2077
rect 833 348 8280 408
rect 0 60 60 348
rect 8220 60 8280 348
rect 0 0 8280 60
<< via1 >>
rect 60 10532 8220 10820
rect 389 1814 441 1894
rect 410 654 586 706
rect 60 267 163 348
rect 163 267 197 348
rect 197 267 799 348
rect 799 267 833 348
rect 833 267 8220 348
rect 60 221 8220 267
rect 60 187 243 221
rect 243 187 753 221
rect 753 187 8220 221
rect 60 60 8220 187
<< metal2 >>
rect 0 10820 8280 10880
rect 0 10532 60 10820
rect 8220 10532 8280 10820
rect 0 10472 8280 10532
rect 355 1894 475 10472
rect 355 1814 389 1894
rect 441 1814 475 1894
rect 355 1774 475 1814
rect 1041 730 1167 743
rect 390 706 1054 730
rect 390 654 410 706
rect 586 654 1054 706
rect 390 630 1054 654
rect 1154 630 1167 730
rect 1041 617 1167 630
rect 0 348 8280 408
rect 0 60 60 348
rect 8220 60 8280 348
rect 0 0 8280 60
<< via2 >>
rect 1054 630 1154 730
rect 1576 120 2056 288
<< metal3 >>
rect 1041 730 1167 743
rect 1041 630 1054 730
rect 1154 630 1167 730
rect 1041 617 1167 630
rect 1516 288 2116 800
rect 1516 120 1576 288
rect 2056 120 2116 288
rect 1516 60 2116 120
<< via3 >>
rect 1054 630 1154 730
<< metal4 >>
rect 1596 780 1796 1080
rect 1004 730 1796 780
rect 1004 630 1054 730
rect 1154 630 1796 730
rect 1004 580 1796 630
use sky130_fd_pr__cap_mim_m3_1_V828YL  xc
timestamp 0
transform 1 0 4702 0 1 3840
box -3186 -3040 3186 3040
use sky130_fd_pr__res_high_po_0p35_WWR662  xr
timestamp 0
transform 1 0 498 0 1 1274
box -118 -666 118 666
<< labels >>
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal1 0 10472 8280 10880 0 FreeSans 3 0 0 0 VDD
port 2 nsew power bidirectional
flabel via2 1058 634 1150 726 0 FreeSans 3 0 0 0 VCMREF
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 8280 10880
<< end >>
