magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 7804 12140 10394 12602
rect -1260 9212 21500 12140
rect 60 7546 21317 9212
rect -800 7360 21317 7546
rect -1014 4706 21317 7360
rect -1030 2094 21317 4706
rect -1014 1668 21317 2094
rect -1260 -1260 21500 1668
<< nwell >>
rect 9646 10652 13928 10656
rect 9596 7787 13988 10652
<< nmos >>
rect 15056 5886 16056 9886
rect 16122 5886 17122 9886
rect 17514 5886 18514 9886
rect 18580 5886 19580 9886
rect 9992 1300 10392 2100
rect 10458 1300 10858 2100
rect 11290 1300 11490 1700
rect 11922 1300 12122 1500
rect 15056 1300 16056 5300
rect 16122 1300 17122 5300
rect 17514 1300 18514 5300
rect 18580 1300 19580 5300
<< pmos >>
rect 9802 10356 13802 10440
rect 9972 8409 10372 10009
rect 10438 8409 10838 10009
rect 10904 8409 11304 10009
rect 11370 8409 11770 10009
rect 12222 8409 12422 9209
rect 12488 8409 12688 9209
rect 12754 8409 12954 9209
rect 13020 8409 13220 9209
<< ndiff >>
rect 14990 9874 15056 9886
rect 14990 5898 15006 9874
rect 15040 5898 15056 9874
rect 14990 5886 15056 5898
rect 16056 9874 16122 9886
rect 16056 5898 16072 9874
rect 16106 5898 16122 9874
rect 16056 5886 16122 5898
rect 17122 9874 17188 9886
rect 17122 5898 17138 9874
rect 17172 5898 17188 9874
rect 17122 5886 17188 5898
rect 17448 9874 17514 9886
rect 17448 5898 17464 9874
rect 17498 5898 17514 9874
rect 17448 5886 17514 5898
rect 18514 9874 18580 9886
rect 18514 5898 18530 9874
rect 18564 5898 18580 9874
rect 18514 5886 18580 5898
rect 19580 9874 19646 9886
rect 19580 5898 19596 9874
rect 19630 5898 19646 9874
rect 19580 5886 19646 5898
rect 14990 5288 15056 5300
rect 9926 2088 9992 2100
rect 9926 1312 9942 2088
rect 9976 1312 9992 2088
rect 9926 1300 9992 1312
rect 10392 2088 10458 2100
rect 10392 1312 10408 2088
rect 10442 1312 10458 2088
rect 10392 1300 10458 1312
rect 10858 2088 10924 2100
rect 10858 1312 10874 2088
rect 10908 1312 10924 2088
rect 10858 1300 10924 1312
rect 11224 1688 11290 1700
rect 11224 1312 11240 1688
rect 11274 1312 11290 1688
rect 11224 1300 11290 1312
rect 11490 1688 11556 1700
rect 11490 1312 11506 1688
rect 11540 1312 11556 1688
rect 11490 1300 11556 1312
rect 11856 1488 11922 1500
rect 11856 1312 11872 1488
rect 11906 1312 11922 1488
rect 11856 1300 11922 1312
rect 12122 1488 12188 1500
rect 12122 1312 12138 1488
rect 12172 1312 12188 1488
rect 12122 1300 12188 1312
rect 14990 1312 15006 5288
rect 15040 1312 15056 5288
rect 14990 1300 15056 1312
rect 16056 5288 16122 5300
rect 16056 1312 16072 5288
rect 16106 1312 16122 5288
rect 16056 1300 16122 1312
rect 17122 5288 17188 5300
rect 17122 1312 17138 5288
rect 17172 1312 17188 5288
rect 17122 1300 17188 1312
rect 17448 5288 17514 5300
rect 17448 1312 17464 5288
rect 17498 1312 17514 5288
rect 17448 1300 17514 1312
rect 18514 5288 18580 5300
rect 18514 1312 18530 5288
rect 18564 1312 18580 5288
rect 18514 1300 18580 1312
rect 19580 5288 19646 5300
rect 19580 1312 19596 5288
rect 19630 1312 19646 5288
rect 19580 1300 19646 1312
<< pdiff >>
rect 9736 10428 9802 10440
rect 9736 10368 9752 10428
rect 9786 10368 9802 10428
rect 9736 10356 9802 10368
rect 13802 10428 13868 10440
rect 13802 10368 13818 10428
rect 13852 10368 13868 10428
rect 13802 10356 13868 10368
rect 9906 9997 9972 10009
rect 9906 8421 9922 9997
rect 9956 8421 9972 9997
rect 9906 8409 9972 8421
rect 10372 9997 10438 10009
rect 10372 8421 10388 9997
rect 10422 8421 10438 9997
rect 10372 8409 10438 8421
rect 10838 9997 10904 10009
rect 10838 8421 10854 9997
rect 10888 8421 10904 9997
rect 10838 8409 10904 8421
rect 11304 9997 11370 10009
rect 11304 8421 11320 9997
rect 11354 8421 11370 9997
rect 11304 8409 11370 8421
rect 11770 9997 11836 10009
rect 11770 8421 11786 9997
rect 11820 8421 11836 9997
rect 11770 8409 11836 8421
rect 12156 9197 12222 9209
rect 12156 8421 12172 9197
rect 12206 8421 12222 9197
rect 12156 8409 12222 8421
rect 12422 9197 12488 9209
rect 12422 8421 12438 9197
rect 12472 8421 12488 9197
rect 12422 8409 12488 8421
rect 12688 9197 12754 9209
rect 12688 8421 12704 9197
rect 12738 8421 12754 9197
rect 12688 8409 12754 8421
rect 12954 9197 13020 9209
rect 12954 8421 12970 9197
rect 13004 8421 13020 9197
rect 12954 8409 13020 8421
rect 13220 9197 13286 9209
rect 13220 8421 13236 9197
rect 13270 8421 13286 9197
rect 13220 8409 13286 8421
<< ndiffc >>
rect 15006 5898 15040 9874
rect 16072 5898 16106 9874
rect 17138 5898 17172 9874
rect 17464 5898 17498 9874
rect 18530 5898 18564 9874
rect 19596 5898 19630 9874
rect 9942 1312 9976 2088
rect 10408 1312 10442 2088
rect 10874 1312 10908 2088
rect 11240 1312 11274 1688
rect 11506 1312 11540 1688
rect 11872 1312 11906 1488
rect 12138 1312 12172 1488
rect 15006 1312 15040 5288
rect 16072 1312 16106 5288
rect 17138 1312 17172 5288
rect 17464 1312 17498 5288
rect 18530 1312 18564 5288
rect 19596 1312 19630 5288
<< pdiffc >>
rect 9752 10368 9786 10428
rect 13818 10368 13852 10428
rect 9922 8421 9956 9997
rect 10388 8421 10422 9997
rect 10854 8421 10888 9997
rect 11320 8421 11354 9997
rect 11786 8421 11820 9997
rect 12172 8421 12206 9197
rect 12438 8421 12472 9197
rect 12704 8421 12738 9197
rect 12970 8421 13004 9197
rect 13236 8421 13270 9197
<< psubdiff >>
rect 19975 9806 20057 9910
rect 19975 880 19999 9806
rect 20033 880 20057 9806
rect 19975 776 20057 880
rect 156 221 20084 245
rect 156 187 260 221
rect 19980 187 20084 221
rect 156 163 20084 187
<< nsubdiff >>
rect 9682 10596 13892 10620
rect 9682 10562 9786 10596
rect 13788 10562 13892 10596
rect 9682 10538 13892 10562
<< psubdiffcont >>
rect 19999 880 20033 9806
rect 260 187 19980 221
<< nsubdiffcont >>
rect 9786 10562 13788 10596
<< poly >>
rect 9802 10440 13802 10466
rect 9802 10330 13802 10356
rect 9633 10314 13802 10330
rect 9633 10280 9649 10314
rect 9683 10280 13802 10314
rect 9633 10264 13802 10280
rect 9972 10009 10372 10035
rect 10438 10009 10838 10035
rect 10904 10009 11304 10035
rect 11370 10009 11770 10035
rect 15056 9886 16056 9912
rect 16122 9886 17122 9912
rect 17514 9886 18514 9912
rect 18580 9886 19580 9912
rect 12222 9209 12422 9235
rect 12488 9209 12688 9235
rect 12754 9209 12954 9235
rect 13020 9209 13220 9235
rect 9972 8383 10372 8409
rect 10438 8383 10838 8409
rect 10904 8383 11304 8409
rect 11370 8383 11770 8409
rect 12222 8383 12422 8409
rect 12488 8383 12688 8409
rect 12754 8383 12954 8409
rect 13020 8383 13220 8409
rect 9803 8367 11770 8383
rect 9803 8333 9819 8367
rect 9853 8333 11770 8367
rect 9803 8317 11770 8333
rect 12053 8367 13220 8383
rect 12053 8333 12069 8367
rect 12103 8333 13220 8367
rect 12053 8317 13220 8333
rect 15056 5860 16056 5886
rect 16122 5860 17122 5886
rect 17514 5860 18514 5886
rect 18580 5860 19580 5886
rect 14887 5844 17122 5860
rect 14887 5810 14903 5844
rect 14937 5810 17122 5844
rect 14887 5794 17122 5810
rect 17345 5844 19580 5860
rect 17345 5810 17361 5844
rect 17395 5810 19580 5844
rect 17345 5794 19580 5810
rect 14887 5376 17122 5392
rect 14887 5342 14903 5376
rect 14937 5342 17122 5376
rect 14887 5326 17122 5342
rect 15056 5300 16056 5326
rect 16122 5300 17122 5326
rect 17514 5376 19749 5392
rect 17514 5342 19699 5376
rect 19733 5342 19749 5376
rect 17514 5326 19749 5342
rect 17514 5300 18514 5326
rect 18580 5300 19580 5326
rect 9823 2176 10858 2192
rect 9823 2142 9839 2176
rect 9873 2142 10858 2176
rect 9823 2126 10858 2142
rect 9992 2100 10392 2126
rect 10458 2100 10858 2126
rect 11121 1776 11490 1792
rect 11121 1742 11137 1776
rect 11171 1742 11490 1776
rect 11121 1726 11490 1742
rect 11290 1700 11490 1726
rect 11753 1576 12122 1592
rect 11753 1542 11769 1576
rect 11803 1542 12122 1576
rect 11753 1526 12122 1542
rect 11922 1500 12122 1526
rect 9992 1274 10392 1300
rect 10458 1274 10858 1300
rect 11290 1274 11490 1300
rect 11922 1274 12122 1300
rect 15056 1274 16056 1300
rect 16122 1274 17122 1300
rect 17514 1274 18514 1300
rect 18580 1274 19580 1300
<< polycont >>
rect 9649 10280 9683 10314
rect 9819 8333 9853 8367
rect 12069 8333 12103 8367
rect 14903 5810 14937 5844
rect 17361 5810 17395 5844
rect 14903 5342 14937 5376
rect 19699 5342 19733 5376
rect 9839 2142 9873 2176
rect 11137 1742 11171 1776
rect 11769 1542 11803 1576
<< locali >>
rect 9706 10562 9786 10596
rect 13788 10562 13868 10596
rect 9752 10428 9786 10444
rect 9752 10352 9786 10368
rect 13818 10428 13852 10444
rect 13818 10352 13852 10368
rect 9649 10314 9683 10330
rect 9649 10264 9683 10280
rect 9922 9997 9956 10013
rect 9922 8405 9956 8421
rect 10388 9997 10422 10013
rect 10388 8405 10422 8421
rect 10854 9997 10888 10013
rect 10854 8405 10888 8421
rect 11320 9997 11354 10013
rect 11320 8405 11354 8421
rect 11786 9997 11820 10013
rect 15006 9874 15040 9890
rect 11786 8405 11820 8421
rect 12172 9197 12206 9213
rect 12172 8405 12206 8421
rect 12438 9197 12472 9213
rect 12438 8405 12472 8421
rect 12704 9197 12738 9213
rect 12704 8405 12738 8421
rect 12970 9197 13004 9213
rect 12970 8405 13004 8421
rect 13236 9197 13270 9213
rect 13236 8405 13270 8421
rect 9819 8367 9853 8383
rect 9819 8317 9853 8333
rect 12069 8367 12103 8383
rect 12069 8317 12103 8333
rect 9686 6954 9825 7074
rect 10687 6954 10866 7074
rect 10934 6954 11113 7074
rect 11975 6954 12154 7074
rect 12222 6954 12401 7074
rect 13263 6954 13442 7074
rect 15006 5882 15040 5898
rect 16072 9874 16106 9890
rect 16072 5882 16106 5898
rect 17138 9874 17172 9890
rect 17138 5882 17172 5898
rect 17464 9874 17498 9890
rect 17464 5882 17498 5898
rect 18530 9874 18564 9890
rect 18530 5882 18564 5898
rect 19596 9874 19630 9890
rect 19596 5882 19630 5898
rect 19999 9806 20033 9886
rect 14903 5844 14937 5860
rect 14903 5794 14937 5810
rect 17361 5844 17395 5860
rect 17361 5794 17395 5810
rect 9686 5666 9825 5786
rect 10687 5666 10866 5786
rect 10934 5666 11113 5786
rect 11975 5666 12154 5786
rect 12222 5666 12401 5786
rect 13263 5666 13442 5786
rect 14903 5376 14937 5392
rect 14903 5326 14937 5342
rect 19699 5376 19733 5392
rect 19699 5326 19733 5342
rect 15006 5288 15040 5304
rect 9686 4378 9825 4498
rect 10687 4378 10866 4498
rect 10934 4378 11113 4498
rect 11975 4378 12154 4498
rect 12222 4378 12401 4498
rect 13263 4378 13442 4498
rect 9839 2176 9873 2192
rect 9839 2126 9873 2142
rect 9942 2088 9976 2104
rect 9942 1296 9976 1312
rect 10408 2088 10442 2104
rect 10408 1296 10442 1312
rect 10874 2088 10908 2104
rect 11137 1776 11171 1792
rect 11137 1726 11171 1742
rect 10874 1296 10908 1312
rect 11240 1688 11274 1704
rect 11240 1296 11274 1312
rect 11506 1688 11540 1704
rect 11769 1576 11803 1592
rect 11769 1526 11803 1542
rect 11506 1296 11540 1312
rect 11872 1488 11906 1504
rect 11872 1296 11906 1312
rect 12138 1488 12172 1504
rect 12138 1296 12172 1312
rect 15006 1296 15040 1312
rect 16072 5288 16106 5304
rect 16072 1296 16106 1312
rect 17138 5288 17172 5304
rect 17138 1296 17172 1312
rect 17464 5288 17498 5304
rect 17464 1296 17498 1312
rect 18530 5288 18564 5304
rect 18530 1296 18564 1312
rect 19596 5288 19630 5304
rect 19596 1296 19630 1312
rect 19999 800 20033 880
rect 180 187 260 221
rect 19980 187 20060 221
<< viali >>
rect 9786 10562 13788 10596
rect 9752 10368 9786 10428
rect 13818 10368 13852 10428
rect 9649 10280 9683 10314
rect 9922 8421 9956 9997
rect 10388 8421 10422 9997
rect 10854 8421 10888 9997
rect 11320 8421 11354 9997
rect 11786 8421 11820 9997
rect 12172 8421 12206 9197
rect 12438 8421 12472 9197
rect 12704 8421 12738 9197
rect 12970 8421 13004 9197
rect 13236 8421 13270 9197
rect 9819 8333 9853 8367
rect 12069 8333 12103 8367
rect 9636 3914 9686 7538
rect 15006 5898 15040 9874
rect 16072 5898 16106 9874
rect 17138 5898 17172 9874
rect 17464 5898 17498 9874
rect 18530 5898 18564 9874
rect 19596 5898 19630 9874
rect 14903 5810 14937 5844
rect 17361 5810 17395 5844
rect 14903 5342 14937 5376
rect 19699 5342 19733 5376
rect 9839 2142 9873 2176
rect 9942 1312 9976 2088
rect 10408 1312 10442 2088
rect 10874 1312 10908 2088
rect 11137 1742 11171 1776
rect 11240 1312 11274 1688
rect 11506 1312 11540 1688
rect 11769 1542 11803 1576
rect 11872 1312 11906 1488
rect 12138 1312 12172 1488
rect 15006 1312 15040 5288
rect 16072 1312 16106 5288
rect 17138 1312 17172 5288
rect 17464 1312 17498 5288
rect 18530 1312 18564 5288
rect 19596 1312 19630 5288
rect 19999 880 20033 9806
rect 260 187 19980 221
<< metal1 >>
rect 0 10820 20240 10880
rect 0 10532 60 10820
rect 20180 10532 20240 10820
rect 0 10472 20240 10532
rect 1422 10154 1500 10167
rect 1422 10102 1435 10154
rect 1487 10102 1500 10154
rect 1422 10089 1500 10102
rect 1708 9917 2348 10338
rect 2556 10154 2634 10167
rect 2556 10102 2569 10154
rect 2621 10102 2634 10154
rect 2556 10089 2634 10102
rect 2934 10154 3012 10167
rect 2934 10102 2947 10154
rect 2999 10102 3012 10154
rect 2934 10089 3012 10102
rect 3220 9917 3860 10338
rect 4068 10154 4146 10167
rect 4068 10102 4081 10154
rect 4133 10102 4146 10154
rect 4068 10089 4146 10102
rect 4446 10154 4524 10167
rect 4446 10102 4459 10154
rect 4511 10102 4524 10154
rect 4446 10089 4524 10102
rect 4732 9917 5372 10338
rect 5580 10154 5658 10167
rect 5580 10102 5593 10154
rect 5645 10102 5658 10154
rect 5580 10089 5658 10102
rect 5958 10154 6036 10167
rect 5958 10102 5971 10154
rect 6023 10102 6036 10154
rect 5958 10089 6036 10102
rect 6244 9917 6884 10338
rect 7092 10154 7170 10167
rect 7092 10102 7105 10154
rect 7157 10102 7170 10154
rect 7092 10089 7170 10102
rect 7470 10154 7548 10167
rect 7470 10102 7483 10154
rect 7535 10102 7548 10154
rect 7470 10089 7548 10102
rect 7756 9917 8396 10338
rect 8604 10154 8682 10167
rect 8604 10102 8617 10154
rect 8669 10102 8682 10154
rect 8604 10089 8682 10102
rect 9086 10154 9164 10167
rect 9086 10102 9099 10154
rect 9151 10102 9164 10154
rect 9086 10089 9164 10102
rect 562 6096 640 6109
rect 562 6044 575 6096
rect 627 6044 640 6096
rect 562 6031 640 6044
rect 1090 6030 1260 6110
rect 1180 5768 1260 6030
rect 1330 5768 1970 5939
rect 2178 5888 2256 5901
rect 2178 5836 2191 5888
rect 2243 5836 2256 5888
rect 2178 5823 2256 5836
rect 1180 5689 1970 5768
rect 1330 5616 1970 5689
rect 1330 5564 1435 5616
rect 1487 5564 1970 5616
rect 1330 5518 1970 5564
rect 2464 5518 3104 5939
rect 3312 5888 3390 5901
rect 3312 5836 3325 5888
rect 3377 5836 3390 5888
rect 3312 5823 3390 5836
rect 3690 5888 3768 5901
rect 3690 5836 3703 5888
rect 3755 5836 3768 5888
rect 3690 5823 3768 5836
rect 3976 5518 4616 5939
rect 4824 5888 4902 5901
rect 4824 5836 4837 5888
rect 4889 5836 4902 5888
rect 4824 5823 4902 5836
rect 5202 5888 5280 5901
rect 5202 5836 5215 5888
rect 5267 5836 5280 5888
rect 5202 5823 5280 5836
rect 5488 5518 6128 5939
rect 6336 5888 6414 5901
rect 6336 5836 6349 5888
rect 6401 5836 6414 5888
rect 6336 5823 6414 5836
rect 6714 5888 6792 5901
rect 6714 5836 6727 5888
rect 6779 5836 6792 5888
rect 6714 5823 6792 5836
rect 7000 5518 7640 5939
rect 7848 5888 7926 5901
rect 7848 5836 7861 5888
rect 7913 5836 7926 5888
rect 7848 5823 7926 5836
rect 8226 5752 8304 5765
rect 8226 5700 8239 5752
rect 8291 5700 8304 5752
rect 8226 5687 8304 5700
rect 8754 5689 8924 5768
rect 8844 5480 8924 5689
rect 8844 5428 8858 5480
rect 8910 5428 8924 5480
rect 1330 4885 1970 5306
rect 2086 4885 2726 5306
rect 2842 4885 3482 5306
rect 3598 4885 4238 5306
rect 4354 4885 4994 5306
rect 5110 4885 5750 5306
rect 5866 4885 6506 5306
rect 6622 4885 7262 5306
rect 7378 4885 8018 5306
rect 8134 4885 8774 5306
rect 8844 5268 8924 5428
rect 8844 5189 9014 5268
rect 470 486 1110 907
rect 1422 723 1500 736
rect 1422 671 1435 723
rect 1487 671 1500 723
rect 1422 658 1500 671
rect 1708 486 2348 907
rect 2464 486 3104 907
rect 3220 486 3860 907
rect 3976 486 4616 907
rect 4732 486 5372 907
rect 5488 486 6128 907
rect 6244 486 6884 907
rect 7000 486 7640 907
rect 7756 486 8396 907
rect 8512 408 8774 807
rect 9346 570 9466 10472
rect 9746 10428 9792 10472
rect 9746 10368 9752 10428
rect 9786 10368 9792 10428
rect 9746 10356 9792 10368
rect 9636 10314 9696 10327
rect 9636 10280 9649 10314
rect 9683 10280 9696 10314
rect 9636 7551 9696 10280
rect 9916 9997 9962 10009
rect 9916 8421 9922 9997
rect 9956 8421 9962 9997
rect 9916 8380 9962 8421
rect 10382 9997 10428 10472
rect 10382 8421 10388 9997
rect 10422 8421 10428 9997
rect 10382 8409 10428 8421
rect 10848 9997 10894 10009
rect 10848 8421 10854 9997
rect 10888 8421 10894 9997
rect 9806 8367 9962 8380
rect 9806 8333 9819 8367
rect 9853 8333 9962 8367
rect 9806 8320 9962 8333
rect 9916 7916 9962 8320
rect 10848 8052 10894 8421
rect 11314 9997 11360 10472
rect 11314 8421 11320 9997
rect 11354 8421 11360 9997
rect 11314 8409 11360 8421
rect 11780 9997 11826 10009
rect 11780 8421 11786 9997
rect 11820 8421 11826 9997
rect 10832 8039 10910 8052
rect 10832 7987 10845 8039
rect 10897 7987 10910 8039
rect 10832 7974 10910 7987
rect 10848 7973 10894 7974
rect 11780 7916 11826 8421
rect 12166 9197 12212 10472
rect 12166 8421 12172 9197
rect 12206 8421 12212 9197
rect 12166 8409 12212 8421
rect 12432 9197 12478 9209
rect 12432 8421 12438 9197
rect 12472 8421 12478 9197
rect 12056 8367 12116 8380
rect 12056 8333 12069 8367
rect 12103 8333 12116 8367
rect 12056 8320 12116 8333
rect 12063 8052 12109 8320
rect 12432 8188 12478 8421
rect 12698 9197 12744 10472
rect 12698 8421 12704 9197
rect 12738 8421 12744 9197
rect 12698 8409 12744 8421
rect 12964 9197 13010 9209
rect 12964 8421 12970 9197
rect 13004 8421 13010 9197
rect 12964 8188 13010 8421
rect 13230 9197 13276 10472
rect 13812 10437 13858 10440
rect 13796 10428 13874 10437
rect 13796 10424 13818 10428
rect 13852 10424 13874 10428
rect 13796 10372 13809 10424
rect 13861 10372 13874 10424
rect 13796 10368 13818 10372
rect 13852 10368 13874 10372
rect 13796 10359 13874 10368
rect 13812 10356 13858 10359
rect 16066 10171 16112 10172
rect 16050 10158 16128 10171
rect 16050 10106 16063 10158
rect 16115 10106 16128 10158
rect 16050 10093 16128 10106
rect 13230 8421 13236 9197
rect 13270 8421 13276 9197
rect 13230 8409 13276 8421
rect 15000 9874 15046 9886
rect 12416 8175 12494 8188
rect 12416 8123 12429 8175
rect 12481 8123 12494 8175
rect 12416 8110 12494 8123
rect 12948 8175 13026 8188
rect 12948 8123 12961 8175
rect 13013 8123 13026 8175
rect 12948 8110 13026 8123
rect 12432 8109 12478 8110
rect 12964 8109 13010 8110
rect 12047 8039 12125 8052
rect 12047 7987 12060 8039
rect 12112 7987 12125 8039
rect 12047 7974 12125 7987
rect 12063 7973 12109 7974
rect 9900 7903 9978 7916
rect 9900 7851 9913 7903
rect 9965 7851 9978 7903
rect 9900 7838 9978 7851
rect 11764 7903 11842 7916
rect 11764 7851 11777 7903
rect 11829 7851 11842 7903
rect 11764 7838 11842 7851
rect 9916 7837 9962 7838
rect 11780 7837 11826 7838
rect 9090 520 9466 570
rect 9623 7538 9699 7551
rect 9623 3914 9636 7538
rect 9686 3914 9699 7538
rect 10136 7040 12952 7134
rect 10136 6988 10230 7040
rect 10282 6988 12952 7040
rect 10136 6894 12952 6988
rect 10136 4558 10376 6894
rect 11505 5752 11583 5765
rect 11505 5700 11518 5752
rect 11570 5700 11583 5752
rect 11505 5687 11583 5700
rect 12712 4558 12952 6894
rect 15000 5898 15006 9874
rect 15040 5898 15046 9874
rect 14890 5844 14950 5857
rect 14890 5827 14903 5844
rect 14881 5810 14903 5827
rect 14937 5827 14950 5844
rect 14937 5810 14959 5827
rect 14881 5752 14959 5810
rect 14881 5700 14894 5752
rect 14946 5700 14959 5752
rect 14881 5686 14959 5700
rect 14881 5480 14959 5494
rect 14881 5428 14894 5480
rect 14946 5428 14959 5480
rect 14881 5376 14959 5428
rect 14881 5359 14903 5376
rect 14890 5342 14903 5359
rect 14937 5359 14959 5376
rect 14937 5342 14950 5359
rect 14890 5329 14950 5342
rect 10136 4318 12952 4558
rect 15000 5288 15046 5898
rect 16066 9874 16112 10093
rect 18508 10022 18586 10036
rect 18508 9970 18521 10022
rect 18573 9970 18586 10022
rect 18508 9886 18586 9970
rect 16066 5898 16072 9874
rect 16106 5898 16112 9874
rect 16066 5886 16112 5898
rect 17132 9874 17178 9886
rect 17132 5898 17138 9874
rect 17172 5898 17178 9874
rect 9623 408 9699 3914
rect 11131 2507 11177 2508
rect 11115 2494 11193 2507
rect 11115 2442 11128 2494
rect 11180 2442 11193 2494
rect 11115 2429 11193 2442
rect 9826 2176 9982 2189
rect 9826 2142 9839 2176
rect 9873 2142 9982 2176
rect 9826 2129 9982 2142
rect 9936 2088 9982 2129
rect 9936 1312 9942 2088
rect 9976 1312 9982 2088
rect 9936 719 9982 1312
rect 10402 2088 10448 2100
rect 10402 1312 10408 2088
rect 10442 1312 10448 2088
rect 9920 706 9998 719
rect 9920 654 9933 706
rect 9985 654 9998 706
rect 9920 641 9998 654
rect 9936 640 9982 641
rect 10402 408 10448 1312
rect 10868 2088 10914 2100
rect 10868 1312 10874 2088
rect 10908 1312 10914 2088
rect 11131 1789 11177 2429
rect 11500 2371 11546 2372
rect 11763 2371 11809 2372
rect 11484 2358 11562 2371
rect 11484 2306 11497 2358
rect 11549 2306 11562 2358
rect 11484 2293 11562 2306
rect 11747 2358 11825 2371
rect 11747 2306 11760 2358
rect 11812 2306 11825 2358
rect 11747 2293 11825 2306
rect 11124 1776 11184 1789
rect 11124 1742 11137 1776
rect 11171 1742 11184 1776
rect 11124 1729 11184 1742
rect 10868 1300 10914 1312
rect 11234 1688 11280 1700
rect 11234 1312 11240 1688
rect 11274 1312 11280 1688
rect 10852 1216 10930 1300
rect 10852 1164 10865 1216
rect 10917 1164 10930 1216
rect 10852 1150 10930 1164
rect 11234 408 11280 1312
rect 11500 1688 11546 2293
rect 11500 1312 11506 1688
rect 11540 1312 11546 1688
rect 11763 1589 11809 2293
rect 11756 1576 11816 1589
rect 11756 1542 11769 1576
rect 11803 1542 11816 1576
rect 11756 1529 11816 1542
rect 11500 1300 11546 1312
rect 11866 1488 11912 1500
rect 11866 1312 11872 1488
rect 11906 1312 11912 1488
rect 11866 408 11912 1312
rect 12132 1488 12178 1500
rect 12132 1312 12138 1488
rect 12172 1312 12178 1488
rect 12132 957 12178 1312
rect 15000 1312 15006 5288
rect 15040 1312 15046 5288
rect 15000 1300 15046 1312
rect 16066 5288 16112 5300
rect 16066 1312 16072 5288
rect 16106 1312 16112 5288
rect 14984 1216 15062 1300
rect 14984 1164 14997 1216
rect 15049 1164 15062 1216
rect 14984 1150 15062 1164
rect 16066 1093 16112 1312
rect 17132 5288 17178 5898
rect 17458 9874 17504 9886
rect 17458 5898 17464 9874
rect 17498 5898 17504 9874
rect 17348 5844 17408 5857
rect 17348 5810 17361 5844
rect 17395 5810 17408 5844
rect 17348 5797 17408 5810
rect 17355 5493 17401 5797
rect 17339 5480 17417 5493
rect 17339 5428 17352 5480
rect 17404 5428 17417 5480
rect 17339 5415 17417 5428
rect 17355 5414 17401 5415
rect 17132 1312 17138 5288
rect 17172 1312 17178 5288
rect 17132 1300 17178 1312
rect 17458 5288 17504 5898
rect 18524 9874 18570 9886
rect 18524 5898 18530 9874
rect 18564 5898 18570 9874
rect 18524 5886 18570 5898
rect 19590 9874 19636 9886
rect 19590 5898 19596 9874
rect 19630 5898 19636 9874
rect 17458 1312 17464 5288
rect 17498 1312 17504 5288
rect 17458 1300 17504 1312
rect 18524 5288 18570 5300
rect 18524 1312 18530 5288
rect 18564 1312 18570 5288
rect 17116 1216 17194 1300
rect 17116 1164 17129 1216
rect 17181 1164 17194 1216
rect 17116 1150 17194 1164
rect 17442 1216 17520 1300
rect 17442 1164 17455 1216
rect 17507 1164 17520 1216
rect 17442 1150 17520 1164
rect 16050 1080 16128 1093
rect 16050 1028 16063 1080
rect 16115 1028 16128 1080
rect 16050 1015 16128 1028
rect 16066 1014 16112 1015
rect 18524 957 18570 1312
rect 19590 5288 19636 5898
rect 19993 9806 20039 9892
rect 19693 5765 19739 5766
rect 19677 5752 19755 5765
rect 19677 5700 19690 5752
rect 19742 5700 19755 5752
rect 19677 5687 19755 5700
rect 19693 5389 19739 5687
rect 19686 5376 19746 5389
rect 19686 5342 19699 5376
rect 19733 5342 19746 5376
rect 19686 5329 19746 5342
rect 19590 1312 19596 5288
rect 19630 1312 19636 5288
rect 19590 1300 19636 1312
rect 19574 1216 19652 1300
rect 19574 1164 19587 1216
rect 19639 1164 19652 1216
rect 19574 1150 19652 1164
rect 12116 944 12194 957
rect 12116 892 12129 944
rect 12181 892 12194 944
rect 12116 879 12194 892
rect 18508 944 18586 957
rect 18508 892 18521 944
rect 18573 892 18586 944
rect 18508 879 18586 892
rect 19993 880 19999 9806
rect 20033 880 20039 9806
rect 12132 878 12178 879
rect 18524 878 18570 879
rect 19993 840 20039 880
rect 19641 571 19719 584
rect 19641 519 19654 571
rect 19706 519 19719 571
rect 19641 506 19719 519
rect 19976 408 20056 840
rect 0 348 20240 408
rect 0 60 60 348
rect 20180 60 20240 348
rect 0 0 20240 60
<< via1 >>
rect 60 10596 20180 10820
rect 60 10562 9786 10596
rect 9786 10562 13788 10596
rect 13788 10562 20180 10596
rect 60 10532 20180 10562
rect 1435 10102 1487 10154
rect 2569 10102 2621 10154
rect 2947 10102 2999 10154
rect 4081 10102 4133 10154
rect 4459 10102 4511 10154
rect 5593 10102 5645 10154
rect 5971 10102 6023 10154
rect 7105 10102 7157 10154
rect 7483 10102 7535 10154
rect 8617 10102 8669 10154
rect 9099 10102 9151 10154
rect 575 6044 627 6096
rect 2191 5836 2243 5888
rect 1435 5564 1487 5616
rect 3325 5836 3377 5888
rect 3703 5836 3755 5888
rect 4837 5836 4889 5888
rect 5215 5836 5267 5888
rect 6349 5836 6401 5888
rect 6727 5836 6779 5888
rect 7861 5836 7913 5888
rect 8239 5700 8291 5752
rect 8858 5428 8910 5480
rect 1435 671 1487 723
rect 10845 7987 10897 8039
rect 13809 10372 13818 10424
rect 13818 10372 13852 10424
rect 13852 10372 13861 10424
rect 16063 10106 16115 10158
rect 12429 8123 12481 8175
rect 12961 8123 13013 8175
rect 12060 7987 12112 8039
rect 9913 7851 9965 7903
rect 11777 7851 11829 7903
rect 10230 6988 10282 7040
rect 11518 5700 11570 5752
rect 14894 5700 14946 5752
rect 14894 5428 14946 5480
rect 18521 9970 18573 10022
rect 11128 2442 11180 2494
rect 9933 654 9985 706
rect 11497 2306 11549 2358
rect 11760 2306 11812 2358
rect 10865 1164 10917 1216
rect 14997 1164 15049 1216
rect 17352 5428 17404 5480
rect 17129 1164 17181 1216
rect 17455 1164 17507 1216
rect 16063 1028 16115 1080
rect 19690 5700 19742 5752
rect 19587 1164 19639 1216
rect 12129 892 12181 944
rect 18521 892 18573 944
rect 19654 519 19706 571
rect 60 221 20180 348
rect 60 187 260 221
rect 260 187 19980 221
rect 19980 187 20180 221
rect 60 60 20180 187
<< metal2 >>
rect 0 10820 20240 10880
rect 0 10532 60 10820
rect 20180 10532 20240 10820
rect 0 10472 20240 10532
rect 13796 10428 13874 10437
rect 14127 10428 14209 10439
rect 13796 10426 14209 10428
rect 13796 10424 14140 10426
rect 13796 10372 13809 10424
rect 13861 10372 14140 10424
rect 13796 10370 14140 10372
rect 14196 10370 14209 10426
rect 13796 10368 14209 10370
rect 13796 10359 13874 10368
rect 14127 10357 14209 10368
rect 1422 10158 1500 10167
rect 2556 10158 2634 10167
rect 1422 10154 2634 10158
rect 1422 10102 1435 10154
rect 1487 10102 2569 10154
rect 2621 10102 2634 10154
rect 1422 10098 2634 10102
rect 1422 10089 1500 10098
rect 2556 10089 2634 10098
rect 2934 10158 3012 10167
rect 4068 10158 4146 10167
rect 2934 10154 4146 10158
rect 2934 10102 2947 10154
rect 2999 10102 4081 10154
rect 4133 10102 4146 10154
rect 2934 10098 4146 10102
rect 2934 10089 3012 10098
rect 4068 10089 4146 10098
rect 4446 10158 4524 10167
rect 5580 10158 5658 10167
rect 4446 10154 5658 10158
rect 4446 10102 4459 10154
rect 4511 10102 5593 10154
rect 5645 10102 5658 10154
rect 4446 10098 5658 10102
rect 4446 10089 4524 10098
rect 5580 10089 5658 10098
rect 5958 10158 6036 10167
rect 7092 10158 7170 10167
rect 5958 10154 7170 10158
rect 5958 10102 5971 10154
rect 6023 10102 7105 10154
rect 7157 10102 7170 10154
rect 5958 10098 7170 10102
rect 5958 10089 6036 10098
rect 7092 10089 7170 10098
rect 7470 10158 7548 10167
rect 8604 10158 8682 10167
rect 7470 10154 8682 10158
rect 7470 10102 7483 10154
rect 7535 10102 8617 10154
rect 8669 10102 8682 10154
rect 7470 10098 8682 10102
rect 7470 10089 7548 10098
rect 8604 10089 8682 10098
rect 9086 10158 9164 10167
rect 14495 10162 14577 10173
rect 16050 10162 16128 10171
rect 14495 10160 16129 10162
rect 9086 10154 9456 10158
rect 9086 10102 9099 10154
rect 9151 10102 9456 10154
rect 9086 10098 9456 10102
rect 9086 10089 9164 10098
rect 9396 7044 9456 10098
rect 14495 10104 14508 10160
rect 14564 10158 16129 10160
rect 14564 10106 16063 10158
rect 16115 10106 16129 10158
rect 14564 10104 16129 10106
rect 14495 10102 16129 10104
rect 14495 10091 14577 10102
rect 16050 10093 16128 10102
rect 14311 10026 14393 10037
rect 18508 10026 18586 10035
rect 14311 10024 18587 10026
rect 14311 9968 14324 10024
rect 14380 10022 18587 10024
rect 14380 9970 18521 10022
rect 18573 9970 18587 10022
rect 14380 9968 18587 9970
rect 14311 9966 18587 9968
rect 14311 9955 14393 9966
rect 18508 9957 18586 9966
rect 12416 8179 12494 8188
rect 12948 8179 13026 8188
rect 14679 8179 14761 8190
rect 12415 8177 14761 8179
rect 12415 8175 14692 8177
rect 12415 8123 12429 8175
rect 12481 8123 12961 8175
rect 13013 8123 14692 8175
rect 12415 8121 14692 8123
rect 14748 8121 14761 8177
rect 12415 8119 14761 8121
rect 12416 8110 12494 8119
rect 12948 8110 13026 8119
rect 14679 8108 14761 8119
rect 10832 8043 10910 8052
rect 12047 8043 12125 8052
rect 14495 8043 14577 8054
rect 10831 8041 14577 8043
rect 10831 8039 14508 8041
rect 10831 7987 10845 8039
rect 10897 7987 12060 8039
rect 12112 7987 14508 8039
rect 10831 7985 14508 7987
rect 14564 7985 14577 8041
rect 10831 7983 14577 7985
rect 10832 7974 10910 7983
rect 12047 7974 12125 7983
rect 14495 7972 14577 7983
rect 9900 7907 9978 7916
rect 11764 7907 11842 7916
rect 14311 7907 14393 7918
rect 9899 7905 14393 7907
rect 9899 7903 14324 7905
rect 9899 7851 9913 7903
rect 9965 7851 11777 7903
rect 11829 7851 14324 7903
rect 9899 7849 14324 7851
rect 14380 7849 14393 7905
rect 9899 7847 14393 7849
rect 9900 7838 9978 7847
rect 11764 7838 11842 7847
rect 14311 7836 14393 7847
rect 10217 7044 10295 7053
rect 9396 7040 10295 7044
rect 9396 6988 10230 7040
rect 10282 6988 10295 7040
rect 9396 6984 10295 6988
rect 10217 6975 10295 6984
rect 562 6100 640 6109
rect 246 6096 640 6100
rect 246 6044 575 6096
rect 627 6044 640 6096
rect 246 6040 640 6044
rect 246 3446 306 6040
rect 562 6031 640 6040
rect 2178 5892 2256 5901
rect 3312 5892 3390 5901
rect 2178 5888 3390 5892
rect 2178 5836 2191 5888
rect 2243 5836 3325 5888
rect 3377 5836 3390 5888
rect 2178 5832 3390 5836
rect 2178 5823 2256 5832
rect 3312 5823 3390 5832
rect 3690 5892 3768 5901
rect 4824 5892 4902 5901
rect 3690 5888 4902 5892
rect 3690 5836 3703 5888
rect 3755 5836 4837 5888
rect 4889 5836 4902 5888
rect 3690 5832 4902 5836
rect 3690 5823 3768 5832
rect 4824 5823 4902 5832
rect 5202 5892 5280 5901
rect 6336 5892 6414 5901
rect 5202 5888 6414 5892
rect 5202 5836 5215 5888
rect 5267 5836 6349 5888
rect 6401 5836 6414 5888
rect 5202 5832 6414 5836
rect 5202 5823 5280 5832
rect 6336 5823 6414 5832
rect 6714 5892 6792 5901
rect 7848 5892 7926 5901
rect 6714 5888 7926 5892
rect 6714 5836 6727 5888
rect 6779 5836 7861 5888
rect 7913 5836 7926 5888
rect 6714 5832 7926 5836
rect 6714 5823 6792 5832
rect 7848 5823 7926 5832
rect 8226 5756 8304 5765
rect 11505 5756 11583 5765
rect 14881 5756 14959 5765
rect 19677 5756 19755 5765
rect 8226 5752 19755 5756
rect 8226 5700 8239 5752
rect 8291 5700 11518 5752
rect 11570 5700 14894 5752
rect 14946 5700 19690 5752
rect 19742 5700 19755 5752
rect 8226 5696 19755 5700
rect 8226 5687 8304 5696
rect 11505 5687 11583 5696
rect 14881 5687 14959 5696
rect 19677 5687 19755 5696
rect 1422 5620 1500 5629
rect 14679 5620 14761 5631
rect 15067 5620 15413 5631
rect 1422 5618 15440 5620
rect 1422 5616 14692 5618
rect 1422 5564 1435 5616
rect 1487 5564 14692 5616
rect 1422 5562 14692 5564
rect 14748 5562 15080 5618
rect 15400 5562 15440 5618
rect 1422 5560 15440 5562
rect 1422 5551 1500 5560
rect 14679 5549 14761 5560
rect 15067 5549 15413 5560
rect 8845 5484 8923 5493
rect 14881 5484 14959 5493
rect 17339 5484 17417 5493
rect 8845 5480 17417 5484
rect 8845 5428 8858 5480
rect 8910 5428 14894 5480
rect 14946 5428 17352 5480
rect 17404 5428 17417 5480
rect 8845 5424 17417 5428
rect 8845 5415 8923 5424
rect 14881 5415 14959 5424
rect 17339 5415 17417 5424
rect 230 3354 322 3446
rect 246 727 306 3354
rect 11115 2498 11193 2507
rect 14679 2498 14761 2509
rect 11114 2496 14761 2498
rect 11114 2494 14692 2496
rect 11114 2442 11128 2494
rect 11180 2442 14692 2494
rect 11114 2440 14692 2442
rect 14748 2440 14761 2496
rect 11114 2438 14761 2440
rect 11115 2429 11193 2438
rect 14679 2427 14761 2438
rect 11484 2362 11562 2371
rect 11747 2362 11825 2371
rect 14127 2362 14209 2373
rect 11483 2360 14209 2362
rect 11483 2358 14140 2360
rect 11483 2306 11497 2358
rect 11549 2306 11760 2358
rect 11812 2306 14140 2358
rect 11483 2304 14140 2306
rect 14196 2304 14209 2360
rect 11483 2302 14209 2304
rect 11484 2293 11562 2302
rect 11747 2293 11825 2302
rect 14127 2291 14209 2302
rect 10852 1220 10930 1229
rect 14984 1220 15062 1229
rect 17116 1220 17194 1229
rect 17442 1220 17520 1229
rect 19574 1220 19652 1229
rect 10851 1216 19653 1220
rect 10851 1164 10865 1216
rect 10917 1164 14997 1216
rect 15049 1164 17129 1216
rect 17181 1164 17455 1216
rect 17507 1164 19587 1216
rect 19639 1164 19653 1216
rect 10851 1160 19653 1164
rect 10852 1151 10930 1160
rect 14984 1151 15062 1160
rect 17116 1151 17194 1160
rect 17442 1151 17520 1160
rect 19574 1151 19652 1160
rect 14311 1084 14393 1095
rect 16050 1084 16128 1093
rect 14311 1082 16129 1084
rect 14311 1026 14324 1082
rect 14380 1080 16129 1082
rect 14380 1028 16063 1080
rect 16115 1028 16129 1080
rect 14380 1026 16129 1028
rect 14311 1024 16129 1026
rect 14311 1013 14393 1024
rect 16050 1015 16128 1024
rect 12116 948 12194 957
rect 14495 948 14577 959
rect 18508 948 18586 957
rect 12115 946 18587 948
rect 12115 944 14508 946
rect 12115 892 12129 944
rect 12181 892 14508 944
rect 12115 890 14508 892
rect 14564 944 18587 946
rect 14564 892 18521 944
rect 18573 892 18587 944
rect 14564 890 18587 892
rect 12115 888 18587 890
rect 12116 879 12194 888
rect 14495 877 14577 888
rect 18508 879 18586 888
rect 1422 727 1500 736
rect 246 723 1500 727
rect 246 671 1435 723
rect 1487 671 1500 723
rect 246 667 1500 671
rect 1422 658 1500 667
rect 9920 710 9998 719
rect 9920 706 19710 710
rect 9920 654 9933 706
rect 9985 654 19710 706
rect 9920 650 19710 654
rect 9920 641 9998 650
rect 19650 584 19710 650
rect 19641 571 19719 584
rect 19641 519 19654 571
rect 19706 519 19719 571
rect 19641 506 19719 519
rect 0 348 20240 408
rect 0 60 60 348
rect 20180 60 20240 348
rect 0 0 20240 60
<< via2 >>
rect 14140 10370 14196 10426
rect 14508 10104 14564 10160
rect 14324 9968 14380 10024
rect 14692 8121 14748 8177
rect 14508 7985 14564 8041
rect 14324 7849 14380 7905
rect 14692 5562 14748 5618
rect 15080 5562 15400 5618
rect 14692 2440 14748 2496
rect 14140 2304 14196 2360
rect 14324 1026 14380 1082
rect 14508 890 14564 946
<< metal3 >>
rect 14127 10426 14209 10439
rect 14127 10370 14140 10426
rect 14196 10370 14209 10426
rect 14127 2360 14209 10370
rect 14495 10160 14577 10173
rect 14495 10104 14508 10160
rect 14564 10104 14577 10160
rect 14127 2304 14140 2360
rect 14196 2304 14209 2360
rect 14127 2291 14209 2304
rect 14311 10024 14393 10037
rect 14311 9968 14324 10024
rect 14380 9968 14393 10024
rect 14311 7905 14393 9968
rect 14311 7849 14324 7905
rect 14380 7849 14393 7905
rect 14311 1082 14393 7849
rect 14495 8041 14577 10104
rect 14495 7985 14508 8041
rect 14564 7985 14577 8041
rect 14495 7011 14577 7985
rect 14679 8177 14761 8190
rect 14679 8121 14692 8177
rect 14748 8121 14761 8177
rect 14491 6998 14581 7011
rect 14491 6934 14504 6998
rect 14568 6934 14581 6998
rect 14491 6921 14581 6934
rect 14311 1026 14324 1082
rect 14380 1026 14393 1082
rect 14311 1013 14393 1026
rect 14495 946 14577 6921
rect 14679 5618 14761 8121
rect 14679 5562 14692 5618
rect 14748 5562 14761 5618
rect 14679 2496 14761 5562
rect 15040 5618 15440 5926
rect 15040 5562 15080 5618
rect 15400 5562 15440 5618
rect 15040 5530 15440 5562
rect 14679 2440 14692 2496
rect 14748 2440 14761 2496
rect 14679 2427 14761 2440
rect 14495 890 14508 946
rect 14564 890 14577 946
rect 14495 877 14577 890
<< via3 >>
rect 14504 6934 14568 6998
<< metal4 >>
rect 14486 6998 15320 7046
rect 14486 6934 14504 6998
rect 14568 6934 15320 6998
rect 14486 6886 15320 6934
use sky130_fd_pr__cap_mim_m3_1_FGZHLY  xcc
timestamp 0
transform 1 0 16226 0 1 6966
box -1186 -1040 1186 1040
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ1 $PDKPATH/libs.ref/sky130_fd_pr/mag
timestamp 0
transform 1 0 10874 0 1 5056
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_1
timestamp 0
transform 1 0 9586 0 1 3768
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_2
timestamp 0
transform 1 0 10874 0 1 3768
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_3
timestamp 0
transform 1 0 12162 0 1 3768
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_4
timestamp 0
transform 1 0 9586 0 1 5056
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_5
timestamp 0
transform 1 0 12162 0 1 5056
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_6
timestamp 0
transform 1 0 9586 0 1 6344
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_7
timestamp 0
transform 1 0 10874 0 1 6344
box 0 0 1340 1340
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  XQ2_8
timestamp 0
transform 1 0 12162 0 1 6344
box 0 0 1340 1340
use sky130_fd_pr__res_high_po_1p41_RCNGVM  xr1
timestamp 0
transform 1 0 9125 0 1 7678
box -141 -2666 141 2666
use sky130_fd_pr__res_high_po_1p41_QKGY8A  xrab
timestamp 0
transform 1 0 5052 0 1 7928
box -3732 -2416 3732 2416
use sky130_fd_pr__res_high_po_0p35_JBAR6L  xrbi
timestamp 0
transform 0 1 14480 -1 0 545
box -35 -5416 35 5416
use sky130_fd_pr__res_high_po_1p41_VX9F7Q  xrd1
timestamp 0
transform 1 0 790 0 1 3383
box -330 -2903 330 2903
use sky130_fd_pr__res_high_po_1p41_QKGY8A  xrd2
timestamp 0
transform 1 0 5052 0 1 2896
box -3732 -2416 3732 2416
<< labels >>
flabel metal2 230 3354 322 3446 0 FreeSans 3 0 0 0 VX
port 1 nsew signal bidirectional
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 10472 60 10880 0 FreeSans 3 0 0 0 VDD
port 3 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 20240 10880
<< end >>
