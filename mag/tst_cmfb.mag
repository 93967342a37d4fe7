magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 14324 12140
rect -1260 2780 14214 8280
rect -1260 -1260 14324 2780
<< nwell >>
rect 200 6938 12864 7828
<< psubdiff >>
rect 236 5550 12828 5574
rect 236 5490 340 5550
rect 12724 5490 12828 5550
rect 236 5466 12828 5490
<< nsubdiff >>
rect 236 7768 12828 7792
rect 236 7708 340 7768
rect 12724 7708 12828 7768
rect 236 7684 12828 7708
<< psubdiffcont >>
rect 340 5490 12724 5550
<< nsubdiffcont >>
rect 340 7708 12724 7768
<< locali >>
rect 260 7708 340 7768
rect 12724 7708 12804 7768
rect 260 5490 340 5550
rect 12724 5490 12804 5550
<< viali >>
rect 340 7708 12724 7768
rect 340 5490 12724 5550
<< metal1 >>
rect 0 10820 13064 10880
rect 0 10532 60 10820
rect 13004 10532 13064 10820
rect 0 10472 13064 10532
rect 110 7774 210 10472
rect 12854 7774 12954 10472
rect 110 7768 12954 7774
rect 110 7708 340 7768
rect 12724 7708 12954 7768
rect 110 7702 12954 7708
rect 5059 7574 5133 7591
rect 5059 7522 5070 7574
rect 5122 7522 5133 7574
rect 5059 7505 5133 7522
rect 5731 7574 5805 7591
rect 5731 7522 5742 7574
rect 5794 7522 5805 7574
rect 5731 7505 5805 7522
rect 7259 7574 7333 7591
rect 7259 7522 7270 7574
rect 7322 7522 7333 7574
rect 7259 7505 7333 7522
rect 7931 7574 8005 7591
rect 7931 7522 7942 7574
rect 7994 7522 8005 7574
rect 7931 7505 8005 7522
rect 1060 7438 1134 7455
rect 1060 7386 1071 7438
rect 1123 7386 1134 7438
rect 1060 7369 1134 7386
rect 2635 7438 2709 7455
rect 2635 7386 2646 7438
rect 2698 7386 2709 7438
rect 2635 7369 2709 7386
rect 1074 7267 1120 7369
rect 2649 7267 2695 7369
rect 5073 7267 5119 7505
rect 5745 7267 5791 7505
rect 7273 7267 7319 7505
rect 7945 7267 7991 7505
rect 10355 7438 10429 7455
rect 10355 7386 10366 7438
rect 10418 7386 10429 7438
rect 10355 7369 10429 7386
rect 11930 7438 12004 7455
rect 11930 7386 11941 7438
rect 11993 7386 12004 7438
rect 11930 7369 12004 7386
rect 10369 7267 10415 7369
rect 11944 7267 11990 7369
rect 1010 6775 1056 7208
rect 978 6758 1056 6775
rect 978 6706 989 6758
rect 1041 6706 1056 6758
rect 978 6689 1056 6706
rect 1010 6038 1056 6689
rect 1138 6503 1184 7208
rect 2585 6911 2631 7208
rect 2553 6894 2631 6911
rect 2553 6842 2564 6894
rect 2616 6842 2631 6894
rect 2553 6825 2631 6842
rect 1138 6486 1216 6503
rect 1138 6434 1153 6486
rect 1205 6434 1216 6486
rect 1138 6417 1216 6434
rect 1138 6038 1184 6417
rect 2585 6038 2631 6825
rect 2713 6639 2759 7208
rect 5009 6775 5055 7208
rect 4977 6758 5055 6775
rect 4977 6706 4988 6758
rect 5040 6706 5055 6758
rect 4977 6689 5055 6706
rect 2713 6622 2791 6639
rect 2713 6570 2728 6622
rect 2780 6570 2791 6622
rect 2713 6553 2791 6570
rect 2713 6038 2759 6553
rect 5009 6038 5055 6689
rect 5137 6367 5183 7208
rect 5681 6911 5727 7208
rect 5649 6894 5727 6911
rect 5649 6842 5660 6894
rect 5712 6842 5727 6894
rect 5649 6825 5727 6842
rect 5137 6350 5215 6367
rect 5137 6298 5152 6350
rect 5204 6298 5215 6350
rect 5137 6281 5215 6298
rect 5137 6038 5183 6281
rect 5681 6038 5727 6825
rect 5809 6367 5855 7208
rect 7209 6367 7255 7208
rect 5809 6350 5887 6367
rect 5809 6298 5824 6350
rect 5876 6298 5887 6350
rect 5809 6281 5887 6298
rect 7177 6350 7255 6367
rect 7177 6298 7188 6350
rect 7240 6298 7255 6350
rect 7177 6281 7255 6298
rect 5809 6038 5855 6281
rect 7209 6038 7255 6281
rect 7337 6911 7383 7208
rect 7337 6894 7415 6911
rect 7337 6842 7352 6894
rect 7404 6842 7415 6894
rect 7337 6825 7415 6842
rect 7337 6038 7383 6825
rect 7881 6367 7927 7208
rect 7849 6350 7927 6367
rect 7849 6298 7860 6350
rect 7912 6298 7927 6350
rect 7849 6281 7927 6298
rect 7881 6038 7927 6281
rect 8009 6775 8055 7208
rect 8009 6758 8087 6775
rect 8009 6706 8024 6758
rect 8076 6706 8087 6758
rect 8009 6689 8087 6706
rect 8009 6038 8055 6689
rect 10305 6639 10351 7208
rect 10273 6622 10351 6639
rect 10273 6570 10284 6622
rect 10336 6570 10351 6622
rect 10273 6553 10351 6570
rect 10305 6038 10351 6553
rect 10433 6911 10479 7208
rect 10433 6894 10511 6911
rect 10433 6842 10448 6894
rect 10500 6842 10511 6894
rect 10433 6825 10511 6842
rect 10433 6038 10479 6825
rect 11880 6503 11926 7208
rect 11848 6486 11926 6503
rect 11848 6434 11859 6486
rect 11911 6434 11926 6486
rect 11848 6417 11926 6434
rect 11880 6038 11926 6417
rect 12008 6775 12054 7208
rect 12008 6758 12086 6775
rect 12008 6706 12023 6758
rect 12075 6706 12086 6758
rect 12008 6689 12086 6706
rect 12008 6038 12054 6689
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
rect 5070 7522 5122 7574
rect 5742 7522 5794 7574
rect 7270 7522 7322 7574
rect 7942 7522 7994 7574
rect 1071 7386 1123 7438
rect 2646 7386 2698 7438
rect 10366 7386 10418 7438
rect 11941 7386 11993 7438
rect 989 6706 1041 6758
rect 2564 6842 2616 6894
rect 1153 6434 1205 6486
rect 4988 6706 5040 6758
rect 2728 6570 2780 6622
rect 5660 6842 5712 6894
rect 5152 6298 5204 6350
rect 5824 6298 5876 6350
rect 7188 6298 7240 6350
rect 7352 6842 7404 6894
rect 7860 6298 7912 6350
rect 8024 6706 8076 6758
rect 10284 6570 10336 6622
rect 10448 6842 10500 6894
rect 11859 6434 11911 6486
rect 12023 6706 12075 6758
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
rect 180 7574 12884 7594
rect 180 7522 5070 7574
rect 5122 7522 5742 7574
rect 5794 7522 7270 7574
rect 7322 7522 7942 7574
rect 7994 7522 12884 7574
rect 180 7502 12884 7522
rect 180 7438 12884 7458
rect 180 7386 1071 7438
rect 1123 7386 2646 7438
rect 2698 7386 10366 7438
rect 10418 7386 11941 7438
rect 11993 7386 12884 7438
rect 180 7366 12884 7386
rect 2530 6896 5746 6914
rect 2530 6894 3519 6896
rect 2530 6842 2564 6894
rect 2616 6842 3519 6894
rect 2530 6840 3519 6842
rect 3575 6894 5746 6896
rect 3575 6842 5660 6894
rect 5712 6842 5746 6894
rect 3575 6840 5746 6842
rect 2530 6822 5746 6840
rect 7318 6896 10534 6914
rect 7318 6894 9489 6896
rect 7318 6842 7352 6894
rect 7404 6842 9489 6894
rect 7318 6840 9489 6842
rect 9545 6894 10534 6896
rect 9545 6842 10448 6894
rect 10500 6842 10534 6894
rect 9545 6840 10534 6842
rect 7318 6822 10534 6840
rect 955 6764 5074 6778
rect 955 6758 1765 6764
rect 955 6706 989 6758
rect 1041 6706 1765 6758
rect 955 6700 1765 6706
rect 1829 6758 5074 6764
rect 1829 6706 4988 6758
rect 5040 6706 5074 6758
rect 1829 6700 5074 6706
rect 955 6686 5074 6700
rect 7990 6764 12109 6778
rect 7990 6758 11235 6764
rect 7990 6706 8024 6758
rect 8076 6706 11235 6758
rect 7990 6700 11235 6706
rect 11299 6758 12109 6764
rect 11299 6706 12023 6758
rect 12075 6706 12109 6758
rect 11299 6700 12109 6706
rect 7990 6686 12109 6700
rect 180 6622 12884 6642
rect 180 6570 2728 6622
rect 2780 6570 10284 6622
rect 10336 6570 12884 6622
rect 180 6550 12884 6570
rect 180 6486 12884 6506
rect 180 6434 1153 6486
rect 1205 6434 11859 6486
rect 11911 6434 12884 6486
rect 180 6414 12884 6434
rect 5141 6365 5215 6367
rect 5813 6365 5887 6367
rect 7177 6365 7251 6367
rect 7849 6365 7923 6367
rect 5137 6352 5219 6365
rect 5137 6296 5150 6352
rect 5206 6296 5219 6352
rect 5137 6283 5219 6296
rect 5809 6352 5891 6365
rect 5809 6296 5822 6352
rect 5878 6296 5891 6352
rect 5809 6283 5891 6296
rect 7173 6352 7255 6365
rect 7173 6296 7186 6352
rect 7242 6296 7255 6352
rect 7173 6283 7255 6296
rect 7845 6352 7927 6365
rect 7845 6296 7858 6352
rect 7914 6296 7927 6352
rect 7845 6283 7927 6296
rect 5141 6281 5215 6283
rect 5813 6281 5887 6283
rect 7177 6281 7251 6283
rect 7849 6281 7923 6283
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
rect 3519 6840 3575 6896
rect 9489 6840 9545 6896
rect 1765 6700 1829 6764
rect 11235 6700 11299 6764
rect 5150 6350 5206 6352
rect 5150 6298 5152 6350
rect 5152 6298 5204 6350
rect 5204 6298 5206 6350
rect 5150 6296 5206 6298
rect 5822 6350 5878 6352
rect 5822 6298 5824 6350
rect 5824 6298 5876 6350
rect 5876 6298 5878 6350
rect 5822 6296 5878 6298
rect 7186 6350 7242 6352
rect 7186 6298 7188 6350
rect 7188 6298 7240 6350
rect 7240 6298 7242 6350
rect 7186 6296 7242 6298
rect 7858 6350 7914 6352
rect 7858 6298 7860 6350
rect 7860 6298 7912 6350
rect 7912 6298 7914 6350
rect 7858 6296 7914 6298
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
rect 3506 6908 3588 6909
rect 3487 6896 3607 6908
rect 3487 6840 3519 6896
rect 3575 6840 3607 6896
rect 1727 6764 1867 6802
rect 1727 6700 1765 6764
rect 1829 6700 1867 6764
rect 1727 6662 1867 6700
rect 3487 5200 3607 6840
rect 5118 6352 5238 6384
rect 5118 6296 5150 6352
rect 5206 6296 5238 6352
rect 5118 4768 5238 6296
rect 5118 4712 5150 4768
rect 5206 4712 5238 4768
rect 5118 4680 5238 4712
rect 5790 6352 5910 10172
rect 5790 6296 5822 6352
rect 5878 6296 5910 6352
rect 5790 3380 5910 6296
rect 7154 10228 7274 10240
rect 7154 10172 7186 10228
rect 7242 10172 7274 10228
rect 7154 6352 7274 10172
rect 9476 6908 9558 6909
rect 9457 6896 9577 6908
rect 9457 6840 9489 6896
rect 9545 6840 9577 6896
rect 7154 6296 7186 6352
rect 7242 6296 7274 6352
rect 7154 3380 7274 6296
rect 7826 6352 7946 6384
rect 7826 6296 7858 6352
rect 7914 6296 7946 6352
rect 7826 4768 7946 6296
rect 9457 5200 9577 6840
rect 11197 6764 11337 6802
rect 11197 6700 11235 6764
rect 11299 6700 11337 6764
rect 11197 6662 11337 6700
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
rect 1765 6700 1829 6764
rect 11235 6700 11299 6764
rect 7572 1300 7692 1420
rect 5372 960 5492 1080
<< metal4 >>
rect 1752 6772 1842 6777
rect 11222 6772 11312 6777
rect 1737 6764 1857 6772
rect 1737 6700 1765 6764
rect 1829 6700 1857 6764
rect 1737 4980 1857 6700
rect 11207 6764 11327 6772
rect 11207 6700 11235 6764
rect 11299 6700 11327 6764
rect 11207 4980 11327 6700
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
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt1n
timestamp 0
transform 1 0 1097 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt1p
timestamp 0
transform 1 0 1097 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt2n
timestamp 0
transform 1 0 2672 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt2p
timestamp 0
transform 1 0 2672 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt3n
timestamp 0
transform 1 0 5096 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt3p
timestamp 0
transform 1 0 5096 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt4n
timestamp 0
transform 1 0 5768 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt4p
timestamp 0
transform 1 0 5768 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt5n
timestamp 0
transform 1 0 11967 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt5p
timestamp 0
transform 1 0 11967 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt6n
timestamp 0
transform 1 0 10392 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt6p
timestamp 0
transform 1 0 10392 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt7n
timestamp 0
transform 1 0 7968 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt7p
timestamp 0
transform 1 0 7968 0 1 7156
box -129 -198 129 164
use sky130_fd_pr__nfet_01v8_lvt_UXPEWA  xt8n
timestamp 0
transform 1 0 7296 0 1 6095
box -93 -157 93 157
use sky130_fd_pr__pfet_01v8_lvt_X9BMDL  xt8p
timestamp 0
transform 1 0 7296 0 1 7156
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
flabel metal2 322 6414 414 6506 0 FreeSans 3 0 0 0 VCMREF
port 8 nsew signal bidirectional
flabel metal2 322 6550 414 6642 0 FreeSans 3 0 0 0 VBREF
port 9 nsew signal bidirectional
flabel metal2 322 7366 414 7458 0 FreeSans 3 0 0 0 PH1B
port 10 nsew signal bidirectional
flabel metal2 322 7502 414 7594 0 FreeSans 3 0 0 0 PH2B
port 11 nsew signal bidirectional
flabel metal1 6532 4740 6532 4740 0 FreeSans 3 0 0 0 CMS
<< properties >>
string FIXED_BBOX 0 0 13064 10880
<< end >>
