magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -880 12140 1710 15018
rect -1260 9212 14600 12140
rect -1000 9042 10360 9212
rect 11744 9042 14384 9072
rect -1000 6480 14384 9042
rect -1000 4688 14424 6480
rect -880 4497 14424 4688
rect -1121 3760 14424 4497
rect -1121 2080 14384 3760
rect -1121 1668 13556 2080
rect -1260 -1260 14600 1668
<< nwell >>
rect 260 5948 9100 7972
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
rect 296 7909 9064 7933
rect 296 7875 400 7909
rect 8960 7875 9064 7909
rect 296 7851 9064 7875
<< psubdiffcont >>
rect 243 3179 11349 3213
rect 163 267 197 3133
rect 11395 267 11429 3133
rect 243 187 11349 221
<< nsubdiffcont >>
rect 400 7875 8960 7909
<< locali >>
rect 320 7875 400 7909
rect 8960 7875 9040 7909
rect 163 3179 243 3213
rect 11349 3179 11429 3213
rect 163 3133 197 3179
rect 163 221 197 267
rect 11395 3133 11429 3179
rect 11395 221 11429 267
rect 163 187 243 221
rect 11349 187 11429 221
<< viali >>
rect 400 7875 8960 7909
rect 243 3179 11349 3213
rect 163 267 197 3133
rect 11395 267 11429 3133
rect 243 187 11349 221
<< metal1 >>
rect 0 10820 13340 10880
rect 0 10532 60 10820
rect 13280 10532 13340 10820
rect 0 10472 13340 10532
rect 320 7915 9040 10472
rect 314 7909 9046 7915
rect 314 7875 400 7909
rect 8960 7875 9046 7909
rect 314 7869 9046 7875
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
rect 1439 6794 1485 7869
rect 1547 7642 1625 7655
rect 1547 7590 1560 7642
rect 1612 7590 1625 7642
rect 1547 7577 1625 7590
rect 1547 6794 1593 7577
rect 1795 6794 1841 7869
rect 1905 7778 1983 7791
rect 1905 7726 1918 7778
rect 1970 7726 1983 7778
rect 1905 7713 1983 7726
rect 1905 6794 1951 7713
rect 2155 6794 2201 7869
rect 2263 7778 2341 7791
rect 2263 7726 2276 7778
rect 2328 7726 2341 7778
rect 2263 7713 2341 7726
rect 2263 6794 2309 7713
rect 2513 6794 2559 7869
rect 2621 7642 2699 7655
rect 2621 7590 2634 7642
rect 2686 7590 2699 7642
rect 2621 7577 2699 7590
rect 2621 6794 2667 7577
rect 3071 7056 3117 7869
rect 4329 7056 4375 7869
rect 4579 7056 4625 7869
rect 5837 7056 5883 7869
rect 6087 7056 6133 7869
rect 7345 7056 7391 7869
rect 7595 7056 7641 7869
rect 8853 7056 8899 7869
rect 501 5751 547 5987
rect 909 5751 955 5987
rect 1493 5887 1539 5987
rect 1849 5887 1895 5987
rect 2209 5887 2255 5987
rect 2567 5887 2613 5987
rect 3699 5887 3745 5987
rect 5207 5887 5253 5987
rect 6715 5887 6761 5987
rect 8223 5887 8269 5987
rect 1477 5874 1555 5887
rect 1477 5822 1490 5874
rect 1542 5822 1555 5874
rect 1477 5809 1555 5822
rect 1833 5874 1911 5887
rect 1833 5822 1846 5874
rect 1898 5822 1911 5874
rect 1833 5809 1911 5822
rect 2193 5874 2271 5887
rect 2193 5822 2206 5874
rect 2258 5822 2271 5874
rect 2193 5809 2271 5822
rect 2551 5874 2629 5887
rect 2551 5822 2564 5874
rect 2616 5822 2629 5874
rect 2551 5809 2629 5822
rect 3683 5874 3761 5887
rect 3683 5822 3696 5874
rect 3748 5822 3761 5874
rect 3683 5809 3761 5822
rect 5191 5874 5269 5887
rect 5191 5822 5204 5874
rect 5256 5822 5269 5874
rect 5191 5809 5269 5822
rect 6699 5874 6777 5887
rect 6699 5822 6712 5874
rect 6764 5822 6777 5874
rect 6699 5809 6777 5822
rect 8207 5874 8285 5887
rect 8207 5822 8220 5874
rect 8272 5822 8285 5874
rect 8207 5809 8285 5822
rect 485 5738 563 5751
rect 485 5686 498 5738
rect 550 5686 563 5738
rect 485 5673 563 5686
rect 893 5738 971 5751
rect 893 5686 906 5738
rect 958 5686 971 5738
rect 893 5673 971 5686
rect 3241 5602 3319 5615
rect 3241 5550 3254 5602
rect 3306 5550 3319 5602
rect 3241 5537 3319 5550
rect 3527 5602 3605 5615
rect 3527 5550 3540 5602
rect 3592 5550 3605 5602
rect 3527 5537 3605 5550
rect 499 5466 577 5479
rect 499 5414 512 5466
rect 564 5414 577 5466
rect 499 5401 577 5414
rect 1135 5466 1213 5479
rect 1135 5414 1148 5466
rect 1200 5414 1213 5466
rect 1135 5401 1213 5414
rect 515 4562 561 5401
rect 1151 4962 1197 5401
rect 2057 5330 2135 5343
rect 2057 5278 2070 5330
rect 2122 5278 2135 5330
rect 2057 5265 2135 5278
rect 2393 5330 2471 5343
rect 2393 5278 2406 5330
rect 2458 5278 2471 5330
rect 2393 5265 2471 5278
rect 1721 5194 1799 5207
rect 1721 5142 1734 5194
rect 1786 5142 1799 5194
rect 1721 5129 1799 5142
rect 1737 4962 1783 5129
rect 2073 4962 2119 5265
rect 2409 4962 2455 5265
rect 2729 5194 2807 5207
rect 2729 5142 2742 5194
rect 2794 5142 2807 5194
rect 2729 5129 2807 5142
rect 2745 4962 2791 5129
rect 3257 4562 3303 5537
rect 3543 4562 3589 5537
rect 387 3219 433 4102
rect 645 3575 691 4102
rect 645 3562 723 3575
rect 645 3510 658 3562
rect 710 3510 723 3562
rect 645 3497 723 3510
rect 1023 3219 1069 4102
rect 1281 3711 1327 4102
rect 1659 3711 1705 4102
rect 1817 3847 1863 4102
rect 1817 3834 1895 3847
rect 1817 3782 1830 3834
rect 1882 3782 1895 3834
rect 1817 3769 1895 3782
rect 1995 3711 2041 4102
rect 2153 3983 2199 4102
rect 2153 3970 2231 3983
rect 2153 3918 2166 3970
rect 2218 3918 2231 3970
rect 2153 3905 2231 3918
rect 2331 3711 2377 4102
rect 2489 3983 2535 4102
rect 2489 3970 2567 3983
rect 2489 3918 2502 3970
rect 2554 3918 2567 3970
rect 2489 3905 2567 3918
rect 2667 3711 2713 4102
rect 2825 3847 2871 4102
rect 2825 3834 2903 3847
rect 2825 3782 2838 3834
rect 2890 3782 2903 3834
rect 2825 3769 2903 3782
rect 1281 3698 1359 3711
rect 1281 3646 1294 3698
rect 1346 3646 1359 3698
rect 1281 3633 1359 3646
rect 1627 3698 1705 3711
rect 1627 3646 1640 3698
rect 1692 3646 1705 3698
rect 1627 3633 1705 3646
rect 1963 3698 2041 3711
rect 1963 3646 1976 3698
rect 2028 3646 2041 3698
rect 1963 3633 2041 3646
rect 2299 3698 2377 3711
rect 2299 3646 2312 3698
rect 2364 3646 2377 3698
rect 2299 3633 2377 3646
rect 2635 3698 2713 3711
rect 2635 3646 2648 3698
rect 2700 3646 2713 3698
rect 2635 3633 2713 3646
rect 3203 3219 3249 4102
rect 3309 3439 3355 4102
rect 3309 3426 3387 3439
rect 3309 3374 3322 3426
rect 3374 3374 3387 3426
rect 3309 3361 3387 3374
rect 3489 3219 3535 4102
rect 3595 3439 3641 4102
rect 3595 3426 3673 3439
rect 3595 3374 3608 3426
rect 3660 3374 3673 3426
rect 3595 3361 3673 3374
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
rect 11429 348 13340 408
rect 0 60 60 348
rect 13280 60 13340 348
rect 0 0 13340 60
<< via1 >>
rect 60 10532 13280 10820
rect 594 7318 646 7370
rect 1000 7454 1052 7506
rect 1560 7590 1612 7642
rect 1918 7726 1970 7778
rect 2276 7726 2328 7778
rect 2634 7590 2686 7642
rect 1490 5822 1542 5874
rect 1846 5822 1898 5874
rect 2206 5822 2258 5874
rect 2564 5822 2616 5874
rect 3696 5822 3748 5874
rect 5204 5822 5256 5874
rect 6712 5822 6764 5874
rect 8220 5822 8272 5874
rect 498 5686 550 5738
rect 906 5686 958 5738
rect 3254 5550 3306 5602
rect 3540 5550 3592 5602
rect 512 5414 564 5466
rect 1148 5414 1200 5466
rect 2070 5278 2122 5330
rect 2406 5278 2458 5330
rect 1734 5142 1786 5194
rect 2742 5142 2794 5194
rect 658 3510 710 3562
rect 1830 3782 1882 3834
rect 2166 3918 2218 3970
rect 2502 3918 2554 3970
rect 2838 3782 2890 3834
rect 1294 3646 1346 3698
rect 1640 3646 1692 3698
rect 1976 3646 2028 3698
rect 2312 3646 2364 3698
rect 2648 3646 2700 3698
rect 3322 3374 3374 3426
rect 3608 3374 3660 3426
rect 488 2934 544 2990
rect 10970 2936 11022 2988
rect 570 2128 622 2180
rect 488 1960 544 2016
rect 6922 1470 6974 1522
rect 60 267 163 348
rect 163 267 197 348
rect 197 267 11395 348
rect 11395 267 11429 348
rect 11429 267 13280 348
rect 60 221 13280 267
rect 60 187 243 221
rect 243 187 11349 221
rect 11349 187 13280 221
rect 60 60 13280 187
<< metal2 >>
rect 0 10820 13340 10880
rect 0 10532 60 10820
rect 13280 10532 13340 10820
rect 0 10472 13340 10532
rect 1905 7782 1983 7791
rect 2263 7782 2341 7791
rect 13023 7782 13105 7793
rect 1888 7780 13124 7782
rect 1888 7778 13036 7780
rect 1888 7726 1918 7778
rect 1970 7726 2276 7778
rect 2328 7726 13036 7778
rect 1888 7724 13036 7726
rect 13092 7724 13124 7780
rect 1888 7722 13124 7724
rect 1905 7713 1983 7722
rect 2263 7713 2341 7722
rect 13023 7711 13105 7722
rect 1547 7646 1625 7655
rect 2621 7646 2699 7655
rect 11643 7646 11725 7657
rect 1530 7644 11744 7646
rect 1530 7642 11656 7644
rect 1530 7590 1560 7642
rect 1612 7590 2634 7642
rect 2686 7590 11656 7642
rect 1530 7588 11656 7590
rect 11712 7588 11744 7644
rect 1530 7586 11744 7588
rect 1547 7577 1625 7586
rect 2621 7577 2699 7586
rect 11643 7575 11725 7586
rect 987 7510 1065 7519
rect 12747 7510 12829 7521
rect 970 7508 12848 7510
rect 970 7506 12760 7508
rect 970 7454 1000 7506
rect 1052 7454 12760 7506
rect 970 7452 12760 7454
rect 12816 7452 12848 7508
rect 970 7450 12848 7452
rect 987 7441 1065 7450
rect 12747 7439 12829 7450
rect 581 7374 659 7383
rect 12471 7374 12553 7385
rect 564 7372 12572 7374
rect 564 7370 12484 7372
rect 564 7318 594 7370
rect 646 7318 12484 7370
rect 564 7316 12484 7318
rect 12540 7316 12572 7372
rect 564 7314 12572 7316
rect 581 7305 659 7314
rect 12471 7303 12553 7314
rect 1477 5878 1555 5887
rect 1833 5878 1911 5887
rect 2193 5878 2271 5887
rect 2551 5878 2629 5887
rect 3683 5878 3761 5887
rect 5191 5878 5269 5887
rect 6699 5878 6777 5887
rect 8207 5878 8285 5887
rect 12742 5878 12834 5894
rect 1476 5876 12848 5878
rect 1476 5874 12760 5876
rect 1476 5822 1490 5874
rect 1542 5822 1846 5874
rect 1898 5822 2206 5874
rect 2258 5822 2564 5874
rect 2616 5822 3696 5874
rect 3748 5822 5204 5874
rect 5256 5822 6712 5874
rect 6764 5822 8220 5874
rect 8272 5822 12760 5874
rect 1476 5820 12760 5822
rect 12816 5820 12848 5876
rect 1476 5818 12848 5820
rect 1477 5809 1555 5818
rect 1833 5809 1911 5818
rect 2193 5809 2271 5818
rect 2551 5809 2629 5818
rect 3683 5809 3761 5818
rect 5191 5809 5269 5818
rect 6699 5809 6777 5818
rect 8207 5809 8285 5818
rect 12742 5802 12834 5818
rect 485 5742 563 5751
rect 893 5742 971 5751
rect 12471 5742 12553 5753
rect 484 5740 12572 5742
rect 484 5738 12484 5740
rect 484 5686 498 5738
rect 550 5686 906 5738
rect 958 5686 12484 5738
rect 484 5684 12484 5686
rect 12540 5684 12572 5740
rect 484 5682 12572 5684
rect 485 5673 563 5682
rect 893 5673 971 5682
rect 12471 5671 12553 5682
rect 3241 5606 3319 5615
rect 3527 5606 3605 5615
rect 13018 5606 13110 5622
rect 3240 5604 13124 5606
rect 3240 5602 13036 5604
rect 3240 5550 3254 5602
rect 3306 5550 3540 5602
rect 3592 5550 13036 5602
rect 3240 5548 13036 5550
rect 13092 5548 13124 5604
rect 3240 5546 13124 5548
rect 3241 5537 3319 5546
rect 3527 5537 3605 5546
rect 13018 5530 13110 5546
rect 499 5470 577 5479
rect 1135 5470 1213 5479
rect 12195 5470 12277 5481
rect 498 5468 12296 5470
rect 498 5466 12208 5468
rect 498 5414 512 5466
rect 564 5414 1148 5466
rect 1200 5414 12208 5466
rect 498 5412 12208 5414
rect 12264 5412 12296 5468
rect 498 5410 12296 5412
rect 499 5401 577 5410
rect 1135 5401 1213 5410
rect 12195 5399 12277 5410
rect 2057 5334 2135 5343
rect 2393 5334 2471 5343
rect 11919 5334 12001 5345
rect 2056 5332 12020 5334
rect 2056 5330 11932 5332
rect 2056 5278 2070 5330
rect 2122 5278 2406 5330
rect 2458 5278 11932 5330
rect 2056 5276 11932 5278
rect 11988 5276 12020 5332
rect 2056 5274 12020 5276
rect 2057 5265 2135 5274
rect 2393 5265 2471 5274
rect 11919 5263 12001 5274
rect 1721 5198 1799 5207
rect 2729 5198 2807 5207
rect 11643 5198 11725 5209
rect 1720 5196 11744 5198
rect 1720 5194 11656 5196
rect 1720 5142 1734 5194
rect 1786 5142 2742 5194
rect 2794 5142 11656 5194
rect 1720 5140 11656 5142
rect 11712 5140 11744 5196
rect 1720 5138 11744 5140
rect 1721 5129 1799 5138
rect 2729 5129 2807 5138
rect 11643 5127 11725 5138
rect 2153 3974 2231 3983
rect 2489 3974 2567 3983
rect 12747 3974 12829 3985
rect 2136 3972 12848 3974
rect 2136 3970 12760 3972
rect 2136 3918 2166 3970
rect 2218 3918 2502 3970
rect 2554 3918 12760 3970
rect 2136 3916 12760 3918
rect 12816 3916 12848 3972
rect 2136 3914 12848 3916
rect 2153 3905 2231 3914
rect 2489 3905 2567 3914
rect 12747 3903 12829 3914
rect 1817 3838 1895 3847
rect 2825 3838 2903 3847
rect 12471 3838 12553 3849
rect 1800 3836 12572 3838
rect 1800 3834 12484 3836
rect 1800 3782 1830 3834
rect 1882 3782 2838 3834
rect 2890 3782 12484 3834
rect 1800 3780 12484 3782
rect 12540 3780 12572 3836
rect 1800 3778 12572 3780
rect 1817 3769 1895 3778
rect 2825 3769 2903 3778
rect 12471 3767 12553 3778
rect 1281 3702 1359 3711
rect 1627 3702 1705 3711
rect 1963 3702 2041 3711
rect 2299 3702 2377 3711
rect 2635 3702 2713 3711
rect 1264 3698 2750 3702
rect 1264 3646 1294 3698
rect 1346 3646 1640 3698
rect 1692 3646 1976 3698
rect 2028 3646 2312 3698
rect 2364 3646 2648 3698
rect 2700 3646 2750 3698
rect 1264 3642 2750 3646
rect 1281 3633 1359 3642
rect 1627 3633 1705 3642
rect 1963 3633 2041 3642
rect 2299 3633 2377 3642
rect 2635 3633 2713 3642
rect 645 3566 723 3575
rect 12195 3566 12277 3577
rect 628 3564 12296 3566
rect 628 3562 12208 3564
rect 628 3510 658 3562
rect 710 3510 12208 3562
rect 628 3508 12208 3510
rect 12264 3508 12296 3564
rect 628 3506 12296 3508
rect 645 3497 723 3506
rect 12195 3495 12277 3506
rect 3309 3430 3387 3439
rect 3595 3430 3673 3439
rect 13023 3430 13105 3441
rect 3292 3428 13124 3430
rect 3292 3426 13036 3428
rect 3292 3374 3322 3426
rect 3374 3374 3608 3426
rect 3660 3374 13036 3426
rect 3292 3372 13036 3374
rect 13092 3372 13124 3428
rect 3292 3370 13124 3372
rect 3309 3361 3387 3370
rect 3595 3361 3673 3370
rect 13023 3359 13105 3370
rect 475 2990 557 3003
rect 10957 2992 11035 3001
rect 12195 2992 12277 3003
rect 475 2934 488 2990
rect 544 2934 557 2990
rect 475 2921 557 2934
rect 10956 2990 12296 2992
rect 10956 2988 12208 2990
rect 10956 2936 10970 2988
rect 11022 2936 12208 2988
rect 10956 2934 12208 2936
rect 12264 2934 12296 2990
rect 10956 2932 12296 2934
rect 10957 2923 11035 2932
rect 12195 2921 12277 2932
rect 557 2184 635 2193
rect 11919 2184 12001 2195
rect 556 2182 12020 2184
rect 556 2180 11932 2182
rect 556 2128 570 2180
rect 622 2128 11932 2180
rect 556 2126 11932 2128
rect 11988 2126 12020 2182
rect 556 2124 12020 2126
rect 557 2115 635 2124
rect 11919 2113 12001 2124
rect 475 2016 557 2029
rect 475 1960 488 2016
rect 544 1960 557 2016
rect 475 1947 557 1960
rect 6909 1526 6987 1535
rect 11643 1526 11725 1537
rect 6908 1524 11744 1526
rect 6908 1522 11656 1524
rect 6908 1470 6922 1522
rect 6974 1470 11656 1522
rect 6908 1468 11656 1470
rect 11712 1468 11744 1524
rect 6908 1466 11744 1468
rect 6909 1457 6987 1466
rect 11643 1455 11725 1466
rect 0 348 13340 408
rect 0 60 60 348
rect 13280 60 13340 348
rect 0 0 13340 60
<< via2 >>
rect 456 10616 576 10736
rect 13036 7724 13092 7780
rect 11656 7588 11712 7644
rect 12760 7452 12816 7508
rect 12484 7316 12540 7372
rect 12760 5820 12816 5876
rect 12484 5684 12540 5740
rect 13036 5548 13092 5604
rect 12208 5412 12264 5468
rect 11932 5276 11988 5332
rect 11656 5140 11712 5196
rect 12760 3916 12816 3972
rect 12484 3780 12540 3836
rect 12208 3508 12264 3564
rect 13036 3372 13092 3428
rect 488 2934 544 2990
rect 12208 2934 12264 2990
rect 11932 2126 11988 2182
rect 488 1960 544 2016
rect 11656 1468 11712 1524
rect 1176 120 1656 288
<< metal3 >>
rect 456 10749 576 10776
rect 443 10736 589 10749
rect 443 10616 456 10736
rect 576 10616 589 10736
rect 443 10603 589 10616
rect 456 2990 576 10603
rect 13004 7780 13124 7812
rect 13004 7724 13036 7780
rect 13092 7724 13124 7780
rect 456 2934 488 2990
rect 544 2934 576 2990
rect 456 2016 576 2934
rect 456 1960 488 2016
rect 544 1960 576 2016
rect 456 1928 576 1960
rect 11624 7644 11744 7676
rect 11624 7588 11656 7644
rect 11712 7588 11744 7644
rect 11624 5196 11744 7588
rect 12728 7508 12848 7540
rect 12728 7452 12760 7508
rect 12816 7452 12848 7508
rect 12452 7372 12572 7404
rect 12452 7316 12484 7372
rect 12540 7316 12572 7372
rect 12452 5740 12572 7316
rect 12452 5684 12484 5740
rect 12540 5684 12572 5740
rect 12176 5468 12296 5500
rect 12176 5412 12208 5468
rect 12264 5412 12296 5468
rect 11624 5140 11656 5196
rect 11712 5140 11744 5196
rect 11624 1524 11744 5140
rect 11900 5332 12020 5364
rect 11900 5276 11932 5332
rect 11988 5276 12020 5332
rect 11900 2182 12020 5276
rect 12176 3564 12296 5412
rect 12452 3836 12572 5684
rect 12728 5876 12848 7452
rect 12728 5820 12760 5876
rect 12816 5820 12848 5876
rect 12728 3972 12848 5820
rect 13004 5604 13124 7724
rect 13004 5548 13036 5604
rect 13092 5548 13124 5604
rect 13004 5193 13124 5548
rect 12991 5180 13137 5193
rect 12991 5060 13004 5180
rect 13124 5060 13137 5180
rect 12991 5047 13137 5060
rect 12728 3916 12760 3972
rect 12816 3916 12848 3972
rect 12728 3884 12848 3916
rect 12452 3780 12484 3836
rect 12540 3780 12572 3836
rect 12452 3748 12572 3780
rect 12176 3508 12208 3564
rect 12264 3508 12296 3564
rect 12176 2990 12296 3508
rect 13004 3428 13124 5047
rect 13004 3372 13036 3428
rect 13092 3372 13124 3428
rect 13004 3340 13124 3372
rect 12176 2934 12208 2990
rect 12264 2934 12296 2990
rect 12176 2902 12296 2934
rect 11900 2126 11932 2182
rect 11988 2126 12020 2182
rect 11900 2094 12020 2126
rect 11624 1468 11656 1524
rect 11712 1468 11744 1524
rect 11624 1436 11744 1468
rect 1116 288 1716 800
rect 1116 120 1176 288
rect 1656 120 1716 288
rect 1116 60 1716 120
<< via3 >>
rect 13004 5060 13124 5180
<< metal4 >>
rect 4616 5180 13164 5220
rect 4616 5060 13004 5180
rect 13124 5060 13164 5180
rect 4616 5020 13164 5060
rect 4616 4600 4816 5020
use sky130_fd_pr__cap_mim_m3_1_Z4Y3HY  xcbr
timestamp 0
transform 1 0 3302 0 1 2840
box -2186 -2040 2186 2040
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_3
timestamp 0
transform 1 0 1760 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_6
timestamp 0
transform 1 0 2768 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_4
timestamp 0
transform 1 0 2096 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_5
timestamp 0
transform 1 0 2432 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__pfet_01v8_EVGUPX  xM3_1
timestamp 0
transform 1 0 524 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__pfet_01v8_EVGUPX  xM4_2
timestamp 0
transform 1 0 932 0 1 6432
box -144 -464 144 498
use sky130_fd_pr__nfet_01v8_6LBLR2  xMB_1
timestamp 0
transform 1 0 538 0 1 4321
box -158 -257 158 257
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_7
timestamp 0
transform 1 0 3722 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_8
timestamp 0
transform 1 0 5230 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_9
timestamp 0
transform 1 0 6738 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_10
timestamp 0
transform 1 0 8246 0 1 6532
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR2_4
timestamp 0
transform 1 0 1873 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR2_5
timestamp 0
transform 1 0 2231 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR_3
timestamp 0
transform 1 0 1515 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR_6
timestamp 0
transform 1 0 2589 0 1 6401
box -119 -433 119 467
use sky130_fd_pr__nfet_01v8_6LVX34  xMT_2
timestamp 0
transform 1 0 1174 0 1 4521
box -158 -457 158 457
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_7
timestamp 0
transform 1 0 3279 0 1 4321
box -83 -257 83 257
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_8
timestamp 0
transform 1 0 3565 0 1 4321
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
flabel metal2 12742 5802 12834 5894 0 FreeSans 3 0 0 0 VPON
port 1 nsew signal bidirectional
flabel metal2 13018 5530 13110 5622 0 FreeSans 3 0 0 0 VBREF
port 2 nsew signal bidirectional
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 3 nsew ground bidirectional
flabel metal1 0 10472 13340 10880 0 FreeSans 3 0 0 0 VDD
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 13340 10880
<< end >>
