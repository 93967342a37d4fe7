magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 8280 4480 12140
rect -1120 6274 4340 8280
rect -934 6262 4184 6274
rect -910 6045 4184 6262
rect -894 6044 4168 6045
rect -720 6043 3994 6044
rect -709 5909 3985 6043
rect -709 5245 3983 5909
rect -709 4971 3994 5245
rect -711 4837 3994 4971
rect -720 4836 3994 4837
rect -894 4835 3994 4836
rect -910 4686 3994 4835
rect -934 4598 3994 4686
rect -984 4594 3994 4598
rect -1000 2904 3994 4594
rect -1124 2780 4344 2904
rect -1260 -1260 4480 2780
<< nwell >>
rect 140 7534 3080 9472
<< nmos >>
rect 326 1734 356 3334
rect 422 1734 452 3334
rect 939 1734 969 2734
rect 1360 1734 1390 2334
rect 1685 1734 1715 2134
rect 2010 1734 2040 2734
rect 2431 1734 2461 3334
rect 2527 1734 2557 3334
<< pmos >>
rect 326 7614 356 9214
rect 422 7614 452 9214
rect 518 7614 548 9214
rect 614 7614 644 9214
rect 939 8214 969 9214
rect 1035 8214 1065 9214
rect 1360 8014 1390 9214
rect 1685 8414 1715 9214
rect 2010 8214 2040 9214
rect 2106 8214 2136 9214
rect 2431 7614 2461 9214
rect 2527 7614 2557 9214
rect 2623 7614 2653 9214
rect 2719 7614 2749 9214
<< ndiff >>
rect 260 3322 326 3334
rect 260 1746 276 3322
rect 310 1746 326 3322
rect 260 1734 326 1746
rect 356 3322 422 3334
rect 356 1746 372 3322
rect 406 1746 422 3322
rect 356 1734 422 1746
rect 452 3322 518 3334
rect 452 1746 468 3322
rect 502 1746 518 3322
rect 2365 3322 2431 3334
rect 452 1734 518 1746
rect 873 2722 939 2734
rect 873 1746 889 2722
rect 923 1746 939 2722
rect 873 1734 939 1746
rect 969 2722 1035 2734
rect 969 1746 985 2722
rect 1019 1746 1035 2722
rect 1944 2722 2010 2734
rect 969 1734 1035 1746
rect 1294 2322 1360 2334
rect 1294 1746 1310 2322
rect 1344 1746 1360 2322
rect 1294 1734 1360 1746
rect 1390 2322 1456 2334
rect 1390 1746 1406 2322
rect 1440 1746 1456 2322
rect 1390 1734 1456 1746
rect 1619 2122 1685 2134
rect 1619 1746 1635 2122
rect 1669 1746 1685 2122
rect 1619 1734 1685 1746
rect 1715 2122 1781 2134
rect 1715 1746 1731 2122
rect 1765 1746 1781 2122
rect 1715 1734 1781 1746
rect 1944 1746 1960 2722
rect 1994 1746 2010 2722
rect 1944 1734 2010 1746
rect 2040 2722 2106 2734
rect 2040 1746 2056 2722
rect 2090 1746 2106 2722
rect 2040 1734 2106 1746
rect 2365 1746 2381 3322
rect 2415 1746 2431 3322
rect 2365 1734 2431 1746
rect 2461 3322 2527 3334
rect 2461 1746 2477 3322
rect 2511 1746 2527 3322
rect 2461 1734 2527 1746
rect 2557 3322 2623 3334
rect 2557 1746 2573 3322
rect 2607 1746 2623 3322
rect 2557 1734 2623 1746
<< pdiff >>
rect 260 9202 326 9214
rect 260 7626 276 9202
rect 310 7626 326 9202
rect 260 7614 326 7626
rect 356 9202 422 9214
rect 356 7626 372 9202
rect 406 7626 422 9202
rect 356 7614 422 7626
rect 452 9202 518 9214
rect 452 7626 468 9202
rect 502 7626 518 9202
rect 452 7614 518 7626
rect 548 9202 614 9214
rect 548 7626 564 9202
rect 598 7626 614 9202
rect 548 7614 614 7626
rect 644 9202 710 9214
rect 644 7626 660 9202
rect 694 7626 710 9202
rect 873 9202 939 9214
rect 873 8226 889 9202
rect 923 8226 939 9202
rect 873 8214 939 8226
rect 969 9202 1035 9214
rect 969 8226 985 9202
rect 1019 8226 1035 9202
rect 969 8214 1035 8226
rect 1065 9202 1131 9214
rect 1065 8226 1081 9202
rect 1115 8226 1131 9202
rect 1065 8214 1131 8226
rect 1294 9202 1360 9214
rect 1294 8026 1310 9202
rect 1344 8026 1360 9202
rect 1294 8014 1360 8026
rect 1390 9202 1456 9214
rect 1390 8026 1406 9202
rect 1440 8026 1456 9202
rect 1619 9202 1685 9214
rect 1619 8426 1635 9202
rect 1669 8426 1685 9202
rect 1619 8414 1685 8426
rect 1715 9202 1781 9214
rect 1715 8426 1731 9202
rect 1765 8426 1781 9202
rect 1715 8414 1781 8426
rect 1944 9202 2010 9214
rect 1944 8226 1960 9202
rect 1994 8226 2010 9202
rect 1944 8214 2010 8226
rect 2040 9202 2106 9214
rect 2040 8226 2056 9202
rect 2090 8226 2106 9202
rect 2040 8214 2106 8226
rect 2136 9202 2202 9214
rect 2136 8226 2152 9202
rect 2186 8226 2202 9202
rect 2136 8214 2202 8226
rect 2365 9202 2431 9214
rect 1390 8014 1456 8026
rect 644 7614 710 7626
rect 2365 7626 2381 9202
rect 2415 7626 2431 9202
rect 2365 7614 2431 7626
rect 2461 9202 2527 9214
rect 2461 7626 2477 9202
rect 2511 7626 2527 9202
rect 2461 7614 2527 7626
rect 2557 9202 2623 9214
rect 2557 7626 2573 9202
rect 2607 7626 2623 9202
rect 2557 7614 2623 7626
rect 2653 9202 2719 9214
rect 2653 7626 2669 9202
rect 2703 7626 2719 9202
rect 2653 7614 2719 7626
rect 2749 9202 2815 9214
rect 2749 7626 2765 9202
rect 2799 7626 2815 9202
rect 2749 7614 2815 7626
<< ndiffc >>
rect 276 1746 310 3322
rect 372 1746 406 3322
rect 468 1746 502 3322
rect 889 1746 923 2722
rect 985 1746 1019 2722
rect 1310 1746 1344 2322
rect 1406 1746 1440 2322
rect 1635 1746 1669 2122
rect 1731 1746 1765 2122
rect 1960 1746 1994 2722
rect 2056 1746 2090 2722
rect 2381 1746 2415 3322
rect 2477 1746 2511 3322
rect 2573 1746 2607 3322
<< pdiffc >>
rect 276 7626 310 9202
rect 372 7626 406 9202
rect 468 7626 502 9202
rect 564 7626 598 9202
rect 660 7626 694 9202
rect 889 8226 923 9202
rect 985 8226 1019 9202
rect 1081 8226 1115 9202
rect 1310 8026 1344 9202
rect 1406 8026 1440 9202
rect 1635 8426 1669 9202
rect 1731 8426 1765 9202
rect 1960 8226 1994 9202
rect 2056 8226 2090 9202
rect 2152 8226 2186 9202
rect 2381 7626 2415 9202
rect 2477 7626 2511 9202
rect 2573 7626 2607 9202
rect 2669 7626 2703 9202
rect 2765 7626 2799 9202
<< psubdiff >>
rect 136 1620 3084 1644
rect 136 1560 240 1620
rect 2980 1560 3084 1620
rect 136 1536 3084 1560
<< nsubdiff >>
rect 196 9388 3024 9412
rect 196 9328 300 9388
rect 2920 9328 3024 9388
rect 196 9304 3024 9328
<< psubdiffcont >>
rect 240 1560 2980 1620
<< nsubdiffcont >>
rect 300 9328 2920 9388
<< poly >>
rect 326 9214 356 9240
rect 422 9214 452 9240
rect 518 9214 548 9240
rect 614 9214 644 9240
rect 939 9214 969 9240
rect 1035 9214 1065 9240
rect 1360 9214 1390 9240
rect 1685 9214 1715 9240
rect 2010 9214 2040 9240
rect 2106 9214 2136 9240
rect 2431 9214 2461 9240
rect 2527 9214 2557 9240
rect 2623 9214 2653 9240
rect 2719 9214 2749 9240
rect 939 8188 969 8214
rect 1035 8188 1065 8214
rect 939 8172 1234 8188
rect 939 8138 1184 8172
rect 1218 8138 1234 8172
rect 939 8122 1234 8138
rect 1685 8388 1715 8414
rect 1685 8372 1884 8388
rect 1685 8338 1834 8372
rect 1868 8338 1884 8372
rect 1685 8322 1884 8338
rect 2010 8188 2040 8214
rect 2106 8188 2136 8214
rect 2010 8172 2305 8188
rect 2010 8138 2255 8172
rect 2289 8138 2305 8172
rect 2010 8122 2305 8138
rect 1360 7988 1390 8014
rect 1360 7972 1559 7988
rect 1360 7938 1509 7972
rect 1543 7938 1559 7972
rect 1360 7922 1559 7938
rect 326 7588 356 7614
rect 422 7588 452 7614
rect 518 7588 548 7614
rect 614 7588 644 7614
rect 2431 7588 2461 7614
rect 2527 7588 2557 7614
rect 2623 7588 2653 7614
rect 2719 7588 2749 7614
rect 326 7572 813 7588
rect 326 7538 763 7572
rect 797 7538 813 7572
rect 326 7522 813 7538
rect 2431 7572 2918 7588
rect 2431 7538 2868 7572
rect 2902 7538 2918 7572
rect 2431 7522 2918 7538
rect 326 3410 621 3426
rect 326 3376 571 3410
rect 605 3376 621 3410
rect 326 3360 621 3376
rect 2431 3410 2726 3426
rect 2431 3376 2676 3410
rect 2710 3376 2726 3410
rect 2431 3360 2726 3376
rect 326 3334 356 3360
rect 422 3334 452 3360
rect 2431 3334 2461 3360
rect 2527 3334 2557 3360
rect 939 2810 1138 2826
rect 939 2776 1088 2810
rect 1122 2776 1138 2810
rect 939 2760 1138 2776
rect 2010 2810 2209 2826
rect 2010 2776 2159 2810
rect 2193 2776 2209 2810
rect 2010 2760 2209 2776
rect 939 2734 969 2760
rect 2010 2734 2040 2760
rect 1360 2410 1559 2426
rect 1360 2376 1509 2410
rect 1543 2376 1559 2410
rect 1360 2360 1559 2376
rect 1360 2334 1390 2360
rect 1685 2210 1884 2226
rect 1685 2176 1834 2210
rect 1868 2176 1884 2210
rect 1685 2160 1884 2176
rect 1685 2134 1715 2160
rect 326 1708 356 1734
rect 422 1708 452 1734
rect 939 1708 969 1734
rect 1360 1708 1390 1734
rect 1685 1708 1715 1734
rect 2010 1708 2040 1734
rect 2431 1708 2461 1734
rect 2527 1708 2557 1734
<< polycont >>
rect 1184 8138 1218 8172
rect 1834 8338 1868 8372
rect 2255 8138 2289 8172
rect 1509 7938 1543 7972
rect 763 7538 797 7572
rect 2868 7538 2902 7572
rect 571 3376 605 3410
rect 2676 3376 2710 3410
rect 1088 2776 1122 2810
rect 2159 2776 2193 2810
rect 1509 2376 1543 2410
rect 1834 2176 1868 2210
<< locali >>
rect 220 9328 300 9388
rect 2920 9328 3000 9388
rect 276 9202 310 9218
rect 276 7610 310 7626
rect 372 9202 406 9218
rect 372 7610 406 7626
rect 468 9202 502 9218
rect 468 7610 502 7626
rect 564 9202 598 9218
rect 564 7610 598 7626
rect 660 9202 694 9218
rect 889 9202 923 9218
rect 889 8210 923 8226
rect 985 9202 1019 9218
rect 985 8210 1019 8226
rect 1081 9202 1115 9218
rect 1081 8210 1115 8226
rect 1310 9202 1344 9218
rect 1184 8172 1218 8188
rect 1184 8122 1218 8138
rect 1310 8010 1344 8026
rect 1406 9202 1440 9218
rect 1635 9202 1669 9218
rect 1635 8410 1669 8426
rect 1731 9202 1765 9218
rect 1731 8410 1765 8426
rect 1960 9202 1994 9218
rect 1834 8372 1868 8388
rect 1834 8322 1868 8338
rect 1960 8210 1994 8226
rect 2056 9202 2090 9218
rect 2056 8210 2090 8226
rect 2152 9202 2186 9218
rect 2152 8210 2186 8226
rect 2381 9202 2415 9218
rect 2255 8172 2289 8188
rect 2255 8122 2289 8138
rect 1406 8010 1440 8026
rect 1509 7972 1543 7988
rect 1509 7922 1543 7938
rect 660 7610 694 7626
rect 2381 7610 2415 7626
rect 2477 9202 2511 9218
rect 2477 7610 2511 7626
rect 2573 9202 2607 9218
rect 2573 7610 2607 7626
rect 2669 9202 2703 9218
rect 2669 7610 2703 7626
rect 2765 9202 2799 9218
rect 2765 7610 2799 7626
rect 763 7572 797 7588
rect 763 7522 797 7538
rect 2868 7572 2902 7588
rect 2868 7522 2902 7538
rect 571 3410 605 3426
rect 571 3360 605 3376
rect 2676 3410 2710 3426
rect 2676 3360 2710 3376
rect 276 3322 310 3338
rect 276 1730 310 1746
rect 372 3322 406 3338
rect 372 1730 406 1746
rect 468 3322 502 3338
rect 2381 3322 2415 3338
rect 1088 2810 1122 2826
rect 1088 2760 1122 2776
rect 2159 2810 2193 2826
rect 2159 2760 2193 2776
rect 468 1730 502 1746
rect 889 2722 923 2738
rect 889 1730 923 1746
rect 985 2722 1019 2738
rect 1960 2722 1994 2738
rect 1509 2410 1543 2426
rect 1509 2360 1543 2376
rect 985 1730 1019 1746
rect 1310 2322 1344 2338
rect 1310 1730 1344 1746
rect 1406 2322 1440 2338
rect 1834 2210 1868 2226
rect 1834 2160 1868 2176
rect 1406 1730 1440 1746
rect 1635 2122 1669 2138
rect 1635 1730 1669 1746
rect 1731 2122 1765 2138
rect 1731 1730 1765 1746
rect 1960 1730 1994 1746
rect 2056 2722 2090 2738
rect 2056 1730 2090 1746
rect 2381 1730 2415 1746
rect 2477 3322 2511 3338
rect 2477 1730 2511 1746
rect 2573 3322 2607 3338
rect 2573 1730 2607 1746
rect 160 1560 240 1620
rect 2980 1560 3060 1620
<< viali >>
rect 300 9328 2920 9388
rect 276 7626 310 9202
rect 372 7626 406 9202
rect 468 7626 502 9202
rect 564 7626 598 9202
rect 660 7626 694 9202
rect 889 8226 923 9202
rect 985 8226 1019 9202
rect 1081 8226 1115 9202
rect 1184 8138 1218 8172
rect 1310 8026 1344 9202
rect 1406 8026 1440 9202
rect 1635 8426 1669 9202
rect 1731 8426 1765 9202
rect 1834 8338 1868 8372
rect 1960 8226 1994 9202
rect 2056 8226 2090 9202
rect 2152 8226 2186 9202
rect 2255 8138 2289 8172
rect 1509 7938 1543 7972
rect 2381 7626 2415 9202
rect 2477 7626 2511 9202
rect 2573 7626 2607 9202
rect 2669 7626 2703 9202
rect 2765 7626 2799 9202
rect 763 7538 797 7572
rect 2868 7538 2902 7572
rect 571 3376 605 3410
rect 2676 3376 2710 3410
rect 276 1746 310 3322
rect 372 1746 406 3322
rect 468 1746 502 3322
rect 1088 2776 1122 2810
rect 2159 2776 2193 2810
rect 889 1746 923 2722
rect 985 1746 1019 2722
rect 1509 2376 1543 2410
rect 1310 1746 1344 2322
rect 1406 1746 1440 2322
rect 1834 2176 1868 2210
rect 1635 1746 1669 2122
rect 1731 1746 1765 2122
rect 1960 1746 1994 2722
rect 2056 1746 2090 2722
rect 2381 1746 2415 3322
rect 2477 1746 2511 3322
rect 2573 1746 2607 3322
rect 240 1560 2980 1620
<< metal1 >>
rect 0 10820 3220 10880
rect 0 10532 60 10820
rect 3160 10532 3220 10820
rect 0 10472 3220 10532
rect 270 9394 316 10472
rect 462 9394 508 10472
rect 654 9394 700 10472
rect 883 9394 929 10472
rect 1075 9394 1121 10472
rect 1304 9394 1350 10472
rect 1954 9394 2000 10472
rect 2146 9394 2192 10472
rect 2375 9394 2421 10472
rect 2567 9394 2613 10472
rect 2759 9394 2805 10472
rect 214 9388 3006 9394
rect 214 9328 300 9388
rect 2920 9328 3006 9388
rect 214 9322 3006 9328
rect 270 9202 316 9322
rect 270 7626 276 9202
rect 310 7626 316 9202
rect 270 7614 316 7626
rect 366 9202 412 9214
rect 366 7626 372 9202
rect 406 7626 412 9202
rect 366 7383 412 7626
rect 462 9202 508 9322
rect 462 7626 468 9202
rect 502 7626 508 9202
rect 462 7614 508 7626
rect 558 9202 604 9214
rect 558 7626 564 9202
rect 598 7626 604 9202
rect 558 7383 604 7626
rect 654 9202 700 9322
rect 654 7626 660 9202
rect 694 7626 700 9202
rect 883 9202 929 9322
rect 883 8226 889 9202
rect 923 8226 929 9202
rect 883 8214 929 8226
rect 979 9202 1025 9214
rect 979 8226 985 9202
rect 1019 8226 1025 9202
rect 654 7614 700 7626
rect 750 7572 810 7585
rect 750 7538 763 7572
rect 797 7538 810 7572
rect 750 7525 810 7538
rect 350 7370 428 7383
rect 350 7318 363 7370
rect 415 7318 428 7370
rect 350 7305 428 7318
rect 542 7370 620 7383
rect 542 7318 555 7370
rect 607 7318 620 7370
rect 542 7305 620 7318
rect 366 7304 412 7305
rect 558 7304 604 7305
rect 757 7247 803 7525
rect 979 7247 1025 8226
rect 1075 9202 1121 9322
rect 1075 8226 1081 9202
rect 1115 8226 1121 9202
rect 1075 8214 1121 8226
rect 1304 9202 1350 9322
rect 1171 8172 1231 8185
rect 1171 8138 1184 8172
rect 1218 8138 1231 8172
rect 1171 8125 1231 8138
rect 1178 7383 1224 8125
rect 1304 8026 1310 9202
rect 1344 8026 1350 9202
rect 1304 8014 1350 8026
rect 1400 9202 1446 9214
rect 1400 8026 1406 9202
rect 1440 8026 1446 9202
rect 1400 7383 1446 8026
rect 1629 9202 1675 9214
rect 1629 8426 1635 9202
rect 1669 8426 1675 9202
rect 1496 7972 1556 7985
rect 1496 7938 1509 7972
rect 1543 7938 1556 7972
rect 1496 7925 1556 7938
rect 1162 7370 1240 7383
rect 1162 7318 1175 7370
rect 1227 7318 1240 7370
rect 1162 7305 1240 7318
rect 1384 7370 1462 7383
rect 1384 7318 1397 7370
rect 1449 7318 1462 7370
rect 1384 7305 1462 7318
rect 1178 7304 1224 7305
rect 1400 7304 1446 7305
rect 1503 7247 1549 7925
rect 741 7234 819 7247
rect 741 7182 754 7234
rect 806 7182 819 7234
rect 741 7169 819 7182
rect 963 7234 1041 7247
rect 963 7182 976 7234
rect 1028 7182 1041 7234
rect 963 7169 1041 7182
rect 1487 7234 1565 7247
rect 1487 7182 1500 7234
rect 1552 7182 1565 7234
rect 1487 7169 1565 7182
rect 757 7168 803 7169
rect 979 7168 1025 7169
rect 1503 7168 1549 7169
rect 1629 6975 1675 8426
rect 1725 9202 1771 9214
rect 1725 8426 1731 9202
rect 1765 8426 1771 9202
rect 1725 7247 1771 8426
rect 1954 9202 2000 9322
rect 1821 8372 1881 8385
rect 1821 8338 1834 8372
rect 1868 8338 1881 8372
rect 1821 8325 1881 8338
rect 1709 7234 1787 7247
rect 1709 7182 1722 7234
rect 1774 7182 1787 7234
rect 1709 7169 1787 7182
rect 1725 7168 1771 7169
rect 1828 7111 1874 8325
rect 1954 8226 1960 9202
rect 1994 8226 2000 9202
rect 1954 8214 2000 8226
rect 2050 9202 2096 9214
rect 2050 8226 2056 9202
rect 2090 8226 2096 9202
rect 2050 7383 2096 8226
rect 2146 9202 2192 9322
rect 2146 8226 2152 9202
rect 2186 8226 2192 9202
rect 2146 8214 2192 8226
rect 2375 9202 2421 9322
rect 2242 8172 2302 8185
rect 2242 8138 2255 8172
rect 2289 8138 2302 8172
rect 2242 8125 2302 8138
rect 2034 7370 2112 7383
rect 2034 7318 2047 7370
rect 2099 7318 2112 7370
rect 2034 7305 2112 7318
rect 2050 7304 2096 7305
rect 1812 7098 1890 7111
rect 1812 7046 1825 7098
rect 1877 7046 1890 7098
rect 1812 7033 1890 7046
rect 1828 7032 1874 7033
rect 2249 6975 2295 8125
rect 2375 7626 2381 9202
rect 2415 7626 2421 9202
rect 2375 7614 2421 7626
rect 2471 9202 2517 9214
rect 2471 7626 2477 9202
rect 2511 7626 2517 9202
rect 2471 7247 2517 7626
rect 2567 9202 2613 9322
rect 2567 7626 2573 9202
rect 2607 7626 2613 9202
rect 2567 7614 2613 7626
rect 2663 9202 2709 9214
rect 2663 7626 2669 9202
rect 2703 7626 2709 9202
rect 2663 7247 2709 7626
rect 2759 9202 2805 9322
rect 2759 7626 2765 9202
rect 2799 7626 2805 9202
rect 2759 7614 2805 7626
rect 2855 7572 2915 7585
rect 2855 7538 2868 7572
rect 2902 7538 2915 7572
rect 2855 7525 2915 7538
rect 2862 7383 2908 7525
rect 2846 7370 2924 7383
rect 2846 7318 2859 7370
rect 2911 7318 2924 7370
rect 2846 7305 2924 7318
rect 2862 7304 2908 7305
rect 2455 7234 2533 7247
rect 2455 7182 2468 7234
rect 2520 7182 2533 7234
rect 2455 7169 2533 7182
rect 2647 7234 2725 7247
rect 2647 7182 2660 7234
rect 2712 7182 2725 7234
rect 2647 7169 2725 7182
rect 2471 7168 2517 7169
rect 2663 7168 2709 7169
rect 1613 6962 1691 6975
rect 1613 6910 1626 6962
rect 1678 6910 1691 6962
rect 1613 6897 1691 6910
rect 2233 6962 2311 6975
rect 2233 6910 2246 6962
rect 2298 6910 2311 6962
rect 2233 6897 2311 6910
rect 1629 6896 1675 6897
rect 2249 6896 2295 6897
rect 2050 3983 2096 3984
rect 2670 3983 2716 3984
rect 2034 3970 2112 3983
rect 2034 3918 2047 3970
rect 2099 3918 2112 3970
rect 2034 3905 2112 3918
rect 2654 3970 2732 3983
rect 2654 3918 2667 3970
rect 2719 3918 2732 3970
rect 2654 3905 2732 3918
rect 1629 3847 1675 3848
rect 1613 3834 1691 3847
rect 1613 3782 1626 3834
rect 1678 3782 1691 3834
rect 1613 3769 1691 3782
rect 565 3711 611 3712
rect 979 3711 1025 3712
rect 1503 3711 1549 3712
rect 549 3698 627 3711
rect 549 3646 562 3698
rect 614 3646 627 3698
rect 549 3633 627 3646
rect 963 3698 1041 3711
rect 963 3646 976 3698
rect 1028 3646 1041 3698
rect 963 3633 1041 3646
rect 1487 3698 1565 3711
rect 1487 3646 1500 3698
rect 1552 3646 1565 3698
rect 1487 3633 1565 3646
rect 366 3575 412 3576
rect 350 3562 428 3575
rect 350 3510 363 3562
rect 415 3510 428 3562
rect 350 3497 428 3510
rect 270 3322 316 3334
rect 270 1746 276 3322
rect 310 1746 316 3322
rect 270 1626 316 1746
rect 366 3322 412 3497
rect 565 3423 611 3633
rect 558 3410 618 3423
rect 558 3376 571 3410
rect 605 3376 618 3410
rect 558 3363 618 3376
rect 366 1746 372 3322
rect 406 1746 412 3322
rect 366 1734 412 1746
rect 462 3322 508 3334
rect 462 1746 468 3322
rect 502 1746 508 3322
rect 462 1626 508 1746
rect 883 2722 929 2734
rect 883 1746 889 2722
rect 923 1746 929 2722
rect 883 1626 929 1746
rect 979 2722 1025 3633
rect 1082 3575 1128 3576
rect 1400 3575 1446 3576
rect 1066 3562 1144 3575
rect 1066 3510 1079 3562
rect 1131 3510 1144 3562
rect 1066 3497 1144 3510
rect 1384 3562 1462 3575
rect 1384 3510 1397 3562
rect 1449 3510 1462 3562
rect 1384 3497 1462 3510
rect 1082 2823 1128 3497
rect 1075 2810 1135 2823
rect 1075 2776 1088 2810
rect 1122 2776 1135 2810
rect 1075 2763 1135 2776
rect 979 1746 985 2722
rect 1019 1746 1025 2722
rect 979 1734 1025 1746
rect 1304 2322 1350 2334
rect 1304 1746 1310 2322
rect 1344 1746 1350 2322
rect 1304 1626 1350 1746
rect 1400 2322 1446 3497
rect 1503 2423 1549 3633
rect 1496 2410 1556 2423
rect 1496 2376 1509 2410
rect 1543 2376 1556 2410
rect 1496 2363 1556 2376
rect 1400 1746 1406 2322
rect 1440 1746 1446 2322
rect 1400 1734 1446 1746
rect 1629 2122 1675 3769
rect 1725 3711 1771 3712
rect 1709 3698 1787 3711
rect 1709 3646 1722 3698
rect 1774 3646 1787 3698
rect 1709 3633 1787 3646
rect 1629 1746 1635 2122
rect 1669 1746 1675 2122
rect 1629 1734 1675 1746
rect 1725 2122 1771 3633
rect 1828 3575 1874 3576
rect 1812 3562 1890 3575
rect 1812 3510 1825 3562
rect 1877 3510 1890 3562
rect 1812 3497 1890 3510
rect 1828 2223 1874 3497
rect 1954 2722 2000 2734
rect 1821 2210 1881 2223
rect 1821 2176 1834 2210
rect 1868 2176 1881 2210
rect 1821 2163 1881 2176
rect 1725 1746 1731 2122
rect 1765 1746 1771 2122
rect 1725 1734 1771 1746
rect 1954 1746 1960 2722
rect 1994 1746 2000 2722
rect 1954 1626 2000 1746
rect 2050 2722 2096 3905
rect 2153 3847 2199 3848
rect 2137 3834 2215 3847
rect 2137 3782 2150 3834
rect 2202 3782 2215 3834
rect 2137 3769 2215 3782
rect 2153 2823 2199 3769
rect 2471 3575 2517 3576
rect 2455 3562 2533 3575
rect 2455 3510 2468 3562
rect 2520 3510 2533 3562
rect 2455 3497 2533 3510
rect 2375 3322 2421 3334
rect 2146 2810 2206 2823
rect 2146 2776 2159 2810
rect 2193 2776 2206 2810
rect 2146 2763 2206 2776
rect 2050 1746 2056 2722
rect 2090 1746 2096 2722
rect 2050 1734 2096 1746
rect 2375 1746 2381 3322
rect 2415 1746 2421 3322
rect 2375 1626 2421 1746
rect 2471 3322 2517 3497
rect 2670 3423 2716 3905
rect 2663 3410 2723 3423
rect 2663 3376 2676 3410
rect 2710 3376 2723 3410
rect 2663 3363 2723 3376
rect 2471 1746 2477 3322
rect 2511 1746 2517 3322
rect 2471 1734 2517 1746
rect 2567 3322 2613 3334
rect 2567 1746 2573 3322
rect 2607 1746 2613 3322
rect 2567 1626 2613 1746
rect 154 1620 3066 1626
rect 154 1560 240 1620
rect 2980 1560 3066 1620
rect 154 1554 3066 1560
rect 270 408 316 1554
rect 462 408 508 1554
rect 883 408 929 1554
rect 1304 408 1350 1554
rect 1954 408 2000 1554
rect 2375 408 2421 1554
rect 2567 408 2613 1554
rect 0 348 3220 408
rect 0 60 60 348
rect 3160 60 3220 348
rect 0 0 3220 60
<< via1 >>
rect 60 10532 3160 10820
rect 363 7318 415 7370
rect 555 7318 607 7370
rect 1175 7318 1227 7370
rect 1397 7318 1449 7370
rect 754 7182 806 7234
rect 976 7182 1028 7234
rect 1500 7182 1552 7234
rect 1722 7182 1774 7234
rect 2047 7318 2099 7370
rect 1825 7046 1877 7098
rect 2859 7318 2911 7370
rect 2468 7182 2520 7234
rect 2660 7182 2712 7234
rect 1626 6910 1678 6962
rect 2246 6910 2298 6962
rect 2047 3918 2099 3970
rect 2667 3918 2719 3970
rect 1626 3782 1678 3834
rect 562 3646 614 3698
rect 976 3646 1028 3698
rect 1500 3646 1552 3698
rect 363 3510 415 3562
rect 1079 3510 1131 3562
rect 1397 3510 1449 3562
rect 1722 3646 1774 3698
rect 1825 3510 1877 3562
rect 2150 3782 2202 3834
rect 2468 3510 2520 3562
rect 60 60 3160 348
<< metal2 >>
rect 0 10820 3220 10880
rect 0 10532 60 10820
rect 3160 10532 3220 10820
rect 0 10472 3220 10532
rect 0 10152 3220 10248
rect 0 9948 3220 10044
rect 0 9820 3220 9840
rect 0 9764 553 9820
rect 609 9764 3220 9820
rect 0 9744 3220 9764
rect 0 9616 3220 9636
rect 0 9560 2466 9616
rect 2522 9560 3220 9616
rect 0 9540 3220 9560
rect 540 7383 622 7385
rect 350 7372 622 7383
rect 350 7370 553 7372
rect 350 7318 363 7370
rect 415 7318 553 7370
rect 350 7316 553 7318
rect 609 7316 622 7372
rect 350 7305 622 7316
rect 540 7303 622 7305
rect 1160 7383 1242 7385
rect 2652 7383 2734 7385
rect 1160 7372 1462 7383
rect 1160 7316 1173 7372
rect 1229 7370 1462 7372
rect 1229 7318 1397 7370
rect 1449 7318 1462 7370
rect 1229 7316 1462 7318
rect 1160 7305 1462 7316
rect 2034 7372 2924 7383
rect 2034 7370 2665 7372
rect 2034 7318 2047 7370
rect 2099 7318 2665 7370
rect 2034 7316 2665 7318
rect 2721 7370 2924 7372
rect 2721 7318 2859 7370
rect 2911 7318 2924 7370
rect 2721 7316 2924 7318
rect 2034 7305 2924 7316
rect 1160 7303 1242 7305
rect 2652 7303 2734 7305
rect 739 7247 821 7249
rect 1707 7247 1789 7249
rect 739 7236 1041 7247
rect 739 7180 752 7236
rect 808 7234 1041 7236
rect 808 7182 976 7234
rect 1028 7182 1041 7234
rect 808 7180 1041 7182
rect 739 7169 1041 7180
rect 1487 7236 1789 7247
rect 1487 7234 1720 7236
rect 1487 7182 1500 7234
rect 1552 7182 1720 7234
rect 1487 7180 1720 7182
rect 1776 7180 1789 7236
rect 1487 7169 1789 7180
rect 739 7167 821 7169
rect 1707 7167 1789 7169
rect 2453 7247 2535 7249
rect 2453 7236 2725 7247
rect 2453 7180 2466 7236
rect 2522 7234 2725 7236
rect 2522 7182 2660 7234
rect 2712 7182 2725 7234
rect 2522 7180 2725 7182
rect 2453 7169 2725 7180
rect 2453 7167 2535 7169
rect 1488 7111 1570 7113
rect 1488 7100 1890 7111
rect 1488 7044 1501 7100
rect 1557 7098 1890 7100
rect 1557 7046 1825 7098
rect 1877 7046 1890 7098
rect 1557 7044 1890 7046
rect 1488 7033 1890 7044
rect 1488 7031 1570 7033
rect 2135 6975 2217 6977
rect 1613 6964 2311 6975
rect 1613 6962 2148 6964
rect 1613 6910 1626 6962
rect 1678 6910 2148 6962
rect 1613 6908 2148 6910
rect 2204 6962 2311 6964
rect 2204 6910 2246 6962
rect 2298 6910 2311 6962
rect 2204 6908 2311 6910
rect 1613 6897 2311 6908
rect 2135 6895 2217 6897
rect 2652 3983 2734 3985
rect 2034 3972 2734 3983
rect 2034 3970 2665 3972
rect 2034 3918 2047 3970
rect 2099 3918 2665 3970
rect 2034 3916 2665 3918
rect 2721 3916 2734 3972
rect 2034 3905 2734 3916
rect 2652 3903 2734 3905
rect 2135 3847 2217 3849
rect 1613 3836 2217 3847
rect 1613 3834 2148 3836
rect 1613 3782 1626 3834
rect 1678 3782 2148 3834
rect 1613 3780 2148 3782
rect 2204 3780 2217 3836
rect 1613 3769 2217 3780
rect 2135 3767 2217 3769
rect 739 3711 821 3713
rect 1707 3711 1789 3713
rect 1886 3711 1978 3718
rect 549 3700 1041 3711
rect 549 3698 752 3700
rect 549 3646 562 3698
rect 614 3646 752 3698
rect 549 3644 752 3646
rect 808 3698 1041 3700
rect 808 3646 976 3698
rect 1028 3646 1041 3698
rect 808 3644 1041 3646
rect 549 3633 1041 3644
rect 1487 3700 1978 3711
rect 1487 3698 1720 3700
rect 1487 3646 1500 3698
rect 1552 3646 1720 3698
rect 1487 3644 1720 3646
rect 1776 3644 1978 3700
rect 1487 3633 1978 3644
rect 739 3631 821 3633
rect 1707 3631 1789 3633
rect 1886 3626 1978 3633
rect 540 3575 622 3577
rect 1160 3575 1242 3577
rect 1902 3575 1984 3577
rect 350 3564 622 3575
rect 350 3562 553 3564
rect 350 3510 363 3562
rect 415 3510 553 3562
rect 350 3508 553 3510
rect 609 3508 622 3564
rect 350 3497 622 3508
rect 1066 3564 1462 3575
rect 1066 3562 1173 3564
rect 1066 3510 1079 3562
rect 1131 3510 1173 3562
rect 1066 3508 1173 3510
rect 1229 3562 1462 3564
rect 1229 3510 1397 3562
rect 1449 3510 1462 3562
rect 1229 3508 1462 3510
rect 1066 3497 1462 3508
rect 1812 3564 1984 3575
rect 1812 3562 1915 3564
rect 1812 3510 1825 3562
rect 1877 3510 1915 3562
rect 1812 3508 1915 3510
rect 1971 3508 1984 3564
rect 1812 3497 1984 3508
rect 540 3495 622 3497
rect 1160 3495 1242 3497
rect 1902 3495 1984 3497
rect 2453 3564 2535 3577
rect 2453 3508 2466 3564
rect 2522 3508 2535 3564
rect 2453 3495 2535 3508
rect 0 1200 3220 1520
rect 0 900 3220 1140
rect 0 480 3220 800
rect 0 348 3220 408
rect 0 60 60 348
rect 3160 60 3220 348
rect 0 0 3220 60
<< via2 >>
rect 1915 10648 1971 10704
rect 553 9764 609 9820
rect 2466 9560 2522 9616
rect 553 7370 609 7372
rect 553 7318 555 7370
rect 555 7318 607 7370
rect 607 7318 609 7370
rect 553 7316 609 7318
rect 1173 7370 1229 7372
rect 1173 7318 1175 7370
rect 1175 7318 1227 7370
rect 1227 7318 1229 7370
rect 1173 7316 1229 7318
rect 2665 7316 2721 7372
rect 752 7234 808 7236
rect 752 7182 754 7234
rect 754 7182 806 7234
rect 806 7182 808 7234
rect 752 7180 808 7182
rect 1720 7234 1776 7236
rect 1720 7182 1722 7234
rect 1722 7182 1774 7234
rect 1774 7182 1776 7234
rect 1720 7180 1776 7182
rect 2466 7234 2522 7236
rect 2466 7182 2468 7234
rect 2468 7182 2520 7234
rect 2520 7182 2522 7234
rect 2466 7180 2522 7182
rect 1501 7044 1557 7100
rect 2148 6908 2204 6964
rect 2665 3970 2721 3972
rect 2665 3918 2667 3970
rect 2667 3918 2719 3970
rect 2719 3918 2721 3970
rect 2665 3916 2721 3918
rect 2148 3834 2204 3836
rect 2148 3782 2150 3834
rect 2150 3782 2202 3834
rect 2202 3782 2204 3834
rect 2148 3780 2204 3782
rect 752 3644 808 3700
rect 1720 3698 1776 3700
rect 1720 3646 1722 3698
rect 1722 3646 1774 3698
rect 1774 3646 1776 3698
rect 1720 3644 1776 3646
rect 553 3508 609 3564
rect 1173 3508 1229 3564
rect 1915 3508 1971 3564
rect 2466 3562 2522 3564
rect 2466 3510 2468 3562
rect 2468 3510 2520 3562
rect 2520 3510 2522 3562
rect 2466 3508 2522 3510
rect 1501 176 1557 232
<< metal3 >>
rect 1902 10704 1984 10717
rect 1902 10648 1915 10704
rect 1971 10648 1984 10704
rect 1902 10635 1984 10648
rect 540 9820 622 9833
rect 540 9764 553 9820
rect 609 9764 622 9820
rect 540 9751 622 9764
rect 551 7385 611 9751
rect 540 7372 622 7385
rect 540 7316 553 7372
rect 609 7316 622 7372
rect 540 7303 622 7316
rect 1160 7372 1242 7385
rect 1160 7316 1173 7372
rect 1229 7316 1242 7372
rect 1160 7303 1242 7316
rect 551 3577 611 7303
rect 739 7236 821 7249
rect 739 7180 752 7236
rect 808 7180 821 7236
rect 739 7167 821 7180
rect 750 3713 810 7167
rect 739 3700 821 3713
rect 739 3644 752 3700
rect 808 3644 821 3700
rect 739 3631 821 3644
rect 1171 3577 1231 7303
rect 1707 7236 1789 7249
rect 1707 7180 1720 7236
rect 1776 7180 1789 7236
rect 1707 7167 1789 7180
rect 1488 7100 1570 7113
rect 1488 7044 1501 7100
rect 1557 7044 1570 7100
rect 1488 7031 1570 7044
rect 540 3564 622 3577
rect 540 3508 553 3564
rect 609 3508 622 3564
rect 540 3495 622 3508
rect 1160 3564 1242 3577
rect 1160 3508 1173 3564
rect 1229 3508 1242 3564
rect 1160 3495 1242 3508
rect 1499 245 1559 7031
rect 1718 3713 1778 7167
rect 1707 3700 1789 3713
rect 1707 3644 1720 3700
rect 1776 3644 1789 3700
rect 1707 3631 1789 3644
rect 1913 3577 1973 10635
rect 2453 9616 2535 9629
rect 2453 9560 2466 9616
rect 2522 9560 2535 9616
rect 2453 9547 2535 9560
rect 2464 7249 2524 9547
rect 2652 7372 2734 7385
rect 2652 7316 2665 7372
rect 2721 7316 2734 7372
rect 2652 7303 2734 7316
rect 2453 7236 2535 7249
rect 2453 7180 2466 7236
rect 2522 7180 2535 7236
rect 2453 7167 2535 7180
rect 2135 6964 2217 6977
rect 2135 6908 2148 6964
rect 2204 6908 2217 6964
rect 2135 6895 2217 6908
rect 2146 3849 2206 6895
rect 2135 3836 2217 3849
rect 2135 3780 2148 3836
rect 2204 3780 2217 3836
rect 2135 3767 2217 3780
rect 2464 3577 2524 7167
rect 2663 3985 2723 7303
rect 2652 3972 2734 3985
rect 2652 3916 2665 3972
rect 2721 3916 2734 3972
rect 2652 3903 2734 3916
rect 1902 3564 1984 3577
rect 1902 3508 1915 3564
rect 1971 3508 1984 3564
rect 1902 3495 1984 3508
rect 2453 3564 2535 3577
rect 2453 3508 2466 3564
rect 2522 3508 2535 3564
rect 2453 3495 2535 3508
rect 1488 232 1570 245
rect 1488 176 1501 232
rect 1557 176 1570 232
rect 1488 163 1570 176
<< labels >>
flabel metal1 0 0 3220 408 0 FreeSans 3 0 0 0 VSS
port 1 nsew ground bidirectional
flabel metal1 0 10472 3220 10880 0 FreeSans 3 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal2 0 9540 3220 9636 0 FreeSans 3 0 0 0 DL
port 3 nsew signal bidirectional
flabel metal2 0 9744 3220 9840 0 FreeSans 3 0 0 0 DLB
port 4 nsew signal bidirectional
flabel metal2 1886 3626 1978 3718 0 FreeSans 3 0 0 0 D
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 3220 10880
<< end >>
