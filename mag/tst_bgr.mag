magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 7804 12140 10394 12602
rect -1260 9212 22052 12140
rect 60 7428 21802 9212
rect -800 7242 21802 7428
rect -1014 4638 21802 7242
rect -1030 4130 21802 4638
rect -1030 2026 21381 4130
rect -1014 1668 21381 2026
rect -1260 -1260 22052 1668
<< nwell >>
rect 9646 10652 14146 10656
rect 9596 7787 14206 10652
<< nmos >>
rect 15240 5886 16240 9886
rect 16306 5886 17306 9886
rect 17698 5886 18698 9886
rect 18764 5886 19764 9886
rect 9992 1300 10392 2100
rect 10458 1300 10858 2100
rect 11290 1300 11490 1700
rect 11922 1300 12122 1500
rect 15240 1300 16240 5300
rect 16306 1300 17306 5300
rect 17698 1300 18698 5300
rect 18764 1300 19764 5300
<< pmos >>
rect 9802 10356 13802 10440
rect 9972 8409 10572 10009
rect 10638 8409 11238 10009
rect 11304 8409 11904 10009
rect 11970 8409 12570 10009
rect 13022 8409 13222 9209
rect 13288 8409 13488 9209
rect 13554 8409 13754 9209
rect 13820 8409 14020 9209
<< ndiff >>
rect 15174 9874 15240 9886
rect 15174 5898 15190 9874
rect 15224 5898 15240 9874
rect 15174 5886 15240 5898
rect 16240 9874 16306 9886
rect 16240 5898 16256 9874
rect 16290 5898 16306 9874
rect 16240 5886 16306 5898
rect 17306 9874 17372 9886
rect 17306 5898 17322 9874
rect 17356 5898 17372 9874
rect 17306 5886 17372 5898
rect 17632 9874 17698 9886
rect 17632 5898 17648 9874
rect 17682 5898 17698 9874
rect 17632 5886 17698 5898
rect 18698 9874 18764 9886
rect 18698 5898 18714 9874
rect 18748 5898 18764 9874
rect 18698 5886 18764 5898
rect 19764 9874 19830 9886
rect 19764 5898 19780 9874
rect 19814 5898 19830 9874
rect 19764 5886 19830 5898
rect 15174 5288 15240 5300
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
rect 15174 1312 15190 5288
rect 15224 1312 15240 5288
rect 15174 1300 15240 1312
rect 16240 5288 16306 5300
rect 16240 1312 16256 5288
rect 16290 1312 16306 5288
rect 16240 1300 16306 1312
rect 17306 5288 17372 5300
rect 17306 1312 17322 5288
rect 17356 1312 17372 5288
rect 17306 1300 17372 1312
rect 17632 5288 17698 5300
rect 17632 1312 17648 5288
rect 17682 1312 17698 5288
rect 17632 1300 17698 1312
rect 18698 5288 18764 5300
rect 18698 1312 18714 5288
rect 18748 1312 18764 5288
rect 18698 1300 18764 1312
rect 19764 5288 19830 5300
rect 19764 1312 19780 5288
rect 19814 1312 19830 5288
rect 19764 1300 19830 1312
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
rect 10572 9997 10638 10009
rect 10572 8421 10588 9997
rect 10622 8421 10638 9997
rect 10572 8409 10638 8421
rect 11238 9997 11304 10009
rect 11238 8421 11254 9997
rect 11288 8421 11304 9997
rect 11238 8409 11304 8421
rect 11904 9997 11970 10009
rect 11904 8421 11920 9997
rect 11954 8421 11970 9997
rect 11904 8409 11970 8421
rect 12570 9997 12636 10009
rect 12570 8421 12586 9997
rect 12620 8421 12636 9997
rect 12570 8409 12636 8421
rect 12956 9197 13022 9209
rect 12956 8421 12972 9197
rect 13006 8421 13022 9197
rect 12956 8409 13022 8421
rect 13222 9197 13288 9209
rect 13222 8421 13238 9197
rect 13272 8421 13288 9197
rect 13222 8409 13288 8421
rect 13488 9197 13554 9209
rect 13488 8421 13504 9197
rect 13538 8421 13554 9197
rect 13488 8409 13554 8421
rect 13754 9197 13820 9209
rect 13754 8421 13770 9197
rect 13804 8421 13820 9197
rect 13754 8409 13820 8421
rect 14020 9197 14086 9209
rect 14020 8421 14036 9197
rect 14070 8421 14086 9197
rect 14020 8409 14086 8421
<< ndiffc >>
rect 15190 5898 15224 9874
rect 16256 5898 16290 9874
rect 17322 5898 17356 9874
rect 17648 5898 17682 9874
rect 18714 5898 18748 9874
rect 19780 5898 19814 9874
rect 9942 1312 9976 2088
rect 10408 1312 10442 2088
rect 10874 1312 10908 2088
rect 11240 1312 11274 1688
rect 11506 1312 11540 1688
rect 11872 1312 11906 1488
rect 12138 1312 12172 1488
rect 15190 1312 15224 5288
rect 16256 1312 16290 5288
rect 17322 1312 17356 5288
rect 17648 1312 17682 5288
rect 18714 1312 18748 5288
rect 19780 1312 19814 5288
<< pdiffc >>
rect 9752 10368 9786 10428
rect 13818 10368 13852 10428
rect 9922 8421 9956 9997
rect 10588 8421 10622 9997
rect 11254 8421 11288 9997
rect 11920 8421 11954 9997
rect 12586 8421 12620 9997
rect 12972 8421 13006 9197
rect 13238 8421 13272 9197
rect 13504 8421 13538 9197
rect 13770 8421 13804 9197
rect 14036 8421 14070 9197
<< psubdiff >>
rect 20039 9806 20121 9910
rect 20039 880 20063 9806
rect 20097 880 20121 9806
rect 20039 776 20121 880
rect 156 221 20636 245
rect 156 187 260 221
rect 20532 187 20636 221
rect 156 163 20636 187
<< nsubdiff >>
rect 9682 10596 14110 10620
rect 9682 10562 9786 10596
rect 14006 10562 14110 10596
rect 9682 10538 14110 10562
<< psubdiffcont >>
rect 20063 880 20097 9806
rect 260 187 20532 221
<< nsubdiffcont >>
rect 9786 10562 14006 10596
<< poly >>
rect 9802 10440 13802 10466
rect 9802 10330 13802 10356
rect 9633 10314 13802 10330
rect 9633 10280 9649 10314
rect 9683 10280 13802 10314
rect 9633 10264 13802 10280
rect 9972 10009 10572 10035
rect 10638 10009 11238 10035
rect 11304 10009 11904 10035
rect 11970 10009 12570 10035
rect 15240 9886 16240 9912
rect 16306 9886 17306 9912
rect 17698 9886 18698 9912
rect 18764 9886 19764 9912
rect 13022 9209 13222 9235
rect 13288 9209 13488 9235
rect 13554 9209 13754 9235
rect 13820 9209 14020 9235
rect 9972 8383 10572 8409
rect 10638 8383 11238 8409
rect 11304 8383 11904 8409
rect 11970 8383 12570 8409
rect 13022 8383 13222 8409
rect 13288 8383 13488 8409
rect 13554 8383 13754 8409
rect 13820 8383 14020 8409
rect 9803 8367 12570 8383
rect 9803 8333 9819 8367
rect 9853 8333 12570 8367
rect 9803 8317 12570 8333
rect 12853 8367 14020 8383
rect 12853 8333 12869 8367
rect 12903 8333 14020 8367
rect 12853 8317 14020 8333
rect 15240 5860 16240 5886
rect 16306 5860 17306 5886
rect 17698 5860 18698 5886
rect 18764 5860 19764 5886
rect 15071 5844 17306 5860
rect 15071 5810 15087 5844
rect 15121 5810 17306 5844
rect 15071 5794 17306 5810
rect 17529 5844 19764 5860
rect 17529 5810 17545 5844
rect 17579 5810 19764 5844
rect 17529 5794 19764 5810
rect 15071 5376 17306 5392
rect 15071 5342 15087 5376
rect 15121 5342 17306 5376
rect 15071 5326 17306 5342
rect 15240 5300 16240 5326
rect 16306 5300 17306 5326
rect 17698 5376 19933 5392
rect 17698 5342 19883 5376
rect 19917 5342 19933 5376
rect 17698 5326 19933 5342
rect 17698 5300 18698 5326
rect 18764 5300 19764 5326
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
rect 15240 1274 16240 1300
rect 16306 1274 17306 1300
rect 17698 1274 18698 1300
rect 18764 1274 19764 1300
<< polycont >>
rect 9649 10280 9683 10314
rect 9819 8333 9853 8367
rect 12869 8333 12903 8367
rect 15087 5810 15121 5844
rect 17545 5810 17579 5844
rect 15087 5342 15121 5376
rect 19883 5342 19917 5376
rect 9839 2142 9873 2176
rect 11137 1742 11171 1776
rect 11769 1542 11803 1576
<< locali >>
rect 9706 10562 9786 10596
rect 14006 10562 14086 10596
rect 9752 10428 9786 10444
rect 9752 10352 9786 10368
rect 13818 10428 13852 10444
rect 13818 10352 13852 10368
rect 9649 10314 9683 10330
rect 9649 10264 9683 10280
rect 9922 9997 9956 10013
rect 9922 8405 9956 8421
rect 10588 9997 10622 10013
rect 10588 8405 10622 8421
rect 11254 9997 11288 10013
rect 11254 8405 11288 8421
rect 11920 9997 11954 10013
rect 11920 8405 11954 8421
rect 12586 9997 12620 10013
rect 15190 9874 15224 9890
rect 12586 8405 12620 8421
rect 12972 9197 13006 9213
rect 12972 8405 13006 8421
rect 13238 9197 13272 9213
rect 13238 8405 13272 8421
rect 13504 9197 13538 9213
rect 13504 8405 13538 8421
rect 13770 9197 13804 9213
rect 13770 8405 13804 8421
rect 14036 9197 14070 9213
rect 14036 8405 14070 8421
rect 9819 8367 9853 8383
rect 9819 8317 9853 8333
rect 12869 8367 12903 8383
rect 12869 8317 12903 8333
rect 9686 6954 9825 7074
rect 10687 6954 10866 7074
rect 10934 6954 11113 7074
rect 11975 6954 12154 7074
rect 12222 6954 12401 7074
rect 13263 6954 13442 7074
rect 15190 5882 15224 5898
rect 16256 9874 16290 9890
rect 16256 5882 16290 5898
rect 17322 9874 17356 9890
rect 17322 5882 17356 5898
rect 17648 9874 17682 9890
rect 17648 5882 17682 5898
rect 18714 9874 18748 9890
rect 18714 5882 18748 5898
rect 19780 9874 19814 9890
rect 19780 5882 19814 5898
rect 20063 9806 20097 9886
rect 15087 5844 15121 5860
rect 15087 5794 15121 5810
rect 17545 5844 17579 5860
rect 17545 5794 17579 5810
rect 9686 5666 9825 5786
rect 10687 5666 10866 5786
rect 10934 5666 11113 5786
rect 11975 5666 12154 5786
rect 12222 5666 12401 5786
rect 13263 5666 13442 5786
rect 15087 5376 15121 5392
rect 15087 5326 15121 5342
rect 19883 5376 19917 5392
rect 19883 5326 19917 5342
rect 15190 5288 15224 5304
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
rect 15190 1296 15224 1312
rect 16256 5288 16290 5304
rect 16256 1296 16290 1312
rect 17322 5288 17356 5304
rect 17322 1296 17356 1312
rect 17648 5288 17682 5304
rect 17648 1296 17682 1312
rect 18714 5288 18748 5304
rect 18714 1296 18748 1312
rect 19780 5288 19814 5304
rect 19780 1296 19814 1312
rect 20063 800 20097 880
rect 180 187 260 221
rect 20532 187 20612 221
<< viali >>
rect 9786 10562 14006 10596
rect 9752 10368 9786 10428
rect 13818 10368 13852 10428
rect 9649 10280 9683 10314
rect 9922 8421 9956 9997
rect 10588 8421 10622 9997
rect 11254 8421 11288 9997
rect 11920 8421 11954 9997
rect 12586 8421 12620 9997
rect 12972 8421 13006 9197
rect 13238 8421 13272 9197
rect 13504 8421 13538 9197
rect 13770 8421 13804 9197
rect 14036 8421 14070 9197
rect 9819 8333 9853 8367
rect 12869 8333 12903 8367
rect 9636 3914 9686 7538
rect 15190 5898 15224 9874
rect 16256 5898 16290 9874
rect 17322 5898 17356 9874
rect 17648 5898 17682 9874
rect 18714 5898 18748 9874
rect 19780 5898 19814 9874
rect 15087 5810 15121 5844
rect 17545 5810 17579 5844
rect 15087 5342 15121 5376
rect 19883 5342 19917 5376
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
rect 15190 1312 15224 5288
rect 16256 1312 16290 5288
rect 17322 1312 17356 5288
rect 17648 1312 17682 5288
rect 18714 1312 18748 5288
rect 19780 1312 19814 5288
rect 20063 880 20097 9806
rect 260 187 20532 221
<< metal1 >>
rect 0 10820 20792 10880
rect 0 10532 60 10820
rect 20732 10532 20792 10820
rect 0 10472 20792 10532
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
rect 562 5978 640 5991
rect 562 5926 575 5978
rect 627 5926 640 5978
rect 562 5913 640 5926
rect 1090 5912 1260 5992
rect 1180 5768 1260 5912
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
rect 10582 9997 10628 10472
rect 10582 8421 10588 9997
rect 10622 8421 10628 9997
rect 10582 8409 10628 8421
rect 11248 9997 11294 10009
rect 11248 8421 11254 9997
rect 11288 8421 11294 9997
rect 9806 8367 9962 8380
rect 9806 8333 9819 8367
rect 9853 8333 9962 8367
rect 9806 8320 9962 8333
rect 9916 7916 9962 8320
rect 11248 8052 11294 8421
rect 11914 9997 11960 10472
rect 11914 8421 11920 9997
rect 11954 8421 11960 9997
rect 11914 8409 11960 8421
rect 12580 9997 12626 10009
rect 12580 8421 12586 9997
rect 12620 8421 12626 9997
rect 11232 8039 11310 8052
rect 11232 7987 11245 8039
rect 11297 7987 11310 8039
rect 11232 7974 11310 7987
rect 11248 7973 11294 7974
rect 12580 7916 12626 8421
rect 12966 9197 13012 10472
rect 12966 8421 12972 9197
rect 13006 8421 13012 9197
rect 12966 8409 13012 8421
rect 13232 9197 13278 9209
rect 13232 8421 13238 9197
rect 13272 8421 13278 9197
rect 12856 8367 12916 8380
rect 12856 8333 12869 8367
rect 12903 8333 12916 8367
rect 12856 8320 12916 8333
rect 12863 8052 12909 8320
rect 13232 8188 13278 8421
rect 13498 9197 13544 10472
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
rect 13498 8421 13504 9197
rect 13538 8421 13544 9197
rect 13498 8409 13544 8421
rect 13764 9197 13810 9209
rect 13764 8421 13770 9197
rect 13804 8421 13810 9197
rect 13764 8188 13810 8421
rect 14030 9197 14076 10472
rect 16250 10171 16296 10172
rect 16234 10158 16312 10171
rect 16234 10106 16247 10158
rect 16299 10106 16312 10158
rect 16234 10093 16312 10106
rect 14030 8421 14036 9197
rect 14070 8421 14076 9197
rect 14030 8409 14076 8421
rect 15184 9874 15230 9886
rect 13216 8175 13294 8188
rect 13216 8123 13229 8175
rect 13281 8123 13294 8175
rect 13216 8110 13294 8123
rect 13748 8175 13826 8188
rect 13748 8123 13761 8175
rect 13813 8123 13826 8175
rect 13748 8110 13826 8123
rect 13232 8109 13278 8110
rect 13764 8109 13810 8110
rect 12847 8039 12925 8052
rect 12847 7987 12860 8039
rect 12912 7987 12925 8039
rect 12847 7974 12925 7987
rect 12863 7973 12909 7974
rect 9900 7903 9978 7916
rect 9900 7851 9913 7903
rect 9965 7851 9978 7903
rect 9900 7838 9978 7851
rect 12564 7903 12642 7916
rect 12564 7851 12577 7903
rect 12629 7851 12642 7903
rect 12564 7838 12642 7851
rect 9916 7837 9962 7838
rect 12580 7837 12626 7838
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
rect 15184 5898 15190 9874
rect 15224 5898 15230 9874
rect 15074 5844 15134 5857
rect 15074 5827 15087 5844
rect 15065 5810 15087 5827
rect 15121 5827 15134 5844
rect 15121 5810 15143 5827
rect 15065 5752 15143 5810
rect 15065 5700 15078 5752
rect 15130 5700 15143 5752
rect 15065 5686 15143 5700
rect 15065 5480 15143 5494
rect 15065 5428 15078 5480
rect 15130 5428 15143 5480
rect 15065 5376 15143 5428
rect 15065 5359 15087 5376
rect 15074 5342 15087 5359
rect 15121 5359 15143 5376
rect 15121 5342 15134 5359
rect 15074 5329 15134 5342
rect 10136 4318 12952 4558
rect 15184 5288 15230 5898
rect 16250 9874 16296 10093
rect 18692 10022 18770 10036
rect 18692 9970 18705 10022
rect 18757 9970 18770 10022
rect 18692 9886 18770 9970
rect 20362 10032 20440 10045
rect 20362 9980 20375 10032
rect 20427 9980 20440 10032
rect 20362 9967 20440 9980
rect 16250 5898 16256 9874
rect 16290 5898 16296 9874
rect 16250 5886 16296 5898
rect 17316 9874 17362 9886
rect 17316 5898 17322 9874
rect 17356 5898 17362 9874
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
rect 15184 1312 15190 5288
rect 15224 1312 15230 5288
rect 15184 1300 15230 1312
rect 16250 5288 16296 5300
rect 16250 1312 16256 5288
rect 16290 1312 16296 5288
rect 15168 1216 15246 1300
rect 15168 1164 15181 1216
rect 15233 1164 15246 1216
rect 15168 1150 15246 1164
rect 16250 1093 16296 1312
rect 17316 5288 17362 5898
rect 17642 9874 17688 9886
rect 17642 5898 17648 9874
rect 17682 5898 17688 9874
rect 17532 5844 17592 5857
rect 17532 5810 17545 5844
rect 17579 5810 17592 5844
rect 17532 5797 17592 5810
rect 17539 5493 17585 5797
rect 17523 5480 17601 5493
rect 17523 5428 17536 5480
rect 17588 5428 17601 5480
rect 17523 5415 17601 5428
rect 17539 5414 17585 5415
rect 17316 1312 17322 5288
rect 17356 1312 17362 5288
rect 17316 1300 17362 1312
rect 17642 5288 17688 5898
rect 18708 9874 18754 9886
rect 18708 5898 18714 9874
rect 18748 5898 18754 9874
rect 18708 5886 18754 5898
rect 19774 9874 19820 9886
rect 19774 5898 19780 9874
rect 19814 5898 19820 9874
rect 17642 1312 17648 5288
rect 17682 1312 17688 5288
rect 17642 1300 17688 1312
rect 18708 5288 18754 5300
rect 18708 1312 18714 5288
rect 18748 1312 18754 5288
rect 17300 1216 17378 1300
rect 17300 1164 17313 1216
rect 17365 1164 17378 1216
rect 17300 1150 17378 1164
rect 17626 1216 17704 1300
rect 17626 1164 17639 1216
rect 17691 1164 17704 1216
rect 17626 1150 17704 1164
rect 16234 1080 16312 1093
rect 16234 1028 16247 1080
rect 16299 1028 16312 1080
rect 16234 1015 16312 1028
rect 16250 1014 16296 1015
rect 18708 957 18754 1312
rect 19774 5288 19820 5898
rect 20057 9806 20103 9892
rect 19877 5765 19923 5766
rect 19861 5752 19939 5765
rect 19861 5700 19874 5752
rect 19926 5700 19939 5752
rect 19861 5687 19939 5700
rect 19877 5389 19923 5687
rect 19870 5376 19930 5389
rect 19870 5342 19883 5376
rect 19917 5342 19930 5376
rect 19870 5329 19930 5342
rect 19774 1312 19780 5288
rect 19814 1312 19820 5288
rect 19774 1300 19820 1312
rect 19758 1216 19836 1300
rect 19758 1164 19771 1216
rect 19823 1164 19836 1216
rect 19758 1150 19836 1164
rect 12116 944 12194 957
rect 12116 892 12129 944
rect 12181 892 12194 944
rect 12116 879 12194 892
rect 18692 944 18770 957
rect 18692 892 18705 944
rect 18757 892 18770 944
rect 18692 879 18770 892
rect 20057 880 20063 9806
rect 20097 880 20103 9806
rect 20362 5616 20440 5629
rect 20362 5564 20375 5616
rect 20427 5564 20440 5616
rect 20362 5551 20440 5564
rect 12132 878 12178 879
rect 18708 878 18754 879
rect 20057 840 20103 880
rect 19641 571 19719 584
rect 19641 519 19654 571
rect 19706 519 19719 571
rect 19641 506 19719 519
rect 20040 408 20120 840
rect 0 348 20792 408
rect 0 60 60 348
rect 20732 60 20792 348
rect 0 0 20792 60
<< via1 >>
rect 60 10596 20732 10820
rect 60 10562 9786 10596
rect 9786 10562 14006 10596
rect 14006 10562 20732 10596
rect 60 10532 20732 10562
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
rect 575 5926 627 5978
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
rect 11245 7987 11297 8039
rect 13809 10372 13818 10424
rect 13818 10372 13852 10424
rect 13852 10372 13861 10424
rect 16247 10106 16299 10158
rect 13229 8123 13281 8175
rect 13761 8123 13813 8175
rect 12860 7987 12912 8039
rect 9913 7851 9965 7903
rect 12577 7851 12629 7903
rect 10230 6988 10282 7040
rect 11518 5700 11570 5752
rect 15078 5700 15130 5752
rect 15078 5428 15130 5480
rect 18705 9970 18757 10022
rect 20375 9980 20427 10032
rect 11128 2442 11180 2494
rect 9933 654 9985 706
rect 11497 2306 11549 2358
rect 11760 2306 11812 2358
rect 10865 1164 10917 1216
rect 15181 1164 15233 1216
rect 17536 5428 17588 5480
rect 17313 1164 17365 1216
rect 17639 1164 17691 1216
rect 16247 1028 16299 1080
rect 19874 5700 19926 5752
rect 19771 1164 19823 1216
rect 12129 892 12181 944
rect 18705 892 18757 944
rect 20375 5564 20427 5616
rect 19654 519 19706 571
rect 60 221 20732 348
rect 60 187 260 221
rect 260 187 20532 221
rect 20532 187 20732 221
rect 60 60 20732 187
<< metal2 >>
rect 0 10820 20792 10880
rect 0 10532 60 10820
rect 20732 10532 20792 10820
rect 0 10472 20792 10532
rect 13796 10428 13874 10437
rect 14311 10428 14393 10439
rect 13796 10426 14393 10428
rect 13796 10424 14324 10426
rect 13796 10372 13809 10424
rect 13861 10372 14324 10424
rect 13796 10370 14324 10372
rect 14380 10370 14393 10426
rect 13796 10368 14393 10370
rect 13796 10359 13874 10368
rect 14311 10357 14393 10368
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
rect 14679 10162 14761 10173
rect 16234 10162 16312 10171
rect 14679 10160 16313 10162
rect 9086 10154 9456 10158
rect 9086 10102 9099 10154
rect 9151 10102 9456 10154
rect 9086 10098 9456 10102
rect 9086 10089 9164 10098
rect 9396 7044 9456 10098
rect 14679 10104 14692 10160
rect 14748 10158 16313 10160
rect 14748 10106 16247 10158
rect 16299 10106 16313 10158
rect 14748 10104 16313 10106
rect 14679 10102 16313 10104
rect 14679 10091 14761 10102
rect 16234 10093 16312 10102
rect 14495 10026 14577 10037
rect 18692 10026 18770 10035
rect 20360 10034 20442 10047
rect 14495 10024 18771 10026
rect 14495 9968 14508 10024
rect 14564 10022 18771 10024
rect 14564 9970 18705 10022
rect 18757 9970 18771 10022
rect 14564 9968 18771 9970
rect 14495 9966 18771 9968
rect 20360 9978 20373 10034
rect 20429 9978 20442 10034
rect 14495 9955 14577 9966
rect 18692 9957 18770 9966
rect 20360 9965 20442 9978
rect 13216 8179 13294 8188
rect 13748 8179 13826 8188
rect 14863 8179 14945 8190
rect 13215 8177 14945 8179
rect 13215 8175 14876 8177
rect 13215 8123 13229 8175
rect 13281 8123 13761 8175
rect 13813 8123 14876 8175
rect 13215 8121 14876 8123
rect 14932 8121 14945 8177
rect 13215 8119 14945 8121
rect 13216 8110 13294 8119
rect 13748 8110 13826 8119
rect 14863 8108 14945 8119
rect 11232 8043 11310 8052
rect 12847 8043 12925 8052
rect 14679 8043 14761 8054
rect 11231 8041 14761 8043
rect 11231 8039 14692 8041
rect 11231 7987 11245 8039
rect 11297 7987 12860 8039
rect 12912 7987 14692 8039
rect 11231 7985 14692 7987
rect 14748 7985 14761 8041
rect 11231 7983 14761 7985
rect 11232 7974 11310 7983
rect 12847 7974 12925 7983
rect 14679 7972 14761 7983
rect 9900 7907 9978 7916
rect 12564 7907 12642 7916
rect 14495 7907 14577 7918
rect 9899 7905 14577 7907
rect 9899 7903 14508 7905
rect 9899 7851 9913 7903
rect 9965 7851 12577 7903
rect 12629 7851 14508 7903
rect 9899 7849 14508 7851
rect 14564 7849 14577 7905
rect 9899 7847 14577 7849
rect 9900 7838 9978 7847
rect 12564 7838 12642 7847
rect 14495 7836 14577 7847
rect 10217 7044 10295 7053
rect 9396 7040 10295 7044
rect 9396 6988 10230 7040
rect 10282 6988 10295 7040
rect 9396 6984 10295 6988
rect 10217 6975 10295 6984
rect 562 5982 640 5991
rect 246 5978 640 5982
rect 246 5926 575 5978
rect 627 5926 640 5978
rect 246 5922 640 5926
rect 246 3378 306 5922
rect 562 5913 640 5922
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
rect 15065 5756 15143 5765
rect 19861 5756 19939 5765
rect 8226 5752 19939 5756
rect 8226 5700 8239 5752
rect 8291 5700 11518 5752
rect 11570 5700 15078 5752
rect 15130 5700 19874 5752
rect 19926 5700 19939 5752
rect 8226 5696 19939 5700
rect 8226 5687 8304 5696
rect 11505 5687 11583 5696
rect 15065 5687 15143 5696
rect 19861 5687 19939 5696
rect 1422 5620 1500 5629
rect 14863 5620 14945 5631
rect 20362 5620 20440 5629
rect 1422 5618 20440 5620
rect 1422 5616 14876 5618
rect 1422 5564 1435 5616
rect 1487 5564 14876 5616
rect 1422 5562 14876 5564
rect 14932 5616 20440 5618
rect 14932 5564 20375 5616
rect 20427 5564 20440 5616
rect 14932 5562 20440 5564
rect 1422 5560 20440 5562
rect 1422 5551 1500 5560
rect 14863 5549 14945 5560
rect 20362 5551 20440 5560
rect 8845 5484 8923 5493
rect 15065 5484 15143 5493
rect 17523 5484 17601 5493
rect 8845 5480 17601 5484
rect 8845 5428 8858 5480
rect 8910 5428 15078 5480
rect 15130 5428 17536 5480
rect 17588 5428 17601 5480
rect 8845 5424 17601 5428
rect 8845 5415 8923 5424
rect 15065 5415 15143 5424
rect 17523 5415 17601 5424
rect 230 3286 322 3378
rect 246 727 306 3286
rect 11115 2498 11193 2507
rect 14863 2498 14945 2509
rect 11114 2496 14945 2498
rect 11114 2494 14876 2496
rect 11114 2442 11128 2494
rect 11180 2442 14876 2494
rect 11114 2440 14876 2442
rect 14932 2440 14945 2496
rect 11114 2438 14945 2440
rect 11115 2429 11193 2438
rect 14863 2427 14945 2438
rect 11484 2362 11562 2371
rect 11747 2362 11825 2371
rect 14311 2362 14393 2373
rect 11483 2360 14393 2362
rect 11483 2358 14324 2360
rect 11483 2306 11497 2358
rect 11549 2306 11760 2358
rect 11812 2306 14324 2358
rect 11483 2304 14324 2306
rect 14380 2304 14393 2360
rect 11483 2302 14393 2304
rect 11484 2293 11562 2302
rect 11747 2293 11825 2302
rect 14311 2291 14393 2302
rect 10852 1220 10930 1229
rect 15168 1220 15246 1229
rect 17300 1220 17378 1229
rect 17626 1220 17704 1229
rect 19758 1220 19836 1229
rect 10851 1216 19837 1220
rect 10851 1164 10865 1216
rect 10917 1164 15181 1216
rect 15233 1164 17313 1216
rect 17365 1164 17639 1216
rect 17691 1164 19771 1216
rect 19823 1164 19837 1216
rect 10851 1160 19837 1164
rect 10852 1151 10930 1160
rect 15168 1151 15246 1160
rect 17300 1151 17378 1160
rect 17626 1151 17704 1160
rect 19758 1151 19836 1160
rect 14495 1084 14577 1095
rect 16234 1084 16312 1093
rect 14495 1082 16313 1084
rect 14495 1026 14508 1082
rect 14564 1080 16313 1082
rect 14564 1028 16247 1080
rect 16299 1028 16313 1080
rect 14564 1026 16313 1028
rect 14495 1024 16313 1026
rect 14495 1013 14577 1024
rect 16234 1015 16312 1024
rect 12116 948 12194 957
rect 14679 948 14761 959
rect 18692 948 18770 957
rect 12115 946 18771 948
rect 12115 944 14692 946
rect 12115 892 12129 944
rect 12181 892 14692 944
rect 12115 890 14692 892
rect 14748 944 18771 946
rect 14748 892 18705 944
rect 18757 892 18771 944
rect 14748 890 18771 892
rect 12115 888 18771 890
rect 12116 879 12194 888
rect 14679 877 14761 888
rect 18692 879 18770 888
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
rect 0 348 20792 408
rect 0 60 60 348
rect 20732 60 20792 348
rect 0 0 20792 60
<< via2 >>
rect 14324 10370 14380 10426
rect 14692 10104 14748 10160
rect 14508 9968 14564 10024
rect 20373 10032 20429 10034
rect 20373 9980 20375 10032
rect 20375 9980 20427 10032
rect 20427 9980 20429 10032
rect 20373 9978 20429 9980
rect 14876 8121 14932 8177
rect 14692 7985 14748 8041
rect 14508 7849 14564 7905
rect 14876 5562 14932 5618
rect 14876 2440 14932 2496
rect 14324 2304 14380 2360
rect 14508 1026 14564 1082
rect 14692 890 14748 946
<< metal3 >>
rect 14311 10426 14393 10439
rect 14311 10370 14324 10426
rect 14380 10370 14393 10426
rect 14311 2360 14393 10370
rect 14679 10160 14761 10173
rect 14679 10104 14692 10160
rect 14748 10104 14761 10160
rect 14311 2304 14324 2360
rect 14380 2304 14393 2360
rect 14311 2291 14393 2304
rect 14495 10024 14577 10037
rect 14495 9968 14508 10024
rect 14564 9968 14577 10024
rect 14495 7905 14577 9968
rect 14495 7849 14508 7905
rect 14564 7849 14577 7905
rect 14495 1082 14577 7849
rect 14679 8041 14761 10104
rect 20341 10034 20461 10066
rect 20341 9978 20373 10034
rect 20429 9978 20461 10034
rect 20341 9206 20461 9978
rect 18796 9006 20461 9206
rect 14679 7985 14692 8041
rect 14748 7985 14761 8041
rect 14679 7611 14761 7985
rect 14863 8177 14945 8190
rect 14863 8121 14876 8177
rect 14932 8121 14945 8177
rect 14675 7598 14765 7611
rect 14675 7534 14688 7598
rect 14752 7534 14765 7598
rect 14675 7521 14765 7534
rect 14495 1026 14508 1082
rect 14564 1026 14577 1082
rect 14495 1013 14577 1026
rect 14679 946 14761 7521
rect 14863 5618 14945 8121
rect 14863 5562 14876 5618
rect 14932 5562 14945 5618
rect 14863 2496 14945 5562
rect 14863 2440 14876 2496
rect 14932 2440 14945 2496
rect 14863 2427 14945 2440
rect 14679 890 14692 946
rect 14748 890 14761 946
rect 14679 877 14761 890
<< via3 >>
rect 14688 7534 14752 7598
<< metal4 >>
rect 14670 7598 15504 7646
rect 14670 7534 14688 7598
rect 14752 7534 15504 7598
rect 14670 7486 15504 7534
use sky130_fd_pr__cap_mim_m3_1_SB8AZU  xcc
timestamp 0
transform 1 0 17010 0 1 7566
box -1786 -1640 1786 1640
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
use sky130_fd_pr__res_high_po_1p41_7VC6CU  xrd1
timestamp 0
transform 1 0 790 0 1 3324
box -330 -2844 330 2844
use sky130_fd_pr__res_high_po_1p41_QKGY8A  xrd2
timestamp 0
transform 1 0 5052 0 1 2896
box -3732 -2416 3732 2416
use sky130_fd_pr__res_high_po_1p41_VKNGD2  xrz
timestamp 0
transform 1 0 20401 0 1 7806
box -141 -2416 141 2416
<< labels >>
flabel metal2 230 3286 322 3378 0 FreeSans 3 0 0 0 VX
port 1 nsew signal bidirectional
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 10472 60 10880 0 FreeSans 3 0 0 0 VDD
port 3 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 20792 10880
<< end >>
