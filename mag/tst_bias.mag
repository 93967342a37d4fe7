magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -880 12140 1710 15018
rect -1260 9212 14692 12140
rect -1000 9072 12808 9212
rect -1000 6480 14476 9072
rect -1000 4688 14516 6480
rect -880 4497 14516 4688
rect -1121 3760 14516 4497
rect -1121 2080 14476 3760
rect -1121 1668 13648 2080
rect -1260 -1260 14692 1668
<< nwell >>
rect 260 5948 11548 7972
<< psubdiff >>
rect 139 3213 11453 3237
rect 139 3179 243 3213
rect 11349 3179 11453 3213
rect 139 3155 11453 3179
rect 139 3133 221 3155
rect 139 267 163 3133
rect 197 267 221 3133
rect 139 245 221 267
rect 11371 3133 11453 3155
rect 11371 267 11395 3133
rect 11429 267 11453 3133
rect 11371 245 11453 267
rect 139 221 11453 245
rect 139 187 243 221
rect 11349 187 11453 221
rect 139 163 11453 187
<< nsubdiff >>
rect 296 7909 11512 7933
rect 296 7875 400 7909
rect 11408 7875 11512 7909
rect 296 7851 11512 7875
<< psubdiffcont >>
rect 243 3179 11349 3213
rect 163 267 197 3133
rect 11395 267 11429 3133
rect 243 187 11349 221
<< nsubdiffcont >>
rect 400 7875 11408 7909
<< locali >>
rect 320 7875 400 7909
rect 11408 7875 11488 7909
rect 163 3179 243 3213
rect 11349 3179 11429 3213
rect 163 3133 197 3179
rect 163 221 197 267
rect 11395 3133 11429 3179
rect 11395 221 11429 267
rect 163 187 243 221
rect 11349 187 11429 221
<< viali >>
rect 400 7875 11408 7909
rect 243 3179 11349 3213
rect 163 267 197 3133
rect 11395 267 11429 3133
rect 243 187 11349 221
<< metal1 >>
rect 0 10820 13432 10880
rect 0 10532 60 10820
rect 13372 10532 13432 10820
rect 0 10472 13432 10532
rect 320 7915 11488 10472
rect 314 7909 11494 7915
rect 314 7875 400 7909
rect 11408 7875 11494 7909
rect 314 7869 11494 7875
rect 423 6856 469 7869
rect 581 7370 659 7383
rect 581 7318 594 7370
rect 646 7318 659 7370
rect 581 7305 659 7318
rect 581 6856 627 7305
rect 829 6856 875 7869
rect 987 7506 1065 7519
rect 987 7454 1000 7506
rect 1052 7454 1065 7506
rect 987 7441 1065 7454
rect 987 6856 1033 7441
rect 1239 6856 1285 7869
rect 1397 7506 1475 7519
rect 1397 7454 1410 7506
rect 1462 7454 1475 7506
rect 1397 7441 1475 7454
rect 1397 6856 1443 7441
rect 1645 6856 1691 7869
rect 1805 7370 1883 7383
rect 1805 7318 1818 7370
rect 1870 7318 1883 7370
rect 1805 7305 1883 7318
rect 1805 6856 1851 7305
rect 2055 6856 2101 7869
rect 2213 7370 2291 7383
rect 2213 7318 2226 7370
rect 2278 7318 2291 7370
rect 2213 7305 2291 7318
rect 2213 6856 2259 7305
rect 2463 6856 2509 7869
rect 2621 7506 2699 7519
rect 2621 7454 2634 7506
rect 2686 7454 2699 7506
rect 2621 7441 2699 7454
rect 2621 6856 2667 7441
rect 2871 6856 2917 7869
rect 3027 7506 3105 7519
rect 3027 7454 3040 7506
rect 3092 7454 3105 7506
rect 3027 7441 3105 7454
rect 3027 6856 3073 7441
rect 3279 6856 3325 7869
rect 3437 7370 3515 7383
rect 3437 7318 3450 7370
rect 3502 7318 3515 7370
rect 3437 7305 3515 7318
rect 3437 6856 3483 7305
rect 3887 6794 3933 7869
rect 3995 7642 4073 7655
rect 3995 7590 4008 7642
rect 4060 7590 4073 7642
rect 3995 7577 4073 7590
rect 3995 6794 4041 7577
rect 4245 6794 4291 7869
rect 4353 7778 4431 7791
rect 4353 7726 4366 7778
rect 4418 7726 4431 7778
rect 4353 7713 4431 7726
rect 4353 6794 4399 7713
rect 4603 6794 4649 7869
rect 4711 7778 4789 7791
rect 4711 7726 4724 7778
rect 4776 7726 4789 7778
rect 4711 7713 4789 7726
rect 4711 6794 4757 7713
rect 4961 6794 5007 7869
rect 5069 7642 5147 7655
rect 5069 7590 5082 7642
rect 5134 7590 5147 7642
rect 5069 7577 5147 7590
rect 5069 6794 5115 7577
rect 5517 7056 5563 7869
rect 6775 7056 6821 7869
rect 7025 7056 7071 7869
rect 8285 7056 8331 7869
rect 8535 7056 8581 7869
rect 9793 7056 9839 7869
rect 10043 7056 10089 7869
rect 11301 7056 11347 7869
rect 501 5751 547 5987
rect 909 5751 955 5987
rect 1317 5751 1363 5987
rect 1725 5751 1771 5987
rect 2133 5751 2179 5987
rect 2541 5751 2587 5987
rect 2949 5751 2995 5987
rect 3357 5751 3403 5987
rect 3939 5887 3985 5987
rect 4299 5887 4345 5987
rect 4657 5887 4703 5987
rect 5015 5887 5061 5987
rect 6147 5887 6193 5987
rect 7655 5887 7701 5987
rect 9163 5887 9209 5987
rect 10671 5887 10717 5987
rect 3923 5874 4001 5887
rect 3923 5822 3936 5874
rect 3988 5822 4001 5874
rect 3923 5809 4001 5822
rect 4283 5874 4361 5887
rect 4283 5822 4296 5874
rect 4348 5822 4361 5874
rect 4283 5809 4361 5822
rect 4641 5874 4719 5887
rect 4641 5822 4654 5874
rect 4706 5822 4719 5874
rect 4641 5809 4719 5822
rect 4999 5874 5077 5887
rect 4999 5822 5012 5874
rect 5064 5822 5077 5874
rect 4999 5809 5077 5822
rect 6131 5874 6209 5887
rect 6131 5822 6144 5874
rect 6196 5822 6209 5874
rect 6131 5809 6209 5822
rect 7639 5874 7717 5887
rect 7639 5822 7652 5874
rect 7704 5822 7717 5874
rect 7639 5809 7717 5822
rect 9147 5874 9225 5887
rect 9147 5822 9160 5874
rect 9212 5822 9225 5874
rect 9147 5809 9225 5822
rect 10655 5874 10733 5887
rect 10655 5822 10668 5874
rect 10720 5822 10733 5874
rect 10655 5809 10733 5822
rect 485 5738 563 5751
rect 485 5686 498 5738
rect 550 5686 563 5738
rect 485 5673 563 5686
rect 893 5738 971 5751
rect 893 5686 906 5738
rect 958 5686 971 5738
rect 893 5673 971 5686
rect 1301 5738 1379 5751
rect 1301 5686 1314 5738
rect 1366 5686 1379 5738
rect 1301 5673 1379 5686
rect 1709 5738 1787 5751
rect 1709 5686 1722 5738
rect 1774 5686 1787 5738
rect 1709 5673 1787 5686
rect 2117 5738 2195 5751
rect 2117 5686 2130 5738
rect 2182 5686 2195 5738
rect 2117 5673 2195 5686
rect 2525 5738 2603 5751
rect 2525 5686 2538 5738
rect 2590 5686 2603 5738
rect 2525 5673 2603 5686
rect 2933 5738 3011 5751
rect 2933 5686 2946 5738
rect 2998 5686 3011 5738
rect 2933 5673 3011 5686
rect 3341 5738 3419 5751
rect 3341 5686 3354 5738
rect 3406 5686 3419 5738
rect 3341 5673 3419 5686
rect 8581 5602 8659 5615
rect 8581 5550 8594 5602
rect 8646 5550 8659 5602
rect 8581 5537 8659 5550
rect 8867 5602 8945 5615
rect 8867 5550 8880 5602
rect 8932 5550 8945 5602
rect 8867 5537 8945 5550
rect 499 5466 577 5479
rect 499 5414 512 5466
rect 564 5414 577 5466
rect 499 5401 577 5414
rect 1135 5466 1213 5479
rect 1135 5414 1148 5466
rect 1200 5414 1213 5466
rect 1135 5401 1213 5414
rect 1571 5466 1649 5479
rect 1571 5414 1584 5466
rect 1636 5414 1649 5466
rect 1571 5401 1649 5414
rect 2007 5466 2085 5479
rect 2007 5414 2020 5466
rect 2072 5414 2085 5466
rect 2007 5401 2085 5414
rect 2443 5466 2521 5479
rect 2443 5414 2456 5466
rect 2508 5414 2521 5466
rect 2443 5401 2521 5414
rect 515 4562 561 5401
rect 1151 4962 1197 5401
rect 1587 4962 1633 5401
rect 2023 4962 2069 5401
rect 2459 4962 2505 5401
rect 3365 5330 3443 5343
rect 3365 5278 3378 5330
rect 3430 5278 3443 5330
rect 3365 5265 3443 5278
rect 3701 5330 3779 5343
rect 3701 5278 3714 5330
rect 3766 5278 3779 5330
rect 3701 5265 3779 5278
rect 4709 5330 4787 5343
rect 4709 5278 4722 5330
rect 4774 5278 4787 5330
rect 4709 5265 4787 5278
rect 5045 5330 5123 5343
rect 5045 5278 5058 5330
rect 5110 5278 5123 5330
rect 5045 5265 5123 5278
rect 6053 5330 6131 5343
rect 6053 5278 6066 5330
rect 6118 5278 6131 5330
rect 6053 5265 6131 5278
rect 6389 5330 6467 5343
rect 6389 5278 6402 5330
rect 6454 5278 6467 5330
rect 6389 5265 6467 5278
rect 7397 5330 7475 5343
rect 7397 5278 7410 5330
rect 7462 5278 7475 5330
rect 7397 5265 7475 5278
rect 7733 5330 7811 5343
rect 7733 5278 7746 5330
rect 7798 5278 7811 5330
rect 7733 5265 7811 5278
rect 3029 5194 3107 5207
rect 3029 5142 3042 5194
rect 3094 5142 3107 5194
rect 3029 5129 3107 5142
rect 3045 4962 3091 5129
rect 3381 4962 3427 5265
rect 3717 4962 3763 5265
rect 4037 5194 4115 5207
rect 4037 5142 4050 5194
rect 4102 5142 4115 5194
rect 4037 5129 4115 5142
rect 4373 5194 4451 5207
rect 4373 5142 4386 5194
rect 4438 5142 4451 5194
rect 4373 5129 4451 5142
rect 4053 4962 4099 5129
rect 4389 4962 4435 5129
rect 4725 4962 4771 5265
rect 5061 4962 5107 5265
rect 5381 5194 5459 5207
rect 5381 5142 5394 5194
rect 5446 5142 5459 5194
rect 5381 5129 5459 5142
rect 5717 5194 5795 5207
rect 5717 5142 5730 5194
rect 5782 5142 5795 5194
rect 5717 5129 5795 5142
rect 5397 4962 5443 5129
rect 5733 4962 5779 5129
rect 6069 4962 6115 5265
rect 6405 4962 6451 5265
rect 6725 5194 6803 5207
rect 6725 5142 6738 5194
rect 6790 5142 6803 5194
rect 6725 5129 6803 5142
rect 7061 5194 7139 5207
rect 7061 5142 7074 5194
rect 7126 5142 7139 5194
rect 7061 5129 7139 5142
rect 6741 4962 6787 5129
rect 7077 4962 7123 5129
rect 7413 4962 7459 5265
rect 7749 4962 7795 5265
rect 8069 5194 8147 5207
rect 8069 5142 8082 5194
rect 8134 5142 8147 5194
rect 8069 5129 8147 5142
rect 8085 4962 8131 5129
rect 8597 4562 8643 5537
rect 8883 4562 8929 5537
rect 387 3219 433 4102
rect 645 3575 691 4102
rect 645 3562 723 3575
rect 645 3510 658 3562
rect 710 3510 723 3562
rect 645 3497 723 3510
rect 1023 3219 1069 4102
rect 1281 3711 1327 4102
rect 1281 3698 1359 3711
rect 1281 3646 1294 3698
rect 1346 3646 1359 3698
rect 1281 3633 1359 3646
rect 1459 3219 1505 4102
rect 1717 3711 1763 4102
rect 1717 3698 1795 3711
rect 1717 3646 1730 3698
rect 1782 3646 1795 3698
rect 1717 3633 1795 3646
rect 1895 3219 1941 4102
rect 2153 3711 2199 4102
rect 2153 3698 2231 3711
rect 2153 3646 2166 3698
rect 2218 3646 2231 3698
rect 2153 3633 2231 3646
rect 2331 3219 2377 4102
rect 2589 3711 2635 4102
rect 2967 3711 3013 4102
rect 3125 3847 3171 4102
rect 3125 3834 3203 3847
rect 3125 3782 3138 3834
rect 3190 3782 3203 3834
rect 3125 3769 3203 3782
rect 3303 3711 3349 4102
rect 3459 3983 3505 4102
rect 3459 3970 3537 3983
rect 3459 3918 3472 3970
rect 3524 3918 3537 3970
rect 3459 3905 3537 3918
rect 3639 3711 3685 4102
rect 3795 3983 3841 4102
rect 3795 3970 3873 3983
rect 3795 3918 3808 3970
rect 3860 3918 3873 3970
rect 3795 3905 3873 3918
rect 3975 3711 4021 4102
rect 4133 3847 4179 4102
rect 4133 3834 4211 3847
rect 4133 3782 4146 3834
rect 4198 3782 4211 3834
rect 4133 3769 4211 3782
rect 4311 3711 4357 4102
rect 4469 3847 4515 4102
rect 4469 3834 4547 3847
rect 4469 3782 4482 3834
rect 4534 3782 4547 3834
rect 4469 3769 4547 3782
rect 4647 3711 4693 4102
rect 4803 3983 4849 4102
rect 4803 3970 4881 3983
rect 4803 3918 4816 3970
rect 4868 3918 4881 3970
rect 4803 3905 4881 3918
rect 4983 3711 5029 4102
rect 5139 3983 5185 4102
rect 5139 3970 5217 3983
rect 5139 3918 5152 3970
rect 5204 3918 5217 3970
rect 5139 3905 5217 3918
rect 5319 3711 5365 4102
rect 5475 3847 5521 4102
rect 5475 3834 5553 3847
rect 5475 3782 5488 3834
rect 5540 3782 5553 3834
rect 5475 3769 5553 3782
rect 5653 3711 5699 4102
rect 5813 3847 5859 4102
rect 5813 3834 5891 3847
rect 5813 3782 5826 3834
rect 5878 3782 5891 3834
rect 5813 3769 5891 3782
rect 5989 3711 6035 4102
rect 6149 3983 6195 4102
rect 6149 3970 6227 3983
rect 6149 3918 6162 3970
rect 6214 3918 6227 3970
rect 6149 3905 6227 3918
rect 6325 3711 6371 4102
rect 6483 3983 6529 4102
rect 6483 3970 6561 3983
rect 6483 3918 6496 3970
rect 6548 3918 6561 3970
rect 6483 3905 6561 3918
rect 6661 3711 6707 4102
rect 6821 3847 6867 4102
rect 6821 3834 6899 3847
rect 6821 3782 6834 3834
rect 6886 3782 6899 3834
rect 6821 3769 6899 3782
rect 6999 3711 7045 4102
rect 7155 3847 7201 4102
rect 7155 3834 7233 3847
rect 7155 3782 7168 3834
rect 7220 3782 7233 3834
rect 7155 3769 7233 3782
rect 7333 3711 7379 4102
rect 7493 3983 7539 4102
rect 7493 3970 7571 3983
rect 7493 3918 7506 3970
rect 7558 3918 7571 3970
rect 7493 3905 7571 3918
rect 7671 3711 7717 4102
rect 7829 3983 7875 4102
rect 7829 3970 7907 3983
rect 7829 3918 7842 3970
rect 7894 3918 7907 3970
rect 7829 3905 7907 3918
rect 8005 3711 8051 4102
rect 8165 3847 8211 4102
rect 8165 3834 8243 3847
rect 8165 3782 8178 3834
rect 8230 3782 8243 3834
rect 8165 3769 8243 3782
rect 2589 3698 2667 3711
rect 2589 3646 2602 3698
rect 2654 3646 2667 3698
rect 2589 3633 2667 3646
rect 2935 3698 3013 3711
rect 2935 3646 2948 3698
rect 3000 3646 3013 3698
rect 2935 3633 3013 3646
rect 3271 3698 3349 3711
rect 3271 3646 3284 3698
rect 3336 3646 3349 3698
rect 3271 3633 3349 3646
rect 3607 3698 3685 3711
rect 3607 3646 3620 3698
rect 3672 3646 3685 3698
rect 3607 3633 3685 3646
rect 3943 3698 4021 3711
rect 3943 3646 3956 3698
rect 4008 3646 4021 3698
rect 3943 3633 4021 3646
rect 4279 3698 4357 3711
rect 4279 3646 4292 3698
rect 4344 3646 4357 3698
rect 4279 3633 4357 3646
rect 4615 3698 4693 3711
rect 4615 3646 4628 3698
rect 4680 3646 4693 3698
rect 4615 3633 4693 3646
rect 4951 3698 5029 3711
rect 4951 3646 4964 3698
rect 5016 3646 5029 3698
rect 4951 3633 5029 3646
rect 5287 3698 5365 3711
rect 5287 3646 5300 3698
rect 5352 3646 5365 3698
rect 5287 3633 5365 3646
rect 5621 3698 5699 3711
rect 5621 3646 5634 3698
rect 5686 3646 5699 3698
rect 5621 3633 5699 3646
rect 5957 3698 6035 3711
rect 5957 3646 5970 3698
rect 6022 3646 6035 3698
rect 5957 3633 6035 3646
rect 6293 3698 6371 3711
rect 6293 3646 6306 3698
rect 6358 3646 6371 3698
rect 6293 3633 6371 3646
rect 6629 3698 6707 3711
rect 6629 3646 6642 3698
rect 6694 3646 6707 3698
rect 6629 3633 6707 3646
rect 6967 3698 7045 3711
rect 6967 3646 6980 3698
rect 7032 3646 7045 3698
rect 6967 3633 7045 3646
rect 7301 3698 7379 3711
rect 7301 3646 7314 3698
rect 7366 3646 7379 3698
rect 7301 3633 7379 3646
rect 7639 3698 7717 3711
rect 7639 3646 7652 3698
rect 7704 3646 7717 3698
rect 7639 3633 7717 3646
rect 7973 3698 8051 3711
rect 7973 3646 7986 3698
rect 8038 3646 8051 3698
rect 7973 3633 8051 3646
rect 8543 3219 8589 4102
rect 8651 3439 8697 4102
rect 8651 3426 8729 3439
rect 8651 3374 8664 3426
rect 8716 3374 8729 3426
rect 8651 3361 8729 3374
rect 8829 3219 8875 4102
rect 8937 3439 8983 4102
rect 8937 3426 9015 3439
rect 8937 3374 8950 3426
rect 9002 3374 9015 3426
rect 8937 3361 9015 3374
rect 157 3213 11435 3219
rect 157 3179 243 3213
rect 11349 3179 11435 3213
rect 157 3173 11435 3179
rect 157 3133 203 3173
rect 157 408 163 3133
rect 0 348 163 408
rect 197 1545 203 3133
rect 11389 3133 11435 3173
rect 475 2990 557 3003
rect 475 2934 488 2990
rect 544 2934 557 2990
rect 475 2921 557 2934
rect 10957 2988 11035 3001
rect 10957 2936 10970 2988
rect 11022 2936 11035 2988
rect 10957 2923 11035 2936
rect 11389 2676 11395 3133
rect 386 2460 506 2676
rect 4785 2626 11395 2676
rect 386 2128 506 2344
rect 5086 2294 5206 2510
rect 557 2180 635 2193
rect 557 2128 570 2180
rect 622 2128 635 2180
rect 557 2115 635 2128
rect 475 2016 557 2029
rect 475 1960 488 2016
rect 544 1960 557 2016
rect 5086 1962 5206 2178
rect 475 1947 557 1960
rect 768 1606 1408 1706
rect 1524 1606 2164 1706
rect 2280 1606 2920 1706
rect 3036 1606 3676 1706
rect 3792 1606 4432 1706
rect 4548 1606 5188 1706
rect 5304 1606 5944 1706
rect 6060 1606 6700 1706
rect 197 1445 652 1545
rect 6909 1522 6987 1535
rect 6909 1470 6922 1522
rect 6974 1470 6987 1522
rect 6909 1457 6987 1470
rect 197 408 203 1445
rect 390 606 1030 706
rect 1146 606 1786 706
rect 1902 606 2542 706
rect 2658 606 3298 706
rect 3414 606 4054 706
rect 4170 606 4810 706
rect 4926 606 5566 706
rect 5682 606 6322 706
rect 6438 606 7078 706
rect 11389 408 11395 2626
rect 197 348 11395 408
rect 11429 408 11435 3133
rect 11429 348 13432 408
rect 0 60 60 348
rect 13372 60 13432 348
rect 0 0 13432 60
<< via1 >>
rect 60 10532 13372 10820
rect 594 7318 646 7370
rect 1000 7454 1052 7506
rect 1410 7454 1462 7506
rect 1818 7318 1870 7370
rect 2226 7318 2278 7370
rect 2634 7454 2686 7506
rect 3040 7454 3092 7506
rect 3450 7318 3502 7370
rect 4008 7590 4060 7642
rect 4366 7726 4418 7778
rect 4724 7726 4776 7778
rect 5082 7590 5134 7642
rect 3936 5822 3988 5874
rect 4296 5822 4348 5874
rect 4654 5822 4706 5874
rect 5012 5822 5064 5874
rect 6144 5822 6196 5874
rect 7652 5822 7704 5874
rect 9160 5822 9212 5874
rect 10668 5822 10720 5874
rect 498 5686 550 5738
rect 906 5686 958 5738
rect 1314 5686 1366 5738
rect 1722 5686 1774 5738
rect 2130 5686 2182 5738
rect 2538 5686 2590 5738
rect 2946 5686 2998 5738
rect 3354 5686 3406 5738
rect 8594 5550 8646 5602
rect 8880 5550 8932 5602
rect 512 5414 564 5466
rect 1148 5414 1200 5466
rect 1584 5414 1636 5466
rect 2020 5414 2072 5466
rect 2456 5414 2508 5466
rect 3378 5278 3430 5330
rect 3714 5278 3766 5330
rect 4722 5278 4774 5330
rect 5058 5278 5110 5330
rect 6066 5278 6118 5330
rect 6402 5278 6454 5330
rect 7410 5278 7462 5330
rect 7746 5278 7798 5330
rect 3042 5142 3094 5194
rect 4050 5142 4102 5194
rect 4386 5142 4438 5194
rect 5394 5142 5446 5194
rect 5730 5142 5782 5194
rect 6738 5142 6790 5194
rect 7074 5142 7126 5194
rect 8082 5142 8134 5194
rect 658 3510 710 3562
rect 1294 3646 1346 3698
rect 1730 3646 1782 3698
rect 2166 3646 2218 3698
rect 3138 3782 3190 3834
rect 3472 3918 3524 3970
rect 3808 3918 3860 3970
rect 4146 3782 4198 3834
rect 4482 3782 4534 3834
rect 4816 3918 4868 3970
rect 5152 3918 5204 3970
rect 5488 3782 5540 3834
rect 5826 3782 5878 3834
rect 6162 3918 6214 3970
rect 6496 3918 6548 3970
rect 6834 3782 6886 3834
rect 7168 3782 7220 3834
rect 7506 3918 7558 3970
rect 7842 3918 7894 3970
rect 8178 3782 8230 3834
rect 2602 3646 2654 3698
rect 2948 3646 3000 3698
rect 3284 3646 3336 3698
rect 3620 3646 3672 3698
rect 3956 3646 4008 3698
rect 4292 3646 4344 3698
rect 4628 3646 4680 3698
rect 4964 3646 5016 3698
rect 5300 3646 5352 3698
rect 5634 3646 5686 3698
rect 5970 3646 6022 3698
rect 6306 3646 6358 3698
rect 6642 3646 6694 3698
rect 6980 3646 7032 3698
rect 7314 3646 7366 3698
rect 7652 3646 7704 3698
rect 7986 3646 8038 3698
rect 8664 3374 8716 3426
rect 8950 3374 9002 3426
rect 488 2934 544 2990
rect 10970 2936 11022 2988
rect 570 2128 622 2180
rect 488 1960 544 2016
rect 6922 1470 6974 1522
rect 60 267 163 348
rect 163 267 197 348
rect 197 267 11395 348
rect 11395 267 11429 348
rect 11429 267 13372 348
rect 60 221 13372 267
rect 60 187 243 221
rect 243 187 11349 221
rect 11349 187 13372 221
rect 60 60 13372 187
<< metal2 >>
rect 0 10820 13432 10880
rect 0 10532 60 10820
rect 13372 10532 13432 10820
rect 0 10472 13432 10532
rect 4353 7782 4431 7791
rect 4711 7782 4789 7791
rect 13115 7782 13197 7793
rect 4336 7780 13216 7782
rect 4336 7778 13128 7780
rect 4336 7726 4366 7778
rect 4418 7726 4724 7778
rect 4776 7726 13128 7778
rect 4336 7724 13128 7726
rect 13184 7724 13216 7780
rect 4336 7722 13216 7724
rect 4353 7713 4431 7722
rect 4711 7713 4789 7722
rect 13115 7711 13197 7722
rect 3995 7646 4073 7655
rect 5069 7646 5147 7655
rect 11735 7646 11817 7657
rect 3978 7644 11836 7646
rect 3978 7642 11748 7644
rect 3978 7590 4008 7642
rect 4060 7590 5082 7642
rect 5134 7590 11748 7642
rect 3978 7588 11748 7590
rect 11804 7588 11836 7644
rect 3978 7586 11836 7588
rect 3995 7577 4073 7586
rect 5069 7577 5147 7586
rect 11735 7575 11817 7586
rect 987 7510 1065 7519
rect 1397 7510 1475 7519
rect 2621 7510 2699 7519
rect 3027 7510 3105 7519
rect 12839 7510 12921 7521
rect 970 7508 12940 7510
rect 970 7506 12852 7508
rect 970 7454 1000 7506
rect 1052 7454 1410 7506
rect 1462 7454 2634 7506
rect 2686 7454 3040 7506
rect 3092 7454 12852 7506
rect 970 7452 12852 7454
rect 12908 7452 12940 7508
rect 970 7450 12940 7452
rect 987 7441 1065 7450
rect 1397 7441 1475 7450
rect 2621 7441 2699 7450
rect 3027 7441 3105 7450
rect 12839 7439 12921 7450
rect 581 7374 659 7383
rect 1805 7374 1883 7383
rect 2213 7374 2291 7383
rect 3437 7374 3515 7383
rect 12563 7374 12645 7385
rect 564 7372 12664 7374
rect 564 7370 12576 7372
rect 564 7318 594 7370
rect 646 7318 1818 7370
rect 1870 7318 2226 7370
rect 2278 7318 3450 7370
rect 3502 7318 12576 7370
rect 564 7316 12576 7318
rect 12632 7316 12664 7372
rect 564 7314 12664 7316
rect 581 7305 659 7314
rect 1805 7305 1883 7314
rect 2213 7305 2291 7314
rect 3437 7305 3515 7314
rect 12563 7303 12645 7314
rect 3923 5878 4001 5887
rect 4283 5878 4361 5887
rect 4641 5878 4719 5887
rect 4999 5878 5077 5887
rect 6131 5878 6209 5887
rect 7639 5878 7717 5887
rect 9147 5878 9225 5887
rect 10655 5878 10733 5887
rect 12834 5878 12926 5894
rect 3922 5876 12940 5878
rect 3922 5874 12852 5876
rect 3922 5822 3936 5874
rect 3988 5822 4296 5874
rect 4348 5822 4654 5874
rect 4706 5822 5012 5874
rect 5064 5822 6144 5874
rect 6196 5822 7652 5874
rect 7704 5822 9160 5874
rect 9212 5822 10668 5874
rect 10720 5822 12852 5874
rect 3922 5820 12852 5822
rect 12908 5820 12940 5876
rect 3922 5818 12940 5820
rect 3923 5809 4001 5818
rect 4283 5809 4361 5818
rect 4641 5809 4719 5818
rect 4999 5809 5077 5818
rect 6131 5809 6209 5818
rect 7639 5809 7717 5818
rect 9147 5809 9225 5818
rect 10655 5809 10733 5818
rect 12834 5802 12926 5818
rect 485 5742 563 5751
rect 893 5742 971 5751
rect 1301 5742 1379 5751
rect 1709 5742 1787 5751
rect 2117 5742 2195 5751
rect 2525 5742 2603 5751
rect 2933 5742 3011 5751
rect 3341 5742 3419 5751
rect 12563 5742 12645 5753
rect 484 5740 12664 5742
rect 484 5738 12576 5740
rect 484 5686 498 5738
rect 550 5686 906 5738
rect 958 5686 1314 5738
rect 1366 5686 1722 5738
rect 1774 5686 2130 5738
rect 2182 5686 2538 5738
rect 2590 5686 2946 5738
rect 2998 5686 3354 5738
rect 3406 5686 12576 5738
rect 484 5684 12576 5686
rect 12632 5684 12664 5740
rect 484 5682 12664 5684
rect 485 5673 563 5682
rect 893 5673 971 5682
rect 1301 5673 1379 5682
rect 1709 5673 1787 5682
rect 2117 5673 2195 5682
rect 2525 5673 2603 5682
rect 2933 5673 3011 5682
rect 3341 5673 3419 5682
rect 12563 5671 12645 5682
rect 8581 5606 8659 5615
rect 8867 5606 8945 5615
rect 13110 5606 13202 5622
rect 8580 5604 13216 5606
rect 8580 5602 13128 5604
rect 8580 5550 8594 5602
rect 8646 5550 8880 5602
rect 8932 5550 13128 5602
rect 8580 5548 13128 5550
rect 13184 5548 13216 5604
rect 8580 5546 13216 5548
rect 8581 5537 8659 5546
rect 8867 5537 8945 5546
rect 13110 5530 13202 5546
rect 499 5470 577 5479
rect 1135 5470 1213 5479
rect 1571 5470 1649 5479
rect 2007 5470 2085 5479
rect 2443 5470 2521 5479
rect 12287 5470 12369 5481
rect 498 5468 12388 5470
rect 498 5466 12300 5468
rect 498 5414 512 5466
rect 564 5414 1148 5466
rect 1200 5414 1584 5466
rect 1636 5414 2020 5466
rect 2072 5414 2456 5466
rect 2508 5414 12300 5466
rect 498 5412 12300 5414
rect 12356 5412 12388 5468
rect 498 5410 12388 5412
rect 499 5401 577 5410
rect 1135 5401 1213 5410
rect 1571 5401 1649 5410
rect 2007 5401 2085 5410
rect 2443 5401 2521 5410
rect 12287 5399 12369 5410
rect 3365 5334 3443 5343
rect 3701 5334 3779 5343
rect 4709 5334 4787 5343
rect 5045 5334 5123 5343
rect 6053 5334 6131 5343
rect 6389 5334 6467 5343
rect 7397 5334 7475 5343
rect 7733 5334 7811 5343
rect 12011 5334 12093 5345
rect 3364 5332 12112 5334
rect 3364 5330 12024 5332
rect 3364 5278 3378 5330
rect 3430 5278 3714 5330
rect 3766 5278 4722 5330
rect 4774 5278 5058 5330
rect 5110 5278 6066 5330
rect 6118 5278 6402 5330
rect 6454 5278 7410 5330
rect 7462 5278 7746 5330
rect 7798 5278 12024 5330
rect 3364 5276 12024 5278
rect 12080 5276 12112 5332
rect 3364 5274 12112 5276
rect 3365 5265 3443 5274
rect 3701 5265 3779 5274
rect 4709 5265 4787 5274
rect 5045 5265 5123 5274
rect 6053 5265 6131 5274
rect 6389 5265 6467 5274
rect 7397 5265 7475 5274
rect 7733 5265 7811 5274
rect 12011 5263 12093 5274
rect 3029 5198 3107 5207
rect 4037 5198 4115 5207
rect 4373 5198 4451 5207
rect 5381 5198 5459 5207
rect 5717 5198 5795 5207
rect 6725 5198 6803 5207
rect 7061 5198 7139 5207
rect 8069 5198 8147 5207
rect 11735 5198 11817 5209
rect 3028 5196 11836 5198
rect 3028 5194 11748 5196
rect 3028 5142 3042 5194
rect 3094 5142 4050 5194
rect 4102 5142 4386 5194
rect 4438 5142 5394 5194
rect 5446 5142 5730 5194
rect 5782 5142 6738 5194
rect 6790 5142 7074 5194
rect 7126 5142 8082 5194
rect 8134 5142 11748 5194
rect 3028 5140 11748 5142
rect 11804 5140 11836 5196
rect 3028 5138 11836 5140
rect 3029 5129 3107 5138
rect 4037 5129 4115 5138
rect 4373 5129 4451 5138
rect 5381 5129 5459 5138
rect 5717 5129 5795 5138
rect 6725 5129 6803 5138
rect 7061 5129 7139 5138
rect 8069 5129 8147 5138
rect 11735 5127 11817 5138
rect 3459 3974 3537 3983
rect 3795 3974 3873 3983
rect 4803 3974 4881 3983
rect 5139 3974 5217 3983
rect 6149 3974 6227 3983
rect 6483 3974 6561 3983
rect 7493 3974 7571 3983
rect 7829 3974 7907 3983
rect 12839 3974 12921 3985
rect 3442 3972 12940 3974
rect 3442 3970 12852 3972
rect 3442 3918 3472 3970
rect 3524 3918 3808 3970
rect 3860 3918 4816 3970
rect 4868 3918 5152 3970
rect 5204 3918 6162 3970
rect 6214 3918 6496 3970
rect 6548 3918 7506 3970
rect 7558 3918 7842 3970
rect 7894 3918 12852 3970
rect 3442 3916 12852 3918
rect 12908 3916 12940 3972
rect 3442 3914 12940 3916
rect 3459 3905 3537 3914
rect 3795 3905 3873 3914
rect 4803 3905 4881 3914
rect 5139 3905 5217 3914
rect 6149 3905 6227 3914
rect 6483 3905 6561 3914
rect 7493 3905 7571 3914
rect 7829 3905 7907 3914
rect 12839 3903 12921 3914
rect 3125 3838 3203 3847
rect 4133 3838 4211 3847
rect 4469 3838 4547 3847
rect 5475 3838 5553 3847
rect 5813 3838 5891 3847
rect 6821 3838 6899 3847
rect 7155 3838 7233 3847
rect 8165 3838 8243 3847
rect 12563 3838 12645 3849
rect 3108 3836 12664 3838
rect 3108 3834 12576 3836
rect 3108 3782 3138 3834
rect 3190 3782 4146 3834
rect 4198 3782 4482 3834
rect 4534 3782 5488 3834
rect 5540 3782 5826 3834
rect 5878 3782 6834 3834
rect 6886 3782 7168 3834
rect 7220 3782 8178 3834
rect 8230 3782 12576 3834
rect 3108 3780 12576 3782
rect 12632 3780 12664 3836
rect 3108 3778 12664 3780
rect 3125 3769 3203 3778
rect 4133 3769 4211 3778
rect 4469 3769 4547 3778
rect 5475 3769 5553 3778
rect 5813 3769 5891 3778
rect 6821 3769 6899 3778
rect 7155 3769 7233 3778
rect 8165 3769 8243 3778
rect 12563 3767 12645 3778
rect 1281 3702 1359 3711
rect 1717 3702 1795 3711
rect 2153 3702 2231 3711
rect 2589 3702 2667 3711
rect 2935 3702 3013 3711
rect 3271 3702 3349 3711
rect 3607 3702 3685 3711
rect 3943 3702 4021 3711
rect 4279 3702 4357 3711
rect 4615 3702 4693 3711
rect 4951 3702 5029 3711
rect 5287 3702 5365 3711
rect 5621 3702 5699 3711
rect 5957 3702 6035 3711
rect 6293 3702 6371 3711
rect 6629 3702 6707 3711
rect 6967 3702 7045 3711
rect 7301 3702 7379 3711
rect 7639 3702 7717 3711
rect 7973 3702 8051 3711
rect 1264 3698 8088 3702
rect 1264 3646 1294 3698
rect 1346 3646 1730 3698
rect 1782 3646 2166 3698
rect 2218 3646 2602 3698
rect 2654 3646 2948 3698
rect 3000 3646 3284 3698
rect 3336 3646 3620 3698
rect 3672 3646 3956 3698
rect 4008 3646 4292 3698
rect 4344 3646 4628 3698
rect 4680 3646 4964 3698
rect 5016 3646 5300 3698
rect 5352 3646 5634 3698
rect 5686 3646 5970 3698
rect 6022 3646 6306 3698
rect 6358 3646 6642 3698
rect 6694 3646 6980 3698
rect 7032 3646 7314 3698
rect 7366 3646 7652 3698
rect 7704 3646 7986 3698
rect 8038 3646 8088 3698
rect 1264 3642 8088 3646
rect 1281 3633 1359 3642
rect 1717 3633 1795 3642
rect 2153 3633 2231 3642
rect 2589 3633 2667 3642
rect 2935 3633 3013 3642
rect 3271 3633 3349 3642
rect 3607 3633 3685 3642
rect 3943 3633 4021 3642
rect 4279 3633 4357 3642
rect 4615 3633 4693 3642
rect 4951 3633 5029 3642
rect 5287 3633 5365 3642
rect 5621 3633 5699 3642
rect 5957 3633 6035 3642
rect 6293 3633 6371 3642
rect 6629 3633 6707 3642
rect 6967 3633 7045 3642
rect 7301 3633 7379 3642
rect 7639 3633 7717 3642
rect 7973 3633 8051 3642
rect 645 3566 723 3575
rect 12287 3566 12369 3577
rect 628 3564 12388 3566
rect 628 3562 12300 3564
rect 628 3510 658 3562
rect 710 3510 12300 3562
rect 628 3508 12300 3510
rect 12356 3508 12388 3564
rect 628 3506 12388 3508
rect 645 3497 723 3506
rect 12287 3495 12369 3506
rect 8651 3430 8729 3439
rect 8937 3430 9015 3439
rect 13115 3430 13197 3441
rect 8634 3428 13216 3430
rect 8634 3426 13128 3428
rect 8634 3374 8664 3426
rect 8716 3374 8950 3426
rect 9002 3374 13128 3426
rect 8634 3372 13128 3374
rect 13184 3372 13216 3428
rect 8634 3370 13216 3372
rect 8651 3361 8729 3370
rect 8937 3361 9015 3370
rect 13115 3359 13197 3370
rect 475 2990 557 3003
rect 10957 2992 11035 3001
rect 12287 2992 12369 3003
rect 475 2934 488 2990
rect 544 2934 557 2990
rect 475 2921 557 2934
rect 10956 2990 12388 2992
rect 10956 2988 12300 2990
rect 10956 2936 10970 2988
rect 11022 2936 12300 2988
rect 10956 2934 12300 2936
rect 12356 2934 12388 2990
rect 10956 2932 12388 2934
rect 10957 2923 11035 2932
rect 12287 2921 12369 2932
rect 557 2184 635 2193
rect 12011 2184 12093 2195
rect 556 2182 12112 2184
rect 556 2180 12024 2182
rect 556 2128 570 2180
rect 622 2128 12024 2180
rect 556 2126 12024 2128
rect 12080 2126 12112 2182
rect 556 2124 12112 2126
rect 557 2115 635 2124
rect 12011 2113 12093 2124
rect 475 2016 557 2029
rect 475 1960 488 2016
rect 544 1960 557 2016
rect 475 1947 557 1960
rect 6909 1526 6987 1535
rect 11735 1526 11817 1537
rect 6908 1524 11836 1526
rect 6908 1522 11748 1524
rect 6908 1470 6922 1522
rect 6974 1470 11748 1522
rect 6908 1468 11748 1470
rect 11804 1468 11836 1524
rect 6908 1466 11836 1468
rect 6909 1457 6987 1466
rect 11735 1455 11817 1466
rect 0 348 13432 408
rect 0 60 60 348
rect 13372 60 13432 348
rect 0 0 13432 60
<< via2 >>
rect 456 10616 576 10736
rect 13128 7724 13184 7780
rect 11748 7588 11804 7644
rect 12852 7452 12908 7508
rect 12576 7316 12632 7372
rect 12852 5820 12908 5876
rect 12576 5684 12632 5740
rect 13128 5548 13184 5604
rect 12300 5412 12356 5468
rect 12024 5276 12080 5332
rect 11748 5140 11804 5196
rect 12852 3916 12908 3972
rect 12576 3780 12632 3836
rect 12300 3508 12356 3564
rect 13128 3372 13184 3428
rect 488 2934 544 2990
rect 12300 2934 12356 2990
rect 12024 2126 12080 2182
rect 488 1960 544 2016
rect 11748 1468 11804 1524
rect 1176 120 1656 288
<< metal3 >>
rect 456 10749 576 10776
rect 443 10736 589 10749
rect 443 10616 456 10736
rect 576 10616 589 10736
rect 443 10603 589 10616
rect 456 2990 576 10603
rect 13096 7780 13216 7812
rect 13096 7724 13128 7780
rect 13184 7724 13216 7780
rect 456 2934 488 2990
rect 544 2934 576 2990
rect 456 2016 576 2934
rect 456 1960 488 2016
rect 544 1960 576 2016
rect 456 1928 576 1960
rect 11716 7644 11836 7676
rect 11716 7588 11748 7644
rect 11804 7588 11836 7644
rect 11716 5196 11836 7588
rect 12820 7508 12940 7540
rect 12820 7452 12852 7508
rect 12908 7452 12940 7508
rect 12544 7372 12664 7404
rect 12544 7316 12576 7372
rect 12632 7316 12664 7372
rect 12544 5740 12664 7316
rect 12544 5684 12576 5740
rect 12632 5684 12664 5740
rect 12268 5468 12388 5500
rect 12268 5412 12300 5468
rect 12356 5412 12388 5468
rect 11716 5140 11748 5196
rect 11804 5140 11836 5196
rect 11716 1524 11836 5140
rect 11992 5332 12112 5364
rect 11992 5276 12024 5332
rect 12080 5276 12112 5332
rect 11992 2182 12112 5276
rect 12268 3564 12388 5412
rect 12544 3836 12664 5684
rect 12820 5876 12940 7452
rect 12820 5820 12852 5876
rect 12908 5820 12940 5876
rect 12820 3972 12940 5820
rect 13096 5604 13216 7724
rect 13096 5548 13128 5604
rect 13184 5548 13216 5604
rect 13096 5193 13216 5548
rect 13083 5180 13229 5193
rect 13083 5060 13096 5180
rect 13216 5060 13229 5180
rect 13083 5047 13229 5060
rect 12820 3916 12852 3972
rect 12908 3916 12940 3972
rect 12820 3884 12940 3916
rect 12544 3780 12576 3836
rect 12632 3780 12664 3836
rect 12544 3748 12664 3780
rect 12268 3508 12300 3564
rect 12356 3508 12388 3564
rect 12268 2990 12388 3508
rect 13096 3428 13216 5047
rect 13096 3372 13128 3428
rect 13184 3372 13216 3428
rect 13096 3340 13216 3372
rect 12268 2934 12300 2990
rect 12356 2934 12388 2990
rect 12268 2902 12388 2934
rect 11992 2126 12024 2182
rect 12080 2126 12112 2182
rect 11992 2094 12112 2126
rect 11716 1468 11748 1524
rect 11804 1468 11836 1524
rect 11716 1436 11836 1468
rect 1116 288 1716 800
rect 1116 120 1176 288
rect 1656 120 1716 288
rect 1116 60 1716 120
<< via3 >>
rect 13096 5060 13216 5180
<< metal4 >>
rect 4616 5180 13256 5220
rect 4616 5060 13096 5180
rect 13216 5060 13256 5180
rect 4616 5020 13256 5060
rect 4616 4600 4816 5020
use sky130_fd_pr__cap_mim_m3_1_Z4Y3HY  xcbr
timestamp 0
transform 1 0 3302 0 1 2840
box -2186 -2040 2186 2040
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_6
timestamp 0
transform 1 0 3068 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_9
timestamp 0
transform 1 0 4076 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_10
timestamp 0
transform 1 0 4412 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_13
timestamp 0
transform 1 0 5420 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_14
timestamp 0
transform 1 0 5756 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_17
timestamp 0
transform 1 0 6764 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_18
timestamp 0
transform 1 0 7100 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_21
timestamp 0
transform 1 0 8108 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_7
timestamp 0
transform 1 0 3404 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_8
timestamp 0
transform 1 0 3740 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_11
timestamp 0
transform 1 0 4748 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_12
timestamp 0
transform 1 0 5084 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_15
timestamp 0
transform 1 0 6092 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_16
timestamp 0
transform 1 0 6428 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_19
timestamp 0
transform 1 0 7436 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_20
timestamp 0
transform 1 0 7772 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__pfet_01v8_EVGUPX  xM3_1
timestamp 0
transform 1 0 524 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM3_4
timestamp 0
transform 1 0 1748 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM3_5
timestamp 0
transform 1 0 2156 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM3_8
timestamp 0
transform 1 0 3380 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM4_2
timestamp 0
transform 1 0 932 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM4_3
timestamp 0
transform 1 0 1340 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM4_6
timestamp 0
transform 1 0 2564 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM4_7
timestamp 0
transform 1 0 2972 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__nfet_01v8_6LBLR2  xMB_1
timestamp 0
transform 1 0 538 0 1 4321
box -158 -257 158 257
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_13
timestamp 0
transform 1 0 6170 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_14
timestamp 0
transform 1 0 7678 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_15
timestamp 0
transform 1 0 9186 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_16
timestamp 0
transform 1 0 10694 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR2_10
timestamp 0
transform 1 0 4321 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR2_11
timestamp 0
transform 1 0 4679 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR_9
timestamp 0
transform 1 0 3963 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR_12
timestamp 0
transform 1 0 5037 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__nfet_01v8_6LVX34  xMT_2
timestamp 0
transform 1 0 1174 0 1 4521
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  xMT_3
timestamp 0
transform 1 0 1610 0 1 4521
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  xMT_4
timestamp 0
transform 1 0 2046 0 1 4521
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_6LVX34  xMT_5
timestamp 0
transform 1 0 2482 0 1 4521
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_22
timestamp 0
transform 1 0 8619 0 1 4321
box -83 -257 83 257
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_23
timestamp 0
transform 1 0 8905 0 1 4321
box -83 -257 83 257
use sky130_fd_pr__res_high_po_0p35_JBAR6L  xrb
timestamp 0
transform 0 1 5796 -1 0 2961
box -35 -5416 35 5416
use sky130_fd_pr__res_high_po_0p35_PAPJYE  xrdiv
timestamp 0
transform 0 1 2796 -1 0 2319
box -367 -2416 367 2416
use sky130_fd_pr__res_high_po_1p41_ECU9YR  xrr
timestamp 0
transform 1 0 3734 0 1 1156
box -3354 -556 3354 556
<< labels >>
flabel metal2 12834 5802 12926 5894 0 FreeSans 3 0 0 0 VPON
port 1 nsew signal bidirectional
flabel metal2 13110 5530 13202 5622 0 FreeSans 3 0 0 0 VBREF
port 2 nsew signal bidirectional
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 3 nsew ground bidirectional
flabel metal1 0 10472 13432 10880 0 FreeSans 3 0 0 0 VDD
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 13432 10880
<< end >>
