magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 4204 12140
rect -1121 2740 4053 8280
rect -1260 -1260 4204 2740
<< psubdiff >>
rect 139 7145 2793 7169
rect 139 7111 243 7145
rect 2689 7111 2793 7145
rect 139 7087 2793 7111
rect 139 7065 221 7087
rect 139 1743 163 7065
rect 197 1743 221 7065
rect 139 1721 221 1743
rect 2711 7065 2793 7087
rect 2711 1743 2735 7065
rect 2769 1743 2793 7065
rect 2711 1721 2793 1743
rect 139 1697 2793 1721
rect 139 1663 243 1697
rect 2689 1663 2793 1697
rect 139 1639 2793 1663
<< psubdiffcont >>
rect 243 7111 2689 7145
rect 163 1743 197 7065
rect 2735 1743 2769 7065
rect 243 1663 2689 1697
<< locali >>
rect 163 7111 243 7145
rect 2689 7111 2769 7145
rect 163 7065 197 7111
rect 163 1697 197 1743
rect 2735 7065 2769 7111
rect 2735 1697 2769 1743
rect 163 1663 243 1697
rect 2689 1663 2769 1697
<< viali >>
rect 243 7111 2689 7145
rect 163 1743 197 7065
rect 2735 1743 2769 7065
rect 243 1663 2689 1697
<< metal1 >>
rect 0 10820 2944 10880
rect 0 10532 60 10820
rect 2884 10532 2944 10820
rect 0 10472 2944 10532
rect 157 7145 2775 7151
rect 157 7111 243 7145
rect 2689 7111 2775 7145
rect 157 7105 2775 7111
rect 157 7065 203 7105
rect 157 1743 163 7065
rect 197 1743 203 7065
rect 2729 7065 2775 7105
rect 428 6771 614 6784
rect 428 6651 441 6771
rect 601 6651 614 6771
rect 428 6638 614 6651
rect 806 6771 992 6784
rect 806 6651 819 6771
rect 979 6651 992 6771
rect 806 6638 992 6651
rect 1184 6771 1370 6784
rect 1184 6651 1197 6771
rect 1357 6651 1370 6771
rect 1184 6638 1370 6651
rect 1562 6771 1748 6784
rect 1562 6651 1575 6771
rect 1735 6651 1748 6771
rect 1562 6638 1748 6651
rect 1940 6771 2126 6784
rect 1940 6651 1953 6771
rect 2113 6651 2126 6771
rect 1940 6638 2126 6651
rect 2318 6771 2504 6784
rect 2318 6651 2331 6771
rect 2491 6651 2504 6771
rect 2318 6638 2504 6651
rect 428 6148 614 6161
rect 428 6096 441 6148
rect 601 6096 614 6148
rect 428 6083 614 6096
rect 1184 6148 1370 6161
rect 1184 6096 1197 6148
rect 1357 6096 1370 6148
rect 1184 6083 1370 6096
rect 1940 6148 2126 6161
rect 1940 6096 1953 6148
rect 2113 6096 2126 6148
rect 1940 6083 2126 6096
rect 806 5968 992 5981
rect 806 5916 819 5968
rect 979 5916 992 5968
rect 806 5903 992 5916
rect 1562 5968 1748 5981
rect 1562 5916 1575 5968
rect 1735 5916 1748 5968
rect 1562 5903 1748 5916
rect 2318 5968 2504 5981
rect 2318 5916 2331 5968
rect 2491 5916 2504 5968
rect 2318 5903 2504 5916
rect 428 5459 614 5472
rect 428 5339 441 5459
rect 601 5339 614 5459
rect 428 5326 614 5339
rect 806 5459 992 5472
rect 806 5339 819 5459
rect 979 5339 992 5459
rect 806 5326 992 5339
rect 1184 5459 1370 5472
rect 1184 5339 1197 5459
rect 1357 5339 1370 5459
rect 1184 5326 1370 5339
rect 1562 5459 1748 5472
rect 1562 5339 1575 5459
rect 1735 5339 1748 5459
rect 1562 5326 1748 5339
rect 1940 5459 2126 5472
rect 1940 5339 1953 5459
rect 2113 5339 2126 5459
rect 1940 5326 2126 5339
rect 2318 5459 2504 5472
rect 2318 5339 2331 5459
rect 2491 5339 2504 5459
rect 2318 5326 2504 5339
rect 806 4836 992 4849
rect 806 4784 819 4836
rect 979 4784 992 4836
rect 806 4771 992 4784
rect 1562 4836 1748 4849
rect 1562 4784 1575 4836
rect 1735 4784 1748 4836
rect 1562 4771 1748 4784
rect 2318 4836 2504 4849
rect 2318 4784 2331 4836
rect 2491 4784 2504 4836
rect 2318 4771 2504 4784
rect 428 4656 614 4669
rect 428 4604 441 4656
rect 601 4604 614 4656
rect 428 4591 614 4604
rect 1184 4656 1370 4669
rect 1184 4604 1197 4656
rect 1357 4604 1370 4656
rect 1184 4591 1370 4604
rect 1940 4656 2126 4669
rect 1940 4604 1953 4656
rect 2113 4604 2126 4656
rect 1940 4591 2126 4604
rect 428 4147 614 4160
rect 428 4027 441 4147
rect 601 4027 614 4147
rect 428 4014 614 4027
rect 806 4147 992 4160
rect 806 4027 819 4147
rect 979 4027 992 4147
rect 806 4014 992 4027
rect 1184 4147 1370 4160
rect 1184 4027 1197 4147
rect 1357 4027 1370 4147
rect 1184 4014 1370 4027
rect 1562 4147 1748 4160
rect 1562 4027 1575 4147
rect 1735 4027 1748 4147
rect 1562 4014 1748 4027
rect 1940 4147 2126 4160
rect 1940 4027 1953 4147
rect 2113 4027 2126 4147
rect 1940 4014 2126 4027
rect 2318 4147 2504 4160
rect 2318 4027 2331 4147
rect 2491 4027 2504 4147
rect 2318 4014 2504 4027
rect 428 3524 614 3537
rect 428 3472 441 3524
rect 601 3472 614 3524
rect 428 3459 614 3472
rect 1184 3524 1370 3537
rect 1184 3472 1197 3524
rect 1357 3472 1370 3524
rect 1184 3459 1370 3472
rect 1940 3524 2126 3537
rect 1940 3472 1953 3524
rect 2113 3472 2126 3524
rect 1940 3459 2126 3472
rect 806 3344 992 3357
rect 806 3292 819 3344
rect 979 3292 992 3344
rect 806 3279 992 3292
rect 1562 3344 1748 3357
rect 1562 3292 1575 3344
rect 1735 3292 1748 3344
rect 1562 3279 1748 3292
rect 2318 3344 2504 3357
rect 2318 3292 2331 3344
rect 2491 3292 2504 3344
rect 2318 3279 2504 3292
rect 428 2835 614 2848
rect 428 2715 441 2835
rect 601 2715 614 2835
rect 428 2702 614 2715
rect 806 2835 992 2848
rect 806 2715 819 2835
rect 979 2715 992 2835
rect 806 2702 992 2715
rect 1184 2835 1370 2848
rect 1184 2715 1197 2835
rect 1357 2715 1370 2835
rect 1184 2702 1370 2715
rect 1562 2835 1748 2848
rect 1562 2715 1575 2835
rect 1735 2715 1748 2835
rect 1562 2702 1748 2715
rect 1940 2835 2126 2848
rect 1940 2715 1953 2835
rect 2113 2715 2126 2835
rect 1940 2702 2126 2715
rect 2318 2835 2504 2848
rect 2318 2715 2331 2835
rect 2491 2715 2504 2835
rect 2318 2702 2504 2715
rect 806 2212 992 2225
rect 806 2160 819 2212
rect 979 2160 992 2212
rect 806 2147 992 2160
rect 1562 2212 1748 2225
rect 1562 2160 1575 2212
rect 1735 2160 1748 2212
rect 1562 2147 1748 2160
rect 2318 2212 2504 2225
rect 2318 2160 2331 2212
rect 2491 2160 2504 2212
rect 2318 2147 2504 2160
rect 428 2032 614 2045
rect 428 1980 441 2032
rect 601 1980 614 2032
rect 428 1967 614 1980
rect 1184 2032 1370 2045
rect 1184 1980 1197 2032
rect 1357 1980 1370 2032
rect 1184 1967 1370 1980
rect 1940 2032 2126 2045
rect 1940 1980 1953 2032
rect 2113 1980 2126 2032
rect 1940 1967 2126 1980
rect 157 1703 203 1743
rect 2729 1743 2735 7065
rect 2769 1743 2775 7065
rect 2729 1703 2775 1743
rect 157 1697 2775 1703
rect 157 1680 243 1697
rect 140 1663 243 1680
rect 2689 1680 2775 1697
rect 2689 1663 2792 1680
rect 140 1657 2792 1663
rect 140 408 220 1657
rect 2712 408 2792 1657
rect 0 348 2944 408
rect 0 60 60 348
rect 2884 60 2944 348
rect 0 0 2944 60
<< via1 >>
rect 60 10532 2884 10820
rect 441 6651 601 6771
rect 819 6651 979 6771
rect 1197 6651 1357 6771
rect 1575 6651 1735 6771
rect 1953 6651 2113 6771
rect 2331 6651 2491 6771
rect 441 6096 601 6148
rect 1197 6096 1357 6148
rect 1953 6096 2113 6148
rect 819 5916 979 5968
rect 1575 5916 1735 5968
rect 2331 5916 2491 5968
rect 441 5339 601 5459
rect 819 5339 979 5459
rect 1197 5339 1357 5459
rect 1575 5339 1735 5459
rect 1953 5339 2113 5459
rect 2331 5339 2491 5459
rect 819 4784 979 4836
rect 1575 4784 1735 4836
rect 2331 4784 2491 4836
rect 441 4604 601 4656
rect 1197 4604 1357 4656
rect 1953 4604 2113 4656
rect 441 4027 601 4147
rect 819 4027 979 4147
rect 1197 4027 1357 4147
rect 1575 4027 1735 4147
rect 1953 4027 2113 4147
rect 2331 4027 2491 4147
rect 441 3472 601 3524
rect 1197 3472 1357 3524
rect 1953 3472 2113 3524
rect 819 3292 979 3344
rect 1575 3292 1735 3344
rect 2331 3292 2491 3344
rect 441 2715 601 2835
rect 819 2715 979 2835
rect 1197 2715 1357 2835
rect 1575 2715 1735 2835
rect 1953 2715 2113 2835
rect 2331 2715 2491 2835
rect 819 2160 979 2212
rect 1575 2160 1735 2212
rect 2331 2160 2491 2212
rect 441 1980 601 2032
rect 1197 1980 1357 2032
rect 1953 1980 2113 2032
rect 60 60 2884 348
<< metal2 >>
rect 0 10820 2944 10880
rect 0 10532 60 10820
rect 2884 10532 2944 10820
rect 0 10472 2944 10532
rect 0 10152 2944 10248
rect 0 9948 2944 10044
rect 0 9744 2944 9840
rect 0 9540 2944 9636
rect 380 6771 2552 6821
rect 380 6651 441 6771
rect 601 6739 819 6771
rect 601 6683 740 6739
rect 601 6651 819 6683
rect 979 6651 1197 6771
rect 1357 6651 1575 6771
rect 1735 6651 1953 6771
rect 2113 6651 2331 6771
rect 2491 6651 2552 6771
rect 380 6601 2552 6651
rect 380 6150 2552 6192
rect 380 6148 2060 6150
rect 380 6096 441 6148
rect 601 6096 1197 6148
rect 1357 6096 1953 6148
rect 380 6094 2060 6096
rect 2180 6094 2552 6150
rect 380 6052 2552 6094
rect 380 5970 2552 6012
rect 380 5968 1400 5970
rect 380 5916 819 5968
rect 979 5916 1400 5968
rect 380 5914 1400 5916
rect 1520 5968 2552 5970
rect 1520 5916 1575 5968
rect 1735 5916 2331 5968
rect 2491 5916 2552 5968
rect 1520 5914 2552 5916
rect 380 5872 2552 5914
rect 380 5459 2552 5509
rect 380 5339 441 5459
rect 601 5427 819 5459
rect 601 5371 740 5427
rect 601 5339 819 5371
rect 979 5339 1197 5459
rect 1357 5339 1575 5459
rect 1735 5339 1953 5459
rect 2113 5339 2331 5459
rect 2491 5339 2552 5459
rect 380 5289 2552 5339
rect 380 4838 2552 4880
rect 380 4836 2060 4838
rect 380 4784 819 4836
rect 979 4784 1575 4836
rect 1735 4784 2060 4836
rect 380 4782 2060 4784
rect 2180 4836 2552 4838
rect 2180 4784 2331 4836
rect 2491 4784 2552 4836
rect 2180 4782 2552 4784
rect 380 4740 2552 4782
rect 380 4658 2552 4700
rect 380 4656 1400 4658
rect 380 4604 441 4656
rect 601 4604 1197 4656
rect 1357 4604 1400 4656
rect 380 4602 1400 4604
rect 1520 4656 2552 4658
rect 1520 4604 1953 4656
rect 2113 4604 2552 4656
rect 1520 4602 2552 4604
rect 380 4560 2552 4602
rect 380 4147 2552 4197
rect 380 4027 441 4147
rect 601 4115 819 4147
rect 601 4059 740 4115
rect 601 4027 819 4059
rect 979 4027 1197 4147
rect 1357 4027 1575 4147
rect 1735 4027 1953 4147
rect 2113 4027 2331 4147
rect 2491 4027 2552 4147
rect 380 3977 2552 4027
rect 380 3526 2552 3568
rect 380 3524 2060 3526
rect 380 3472 441 3524
rect 601 3472 1197 3524
rect 1357 3472 1953 3524
rect 380 3470 2060 3472
rect 2180 3470 2552 3526
rect 380 3428 2552 3470
rect 380 3346 2552 3388
rect 380 3344 1400 3346
rect 380 3292 819 3344
rect 979 3292 1400 3344
rect 380 3290 1400 3292
rect 1520 3344 2552 3346
rect 1520 3292 1575 3344
rect 1735 3292 2331 3344
rect 2491 3292 2552 3344
rect 1520 3290 2552 3292
rect 380 3248 2552 3290
rect 380 2835 2552 2885
rect 380 2715 441 2835
rect 601 2803 819 2835
rect 601 2747 740 2803
rect 601 2715 819 2747
rect 979 2715 1197 2835
rect 1357 2715 1575 2835
rect 1735 2715 1953 2835
rect 2113 2715 2331 2835
rect 2491 2715 2552 2835
rect 380 2665 2552 2715
rect 380 2214 2552 2256
rect 380 2212 2060 2214
rect 380 2160 819 2212
rect 979 2160 1575 2212
rect 1735 2160 2060 2212
rect 380 2158 2060 2160
rect 2180 2212 2552 2214
rect 2180 2160 2331 2212
rect 2491 2160 2552 2212
rect 2180 2158 2552 2160
rect 380 2116 2552 2158
rect 380 2034 2552 2076
rect 380 2032 1400 2034
rect 380 1980 441 2032
rect 601 1980 1197 2032
rect 1357 1980 1400 2032
rect 380 1978 1400 1980
rect 1520 2032 2552 2034
rect 1520 1980 1953 2032
rect 2113 1980 2552 2032
rect 1520 1978 2552 1980
rect 380 1936 2552 1978
rect 0 1420 2944 1480
rect 0 1300 2060 1420
rect 2180 1300 2944 1420
rect 0 1240 2944 1300
rect 0 1080 2944 1140
rect 0 960 1400 1080
rect 1520 960 2944 1080
rect 0 900 2944 960
rect 0 740 2944 800
rect 0 620 740 740
rect 860 620 2944 740
rect 0 560 2944 620
rect 0 348 2944 408
rect 0 60 60 348
rect 2884 60 2944 348
rect 0 0 2944 60
<< via2 >>
rect 740 6683 819 6739
rect 819 6683 860 6739
rect 2060 6148 2180 6150
rect 2060 6096 2113 6148
rect 2113 6096 2180 6148
rect 2060 6094 2180 6096
rect 1400 5914 1520 5970
rect 740 5371 819 5427
rect 819 5371 860 5427
rect 2060 4782 2180 4838
rect 1400 4602 1520 4658
rect 740 4059 819 4115
rect 819 4059 860 4115
rect 2060 3524 2180 3526
rect 2060 3472 2113 3524
rect 2113 3472 2180 3524
rect 2060 3470 2180 3472
rect 1400 3290 1520 3346
rect 740 2747 819 2803
rect 819 2747 860 2803
rect 2060 2158 2180 2214
rect 1400 1978 1520 2034
rect 2060 1300 2180 1420
rect 1400 960 1520 1080
rect 740 620 860 740
<< metal3 >>
rect 700 6739 900 6928
rect 700 6683 740 6739
rect 860 6683 900 6739
rect 700 5427 900 6683
rect 700 5371 740 5427
rect 860 5371 900 5427
rect 700 4115 900 5371
rect 700 4059 740 4115
rect 860 4059 900 4115
rect 700 2803 900 4059
rect 700 2747 740 2803
rect 860 2747 900 2803
rect 700 740 900 2747
rect 1360 5970 1560 6928
rect 1360 5914 1400 5970
rect 1520 5914 1560 5970
rect 1360 4658 1560 5914
rect 1360 4602 1400 4658
rect 1520 4602 1560 4658
rect 1360 3346 1560 4602
rect 1360 3290 1400 3346
rect 1520 3290 1560 3346
rect 1360 2034 1560 3290
rect 1360 1978 1400 2034
rect 1520 1978 1560 2034
rect 1360 1080 1560 1978
rect 2020 6150 2220 6928
rect 2020 6094 2060 6150
rect 2180 6094 2220 6150
rect 2020 4838 2220 6094
rect 2020 4782 2060 4838
rect 2180 4782 2220 4838
rect 2020 3526 2220 4782
rect 2020 3470 2060 3526
rect 2180 3470 2220 3526
rect 2020 2214 2220 3470
rect 2020 2158 2060 2214
rect 2180 2158 2220 2214
rect 2020 1420 2220 2158
rect 2020 1300 2060 1420
rect 2180 1300 2220 1420
rect 2020 1260 2220 1300
rect 1360 960 1400 1080
rect 1520 960 1560 1080
rect 1360 920 1560 960
rect 700 620 740 740
rect 860 620 900 740
rect 700 580 900 620
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr0
timestamp 0
transform 1 0 1466 0 1 2436
box -1086 -556 1086 556
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr1
timestamp 0
transform 1 0 1466 0 1 3748
box -1086 -556 1086 556
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr2
timestamp 0
transform 1 0 1466 0 1 5060
box -1086 -556 1086 556
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr3
timestamp 0
transform 1 0 1466 0 1 6372
box -1086 -556 1086 556
<< labels >>
flabel metal1 0 0 2944 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal2 0 560 2944 800 0 FreeSans 3 0 0 0 CT
port 2 nsew signal bidirectional
flabel metal2 0 900 2944 1140 0 FreeSans 3 0 0 0 TXP
port 3 nsew signal bidirectional
flabel metal2 0 1240 2944 1480 0 FreeSans 3 0 0 0 TXN
port 4 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2944 10880
<< end >>
