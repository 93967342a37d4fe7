magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 14324 12140
rect -1260 7666 14214 8280
rect -1260 6816 14144 7666
rect -1260 2780 14214 6816
rect -1260 -1260 14324 2780
<< nwell >>
rect 200 7550 12864 9052
<< psubdiff >>
rect 236 5550 12828 5574
rect 236 5490 340 5550
rect 12724 5490 12828 5550
rect 236 5466 12828 5490
<< nsubdiff >>
rect 236 8992 12828 9016
rect 236 8932 340 8992
rect 12724 8932 12828 8992
rect 236 8908 12828 8932
<< psubdiffcont >>
rect 340 5490 12724 5550
<< nsubdiffcont >>
rect 340 8932 12724 8992
<< locali >>
rect 260 8932 340 8992
rect 12724 8932 12804 8992
rect 260 5490 340 5550
rect 12724 5490 12804 5550
<< viali >>
rect 340 8932 12724 8992
rect 340 5490 12724 5550
<< metal1 >>
rect 0 10820 13064 10880
rect 0 10532 60 10820
rect 13004 10532 13064 10820
rect 0 10472 13064 10532
rect 110 8998 210 10472
rect 12854 8998 12954 10472
rect 110 8992 12954 8998
rect 110 8932 340 8992
rect 12724 8932 12954 8992
rect 110 8926 12954 8932
rect 5059 8798 5133 8815
rect 5059 8746 5070 8798
rect 5122 8746 5133 8798
rect 5059 8729 5133 8746
rect 5731 8798 5805 8815
rect 5731 8746 5742 8798
rect 5794 8746 5805 8798
rect 5731 8729 5805 8746
rect 7259 8798 7333 8815
rect 7259 8746 7270 8798
rect 7322 8746 7333 8798
rect 7259 8729 7333 8746
rect 7931 8798 8005 8815
rect 7931 8746 7942 8798
rect 7994 8746 8005 8798
rect 7931 8729 8005 8746
rect 1060 8662 1134 8679
rect 1060 8610 1071 8662
rect 1123 8610 1134 8662
rect 1060 8593 1134 8610
rect 2635 8662 2709 8679
rect 2635 8610 2646 8662
rect 2698 8610 2709 8662
rect 2635 8593 2709 8610
rect 1074 8479 1120 8593
rect 2649 8479 2695 8593
rect 5073 8479 5119 8729
rect 1010 7387 1056 8420
rect 978 7370 1056 7387
rect 978 7318 989 7370
rect 1041 7318 1056 7370
rect 978 7301 1056 7318
rect 1010 6038 1056 7301
rect 1138 7115 1184 8420
rect 2585 7523 2631 8420
rect 2553 7506 2631 7523
rect 2553 7454 2564 7506
rect 2616 7454 2631 7506
rect 2553 7437 2631 7454
rect 1138 7098 1216 7115
rect 1138 7046 1153 7098
rect 1205 7046 1216 7098
rect 1138 7029 1216 7046
rect 1138 6038 1184 7029
rect 2585 6038 2631 7437
rect 2713 7251 2759 8420
rect 5009 7387 5055 8420
rect 4977 7370 5055 7387
rect 4977 7318 4988 7370
rect 5040 7318 5055 7370
rect 4977 7301 5055 7318
rect 2713 7234 2791 7251
rect 2713 7182 2728 7234
rect 2780 7182 2791 7234
rect 2713 7165 2791 7182
rect 2713 6038 2759 7165
rect 5009 6038 5055 7301
rect 5137 6979 5183 8420
rect 5745 7879 5791 8729
rect 7273 7879 7319 8729
rect 7945 8479 7991 8729
rect 10355 8662 10429 8679
rect 10355 8610 10366 8662
rect 10418 8610 10429 8662
rect 10355 8593 10429 8610
rect 11930 8662 12004 8679
rect 11930 8610 11941 8662
rect 11993 8610 12004 8662
rect 11930 8593 12004 8610
rect 10369 8479 10415 8593
rect 11944 8479 11990 8593
rect 5681 7523 5727 7820
rect 5649 7506 5727 7523
rect 5649 7454 5660 7506
rect 5712 7454 5727 7506
rect 5649 7437 5727 7454
rect 5137 6962 5215 6979
rect 5137 6910 5152 6962
rect 5204 6910 5215 6962
rect 5137 6893 5215 6910
rect 5137 6038 5183 6893
rect 5681 6038 5727 7437
rect 5809 6979 5855 7820
rect 7209 6979 7255 7820
rect 5809 6962 5887 6979
rect 5809 6910 5824 6962
rect 5876 6910 5887 6962
rect 5809 6893 5887 6910
rect 7177 6962 7255 6979
rect 7177 6910 7188 6962
rect 7240 6910 7255 6962
rect 7177 6893 7255 6910
rect 5809 6038 5855 6893
rect 7209 6038 7255 6893
rect 7337 7523 7383 7820
rect 7337 7506 7415 7523
rect 7337 7454 7352 7506
rect 7404 7454 7415 7506
rect 7337 7437 7415 7454
rect 7337 6038 7383 7437
rect 7881 6979 7927 8420
rect 7849 6962 7927 6979
rect 7849 6910 7860 6962
rect 7912 6910 7927 6962
rect 7849 6893 7927 6910
rect 7881 6038 7927 6893
rect 8009 7387 8055 8420
rect 8009 7370 8087 7387
rect 8009 7318 8024 7370
rect 8076 7318 8087 7370
rect 8009 7301 8087 7318
rect 8009 6038 8055 7301
rect 10305 7251 10351 8420
rect 10273 7234 10351 7251
rect 10273 7182 10284 7234
rect 10336 7182 10351 7234
rect 10273 7165 10351 7182
rect 10305 6038 10351 7165
rect 10433 7523 10479 8420
rect 10433 7506 10511 7523
rect 10433 7454 10448 7506
rect 10500 7454 10511 7506
rect 10433 7437 10511 7454
rect 10433 6038 10479 7437
rect 11880 7115 11926 8420
rect 11848 7098 11926 7115
rect 11848 7046 11859 7098
rect 11911 7046 11926 7098
rect 11848 7029 11926 7046
rect 11880 6038 11926 7029
rect 12008 7387 12054 8420
rect 12008 7370 12086 7387
rect 12008 7318 12023 7370
rect 12075 7318 12086 7370
rect 12008 7301 12086 7318
rect 12008 6038 12054 7301
rect 1074 5891 1120 5988
rect 2649 5891 2695 5988
rect 1060 5874 1134 5891
rect 1060 5822 1071 5874
rect 1123 5822 1134 5874
rect 1060 5805 1134 5822
rect 2635 5874 2709 5891
rect 2635 5822 2646 5874
rect 2698 5822 2709 5874
rect 2635 5805 2709 5822
rect 5073 5755 5119 5988
rect 5745 5755 5791 5988
rect 7273 5755 7319 5988
rect 7945 5755 7991 5988
rect 10369 5891 10415 5988
rect 11944 5891 11990 5988
rect 10355 5874 10429 5891
rect 10355 5822 10366 5874
rect 10418 5822 10429 5874
rect 10355 5805 10429 5822
rect 11930 5874 12004 5891
rect 11930 5822 11941 5874
rect 11993 5822 12004 5874
rect 11930 5805 12004 5822
rect 5059 5738 5133 5755
rect 5059 5686 5070 5738
rect 5122 5686 5133 5738
rect 5059 5669 5133 5686
rect 5731 5738 5805 5755
rect 5731 5686 5742 5738
rect 5794 5686 5805 5738
rect 5731 5669 5805 5686
rect 7259 5738 7333 5755
rect 7259 5686 7270 5738
rect 7322 5686 7333 5738
rect 7259 5669 7333 5686
rect 7931 5738 8005 5755
rect 7931 5686 7942 5738
rect 7994 5686 8005 5738
rect 7931 5669 8005 5686
rect 110 5550 12954 5556
rect 110 5490 340 5550
rect 12724 5490 12954 5550
rect 110 5484 12954 5490
rect 110 408 210 5484
rect 6434 4779 6650 4790
rect 6420 4766 6664 4779
rect 6420 4714 6433 4766
rect 6485 4714 6599 4766
rect 6651 4714 6664 4766
rect 6420 4701 6664 4714
rect 6434 4690 6650 4701
rect 6586 1316 6664 1329
rect 6586 1264 6599 1316
rect 6651 1264 6664 1316
rect 6586 1251 6664 1264
rect 6420 1046 6498 1059
rect 6420 994 6433 1046
rect 6485 994 6498 1046
rect 6420 981 6498 994
rect 12854 408 12954 5484
rect 0 348 13064 408
rect 0 60 60 348
rect 13004 60 13064 348
rect 0 0 13064 60
<< via1 >>
rect 60 10532 13004 10820
rect 5070 8746 5122 8798
rect 5742 8746 5794 8798
rect 7270 8746 7322 8798
rect 7942 8746 7994 8798
rect 1071 8610 1123 8662
rect 2646 8610 2698 8662
rect 989 7318 1041 7370
rect 2564 7454 2616 7506
rect 1153 7046 1205 7098
rect 4988 7318 5040 7370
rect 2728 7182 2780 7234
rect 10366 8610 10418 8662
rect 11941 8610 11993 8662
rect 5660 7454 5712 7506
rect 5152 6910 5204 6962
rect 5824 6910 5876 6962
rect 7188 6910 7240 6962
rect 7352 7454 7404 7506
rect 7860 6910 7912 6962
rect 8024 7318 8076 7370
rect 10284 7182 10336 7234
rect 10448 7454 10500 7506
rect 11859 7046 11911 7098
rect 12023 7318 12075 7370
rect 1071 5822 1123 5874
rect 2646 5822 2698 5874
rect 10366 5822 10418 5874
rect 11941 5822 11993 5874
rect 5070 5686 5122 5738
rect 5742 5686 5794 5738
rect 7270 5686 7322 5738
rect 7942 5686 7994 5738
rect 6433 4714 6485 4766
rect 6599 4714 6651 4766
rect 6599 1264 6651 1316
rect 6433 994 6485 1046
rect 60 60 13004 348
<< metal2 >>
rect 0 10820 13064 10880
rect 0 10532 60 10820
rect 13004 10532 13064 10820
rect 0 10472 13064 10532
rect 0 10228 13064 10248
rect 0 10172 5822 10228
rect 5878 10172 7186 10228
rect 7242 10172 13064 10228
rect 0 10152 13064 10172
rect 0 9948 13064 10044
rect 0 9744 13064 9840
rect 0 9540 13064 9636
rect 180 8798 12884 8818
rect 180 8746 5070 8798
rect 5122 8746 5742 8798
rect 5794 8746 7270 8798
rect 7322 8746 7942 8798
rect 7994 8746 12884 8798
rect 180 8726 12884 8746
rect 180 8662 12884 8682
rect 180 8610 1071 8662
rect 1123 8610 2646 8662
rect 2698 8610 10366 8662
rect 10418 8610 11941 8662
rect 11993 8610 12884 8662
rect 180 8590 12884 8610
rect 2530 7508 5746 7526
rect 2530 7506 3519 7508
rect 2530 7454 2564 7506
rect 2616 7454 3519 7506
rect 2530 7452 3519 7454
rect 3575 7506 5746 7508
rect 3575 7454 5660 7506
rect 5712 7454 5746 7506
rect 3575 7452 5746 7454
rect 2530 7434 5746 7452
rect 7318 7508 10534 7526
rect 7318 7506 9489 7508
rect 7318 7454 7352 7506
rect 7404 7454 9489 7506
rect 7318 7452 9489 7454
rect 9545 7506 10534 7508
rect 9545 7454 10448 7506
rect 10500 7454 10534 7506
rect 9545 7452 10534 7454
rect 7318 7434 10534 7452
rect 955 7376 5074 7390
rect 955 7370 1765 7376
rect 955 7318 989 7370
rect 1041 7318 1765 7370
rect 955 7312 1765 7318
rect 1829 7370 5074 7376
rect 1829 7318 4988 7370
rect 5040 7318 5074 7370
rect 1829 7312 5074 7318
rect 955 7298 5074 7312
rect 7990 7376 12109 7390
rect 7990 7370 11235 7376
rect 7990 7318 8024 7370
rect 8076 7318 11235 7370
rect 7990 7312 11235 7318
rect 11299 7370 12109 7376
rect 11299 7318 12023 7370
rect 12075 7318 12109 7370
rect 11299 7312 12109 7318
rect 7990 7298 12109 7312
rect 180 7234 12884 7254
rect 180 7182 2728 7234
rect 2780 7182 10284 7234
rect 10336 7182 12884 7234
rect 180 7162 12884 7182
rect 180 7098 12884 7118
rect 180 7046 1153 7098
rect 1205 7046 11859 7098
rect 11911 7046 12884 7098
rect 180 7026 12884 7046
rect 5141 6977 5215 6979
rect 5813 6977 5887 6979
rect 7177 6977 7251 6979
rect 7849 6977 7923 6979
rect 5137 6964 5219 6977
rect 5137 6908 5150 6964
rect 5206 6908 5219 6964
rect 5137 6895 5219 6908
rect 5809 6964 5891 6977
rect 5809 6908 5822 6964
rect 5878 6908 5891 6964
rect 5809 6895 5891 6908
rect 7173 6964 7255 6977
rect 7173 6908 7186 6964
rect 7242 6908 7255 6964
rect 7173 6895 7255 6908
rect 7845 6964 7927 6977
rect 7845 6908 7858 6964
rect 7914 6908 7927 6964
rect 7845 6895 7927 6908
rect 5141 6893 5215 6895
rect 5813 6893 5887 6895
rect 7177 6893 7251 6895
rect 7849 6893 7923 6895
rect 180 5874 12884 5894
rect 180 5822 1071 5874
rect 1123 5822 2646 5874
rect 2698 5822 10366 5874
rect 10418 5822 11941 5874
rect 11993 5822 12884 5874
rect 180 5802 12884 5822
rect 180 5738 12884 5758
rect 180 5686 5070 5738
rect 5122 5686 5742 5738
rect 5794 5686 7270 5738
rect 7322 5686 7942 5738
rect 7994 5686 12884 5738
rect 180 5666 12884 5686
rect 5118 4768 7946 4790
rect 5118 4712 5150 4768
rect 5206 4766 7858 4768
rect 5206 4714 6433 4766
rect 6485 4714 6599 4766
rect 6651 4714 7858 4766
rect 5206 4712 7858 4714
rect 7914 4712 7946 4768
rect 5118 4690 7946 4712
rect 0 1420 13064 1520
rect 0 1316 7572 1420
rect 0 1264 6599 1316
rect 6651 1300 7572 1316
rect 7692 1300 13064 1420
rect 6651 1264 13064 1300
rect 0 1200 13064 1264
rect 0 1080 13064 1140
rect 0 960 5372 1080
rect 5492 1046 13064 1080
rect 5492 994 6433 1046
rect 6485 994 13064 1046
rect 5492 960 13064 994
rect 0 900 13064 960
rect 0 480 13064 800
rect 0 348 13064 408
rect 0 60 60 348
rect 13004 60 13064 348
rect 0 0 13064 60
<< via2 >>
rect 5822 10172 5878 10228
rect 7186 10172 7242 10228
rect 3519 7452 3575 7508
rect 9489 7452 9545 7508
rect 1765 7312 1829 7376
rect 11235 7312 11299 7376
rect 5150 6962 5206 6964
rect 5150 6910 5152 6962
rect 5152 6910 5204 6962
rect 5204 6910 5206 6962
rect 5150 6908 5206 6910
rect 5822 6962 5878 6964
rect 5822 6910 5824 6962
rect 5824 6910 5876 6962
rect 5876 6910 5878 6962
rect 5822 6908 5878 6910
rect 7186 6962 7242 6964
rect 7186 6910 7188 6962
rect 7188 6910 7240 6962
rect 7240 6910 7242 6962
rect 7186 6908 7242 6910
rect 7858 6962 7914 6964
rect 7858 6910 7860 6962
rect 7860 6910 7912 6962
rect 7912 6910 7914 6962
rect 7858 6908 7914 6910
rect 5150 4712 5206 4768
rect 7858 4712 7914 4768
rect 7572 1300 7692 1420
rect 5372 960 5492 1080
<< metal3 >>
rect 5809 10240 5891 10241
rect 7173 10240 7255 10241
rect 5790 10228 5910 10240
rect 5790 10172 5822 10228
rect 5878 10172 5910 10228
rect 3506 7520 3588 7521
rect 3487 7508 3607 7520
rect 3487 7452 3519 7508
rect 3575 7452 3607 7508
rect 1727 7376 1867 7414
rect 1727 7312 1765 7376
rect 1829 7312 1867 7376
rect 1727 7274 1867 7312
rect 3487 5200 3607 7452
rect 5118 6964 5238 6996
rect 5118 6908 5150 6964
rect 5206 6908 5238 6964
rect 5118 4768 5238 6908
rect 5118 4712 5150 4768
rect 5206 4712 5238 4768
rect 5118 4680 5238 4712
rect 5790 6964 5910 10172
rect 5790 6908 5822 6964
rect 5878 6908 5910 6964
rect 5790 3380 5910 6908
rect 7154 10228 7274 10240
rect 7154 10172 7186 10228
rect 7242 10172 7274 10228
rect 7154 6964 7274 10172
rect 9476 7520 9558 7521
rect 9457 7508 9577 7520
rect 9457 7452 9489 7508
rect 9545 7452 9577 7508
rect 7154 6908 7186 6964
rect 7242 6908 7274 6964
rect 7154 3380 7274 6908
rect 7826 6964 7946 6996
rect 7826 6908 7858 6964
rect 7914 6908 7946 6964
rect 7826 4768 7946 6908
rect 9457 5200 9577 7452
rect 11197 7376 11337 7414
rect 11197 7312 11235 7376
rect 11299 7312 11337 7376
rect 11197 7274 11337 7312
rect 7826 4712 7858 4768
rect 7914 4712 7946 4768
rect 7826 4680 7946 4712
rect 7559 1420 7705 1433
rect 7559 1300 7572 1420
rect 7692 1300 7705 1420
rect 7559 1287 7705 1300
rect 5359 1080 5505 1093
rect 5359 960 5372 1080
rect 5492 960 5505 1080
rect 5359 947 5505 960
<< via3 >>
rect 1765 7312 1829 7376
rect 11235 7312 11299 7376
rect 7572 1300 7692 1420
rect 5372 960 5492 1080
<< metal4 >>
rect 1752 7384 1842 7389
rect 11222 7384 11312 7389
rect 1737 7376 1857 7384
rect 1737 7312 1765 7376
rect 1829 7312 1857 7376
rect 1737 4980 1857 7312
rect 11207 7376 11327 7384
rect 11207 7312 11235 7376
rect 11299 7312 11327 7376
rect 11207 4980 11327 7312
rect 5332 1080 5532 2160
rect 7532 1420 7732 2160
rect 7532 1300 7572 1420
rect 7692 1300 7732 1420
rect 7532 1270 7732 1300
rect 5332 960 5372 1080
rect 5492 960 5532 1080
rect 5332 930 5532 960
use sky130_fd_pr__cap_mim_m3_1_7D4UXW  xC1
timestamp 0
transform 1 0 5578 0 1 2600
box -986 -840 986 840
use sky130_fd_pr__cap_mim_m3_1_7D4UXW  xC2
timestamp 0
transform 1 0 7778 0 1 2600
box -986 -840 986 840
use sky130_fd_pr__cap_mim_m3_1_4X4SB9  xC3
timestamp 0
transform 1 0 2468 0 1 3510
box -1896 -1750 1896 1750
use sky130_fd_pr__cap_mim_m3_1_4X4SB9  xC4
timestamp 0
transform 1 0 10888 0 1 3510
box -1896 -1750 1896 1750
use sky130_fd_pr__res_high_po_0p35_NXHR6N  xrs
timestamp 0
transform 1 0 6542 0 1 2940
box -118 -2016 118 2016
use sky130_fd_pr__nfet_01v8_lvt_XD7F27  xt1n
timestamp 0
transform 1 0 1097 0 1 6395
box -93 -457 93 457
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt1p
timestamp 0
transform 1 0 1097 0 1 8068
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_XD7F27  xt2n
timestamp 0
transform 1 0 2672 0 1 6395
box -93 -457 93 457
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt2p
timestamp 0
transform 1 0 2672 0 1 8068
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_XD7F27  xt3n
timestamp 0
transform 1 0 5096 0 1 6395
box -93 -457 93 457
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt3p
timestamp 0
transform 1 0 5096 0 1 8068
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt4n
timestamp 0
transform 1 0 5768 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt4p
timestamp 0
transform 1 0 5768 0 1 7768
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_XD7F27  xt5n
timestamp 0
transform 1 0 11967 0 1 6395
box -93 -457 93 457
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt5p
timestamp 0
transform 1 0 11967 0 1 8068
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_XD7F27  xt6n
timestamp 0
transform 1 0 10392 0 1 6395
box -93 -457 93 457
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt6p
timestamp 0
transform 1 0 10392 0 1 8068
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_XD7F27  xt7n
timestamp 0
transform 1 0 7968 0 1 6395
box -93 -457 93 457
use sky130_fd_pr__pfet_01v8_lvt_EJ7MDL  xt7p
timestamp 0
transform 1 0 7968 0 1 8068
box -129 -498 129 464
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt8n
timestamp 0
transform 1 0 7296 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt8p
timestamp 0
transform 1 0 7296 0 1 7768
box -129 -198 129 164
<< labels >>
flabel metal1 0 0 13064 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal1 0 10472 13064 10880 0 FreeSans 3 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal2 0 900 13064 1140 0 FreeSans 3 0 0 0 TXP
port 3 nsew signal bidirectional
flabel metal2 0 1200 13064 1520 0 FreeSans 3 0 0 0 TXN
port 4 nsew signal bidirectional
flabel metal2 0 10152 13064 10248 0 FreeSans 3 0 0 0 VB
port 5 nsew signal bidirectional
flabel metal2 322 5666 414 5758 0 FreeSans 3 0 0 0 PH2
port 6 nsew signal bidirectional
flabel metal2 322 5802 414 5894 0 FreeSans 3 0 0 0 PH1
port 7 nsew signal bidirectional
flabel metal2 322 7026 414 7118 0 FreeSans 3 0 0 0 VCMREF
port 8 nsew signal bidirectional
flabel metal2 322 7162 414 7254 0 FreeSans 3 0 0 0 VBREF
port 9 nsew signal bidirectional
flabel metal2 322 8590 414 8682 0 FreeSans 3 0 0 0 PH1B
port 10 nsew signal bidirectional
flabel metal2 322 8726 414 8818 0 FreeSans 3 0 0 0 PH2B
port 11 nsew signal bidirectional
flabel metal1 6532 4740 6532 4740 0 FreeSans 3 0 0 0 CMS
<< properties >>
string FIXED_BBOX 0 0 13064 10880
<< end >>
