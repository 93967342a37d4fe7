magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 13036 12140
rect -1150 8160 12926 8280
rect -1260 6034 12926 8160
rect -1260 5596 12856 6034
rect -1260 3454 12926 5596
rect -1150 2780 12926 3454
rect -1260 -1260 13036 2780
<< nwell >>
rect 200 5918 11576 7420
<< psubdiff >>
rect 236 4330 11540 4354
rect 236 4270 340 4330
rect 11436 4270 11540 4330
rect 236 4246 11540 4270
<< nsubdiff >>
rect 236 7360 11540 7384
rect 236 7300 340 7360
rect 11436 7300 11540 7360
rect 236 7276 11540 7300
<< psubdiffcont >>
rect 340 4270 11436 4330
<< nsubdiffcont >>
rect 340 7300 11436 7360
<< locali >>
rect 260 7300 340 7360
rect 11436 7300 11516 7360
rect 260 4270 340 4330
rect 11436 4270 11516 4330
<< viali >>
rect 340 7300 11436 7360
rect 340 4270 11436 4330
<< metal1 >>
rect 0 10820 11776 10880
rect 0 10532 60 10820
rect 11716 10532 11776 10820
rect 0 10472 11776 10532
rect 110 7366 210 10472
rect 11566 7366 11666 10472
rect 110 7360 11666 7366
rect 110 7300 340 7360
rect 11436 7300 11666 7360
rect 110 7294 11666 7300
rect 3995 7166 4069 7183
rect 3995 7114 4006 7166
rect 4058 7114 4069 7166
rect 3995 7097 4069 7114
rect 4907 7166 4981 7183
rect 4907 7114 4918 7166
rect 4970 7114 4981 7166
rect 4907 7097 4981 7114
rect 6795 7166 6869 7183
rect 6795 7114 6806 7166
rect 6858 7114 6869 7166
rect 6795 7097 6869 7114
rect 7707 7166 7781 7183
rect 7707 7114 7718 7166
rect 7770 7114 7781 7166
rect 7707 7097 7781 7114
rect 853 7030 927 7047
rect 853 6978 864 7030
rect 916 6978 927 7030
rect 853 6961 927 6978
rect 1879 7030 1953 7047
rect 1879 6978 1890 7030
rect 1942 6978 1953 7030
rect 1879 6961 1953 6978
rect 867 6847 913 6961
rect 1893 6847 1939 6961
rect 4009 6847 4055 7097
rect 4921 6847 4967 7097
rect 6809 6847 6855 7097
rect 7721 6847 7767 7097
rect 9823 7030 9897 7047
rect 9823 6978 9834 7030
rect 9886 6978 9897 7030
rect 9823 6961 9897 6978
rect 10849 7030 10923 7047
rect 10849 6978 10860 7030
rect 10912 6978 10923 7030
rect 10849 6961 10923 6978
rect 9837 6847 9883 6961
rect 10863 6847 10909 6961
rect 823 5755 869 6788
rect 791 5738 869 5755
rect 791 5686 802 5738
rect 854 5686 869 5738
rect 791 5669 869 5686
rect 823 4814 869 5669
rect 911 5483 957 6788
rect 1849 5891 1895 6788
rect 1817 5874 1895 5891
rect 1817 5822 1828 5874
rect 1880 5822 1895 5874
rect 1817 5805 1895 5822
rect 911 5466 989 5483
rect 911 5414 926 5466
rect 978 5414 989 5466
rect 911 5397 989 5414
rect 911 4814 957 5397
rect 1849 4814 1895 5805
rect 1937 5619 1983 6788
rect 3965 5755 4011 6788
rect 3933 5738 4011 5755
rect 3933 5686 3944 5738
rect 3996 5686 4011 5738
rect 3933 5669 4011 5686
rect 1937 5602 2015 5619
rect 1937 5550 1952 5602
rect 2004 5550 2015 5602
rect 1937 5533 2015 5550
rect 1937 4814 1983 5533
rect 3965 4814 4011 5669
rect 4053 5347 4099 6788
rect 4877 5891 4923 6788
rect 4845 5874 4923 5891
rect 4845 5822 4856 5874
rect 4908 5822 4923 5874
rect 4845 5805 4923 5822
rect 4053 5330 4131 5347
rect 4053 5278 4068 5330
rect 4120 5278 4131 5330
rect 4053 5261 4131 5278
rect 4053 4814 4099 5261
rect 4877 4814 4923 5805
rect 4965 5347 5011 6788
rect 6765 5347 6811 6788
rect 4965 5330 5043 5347
rect 4965 5278 4980 5330
rect 5032 5278 5043 5330
rect 4965 5261 5043 5278
rect 6733 5330 6811 5347
rect 6733 5278 6744 5330
rect 6796 5278 6811 5330
rect 6733 5261 6811 5278
rect 4965 4814 5011 5261
rect 6765 4814 6811 5261
rect 6853 5891 6899 6788
rect 6853 5874 6931 5891
rect 6853 5822 6868 5874
rect 6920 5822 6931 5874
rect 6853 5805 6931 5822
rect 6853 4814 6899 5805
rect 7677 5347 7723 6788
rect 7645 5330 7723 5347
rect 7645 5278 7656 5330
rect 7708 5278 7723 5330
rect 7645 5261 7723 5278
rect 7677 4814 7723 5261
rect 7765 5755 7811 6788
rect 7765 5738 7843 5755
rect 7765 5686 7780 5738
rect 7832 5686 7843 5738
rect 7765 5669 7843 5686
rect 7765 4814 7811 5669
rect 9793 5619 9839 6788
rect 9761 5602 9839 5619
rect 9761 5550 9772 5602
rect 9824 5550 9839 5602
rect 9761 5533 9839 5550
rect 9793 4814 9839 5533
rect 9881 5891 9927 6788
rect 9881 5874 9959 5891
rect 9881 5822 9896 5874
rect 9948 5822 9959 5874
rect 9881 5805 9959 5822
rect 9881 4814 9927 5805
rect 10819 5483 10865 6788
rect 10787 5466 10865 5483
rect 10787 5414 10798 5466
rect 10850 5414 10865 5466
rect 10787 5397 10865 5414
rect 10819 4814 10865 5397
rect 10907 5755 10953 6788
rect 10907 5738 10985 5755
rect 10907 5686 10922 5738
rect 10974 5686 10985 5738
rect 10907 5669 10985 5686
rect 10907 4814 10953 5669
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
rect 4006 7114 4058 7166
rect 4918 7114 4970 7166
rect 6806 7114 6858 7166
rect 7718 7114 7770 7166
rect 864 6978 916 7030
rect 1890 6978 1942 7030
rect 9834 6978 9886 7030
rect 10860 6978 10912 7030
rect 802 5686 854 5738
rect 1828 5822 1880 5874
rect 926 5414 978 5466
rect 3944 5686 3996 5738
rect 1952 5550 2004 5602
rect 4856 5822 4908 5874
rect 4068 5278 4120 5330
rect 4980 5278 5032 5330
rect 6744 5278 6796 5330
rect 6868 5822 6920 5874
rect 7656 5278 7708 5330
rect 7780 5686 7832 5738
rect 9772 5550 9824 5602
rect 9896 5822 9948 5874
rect 10798 5414 10850 5466
rect 10922 5686 10974 5738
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
rect 180 7166 11596 7186
rect 180 7114 4006 7166
rect 4058 7114 4918 7166
rect 4970 7114 6806 7166
rect 6858 7114 7718 7166
rect 7770 7114 11596 7166
rect 180 7094 11596 7114
rect 180 7030 11596 7050
rect 180 6978 864 7030
rect 916 6978 1890 7030
rect 1942 6978 9834 7030
rect 9886 6978 10860 7030
rect 10912 6978 11596 7030
rect 180 6958 11596 6978
rect 1794 5876 4942 5894
rect 1794 5874 2458 5876
rect 1794 5822 1828 5874
rect 1880 5822 2458 5874
rect 1794 5820 2458 5822
rect 2514 5874 4942 5876
rect 2514 5822 4856 5874
rect 4908 5822 4942 5874
rect 2514 5820 4942 5822
rect 1794 5802 4942 5820
rect 6834 5876 9982 5894
rect 6834 5874 9262 5876
rect 6834 5822 6868 5874
rect 6920 5822 9262 5874
rect 6834 5820 9262 5822
rect 9318 5874 9982 5876
rect 9318 5822 9896 5874
rect 9948 5822 9982 5874
rect 9318 5820 9982 5822
rect 6834 5802 9982 5820
rect 768 5744 4030 5758
rect 768 5738 1314 5744
rect 768 5686 802 5738
rect 854 5686 1314 5738
rect 768 5680 1314 5686
rect 1378 5738 4030 5744
rect 1378 5686 3944 5738
rect 3996 5686 4030 5738
rect 1378 5680 4030 5686
rect 768 5666 4030 5680
rect 7746 5744 11008 5758
rect 7746 5738 10398 5744
rect 7746 5686 7780 5738
rect 7832 5686 10398 5738
rect 7746 5680 10398 5686
rect 10462 5738 11008 5744
rect 10462 5686 10922 5738
rect 10974 5686 11008 5738
rect 10462 5680 11008 5686
rect 7746 5666 11008 5680
rect 180 5602 11596 5622
rect 180 5550 1952 5602
rect 2004 5550 9772 5602
rect 9824 5550 11596 5602
rect 180 5530 11596 5550
rect 180 5466 11596 5486
rect 180 5414 926 5466
rect 978 5414 10798 5466
rect 10850 5414 11596 5466
rect 180 5394 11596 5414
rect 4049 5336 4139 5349
rect 4969 5345 5043 5347
rect 6733 5345 6807 5347
rect 4049 5272 4062 5336
rect 4126 5272 4139 5336
rect 4049 5259 4139 5272
rect 4965 5332 5047 5345
rect 4965 5276 4978 5332
rect 5034 5276 5047 5332
rect 4965 5263 5047 5276
rect 6729 5332 6811 5345
rect 6729 5276 6742 5332
rect 6798 5276 6811 5332
rect 6729 5263 6811 5276
rect 7637 5336 7727 5349
rect 7637 5272 7650 5336
rect 7714 5272 7727 5336
rect 4969 5261 5043 5263
rect 6733 5261 6807 5263
rect 7637 5259 7727 5272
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
rect 0 1420 11776 1520
rect 0 1300 7228 1420
rect 7348 1300 11776 1420
rect 0 1200 11776 1300
rect 0 1080 11776 1140
rect 0 960 4428 1080
rect 4548 960 11776 1080
rect 0 900 11776 960
rect 0 480 11776 800
rect 0 348 11776 408
rect 0 60 60 348
rect 11716 60 11776 348
rect 0 0 11776 60
<< via2 >>
rect 4978 10172 5034 10228
rect 6742 10172 6798 10228
rect 2458 5820 2514 5876
rect 9262 5820 9318 5876
rect 1314 5680 1378 5744
rect 10398 5680 10462 5744
rect 4062 5330 4126 5336
rect 4062 5278 4068 5330
rect 4068 5278 4120 5330
rect 4120 5278 4126 5330
rect 4062 5272 4126 5278
rect 4978 5330 5034 5332
rect 4978 5278 4980 5330
rect 4980 5278 5032 5330
rect 5032 5278 5034 5330
rect 4978 5276 5034 5278
rect 6742 5330 6798 5332
rect 6742 5278 6744 5330
rect 6744 5278 6796 5330
rect 6796 5278 6798 5330
rect 6742 5276 6798 5278
rect 7650 5330 7714 5336
rect 7650 5278 7656 5330
rect 7656 5278 7708 5330
rect 7708 5278 7714 5330
rect 7650 5272 7714 5278
rect 7228 1300 7348 1420
rect 4428 960 4548 1080
<< metal3 >>
rect 4965 10240 5047 10241
rect 6729 10240 6811 10241
rect 4946 10228 5066 10240
rect 4946 10172 4978 10228
rect 5034 10172 5066 10228
rect 2445 5888 2527 5889
rect 2426 5876 2546 5888
rect 2426 5820 2458 5876
rect 2514 5820 2546 5876
rect 1276 5744 1416 5782
rect 1276 5680 1314 5744
rect 1378 5680 1416 5744
rect 1276 5642 1416 5680
rect 2426 3980 2546 5820
rect 4024 5336 4164 5374
rect 4024 5272 4062 5336
rect 4126 5272 4164 5336
rect 4024 5234 4164 5272
rect 4946 5332 5066 10172
rect 4946 5276 4978 5332
rect 5034 5276 5066 5332
rect 4946 3980 5066 5276
rect 6710 10228 6830 10240
rect 6710 10172 6742 10228
rect 6798 10172 6830 10228
rect 6710 5332 6830 10172
rect 9249 5888 9331 5889
rect 9230 5876 9350 5888
rect 9230 5820 9262 5876
rect 9318 5820 9350 5876
rect 6710 5276 6742 5332
rect 6798 5276 6830 5332
rect 6710 3980 6830 5276
rect 7612 5336 7752 5374
rect 7612 5272 7650 5336
rect 7714 5272 7752 5336
rect 7612 5234 7752 5272
rect 9230 3980 9350 5820
rect 10360 5744 10500 5782
rect 10360 5680 10398 5744
rect 10462 5680 10500 5744
rect 10360 5642 10500 5680
rect 7215 1420 7361 1433
rect 7215 1300 7228 1420
rect 7348 1300 7361 1420
rect 7215 1287 7361 1300
rect 4415 1080 4561 1093
rect 4415 960 4428 1080
rect 4548 960 4561 1080
rect 4415 947 4561 960
<< via3 >>
rect 1314 5680 1378 5744
rect 4062 5272 4126 5336
rect 7650 5272 7714 5336
rect 10398 5680 10462 5744
rect 7228 1300 7348 1420
rect 4428 960 4548 1080
<< metal4 >>
rect 1301 5752 1391 5757
rect 10385 5752 10475 5757
rect 1286 5744 1406 5752
rect 1286 5680 1314 5744
rect 1378 5680 1406 5744
rect 1286 3760 1406 5680
rect 10370 5744 10490 5752
rect 10370 5680 10398 5744
rect 10462 5680 10490 5744
rect 4049 5344 4139 5349
rect 7637 5344 7727 5349
rect 4034 5336 4154 5344
rect 4034 5272 4062 5336
rect 4126 5272 4154 5336
rect 4034 3760 4154 5272
rect 7622 5336 7742 5344
rect 7622 5272 7650 5336
rect 7714 5272 7742 5336
rect 7622 3760 7742 5272
rect 10370 3760 10490 5680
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
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt1n
timestamp 0
transform 1 0 890 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt1p
timestamp 0
transform 1 0 890 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt2n
timestamp 0
transform 1 0 1916 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt2p
timestamp 0
transform 1 0 1916 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt3n
timestamp 0
transform 1 0 4032 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt3p
timestamp 0
transform 1 0 4032 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt4n
timestamp 0
transform 1 0 4944 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt4p
timestamp 0
transform 1 0 4944 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt5n
timestamp 0
transform 1 0 10886 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt5p
timestamp 0
transform 1 0 10886 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt6n
timestamp 0
transform 1 0 9860 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt6p
timestamp 0
transform 1 0 9860 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt7n
timestamp 0
transform 1 0 7744 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt7p
timestamp 0
transform 1 0 7744 0 1 6436
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_PRFKE7  xt8n
timestamp 0
transform 1 0 6832 0 1 4971
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt8p
timestamp 0
transform 1 0 6832 0 1 6436
box -129 -498 129 464
<< labels >>
flabel metal1 0 0 11776 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal1 0 10472 11776 10880 0 FreeSans 3 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal2 0 900 11776 1140 0 FreeSans 3 0 0 0 TXP
port 3 nsew signal bidirectional
flabel metal2 0 1200 11776 1520 0 FreeSans 3 0 0 0 TXN
port 4 nsew signal bidirectional
flabel metal2 0 10152 11776 10248 0 FreeSans 3 0 0 0 VB
port 5 nsew signal bidirectional
flabel metal2 322 4442 414 4534 0 FreeSans 3 0 0 0 PH2
port 6 nsew signal bidirectional
flabel metal2 322 4578 414 4670 0 FreeSans 3 0 0 0 PH1
port 7 nsew signal bidirectional
flabel metal2 322 5394 414 5486 0 FreeSans 3 0 0 0 VCMREF
port 8 nsew signal bidirectional
flabel metal2 322 5530 414 5622 0 FreeSans 3 0 0 0 VBREF
port 9 nsew signal bidirectional
flabel metal2 322 6958 414 7050 0 FreeSans 3 0 0 0 PH1B
port 10 nsew signal bidirectional
flabel metal2 322 7094 414 7186 0 FreeSans 3 0 0 0 PH2B
port 11 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 11776 10880
<< end >>
