magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 13036 12140
rect -1150 8068 1470 8280
rect 3686 8068 8090 8280
rect 10306 8068 12926 8280
rect -1150 7556 12926 8068
rect -1260 3454 12926 7556
rect -1150 2740 12926 3454
rect -1260 -1260 13036 2740
<< nwell >>
rect 200 5714 11576 6808
<< psubdiff >>
rect 236 4330 11540 4354
rect 236 4270 340 4330
rect 11436 4270 11540 4330
rect 236 4246 11540 4270
<< nsubdiff >>
rect 236 6748 11540 6772
rect 236 6688 340 6748
rect 11436 6688 11540 6748
rect 236 6664 11540 6688
<< psubdiffcont >>
rect 340 4270 11436 4330
<< nsubdiffcont >>
rect 340 6688 11436 6748
<< locali >>
rect 260 6688 340 6748
rect 11436 6688 11516 6748
rect 260 4270 340 4330
rect 11436 4270 11516 4330
<< viali >>
rect 340 6688 11436 6748
rect 340 4270 11436 4330
<< metal1 >>
rect 0 10820 11776 10880
rect 0 10532 60 10820
rect 11716 10532 11776 10820
rect 0 10472 11776 10532
rect 110 6754 210 10472
rect 11566 6754 11666 10472
rect 110 6748 11666 6754
rect 110 6688 340 6748
rect 11436 6688 11666 6748
rect 110 6682 11666 6688
rect 3995 6554 4069 6571
rect 3995 6502 4006 6554
rect 4058 6502 4069 6554
rect 3995 6485 4069 6502
rect 4907 6554 4981 6571
rect 4907 6502 4918 6554
rect 4970 6502 4981 6554
rect 4907 6485 4981 6502
rect 6795 6554 6869 6571
rect 6795 6502 6806 6554
rect 6858 6502 6869 6554
rect 6795 6485 6869 6502
rect 7707 6554 7781 6571
rect 7707 6502 7718 6554
rect 7770 6502 7781 6554
rect 7707 6485 7781 6502
rect 853 6418 927 6435
rect 853 6366 864 6418
rect 916 6366 927 6418
rect 853 6349 927 6366
rect 1879 6418 1953 6435
rect 1879 6366 1890 6418
rect 1942 6366 1953 6418
rect 1879 6349 1953 6366
rect 867 6243 913 6349
rect 1893 6243 1939 6349
rect 4009 6243 4055 6485
rect 4921 6243 4967 6485
rect 6809 6243 6855 6485
rect 7721 6243 7767 6485
rect 9823 6418 9897 6435
rect 9823 6366 9834 6418
rect 9886 6366 9897 6418
rect 9823 6349 9897 6366
rect 10849 6418 10923 6435
rect 10849 6366 10860 6418
rect 10912 6366 10923 6418
rect 10849 6349 10923 6366
rect 9837 6243 9883 6349
rect 10863 6243 10909 6349
rect 823 5551 869 6184
rect 791 5534 869 5551
rect 791 5482 802 5534
rect 854 5482 869 5534
rect 791 5465 869 5482
rect 823 4814 869 5465
rect 911 5279 957 6184
rect 1849 5687 1895 6184
rect 1817 5670 1895 5687
rect 1817 5618 1828 5670
rect 1880 5618 1895 5670
rect 1817 5601 1895 5618
rect 911 5262 989 5279
rect 911 5210 926 5262
rect 978 5210 989 5262
rect 911 5193 989 5210
rect 911 4814 957 5193
rect 1849 4814 1895 5601
rect 1937 5415 1983 6184
rect 3965 5551 4011 6184
rect 3933 5534 4011 5551
rect 3933 5482 3944 5534
rect 3996 5482 4011 5534
rect 3933 5465 4011 5482
rect 1937 5398 2015 5415
rect 1937 5346 1952 5398
rect 2004 5346 2015 5398
rect 1937 5329 2015 5346
rect 1937 4814 1983 5329
rect 3965 4814 4011 5465
rect 4053 5143 4099 6184
rect 4877 5687 4923 6184
rect 4845 5670 4923 5687
rect 4845 5618 4856 5670
rect 4908 5618 4923 5670
rect 4845 5601 4923 5618
rect 4053 5126 4131 5143
rect 4053 5074 4068 5126
rect 4120 5074 4131 5126
rect 4053 5057 4131 5074
rect 4053 4814 4099 5057
rect 4877 4814 4923 5601
rect 4965 5143 5011 6184
rect 6765 5143 6811 6184
rect 4965 5126 5043 5143
rect 4965 5074 4980 5126
rect 5032 5074 5043 5126
rect 4965 5057 5043 5074
rect 6733 5126 6811 5143
rect 6733 5074 6744 5126
rect 6796 5074 6811 5126
rect 6733 5057 6811 5074
rect 4965 4814 5011 5057
rect 6765 4814 6811 5057
rect 6853 5687 6899 6184
rect 6853 5670 6931 5687
rect 6853 5618 6868 5670
rect 6920 5618 6931 5670
rect 6853 5601 6931 5618
rect 6853 4814 6899 5601
rect 7677 5143 7723 6184
rect 7645 5126 7723 5143
rect 7645 5074 7656 5126
rect 7708 5074 7723 5126
rect 7645 5057 7723 5074
rect 7677 4814 7723 5057
rect 7765 5551 7811 6184
rect 7765 5534 7843 5551
rect 7765 5482 7780 5534
rect 7832 5482 7843 5534
rect 7765 5465 7843 5482
rect 7765 4814 7811 5465
rect 9793 5415 9839 6184
rect 9761 5398 9839 5415
rect 9761 5346 9772 5398
rect 9824 5346 9839 5398
rect 9761 5329 9839 5346
rect 9793 4814 9839 5329
rect 9881 5687 9927 6184
rect 9881 5670 9959 5687
rect 9881 5618 9896 5670
rect 9948 5618 9959 5670
rect 9881 5601 9959 5618
rect 9881 4814 9927 5601
rect 10819 5279 10865 6184
rect 10787 5262 10865 5279
rect 10787 5210 10798 5262
rect 10850 5210 10865 5262
rect 10787 5193 10865 5210
rect 10819 4814 10865 5193
rect 10907 5551 10953 6184
rect 10907 5534 10985 5551
rect 10907 5482 10922 5534
rect 10974 5482 10985 5534
rect 10907 5465 10985 5482
rect 10907 4814 10953 5465
rect 867 4667 913 4764
rect 1893 4667 1939 4764
rect 853 4650 927 4667
rect 853 4598 864 4650
rect 916 4598 927 4650
rect 853 4581 927 4598
rect 1879 4650 1953 4667
rect 1879 4598 1890 4650
rect 1942 4598 1953 4650
rect 1879 4581 1953 4598
rect 4009 4531 4055 4764
rect 4921 4531 4967 4764
rect 6809 4531 6855 4764
rect 7721 4531 7767 4764
rect 9837 4667 9883 4764
rect 10863 4667 10909 4764
rect 9823 4650 9897 4667
rect 9823 4598 9834 4650
rect 9886 4598 9897 4650
rect 9823 4581 9897 4598
rect 10849 4650 10923 4667
rect 10849 4598 10860 4650
rect 10912 4598 10923 4650
rect 10849 4581 10923 4598
rect 3995 4514 4069 4531
rect 3995 4462 4006 4514
rect 4058 4462 4069 4514
rect 3995 4445 4069 4462
rect 4907 4514 4981 4531
rect 4907 4462 4918 4514
rect 4970 4462 4981 4514
rect 4907 4445 4981 4462
rect 6795 4514 6869 4531
rect 6795 4462 6806 4514
rect 6858 4462 6869 4514
rect 6795 4445 6869 4462
rect 7707 4514 7781 4531
rect 7707 4462 7718 4514
rect 7770 4462 7781 4514
rect 7707 4445 7781 4462
rect 110 4330 11666 4336
rect 110 4270 340 4330
rect 11436 4270 11666 4330
rect 110 4264 11666 4270
rect 110 408 210 4264
rect 11566 408 11666 4264
rect 0 348 11776 408
rect 0 60 60 348
rect 11716 60 11776 348
rect 0 0 11776 60
<< via1 >>
rect 60 10532 11716 10820
rect 4006 6502 4058 6554
rect 4918 6502 4970 6554
rect 6806 6502 6858 6554
rect 7718 6502 7770 6554
rect 864 6366 916 6418
rect 1890 6366 1942 6418
rect 9834 6366 9886 6418
rect 10860 6366 10912 6418
rect 802 5482 854 5534
rect 1828 5618 1880 5670
rect 926 5210 978 5262
rect 3944 5482 3996 5534
rect 1952 5346 2004 5398
rect 4856 5618 4908 5670
rect 4068 5074 4120 5126
rect 4980 5074 5032 5126
rect 6744 5074 6796 5126
rect 6868 5618 6920 5670
rect 7656 5074 7708 5126
rect 7780 5482 7832 5534
rect 9772 5346 9824 5398
rect 9896 5618 9948 5670
rect 10798 5210 10850 5262
rect 10922 5482 10974 5534
rect 864 4598 916 4650
rect 1890 4598 1942 4650
rect 9834 4598 9886 4650
rect 10860 4598 10912 4650
rect 4006 4462 4058 4514
rect 4918 4462 4970 4514
rect 6806 4462 6858 4514
rect 7718 4462 7770 4514
rect 60 60 11716 348
<< metal2 >>
rect 0 10820 11776 10880
rect 0 10532 60 10820
rect 11716 10532 11776 10820
rect 0 10472 11776 10532
rect 0 10228 11776 10248
rect 0 10172 4978 10228
rect 5034 10172 6742 10228
rect 6798 10172 11776 10228
rect 0 10152 11776 10172
rect 0 9948 11776 10044
rect 0 9744 11776 9840
rect 0 9540 11776 9636
rect 180 6554 11596 6574
rect 180 6502 4006 6554
rect 4058 6502 4918 6554
rect 4970 6502 6806 6554
rect 6858 6502 7718 6554
rect 7770 6502 11596 6554
rect 180 6482 11596 6502
rect 180 6418 11596 6438
rect 180 6366 864 6418
rect 916 6366 1890 6418
rect 1942 6366 9834 6418
rect 9886 6366 10860 6418
rect 10912 6366 11596 6418
rect 180 6346 11596 6366
rect 1794 5672 4942 5690
rect 1794 5670 2458 5672
rect 1794 5618 1828 5670
rect 1880 5618 2458 5670
rect 1794 5616 2458 5618
rect 2514 5670 4942 5672
rect 2514 5618 4856 5670
rect 4908 5618 4942 5670
rect 2514 5616 4942 5618
rect 1794 5598 4942 5616
rect 6834 5672 9982 5690
rect 6834 5670 9262 5672
rect 6834 5618 6868 5670
rect 6920 5618 9262 5670
rect 6834 5616 9262 5618
rect 9318 5670 9982 5672
rect 9318 5618 9896 5670
rect 9948 5618 9982 5670
rect 9318 5616 9982 5618
rect 6834 5598 9982 5616
rect 768 5540 4030 5554
rect 768 5534 1314 5540
rect 768 5482 802 5534
rect 854 5482 1314 5534
rect 768 5476 1314 5482
rect 1378 5534 4030 5540
rect 1378 5482 3944 5534
rect 3996 5482 4030 5534
rect 1378 5476 4030 5482
rect 768 5462 4030 5476
rect 7746 5540 11008 5554
rect 7746 5534 10398 5540
rect 7746 5482 7780 5534
rect 7832 5482 10398 5534
rect 7746 5476 10398 5482
rect 10462 5534 11008 5540
rect 10462 5482 10922 5534
rect 10974 5482 11008 5534
rect 10462 5476 11008 5482
rect 7746 5462 11008 5476
rect 180 5398 11596 5418
rect 180 5346 1952 5398
rect 2004 5346 9772 5398
rect 9824 5346 11596 5398
rect 180 5326 11596 5346
rect 180 5262 11596 5282
rect 180 5210 926 5262
rect 978 5210 10798 5262
rect 10850 5210 11596 5262
rect 180 5190 11596 5210
rect 4049 5132 4139 5145
rect 4969 5141 5043 5143
rect 6733 5141 6807 5143
rect 4049 5068 4062 5132
rect 4126 5068 4139 5132
rect 4049 5055 4139 5068
rect 4965 5128 5047 5141
rect 4965 5072 4978 5128
rect 5034 5072 5047 5128
rect 4965 5059 5047 5072
rect 6729 5128 6811 5141
rect 6729 5072 6742 5128
rect 6798 5072 6811 5128
rect 6729 5059 6811 5072
rect 7637 5132 7727 5145
rect 7637 5068 7650 5132
rect 7714 5068 7727 5132
rect 4969 5057 5043 5059
rect 6733 5057 6807 5059
rect 7637 5055 7727 5068
rect 180 4650 11596 4670
rect 180 4598 864 4650
rect 916 4598 1890 4650
rect 1942 4598 9834 4650
rect 9886 4598 10860 4650
rect 10912 4598 11596 4650
rect 180 4578 11596 4598
rect 180 4514 11596 4534
rect 180 4462 4006 4514
rect 4058 4462 4918 4514
rect 4970 4462 6806 4514
rect 6858 4462 7718 4514
rect 7770 4462 11596 4514
rect 180 4442 11596 4462
rect 0 1420 11776 1480
rect 0 1300 7228 1420
rect 7348 1300 11776 1420
rect 0 1240 11776 1300
rect 0 1080 11776 1140
rect 0 960 4428 1080
rect 4548 960 11776 1080
rect 0 900 11776 960
rect 0 560 11776 800
rect 0 348 11776 408
rect 0 60 60 348
rect 11716 60 11776 348
rect 0 0 11776 60
<< via2 >>
rect 4978 10172 5034 10228
rect 6742 10172 6798 10228
rect 2458 5616 2514 5672
rect 9262 5616 9318 5672
rect 1314 5476 1378 5540
rect 10398 5476 10462 5540
rect 4062 5126 4126 5132
rect 4062 5074 4068 5126
rect 4068 5074 4120 5126
rect 4120 5074 4126 5126
rect 4062 5068 4126 5074
rect 4978 5126 5034 5128
rect 4978 5074 4980 5126
rect 4980 5074 5032 5126
rect 5032 5074 5034 5126
rect 4978 5072 5034 5074
rect 6742 5126 6798 5128
rect 6742 5074 6744 5126
rect 6744 5074 6796 5126
rect 6796 5074 6798 5126
rect 6742 5072 6798 5074
rect 7650 5126 7714 5132
rect 7650 5074 7656 5126
rect 7656 5074 7708 5126
rect 7708 5074 7714 5126
rect 7650 5068 7714 5074
rect 7228 1300 7348 1420
rect 4428 960 4548 1080
<< metal3 >>
rect 4965 10240 5047 10241
rect 6729 10240 6811 10241
rect 4946 10228 5066 10240
rect 4946 10172 4978 10228
rect 5034 10172 5066 10228
rect 2445 5684 2527 5685
rect 2426 5672 2546 5684
rect 2426 5616 2458 5672
rect 2514 5616 2546 5672
rect 1276 5540 1416 5578
rect 1276 5476 1314 5540
rect 1378 5476 1416 5540
rect 1276 5438 1416 5476
rect 2426 3980 2546 5616
rect 4024 5132 4164 5170
rect 4024 5068 4062 5132
rect 4126 5068 4164 5132
rect 4024 5030 4164 5068
rect 4946 5128 5066 10172
rect 4946 5072 4978 5128
rect 5034 5072 5066 5128
rect 4946 3980 5066 5072
rect 6710 10228 6830 10240
rect 6710 10172 6742 10228
rect 6798 10172 6830 10228
rect 6710 5128 6830 10172
rect 9249 5684 9331 5685
rect 9230 5672 9350 5684
rect 9230 5616 9262 5672
rect 9318 5616 9350 5672
rect 6710 5072 6742 5128
rect 6798 5072 6830 5128
rect 6710 3980 6830 5072
rect 7612 5132 7752 5170
rect 7612 5068 7650 5132
rect 7714 5068 7752 5132
rect 7612 5030 7752 5068
rect 9230 3980 9350 5616
rect 10360 5540 10500 5578
rect 10360 5476 10398 5540
rect 10462 5476 10500 5540
rect 10360 5438 10500 5476
rect 7215 1420 7361 1433
rect 7215 1300 7228 1420
rect 7348 1300 7361 1420
rect 7215 1287 7361 1300
rect 4415 1080 4561 1093
rect 4415 960 4428 1080
rect 4548 960 4561 1080
rect 4415 947 4561 960
<< via3 >>
rect 1314 5476 1378 5540
rect 4062 5068 4126 5132
rect 7650 5068 7714 5132
rect 10398 5476 10462 5540
rect 7228 1300 7348 1420
rect 4428 960 4548 1080
<< metal4 >>
rect 1301 5548 1391 5553
rect 10385 5548 10475 5553
rect 1286 5540 1406 5548
rect 1286 5476 1314 5540
rect 1378 5476 1406 5540
rect 1286 3760 1406 5476
rect 10370 5540 10490 5548
rect 10370 5476 10398 5540
rect 10462 5476 10490 5540
rect 4049 5140 4139 5145
rect 7637 5140 7727 5145
rect 4034 5132 4154 5140
rect 4034 5068 4062 5132
rect 4126 5068 4154 5132
rect 4034 3760 4154 5068
rect 7622 5132 7742 5140
rect 7622 5068 7650 5132
rect 7714 5068 7742 5132
rect 7622 3760 7742 5068
rect 10370 3760 10490 5476
rect 4388 1080 4588 2160
rect 7188 1420 7388 2160
rect 7188 1300 7228 1420
rect 7348 1300 7388 1420
rect 7188 1270 7388 1300
rect 4388 960 4428 1080
rect 4548 960 4588 1080
rect 4388 930 4588 960
use sky130_fd_pr__cap_mim_m3_1_T59JH2  xC1
timestamp 0
transform 1 0 4634 0 1 2900
box -1286 -1140 1286 1140
use sky130_fd_pr__cap_mim_m3_1_T59JH2  xC2
timestamp 0
transform 1 0 7434 0 1 2900
box -1286 -1140 1286 1140
use sky130_fd_pr__cap_mim_m3_1_T59JH2  xC3
timestamp 0
transform 1 0 1834 0 1 2900
box -1286 -1140 1286 1140
use sky130_fd_pr__cap_mim_m3_1_T59JH2  xC4
timestamp 0
transform 1 0 10234 0 1 2900
box -1286 -1140 1286 1140
use sky130_fd_pr__nfet_01v8_LEPFWA  xt1n
timestamp 0
transform 1 0 890 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt1p
timestamp 0
transform 1 0 890 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt2n
timestamp 0
transform 1 0 1916 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt2p
timestamp 0
transform 1 0 1916 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt3n
timestamp 0
transform 1 0 4032 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt3p
timestamp 0
transform 1 0 4032 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt4n
timestamp 0
transform 1 0 4944 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt4p
timestamp 0
transform 1 0 4944 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt5n
timestamp 0
transform 1 0 10886 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt5p
timestamp 0
transform 1 0 10886 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt6n
timestamp 0
transform 1 0 9860 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt6p
timestamp 0
transform 1 0 9860 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt7n
timestamp 0
transform 1 0 7744 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt7p
timestamp 0
transform 1 0 7744 0 1 6032
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_LEPFWA  xt8n
timestamp 0
transform 1 0 6832 0 1 4871
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_RJ75HR  xt8p
timestamp 0
transform 1 0 6832 0 1 6032
box -109 -298 109 264
<< labels >>
flabel metal1 0 0 11776 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal1 0 10472 11776 10880 0 FreeSans 3 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal2 0 900 11776 1140 0 FreeSans 3 0 0 0 TXP
port 3 nsew signal bidirectional
flabel metal2 0 1240 11776 1480 0 FreeSans 3 0 0 0 TXN
port 4 nsew signal bidirectional
flabel metal2 0 10152 11776 10248 0 FreeSans 3 0 0 0 VB
port 5 nsew signal bidirectional
flabel metal2 322 4442 414 4534 0 FreeSans 3 0 0 0 PH2
port 6 nsew signal bidirectional
flabel metal2 322 4578 414 4670 0 FreeSans 3 0 0 0 PH1
port 7 nsew signal bidirectional
flabel metal2 322 5190 414 5282 0 FreeSans 3 0 0 0 VCMREF
port 8 nsew signal bidirectional
flabel metal2 322 5326 414 5418 0 FreeSans 3 0 0 0 VBREF
port 9 nsew signal bidirectional
flabel metal2 322 6346 414 6438 0 FreeSans 3 0 0 0 PH1B
port 10 nsew signal bidirectional
flabel metal2 322 6482 414 6574 0 FreeSans 3 0 0 0 PH2B
port 11 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 11776 10880
<< end >>
