magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 9212 9540 12140
rect -799 8140 1841 9212
rect -799 5321 9572 8140
rect -1121 1668 9572 5321
rect -1260 -460 9572 1668
rect -1260 -1260 9540 -460
<< psubdiff >>
rect 139 4037 1281 4061
rect 139 4003 243 4037
rect 1177 4003 1281 4037
rect 139 3979 1281 4003
rect 139 3957 221 3979
rect 139 267 163 3957
rect 197 267 221 3957
rect 139 245 221 267
rect 1199 3957 1281 3979
rect 1199 267 1223 3957
rect 1257 267 1281 3957
rect 1199 245 1281 267
rect 139 221 1281 245
rect 139 187 243 221
rect 1177 187 1281 221
rect 139 163 1281 187
<< psubdiffcont >>
rect 243 4003 1177 4037
rect 163 267 197 3957
rect 1223 267 1257 3957
rect 243 187 1177 221
<< locali >>
rect 163 4003 243 4037
rect 1177 4003 1257 4037
rect 163 3957 197 4003
rect 163 221 197 267
rect 1223 3957 1257 4003
rect 1223 221 1257 267
rect 163 187 243 221
rect 1177 187 1257 221
<< viali >>
rect 243 4003 1177 4037
rect 163 267 197 3957
rect 1223 267 1257 3957
rect 243 187 1177 221
<< metal1 >>
rect 0 10820 8280 10880
rect 0 10532 60 10820
rect 8220 10532 8280 10820
rect 0 10472 8280 10532
rect 157 4037 1263 4043
rect 157 4003 243 4037
rect 1177 4003 1263 4037
rect 157 3997 1263 4003
rect 157 3957 203 3997
rect 157 408 163 3957
rect 0 348 163 408
rect 197 408 203 3957
rect 482 3774 560 3787
rect 482 3694 495 3774
rect 547 3694 560 3774
rect 482 3681 560 3694
rect 768 3393 1030 3997
rect 1217 3957 1263 3997
rect 397 714 1023 719
rect 390 706 1030 714
rect 390 654 410 706
rect 1010 654 1030 706
rect 390 614 1030 654
rect 1217 408 1223 3957
rect 197 348 1223 408
rect 1257 408 1263 3957
rect 1257 348 8280 408
rect 0 60 60 348
rect 8220 60 8280 348
rect 0 0 8280 60
<< via1 >>
rect 60 10532 8220 10820
rect 495 3694 547 3774
rect 410 654 1010 706
rect 60 267 163 348
rect 163 267 197 348
rect 197 267 1223 348
rect 1223 267 1257 348
rect 1257 267 8220 348
rect 60 221 8220 267
rect 60 187 243 221
rect 243 187 1177 221
rect 1177 187 8220 221
rect 60 60 8220 187
<< metal2 >>
rect 0 10820 8280 10880
rect 0 10532 60 10820
rect 8220 10532 8280 10820
rect 0 10472 8280 10532
rect 461 3774 581 10472
rect 461 3694 495 3774
rect 547 3694 581 3774
rect 461 3654 581 3694
rect 1409 730 1535 743
rect 390 706 1422 730
rect 390 654 410 706
rect 1010 654 1422 706
rect 390 630 1422 654
rect 1522 630 1535 730
rect 1409 617 1535 630
rect 0 348 8280 408
rect 0 60 60 348
rect 8220 60 8280 348
rect 0 0 8280 60
<< via2 >>
rect 1422 630 1522 730
rect 2000 120 2480 288
<< metal3 >>
rect 1409 730 1535 743
rect 1409 630 1422 730
rect 1522 630 1535 730
rect 1409 617 1535 630
rect 1940 288 2540 800
rect 1940 120 2000 288
rect 2480 120 2540 288
rect 1940 60 2540 120
<< via3 >>
rect 1422 630 1522 730
<< metal4 >>
rect 2020 780 2220 1080
rect 1372 730 2220 780
rect 1372 630 1422 730
rect 1522 630 2220 730
rect 1372 580 2220 630
use sky130_fd_pr__cap_mim_m3_1_V828YL  xc
timestamp 0
transform 1 0 5126 0 1 3840
box -3186 -3040 3186 3040
use sky130_fd_pr__res_high_po_1p41_CB99GW  xr
timestamp 0
transform 1 0 710 0 1 2214
box -330 -1606 330 1606
<< labels >>
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal1 0 10472 8280 10880 0 FreeSans 3 0 0 0 VDD
port 2 nsew power bidirectional
flabel via2 1426 634 1518 726 0 FreeSans 3 0 0 0 VCMREF
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 8280 10880
<< end >>
