magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 4756 12140
rect -1061 7546 4103 7787
rect -1140 6867 4103 7546
rect -1140 5555 4392 6867
rect -1140 5488 4652 5555
rect -1260 -1260 4756 5488
<< psubdiff >>
rect 199 6503 2843 6527
rect 199 6469 303 6503
rect 2739 6469 2843 6503
rect 199 6445 2843 6469
rect 199 6423 281 6445
rect 199 1113 223 6423
rect 257 1113 281 6423
rect 199 1091 281 1113
rect 2761 6423 2843 6445
rect 2761 1113 2785 6423
rect 2819 1113 2843 6423
rect 2761 1091 2843 1113
rect 199 1067 2843 1091
rect 199 1033 303 1067
rect 2739 1033 2843 1067
rect 199 1009 2843 1033
<< psubdiffcont >>
rect 303 6469 2739 6503
rect 223 1113 257 6423
rect 2785 1113 2819 6423
rect 303 1033 2739 1067
<< locali >>
rect 223 6469 303 6503
rect 2739 6469 2819 6503
rect 223 6423 257 6469
rect 223 1067 257 1113
rect 2785 6423 2819 6469
rect 2785 1067 2819 1113
rect 223 1033 303 1067
rect 2739 1033 2819 1067
<< viali >>
rect 303 6469 2739 6503
rect 223 1113 257 6423
rect 2785 1113 2819 6423
rect 303 1033 2739 1067
<< metal1 >>
rect 0 10820 3496 10880
rect 0 10532 60 10820
rect 3436 10532 3496 10820
rect 0 10472 3496 10532
rect 217 6503 2825 6509
rect 217 6469 303 6503
rect 2739 6469 2825 6503
rect 217 6463 2825 6469
rect 217 6423 263 6463
rect 217 1113 223 6423
rect 257 1113 263 6423
rect 2779 6423 2825 6463
rect 217 1073 263 1113
rect 2779 1113 2785 6423
rect 2819 1113 2825 6423
rect 2779 1073 2825 1113
rect 217 1067 2825 1073
rect 217 1050 303 1067
rect 200 1033 303 1050
rect 2739 1050 2825 1067
rect 2739 1033 2842 1050
rect 200 1027 2842 1033
rect 200 408 280 1027
rect 2762 408 2842 1027
rect 0 348 3496 408
rect 0 60 60 348
rect 3436 60 3496 348
rect 0 0 3496 60
<< via1 >>
rect 60 10532 3436 10820
rect 456 5871 706 6280
rect 834 5871 1084 6280
rect 1212 5871 1462 6280
rect 1590 5871 1840 6280
rect 1968 5871 2218 6280
rect 2346 5871 2596 6280
rect 456 5192 706 5601
rect 834 5192 1084 5601
rect 1212 5192 1462 5601
rect 1590 5192 1840 5601
rect 1968 5192 2218 5601
rect 2346 5192 2596 5601
rect 456 4559 706 4968
rect 834 4559 1084 4968
rect 1212 4559 1462 4968
rect 1590 4559 1840 4968
rect 1968 4559 2218 4968
rect 2346 4559 2596 4968
rect 456 3880 706 4289
rect 834 3880 1084 4289
rect 1212 3880 1462 4289
rect 1590 3880 1840 4289
rect 1968 3880 2218 4289
rect 2346 3880 2596 4289
rect 456 3247 706 3656
rect 834 3247 1084 3656
rect 1212 3247 1462 3656
rect 1590 3247 1840 3656
rect 1968 3247 2218 3656
rect 2346 3247 2596 3656
rect 456 2568 706 2977
rect 834 2568 1084 2977
rect 1212 2568 1462 2977
rect 1590 2568 1840 2977
rect 1968 2568 2218 2977
rect 2346 2568 2596 2977
rect 456 1935 706 2344
rect 834 1935 1084 2344
rect 1212 1935 1462 2344
rect 1590 1935 1840 2344
rect 1968 1935 2218 2344
rect 2346 1935 2596 2344
rect 456 1256 706 1665
rect 834 1256 1084 1665
rect 1212 1256 1462 1665
rect 1590 1256 1840 1665
rect 1968 1256 2218 1665
rect 2346 1256 2596 1665
rect 60 60 3436 348
<< metal2 >>
rect 0 10820 3496 10880
rect 0 10532 60 10820
rect 3436 10532 3496 10820
rect 0 10472 3496 10532
rect 0 10152 3496 10248
rect 0 9948 3496 10044
rect 0 9744 3496 9840
rect 0 9540 3496 9636
rect 120 6280 2602 6286
rect 120 6276 456 6280
rect 706 6276 834 6280
rect 1084 6276 1212 6280
rect 1462 6276 1590 6280
rect 1840 6276 1968 6280
rect 2218 6276 2346 6280
rect 120 1520 130 6276
rect 350 5871 456 5875
rect 706 5871 834 5875
rect 1084 5871 1212 5875
rect 1462 5871 1590 5875
rect 1840 5871 1968 5875
rect 2218 5871 2346 5875
rect 2596 5871 2602 6280
rect 350 5865 2602 5871
rect 350 1671 360 5865
rect 450 5601 3132 5607
rect 450 5192 456 5601
rect 706 5597 834 5601
rect 1084 5597 1212 5601
rect 1462 5597 1590 5601
rect 1840 5597 1968 5601
rect 2218 5597 2346 5601
rect 2596 5597 3132 5601
rect 450 4968 460 5192
rect 450 4559 456 4968
rect 706 4559 834 4563
rect 1084 4559 1212 4563
rect 1462 4559 1590 4563
rect 1840 4559 1968 4563
rect 2218 4559 2346 4563
rect 2596 4559 2702 4563
rect 450 4553 2702 4559
rect 450 4289 2602 4295
rect 450 3880 456 4289
rect 706 4285 834 4289
rect 1084 4285 1212 4289
rect 1462 4285 1590 4289
rect 1840 4285 1968 4289
rect 2218 4285 2346 4289
rect 2596 3880 2602 4289
rect 450 3656 460 3880
rect 2592 3656 2602 3880
rect 450 3247 456 3656
rect 706 3247 834 3251
rect 1084 3247 1212 3251
rect 1462 3247 1590 3251
rect 1840 3247 1968 3251
rect 2218 3247 2346 3251
rect 2596 3247 2602 3656
rect 450 3241 2602 3247
rect 2692 2983 2702 4553
rect 450 2977 2702 2983
rect 450 2568 456 2977
rect 706 2973 834 2977
rect 1084 2973 1212 2977
rect 1462 2973 1590 2977
rect 1840 2973 1968 2977
rect 2218 2973 2346 2977
rect 2596 2973 2702 2977
rect 450 2344 460 2568
rect 450 1935 456 2344
rect 3122 1939 3132 5597
rect 706 1935 834 1939
rect 1084 1935 1212 1939
rect 1462 1935 1590 1939
rect 1840 1935 1968 1939
rect 2218 1935 2346 1939
rect 2596 1935 3132 1939
rect 450 1929 3132 1935
rect 350 1665 2602 1671
rect 350 1661 456 1665
rect 706 1661 834 1665
rect 1084 1661 1212 1665
rect 1462 1661 1590 1665
rect 1840 1661 1968 1665
rect 2218 1661 2346 1665
rect 0 1260 130 1520
rect 2596 1520 2602 1665
rect 0 1256 456 1260
rect 706 1256 834 1260
rect 1084 1256 1212 1260
rect 1462 1256 1590 1260
rect 1840 1256 1968 1260
rect 2218 1256 2346 1260
rect 2596 1256 3496 1520
rect 0 1200 3496 1256
rect 0 900 3232 1140
rect 3392 900 3496 1140
rect 0 480 2702 800
rect 3122 480 3496 800
rect 0 348 3496 408
rect 0 60 60 348
rect 3436 60 3496 348
rect 0 0 3496 60
<< via2 >>
rect 130 5875 456 6276
rect 456 5875 706 6276
rect 706 5875 834 6276
rect 834 5875 1084 6276
rect 1084 5875 1212 6276
rect 1212 5875 1462 6276
rect 1462 5875 1590 6276
rect 1590 5875 1840 6276
rect 1840 5875 1968 6276
rect 1968 5875 2218 6276
rect 2218 5875 2346 6276
rect 2346 5875 2592 6276
rect 130 1661 350 5875
rect 460 5192 706 5597
rect 706 5192 834 5597
rect 834 5192 1084 5597
rect 1084 5192 1212 5597
rect 1212 5192 1462 5597
rect 1462 5192 1590 5597
rect 1590 5192 1840 5597
rect 1840 5192 1968 5597
rect 1968 5192 2218 5597
rect 2218 5192 2346 5597
rect 2346 5192 2596 5597
rect 2596 5192 3122 5597
rect 460 4968 3122 5192
rect 460 4563 706 4968
rect 706 4563 834 4968
rect 834 4563 1084 4968
rect 1084 4563 1212 4968
rect 1212 4563 1462 4968
rect 1462 4563 1590 4968
rect 1590 4563 1840 4968
rect 1840 4563 1968 4968
rect 1968 4563 2218 4968
rect 2218 4563 2346 4968
rect 2346 4563 2596 4968
rect 2596 4563 3122 4968
rect 460 3880 706 4285
rect 706 3880 834 4285
rect 834 3880 1084 4285
rect 1084 3880 1212 4285
rect 1212 3880 1462 4285
rect 1462 3880 1590 4285
rect 1590 3880 1840 4285
rect 1840 3880 1968 4285
rect 1968 3880 2218 4285
rect 2218 3880 2346 4285
rect 2346 3880 2592 4285
rect 460 3656 2592 3880
rect 460 3251 706 3656
rect 706 3251 834 3656
rect 834 3251 1084 3656
rect 1084 3251 1212 3656
rect 1212 3251 1462 3656
rect 1462 3251 1590 3656
rect 1590 3251 1840 3656
rect 1840 3251 1968 3656
rect 1968 3251 2218 3656
rect 2218 3251 2346 3656
rect 2346 3251 2592 3656
rect 2702 2973 3122 4563
rect 460 2568 706 2973
rect 706 2568 834 2973
rect 834 2568 1084 2973
rect 1084 2568 1212 2973
rect 1212 2568 1462 2973
rect 1462 2568 1590 2973
rect 1590 2568 1840 2973
rect 1840 2568 1968 2973
rect 1968 2568 2218 2973
rect 2218 2568 2346 2973
rect 2346 2568 2596 2973
rect 2596 2568 3122 2973
rect 460 2344 3122 2568
rect 460 1939 706 2344
rect 706 1939 834 2344
rect 834 1939 1084 2344
rect 1084 1939 1212 2344
rect 1212 1939 1462 2344
rect 1462 1939 1590 2344
rect 1590 1939 1840 2344
rect 1840 1939 1968 2344
rect 1968 1939 2218 2344
rect 2218 1939 2346 2344
rect 2346 1939 2596 2344
rect 2596 1939 3122 2344
rect 130 1260 456 1661
rect 456 1260 706 1661
rect 706 1260 834 1661
rect 834 1260 1084 1661
rect 1084 1260 1212 1661
rect 1212 1260 1462 1661
rect 1462 1260 1590 1661
rect 1590 1260 1840 1661
rect 1840 1260 1968 1661
rect 1968 1260 2218 1661
rect 2218 1260 2346 1661
rect 2346 1260 2592 1661
rect 3232 900 3392 1140
rect 2702 480 3122 800
<< metal3 >>
rect 120 6276 2602 6286
rect 120 1260 130 6276
rect 2592 5875 2602 6276
rect 350 5865 2602 5875
rect 350 1671 360 5865
rect 450 5597 3132 5607
rect 450 4563 460 5597
rect 450 4553 2702 4563
rect 450 4285 2602 4295
rect 450 3251 460 4285
rect 2592 3251 2602 4285
rect 450 3241 2602 3251
rect 2692 2983 2702 4553
rect 450 2973 2702 2983
rect 450 1939 460 2973
rect 3122 1939 3132 5597
rect 450 1929 3132 1939
rect 350 1661 2602 1671
rect 2592 1260 2602 1661
rect 120 1250 2602 1260
rect 2692 800 3132 1929
rect 3222 1140 3402 1150
rect 3222 900 3232 1140
rect 3392 900 3402 1140
rect 3222 890 3402 900
rect 2692 480 2702 800
rect 3122 480 3132 800
rect 2692 470 3132 480
<< via3 >>
rect 130 5875 2592 6276
rect 130 1661 350 5875
rect 460 4563 3122 5597
rect 460 3251 2592 4285
rect 460 1939 3122 2973
rect 130 1260 2592 1661
rect 3234 900 3390 1140
<< metal4 >>
rect 120 6276 2602 6286
rect 120 1656 130 6276
rect 2592 5875 2602 6276
rect 350 5865 2602 5875
rect 350 1671 360 5865
rect 450 5597 3132 5607
rect 450 4563 460 5597
rect 3122 4563 3132 5597
rect 450 4553 3132 4563
rect 450 4285 3392 4295
rect 450 4204 460 4285
rect 2592 4204 3392 4285
rect 450 3332 451 4204
rect 3391 3332 3392 4204
rect 450 3251 460 3332
rect 2592 3251 3392 3332
rect 450 3241 3392 3251
rect 450 2973 3132 2983
rect 450 2852 460 2973
rect 3122 2852 3132 2973
rect 450 2060 451 2852
rect 3131 2060 3132 2852
rect 450 1939 460 2060
rect 3122 1939 3132 2060
rect 450 1929 3132 1939
rect 350 1661 2602 1671
rect 2592 1656 2602 1661
rect 120 864 121 1656
rect 2601 864 2602 1656
rect 3232 1140 3392 3241
rect 3232 900 3234 1140
rect 3390 900 3392 1140
rect 3232 898 3392 900
rect 120 863 2602 864
<< via4 >>
rect 451 3332 460 4204
rect 460 3332 2592 4204
rect 2592 3332 3391 4204
rect 451 2060 460 2852
rect 460 2060 3122 2852
rect 3122 2060 3131 2852
rect 121 1260 130 1656
rect 130 1260 2592 1656
rect 2592 1260 2601 1656
rect 121 864 2601 1260
<< metal5 >>
rect 0 4204 3496 4228
rect 0 3332 451 4204
rect 3391 3332 3496 4204
rect 0 3308 3496 3332
rect 0 2852 3496 2876
rect 0 2060 451 2852
rect 3131 2060 3496 2852
rect 0 2036 3496 2060
rect 0 1656 3496 1680
rect 0 864 121 1656
rect 2601 864 3496 1656
rect 0 840 3496 864
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr0
timestamp 0
transform 1 0 1526 0 1 1800
box -1086 -556 1086 556
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr1
timestamp 0
transform 1 0 1526 0 1 3112
box -1086 -556 1086 556
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr2
timestamp 0
transform 1 0 1526 0 1 4424
box -1086 -556 1086 556
use sky130_fd_pr__res_high_po_1p41_7EQB6Q  xr3
timestamp 0
transform 1 0 1526 0 1 5736
box -1086 -556 1086 556
<< labels >>
flabel metal1 0 0 3496 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal2 0 480 3496 800 0 FreeSans 3 0 0 0 CT
port 2 nsew signal bidirectional
flabel metal2 0 900 3496 1140 0 FreeSans 3 0 0 0 TXP
port 3 nsew signal bidirectional
flabel metal2 0 1200 456 1520 0 FreeSans 3 0 0 0 TXN
port 4 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 3496 10880
<< end >>
