magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -880 12140 1710 15162
rect -1260 9212 15520 12140
rect -1000 6480 15304 9212
rect -1000 4960 15344 6480
rect -880 4641 15344 4960
rect -1121 3760 15344 4641
rect -1121 2216 15304 3760
rect -1121 1786 14476 2216
rect -1121 1668 14200 1786
rect -1260 -1260 15520 1668
<< nwell >>
rect 260 6220 11686 8244
<< pmos >>
rect 4830 6340 4880 7078
rect 4946 6340 4996 7078
rect 5062 6340 5112 7078
rect 5178 6340 5228 7078
<< pdiff >>
rect 4764 7066 4830 7078
rect 4764 6352 4780 7066
rect 4814 6352 4830 7066
rect 4764 6340 4830 6352
rect 4880 7066 4946 7078
rect 4880 6352 4896 7066
rect 4930 6352 4946 7066
rect 4880 6340 4946 6352
rect 4996 7066 5062 7078
rect 4996 6352 5012 7066
rect 5046 6352 5062 7066
rect 4996 6340 5062 6352
rect 5112 7066 5178 7078
rect 5112 6352 5128 7066
rect 5162 6352 5178 7066
rect 5112 6340 5178 6352
rect 5228 7066 5294 7078
rect 5228 6352 5244 7066
rect 5278 6352 5294 7066
rect 5228 6340 5294 6352
<< pdiffc >>
rect 4780 6352 4814 7066
rect 4896 6352 4930 7066
rect 5012 6352 5046 7066
rect 5128 6352 5162 7066
rect 5244 6352 5278 7066
<< psubdiff >>
rect 139 3357 12353 3381
rect 139 3323 243 3357
rect 12249 3323 12353 3357
rect 139 3299 12353 3323
rect 139 3277 221 3299
rect 139 267 163 3277
rect 197 267 221 3277
rect 139 245 221 267
rect 12271 3277 12353 3299
rect 12271 267 12295 3277
rect 12329 267 12353 3277
rect 12271 245 12353 267
rect 139 221 12353 245
rect 139 187 243 221
rect 12249 187 12353 221
rect 139 163 12353 187
<< nsubdiff >>
rect 296 8181 11650 8205
rect 296 8147 400 8181
rect 11546 8147 11650 8181
rect 296 8123 11650 8147
<< psubdiffcont >>
rect 243 3323 12249 3357
rect 163 267 197 3277
rect 12295 267 12329 3277
rect 243 187 12249 221
<< nsubdiffcont >>
rect 400 8147 11546 8181
<< poly >>
rect 4830 7078 4880 7104
rect 4946 7078 4996 7104
rect 5062 7078 5112 7104
rect 5178 7078 5228 7104
rect 4830 6314 4880 6340
rect 4946 6314 4996 6340
rect 5062 6314 5112 6340
rect 5178 6314 5228 6340
rect 4661 6298 5228 6314
rect 4661 6264 4677 6298
rect 4711 6264 5228 6298
rect 4661 6248 5228 6264
<< polycont >>
rect 4677 6264 4711 6298
<< locali >>
rect 320 8147 400 8181
rect 11546 8147 11626 8181
rect 4780 7066 4814 7082
rect 4780 6336 4814 6352
rect 4896 7066 4930 7082
rect 4896 6336 4930 6352
rect 5012 7066 5046 7082
rect 5012 6336 5046 6352
rect 5128 7066 5162 7082
rect 5128 6336 5162 6352
rect 5244 7066 5278 7082
rect 5244 6336 5278 6352
rect 4677 6298 4711 6314
rect 4677 6248 4711 6264
rect 163 3323 243 3357
rect 12249 3323 12329 3357
rect 163 3277 197 3323
rect 163 221 197 267
rect 12295 3277 12329 3323
rect 12295 221 12329 267
rect 163 187 243 221
rect 12249 187 12329 221
<< viali >>
rect 400 8147 11546 8181
rect 4780 6352 4814 7066
rect 4896 6352 4930 7066
rect 5012 6352 5046 7066
rect 5128 6352 5162 7066
rect 5244 6352 5278 7066
rect 4677 6264 4711 6298
rect 243 3323 12249 3357
rect 163 267 197 3277
rect 12295 267 12329 3277
rect 243 187 12249 221
<< metal1 >>
rect 0 10820 14260 10880
rect 0 10532 60 10820
rect 14200 10532 14260 10820
rect 0 10472 14260 10532
rect 320 8187 11626 10472
rect 314 8181 11632 8187
rect 314 8147 400 8181
rect 11546 8147 11632 8181
rect 314 8141 11632 8147
rect 423 7288 469 8141
rect 581 7642 659 7655
rect 581 7590 594 7642
rect 646 7590 659 7642
rect 581 7577 659 7590
rect 581 7288 627 7577
rect 829 7288 875 8141
rect 987 7778 1065 7791
rect 987 7726 1000 7778
rect 1052 7726 1065 7778
rect 987 7713 1065 7726
rect 987 7288 1033 7713
rect 1239 7288 1285 8141
rect 1397 7778 1475 7791
rect 1397 7726 1410 7778
rect 1462 7726 1475 7778
rect 1397 7713 1475 7726
rect 1397 7288 1443 7713
rect 1645 7288 1691 8141
rect 1805 7642 1883 7655
rect 1805 7590 1818 7642
rect 1870 7590 1883 7642
rect 1805 7577 1883 7590
rect 1805 7288 1851 7577
rect 2055 7288 2101 8141
rect 2213 7642 2291 7655
rect 2213 7590 2226 7642
rect 2278 7590 2291 7642
rect 2213 7577 2291 7590
rect 2213 7288 2259 7577
rect 2463 7288 2509 8141
rect 2621 7778 2699 7791
rect 2621 7726 2634 7778
rect 2686 7726 2699 7778
rect 2621 7713 2699 7726
rect 2621 7288 2667 7713
rect 2871 7288 2917 8141
rect 3027 7778 3105 7791
rect 3027 7726 3040 7778
rect 3092 7726 3105 7778
rect 3027 7713 3105 7726
rect 3027 7288 3073 7713
rect 3279 7288 3325 8141
rect 3437 7642 3515 7655
rect 3437 7590 3450 7642
rect 3502 7590 3515 7642
rect 3437 7577 3515 7590
rect 3437 7288 3483 7577
rect 3687 7288 3733 8141
rect 3845 7642 3923 7655
rect 3845 7590 3858 7642
rect 3910 7590 3923 7642
rect 3845 7577 3923 7590
rect 3845 7288 3891 7577
rect 4095 7288 4141 8141
rect 4759 7914 4837 7927
rect 4759 7862 4772 7914
rect 4824 7862 4837 7914
rect 4759 7849 4837 7862
rect 4253 7778 4331 7791
rect 4253 7726 4266 7778
rect 4318 7726 4331 7778
rect 4253 7713 4331 7726
rect 4253 7288 4299 7713
rect 4775 7078 4821 7849
rect 4889 7078 4935 8141
rect 4991 8050 5069 8063
rect 4991 7998 5004 8050
rect 5056 7998 5069 8050
rect 4991 7985 5069 7998
rect 5007 7078 5053 7985
rect 5123 7078 5169 8141
rect 5223 7914 5301 7927
rect 5223 7862 5236 7914
rect 5288 7862 5301 7914
rect 5223 7849 5301 7862
rect 5239 7078 5285 7849
rect 5657 7328 5703 8141
rect 6915 7328 6961 8141
rect 7165 7328 7211 8141
rect 8423 7328 8469 8141
rect 8673 7328 8719 8141
rect 9931 7328 9977 8141
rect 10181 7328 10227 8141
rect 11439 7328 11485 8141
rect 4774 7066 4820 7078
rect 4774 6352 4780 7066
rect 4814 6352 4820 7066
rect 4774 6340 4820 6352
rect 4890 7066 4936 7078
rect 4890 6352 4896 7066
rect 4930 6352 4936 7066
rect 4890 6340 4936 6352
rect 5006 7066 5052 7078
rect 5006 6352 5012 7066
rect 5046 6352 5052 7066
rect 5006 6340 5052 6352
rect 5122 7066 5168 7078
rect 5122 6352 5128 7066
rect 5162 6352 5168 7066
rect 5122 6340 5168 6352
rect 5238 7066 5284 7078
rect 5238 6352 5244 7066
rect 5278 6352 5284 7066
rect 5238 6340 5284 6352
rect 4664 6298 4724 6311
rect 4664 6264 4677 6298
rect 4711 6264 4724 6298
rect 501 6023 547 6259
rect 909 6023 955 6259
rect 1317 6023 1363 6259
rect 1725 6023 1771 6259
rect 2133 6023 2179 6259
rect 2541 6023 2587 6259
rect 2949 6023 2995 6259
rect 3357 6023 3403 6259
rect 3765 6023 3811 6259
rect 4173 6023 4219 6259
rect 4664 6251 4724 6264
rect 4671 6159 4717 6251
rect 6285 6159 6331 6259
rect 7793 6159 7839 6259
rect 9301 6159 9347 6259
rect 10809 6159 10855 6259
rect 4655 6146 4733 6159
rect 4655 6094 4668 6146
rect 4720 6094 4733 6146
rect 4655 6081 4733 6094
rect 6269 6146 6347 6159
rect 6269 6094 6282 6146
rect 6334 6094 6347 6146
rect 6269 6081 6347 6094
rect 7777 6146 7855 6159
rect 7777 6094 7790 6146
rect 7842 6094 7855 6146
rect 7777 6081 7855 6094
rect 9285 6146 9363 6159
rect 9285 6094 9298 6146
rect 9350 6094 9363 6146
rect 9285 6081 9363 6094
rect 10793 6146 10871 6159
rect 10793 6094 10806 6146
rect 10858 6094 10871 6146
rect 10793 6081 10871 6094
rect 485 6010 563 6023
rect 485 5958 498 6010
rect 550 5958 563 6010
rect 485 5945 563 5958
rect 893 6010 971 6023
rect 893 5958 906 6010
rect 958 5958 971 6010
rect 893 5945 971 5958
rect 1301 6010 1379 6023
rect 1301 5958 1314 6010
rect 1366 5958 1379 6010
rect 1301 5945 1379 5958
rect 1709 6010 1787 6023
rect 1709 5958 1722 6010
rect 1774 5958 1787 6010
rect 1709 5945 1787 5958
rect 2117 6010 2195 6023
rect 2117 5958 2130 6010
rect 2182 5958 2195 6010
rect 2117 5945 2195 5958
rect 2525 6010 2603 6023
rect 2525 5958 2538 6010
rect 2590 5958 2603 6010
rect 2525 5945 2603 5958
rect 2933 6010 3011 6023
rect 2933 5958 2946 6010
rect 2998 5958 3011 6010
rect 2933 5945 3011 5958
rect 3341 6010 3419 6023
rect 3341 5958 3354 6010
rect 3406 5958 3419 6010
rect 3341 5945 3419 5958
rect 3749 6010 3827 6023
rect 3749 5958 3762 6010
rect 3814 5958 3827 6010
rect 3749 5945 3827 5958
rect 4157 6010 4235 6023
rect 4157 5958 4170 6010
rect 4222 5958 4235 6010
rect 4157 5945 4235 5958
rect 11705 5874 11783 5887
rect 11705 5822 11718 5874
rect 11770 5822 11783 5874
rect 11705 5809 11783 5822
rect 11989 5874 12067 5887
rect 11989 5822 12002 5874
rect 12054 5822 12067 5874
rect 11989 5809 12067 5822
rect 499 5738 577 5751
rect 499 5686 512 5738
rect 564 5686 577 5738
rect 499 5673 577 5686
rect 1135 5738 1213 5751
rect 1135 5686 1148 5738
rect 1200 5686 1213 5738
rect 1135 5673 1213 5686
rect 1571 5738 1649 5751
rect 1571 5686 1584 5738
rect 1636 5686 1649 5738
rect 1571 5673 1649 5686
rect 2007 5738 2085 5751
rect 2007 5686 2020 5738
rect 2072 5686 2085 5738
rect 2007 5673 2085 5686
rect 2443 5738 2521 5751
rect 2443 5686 2456 5738
rect 2508 5686 2521 5738
rect 2443 5673 2521 5686
rect 2879 5738 2957 5751
rect 2879 5686 2892 5738
rect 2944 5686 2957 5738
rect 2879 5673 2957 5686
rect 515 4698 561 5673
rect 1151 5258 1197 5673
rect 1587 5258 1633 5673
rect 2023 5258 2069 5673
rect 2459 5258 2505 5673
rect 2895 5258 2941 5673
rect 3801 5602 3879 5615
rect 3801 5550 3814 5602
rect 3866 5550 3879 5602
rect 3801 5537 3879 5550
rect 4137 5602 4215 5615
rect 4137 5550 4150 5602
rect 4202 5550 4215 5602
rect 4137 5537 4215 5550
rect 5145 5602 5223 5615
rect 5145 5550 5158 5602
rect 5210 5550 5223 5602
rect 5145 5537 5223 5550
rect 5481 5602 5559 5615
rect 5481 5550 5494 5602
rect 5546 5550 5559 5602
rect 5481 5537 5559 5550
rect 6489 5602 6567 5615
rect 6489 5550 6502 5602
rect 6554 5550 6567 5602
rect 6489 5537 6567 5550
rect 6825 5602 6903 5615
rect 6825 5550 6838 5602
rect 6890 5550 6903 5602
rect 6825 5537 6903 5550
rect 7833 5602 7911 5615
rect 7833 5550 7846 5602
rect 7898 5550 7911 5602
rect 7833 5537 7911 5550
rect 8169 5602 8247 5615
rect 8169 5550 8182 5602
rect 8234 5550 8247 5602
rect 8169 5537 8247 5550
rect 9177 5602 9255 5615
rect 9177 5550 9190 5602
rect 9242 5550 9255 5602
rect 9177 5537 9255 5550
rect 9513 5602 9591 5615
rect 9513 5550 9526 5602
rect 9578 5550 9591 5602
rect 9513 5537 9591 5550
rect 10521 5602 10599 5615
rect 10521 5550 10534 5602
rect 10586 5550 10599 5602
rect 10521 5537 10599 5550
rect 10857 5602 10935 5615
rect 10857 5550 10870 5602
rect 10922 5550 10935 5602
rect 10857 5537 10935 5550
rect 3465 5466 3543 5479
rect 3465 5414 3478 5466
rect 3530 5414 3543 5466
rect 3465 5401 3543 5414
rect 3481 5098 3527 5401
rect 3817 5098 3863 5537
rect 4153 5098 4199 5537
rect 4473 5466 4551 5479
rect 4473 5414 4486 5466
rect 4538 5414 4551 5466
rect 4473 5401 4551 5414
rect 4809 5466 4887 5479
rect 4809 5414 4822 5466
rect 4874 5414 4887 5466
rect 4809 5401 4887 5414
rect 4489 5098 4535 5401
rect 4825 5098 4871 5401
rect 5161 5098 5207 5537
rect 5497 5098 5543 5537
rect 5817 5466 5895 5479
rect 5817 5414 5830 5466
rect 5882 5414 5895 5466
rect 5817 5401 5895 5414
rect 6153 5466 6231 5479
rect 6153 5414 6166 5466
rect 6218 5414 6231 5466
rect 6153 5401 6231 5414
rect 5833 5098 5879 5401
rect 6169 5098 6215 5401
rect 6505 5098 6551 5537
rect 6841 5098 6887 5537
rect 7161 5466 7239 5479
rect 7161 5414 7174 5466
rect 7226 5414 7239 5466
rect 7161 5401 7239 5414
rect 7497 5466 7575 5479
rect 7497 5414 7510 5466
rect 7562 5414 7575 5466
rect 7497 5401 7575 5414
rect 7177 5098 7223 5401
rect 7513 5098 7559 5401
rect 7849 5098 7895 5537
rect 8185 5098 8231 5537
rect 8505 5466 8583 5479
rect 8505 5414 8518 5466
rect 8570 5414 8583 5466
rect 8505 5401 8583 5414
rect 8841 5466 8919 5479
rect 8841 5414 8854 5466
rect 8906 5414 8919 5466
rect 8841 5401 8919 5414
rect 8521 5098 8567 5401
rect 8857 5098 8903 5401
rect 9193 5098 9239 5537
rect 9529 5098 9575 5537
rect 9849 5466 9927 5479
rect 9849 5414 9862 5466
rect 9914 5414 9927 5466
rect 9849 5401 9927 5414
rect 10185 5466 10263 5479
rect 10185 5414 10198 5466
rect 10250 5414 10263 5466
rect 10185 5401 10263 5414
rect 9865 5098 9911 5401
rect 10201 5098 10247 5401
rect 10537 5098 10583 5537
rect 10873 5098 10919 5537
rect 11193 5466 11271 5479
rect 11193 5414 11206 5466
rect 11258 5414 11271 5466
rect 11193 5401 11271 5414
rect 11209 5098 11255 5401
rect 11721 4698 11767 5809
rect 12005 4698 12051 5809
rect 387 3363 433 4238
rect 645 3711 691 4238
rect 645 3698 723 3711
rect 645 3646 658 3698
rect 710 3646 723 3698
rect 645 3633 723 3646
rect 1023 3363 1069 4238
rect 1281 3847 1327 4238
rect 1281 3834 1359 3847
rect 1281 3782 1294 3834
rect 1346 3782 1359 3834
rect 1281 3769 1359 3782
rect 1459 3363 1505 4238
rect 1717 3847 1763 4238
rect 1717 3834 1795 3847
rect 1717 3782 1730 3834
rect 1782 3782 1795 3834
rect 1717 3769 1795 3782
rect 1895 3363 1941 4238
rect 2153 3847 2199 4238
rect 2153 3834 2231 3847
rect 2153 3782 2166 3834
rect 2218 3782 2231 3834
rect 2153 3769 2231 3782
rect 2331 3363 2377 4238
rect 2589 3847 2635 4238
rect 2589 3834 2667 3847
rect 2589 3782 2602 3834
rect 2654 3782 2667 3834
rect 2589 3769 2667 3782
rect 2767 3363 2813 4238
rect 3025 3847 3071 4238
rect 3403 3847 3449 4238
rect 3559 3983 3605 4238
rect 3559 3970 3637 3983
rect 3559 3918 3572 3970
rect 3624 3918 3637 3970
rect 3559 3905 3637 3918
rect 3739 3847 3785 4238
rect 3895 4119 3941 4238
rect 3895 4106 3973 4119
rect 3895 4054 3908 4106
rect 3960 4054 3973 4106
rect 3895 4041 3973 4054
rect 4075 3847 4121 4238
rect 4233 4119 4279 4238
rect 4233 4106 4311 4119
rect 4233 4054 4246 4106
rect 4298 4054 4311 4106
rect 4233 4041 4311 4054
rect 4411 3847 4457 4238
rect 4569 3983 4615 4238
rect 4569 3970 4647 3983
rect 4569 3918 4582 3970
rect 4634 3918 4647 3970
rect 4569 3905 4647 3918
rect 4747 3847 4793 4238
rect 4903 3983 4949 4238
rect 4903 3970 4981 3983
rect 4903 3918 4916 3970
rect 4968 3918 4981 3970
rect 4903 3905 4981 3918
rect 5083 3847 5129 4238
rect 5239 4119 5285 4238
rect 5239 4106 5317 4119
rect 5239 4054 5252 4106
rect 5304 4054 5317 4106
rect 5239 4041 5317 4054
rect 5419 3847 5465 4238
rect 5575 4119 5621 4238
rect 5575 4106 5653 4119
rect 5575 4054 5588 4106
rect 5640 4054 5653 4106
rect 5575 4041 5653 4054
rect 5753 3847 5799 4238
rect 5913 3983 5959 4238
rect 5913 3970 5991 3983
rect 5913 3918 5926 3970
rect 5978 3918 5991 3970
rect 5913 3905 5991 3918
rect 6089 3847 6135 4238
rect 6249 3983 6295 4238
rect 6249 3970 6327 3983
rect 6249 3918 6262 3970
rect 6314 3918 6327 3970
rect 6249 3905 6327 3918
rect 6425 3847 6471 4238
rect 6583 4119 6629 4238
rect 6583 4106 6661 4119
rect 6583 4054 6596 4106
rect 6648 4054 6661 4106
rect 6583 4041 6661 4054
rect 6761 3847 6807 4238
rect 6921 4119 6967 4238
rect 6921 4106 6999 4119
rect 6921 4054 6934 4106
rect 6986 4054 6999 4106
rect 6921 4041 6999 4054
rect 7099 3847 7145 4238
rect 7255 3983 7301 4238
rect 7255 3970 7333 3983
rect 7255 3918 7268 3970
rect 7320 3918 7333 3970
rect 7255 3905 7333 3918
rect 7433 3847 7479 4238
rect 7593 3983 7639 4238
rect 7593 3970 7671 3983
rect 7593 3918 7606 3970
rect 7658 3918 7671 3970
rect 7593 3905 7671 3918
rect 7771 3847 7817 4238
rect 7929 4119 7975 4238
rect 7929 4106 8007 4119
rect 7929 4054 7942 4106
rect 7994 4054 8007 4106
rect 7929 4041 8007 4054
rect 8105 3847 8151 4238
rect 8265 4119 8311 4238
rect 8265 4106 8343 4119
rect 8265 4054 8278 4106
rect 8330 4054 8343 4106
rect 8265 4041 8343 4054
rect 8443 3847 8489 4238
rect 8601 3983 8647 4238
rect 8601 3970 8679 3983
rect 8601 3918 8614 3970
rect 8666 3918 8679 3970
rect 8601 3905 8679 3918
rect 8779 3847 8825 4238
rect 8937 3983 8983 4238
rect 8937 3970 9015 3983
rect 8937 3918 8950 3970
rect 9002 3918 9015 3970
rect 8937 3905 9015 3918
rect 9115 3847 9161 4238
rect 9273 4119 9319 4238
rect 9273 4106 9351 4119
rect 9273 4054 9286 4106
rect 9338 4054 9351 4106
rect 9273 4041 9351 4054
rect 9451 3847 9497 4238
rect 9609 4119 9655 4238
rect 9609 4106 9687 4119
rect 9609 4054 9622 4106
rect 9674 4054 9687 4106
rect 9609 4041 9687 4054
rect 9787 3847 9833 4238
rect 9945 3983 9991 4238
rect 9945 3970 10023 3983
rect 9945 3918 9958 3970
rect 10010 3918 10023 3970
rect 9945 3905 10023 3918
rect 10123 3847 10169 4238
rect 10281 3983 10327 4238
rect 10281 3970 10359 3983
rect 10281 3918 10294 3970
rect 10346 3918 10359 3970
rect 10281 3905 10359 3918
rect 10459 3847 10505 4238
rect 10617 4119 10663 4238
rect 10617 4106 10695 4119
rect 10617 4054 10630 4106
rect 10682 4054 10695 4106
rect 10617 4041 10695 4054
rect 10795 3847 10841 4238
rect 10953 4119 10999 4238
rect 10953 4106 11031 4119
rect 10953 4054 10966 4106
rect 11018 4054 11031 4106
rect 10953 4041 11031 4054
rect 11131 3847 11177 4238
rect 11289 3983 11335 4238
rect 11289 3970 11367 3983
rect 11289 3918 11302 3970
rect 11354 3918 11367 3970
rect 11289 3905 11367 3918
rect 3025 3834 3103 3847
rect 3025 3782 3038 3834
rect 3090 3782 3103 3834
rect 3025 3769 3103 3782
rect 3371 3834 3449 3847
rect 3371 3782 3384 3834
rect 3436 3782 3449 3834
rect 3371 3769 3449 3782
rect 3707 3834 3785 3847
rect 3707 3782 3720 3834
rect 3772 3782 3785 3834
rect 3707 3769 3785 3782
rect 4043 3834 4121 3847
rect 4043 3782 4056 3834
rect 4108 3782 4121 3834
rect 4043 3769 4121 3782
rect 4379 3834 4457 3847
rect 4379 3782 4392 3834
rect 4444 3782 4457 3834
rect 4379 3769 4457 3782
rect 4715 3834 4793 3847
rect 4715 3782 4728 3834
rect 4780 3782 4793 3834
rect 4715 3769 4793 3782
rect 5051 3834 5129 3847
rect 5051 3782 5064 3834
rect 5116 3782 5129 3834
rect 5051 3769 5129 3782
rect 5387 3834 5465 3847
rect 5387 3782 5400 3834
rect 5452 3782 5465 3834
rect 5387 3769 5465 3782
rect 5721 3834 5799 3847
rect 5721 3782 5734 3834
rect 5786 3782 5799 3834
rect 5721 3769 5799 3782
rect 6057 3834 6135 3847
rect 6057 3782 6070 3834
rect 6122 3782 6135 3834
rect 6057 3769 6135 3782
rect 6393 3834 6471 3847
rect 6393 3782 6406 3834
rect 6458 3782 6471 3834
rect 6393 3769 6471 3782
rect 6729 3834 6807 3847
rect 6729 3782 6742 3834
rect 6794 3782 6807 3834
rect 6729 3769 6807 3782
rect 7067 3834 7145 3847
rect 7067 3782 7080 3834
rect 7132 3782 7145 3834
rect 7067 3769 7145 3782
rect 7401 3834 7479 3847
rect 7401 3782 7414 3834
rect 7466 3782 7479 3834
rect 7401 3769 7479 3782
rect 7739 3834 7817 3847
rect 7739 3782 7752 3834
rect 7804 3782 7817 3834
rect 7739 3769 7817 3782
rect 8073 3834 8151 3847
rect 8073 3782 8086 3834
rect 8138 3782 8151 3834
rect 8073 3769 8151 3782
rect 8411 3834 8489 3847
rect 8411 3782 8424 3834
rect 8476 3782 8489 3834
rect 8411 3769 8489 3782
rect 8747 3834 8825 3847
rect 8747 3782 8760 3834
rect 8812 3782 8825 3834
rect 8747 3769 8825 3782
rect 9083 3834 9161 3847
rect 9083 3782 9096 3834
rect 9148 3782 9161 3834
rect 9083 3769 9161 3782
rect 9419 3834 9497 3847
rect 9419 3782 9432 3834
rect 9484 3782 9497 3834
rect 9419 3769 9497 3782
rect 9755 3834 9833 3847
rect 9755 3782 9768 3834
rect 9820 3782 9833 3834
rect 9755 3769 9833 3782
rect 10091 3834 10169 3847
rect 10091 3782 10104 3834
rect 10156 3782 10169 3834
rect 10091 3769 10169 3782
rect 10427 3834 10505 3847
rect 10427 3782 10440 3834
rect 10492 3782 10505 3834
rect 10427 3769 10505 3782
rect 10763 3834 10841 3847
rect 10763 3782 10776 3834
rect 10828 3782 10841 3834
rect 10763 3769 10841 3782
rect 11099 3834 11177 3847
rect 11099 3782 11112 3834
rect 11164 3782 11177 3834
rect 11099 3769 11177 3782
rect 11667 3363 11713 4238
rect 11775 3575 11821 4238
rect 11775 3562 11853 3575
rect 11775 3510 11788 3562
rect 11840 3510 11853 3562
rect 11775 3497 11853 3510
rect 11953 3363 11999 4238
rect 12061 3575 12107 4238
rect 12061 3562 12139 3575
rect 12061 3510 12074 3562
rect 12126 3510 12139 3562
rect 12061 3497 12139 3510
rect 157 3357 12335 3363
rect 157 3323 243 3357
rect 12249 3323 12335 3357
rect 157 3317 12335 3323
rect 157 3277 203 3317
rect 157 408 163 3277
rect 0 348 163 408
rect 197 1545 203 3277
rect 12289 3277 12335 3317
rect 475 3134 557 3147
rect 475 3078 488 3134
rect 544 3078 557 3134
rect 475 3065 557 3078
rect 10957 3132 11035 3145
rect 10957 3080 10970 3132
rect 11022 3080 11035 3132
rect 10957 3067 11035 3080
rect 12289 2820 12295 3277
rect 386 2770 807 2820
rect 4785 2770 12295 2820
rect 386 2654 506 2770
rect 386 2604 807 2654
rect 4785 2604 5206 2654
rect 5086 2488 5206 2604
rect 386 2438 807 2488
rect 4785 2438 5206 2488
rect 386 2178 506 2438
rect 557 2180 635 2193
rect 557 2178 570 2180
rect 386 2128 570 2178
rect 622 2178 635 2180
rect 622 2128 807 2178
rect 4627 2128 5048 2178
rect 557 2115 635 2128
rect 475 2016 557 2029
rect 475 1960 488 2016
rect 544 1960 557 2016
rect 4928 2012 5048 2128
rect 4627 1962 5048 2012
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
rect 12289 408 12295 2770
rect 197 348 12295 408
rect 12329 408 12335 3277
rect 12329 348 14260 408
rect 0 60 60 348
rect 14200 60 14260 348
rect 0 0 14260 60
<< via1 >>
rect 60 10532 14200 10820
rect 594 7590 646 7642
rect 1000 7726 1052 7778
rect 1410 7726 1462 7778
rect 1818 7590 1870 7642
rect 2226 7590 2278 7642
rect 2634 7726 2686 7778
rect 3040 7726 3092 7778
rect 3450 7590 3502 7642
rect 3858 7590 3910 7642
rect 4772 7862 4824 7914
rect 4266 7726 4318 7778
rect 5004 7998 5056 8050
rect 5236 7862 5288 7914
rect 4668 6094 4720 6146
rect 6282 6094 6334 6146
rect 7790 6094 7842 6146
rect 9298 6094 9350 6146
rect 10806 6094 10858 6146
rect 498 5958 550 6010
rect 906 5958 958 6010
rect 1314 5958 1366 6010
rect 1722 5958 1774 6010
rect 2130 5958 2182 6010
rect 2538 5958 2590 6010
rect 2946 5958 2998 6010
rect 3354 5958 3406 6010
rect 3762 5958 3814 6010
rect 4170 5958 4222 6010
rect 11718 5822 11770 5874
rect 12002 5822 12054 5874
rect 512 5686 564 5738
rect 1148 5686 1200 5738
rect 1584 5686 1636 5738
rect 2020 5686 2072 5738
rect 2456 5686 2508 5738
rect 2892 5686 2944 5738
rect 3814 5550 3866 5602
rect 4150 5550 4202 5602
rect 5158 5550 5210 5602
rect 5494 5550 5546 5602
rect 6502 5550 6554 5602
rect 6838 5550 6890 5602
rect 7846 5550 7898 5602
rect 8182 5550 8234 5602
rect 9190 5550 9242 5602
rect 9526 5550 9578 5602
rect 10534 5550 10586 5602
rect 10870 5550 10922 5602
rect 3478 5414 3530 5466
rect 4486 5414 4538 5466
rect 4822 5414 4874 5466
rect 5830 5414 5882 5466
rect 6166 5414 6218 5466
rect 7174 5414 7226 5466
rect 7510 5414 7562 5466
rect 8518 5414 8570 5466
rect 8854 5414 8906 5466
rect 9862 5414 9914 5466
rect 10198 5414 10250 5466
rect 11206 5414 11258 5466
rect 658 3646 710 3698
rect 1294 3782 1346 3834
rect 1730 3782 1782 3834
rect 2166 3782 2218 3834
rect 2602 3782 2654 3834
rect 3572 3918 3624 3970
rect 3908 4054 3960 4106
rect 4246 4054 4298 4106
rect 4582 3918 4634 3970
rect 4916 3918 4968 3970
rect 5252 4054 5304 4106
rect 5588 4054 5640 4106
rect 5926 3918 5978 3970
rect 6262 3918 6314 3970
rect 6596 4054 6648 4106
rect 6934 4054 6986 4106
rect 7268 3918 7320 3970
rect 7606 3918 7658 3970
rect 7942 4054 7994 4106
rect 8278 4054 8330 4106
rect 8614 3918 8666 3970
rect 8950 3918 9002 3970
rect 9286 4054 9338 4106
rect 9622 4054 9674 4106
rect 9958 3918 10010 3970
rect 10294 3918 10346 3970
rect 10630 4054 10682 4106
rect 10966 4054 11018 4106
rect 11302 3918 11354 3970
rect 3038 3782 3090 3834
rect 3384 3782 3436 3834
rect 3720 3782 3772 3834
rect 4056 3782 4108 3834
rect 4392 3782 4444 3834
rect 4728 3782 4780 3834
rect 5064 3782 5116 3834
rect 5400 3782 5452 3834
rect 5734 3782 5786 3834
rect 6070 3782 6122 3834
rect 6406 3782 6458 3834
rect 6742 3782 6794 3834
rect 7080 3782 7132 3834
rect 7414 3782 7466 3834
rect 7752 3782 7804 3834
rect 8086 3782 8138 3834
rect 8424 3782 8476 3834
rect 8760 3782 8812 3834
rect 9096 3782 9148 3834
rect 9432 3782 9484 3834
rect 9768 3782 9820 3834
rect 10104 3782 10156 3834
rect 10440 3782 10492 3834
rect 10776 3782 10828 3834
rect 11112 3782 11164 3834
rect 11788 3510 11840 3562
rect 12074 3510 12126 3562
rect 488 3078 544 3134
rect 10970 3080 11022 3132
rect 570 2128 622 2180
rect 488 1960 544 2016
rect 6922 1470 6974 1522
rect 60 267 163 348
rect 163 267 197 348
rect 197 267 12295 348
rect 12295 267 12329 348
rect 12329 267 14200 348
rect 60 221 14200 267
rect 60 187 243 221
rect 243 187 12249 221
rect 12249 187 14200 221
rect 60 60 14200 187
<< metal2 >>
rect 0 10820 14260 10880
rect 0 10532 60 10820
rect 14200 10532 14260 10820
rect 0 10472 14260 10532
rect 4991 8054 5069 8063
rect 13943 8054 14025 8065
rect 4990 8052 14044 8054
rect 4990 8050 13956 8052
rect 4990 7998 5004 8050
rect 5056 7998 13956 8050
rect 4990 7996 13956 7998
rect 14012 7996 14044 8052
rect 4990 7994 14044 7996
rect 4991 7985 5069 7994
rect 13943 7983 14025 7994
rect 4759 7918 4837 7927
rect 5223 7918 5301 7927
rect 12563 7918 12645 7929
rect 4758 7916 12664 7918
rect 4758 7914 12576 7916
rect 4758 7862 4772 7914
rect 4824 7862 5236 7914
rect 5288 7862 12576 7914
rect 4758 7860 12576 7862
rect 12632 7860 12664 7916
rect 4758 7858 12664 7860
rect 4759 7849 4837 7858
rect 5223 7849 5301 7858
rect 12563 7847 12645 7858
rect 987 7782 1065 7791
rect 1397 7782 1475 7791
rect 2621 7782 2699 7791
rect 3027 7782 3105 7791
rect 4253 7782 4331 7791
rect 13667 7782 13749 7793
rect 970 7780 13768 7782
rect 970 7778 13680 7780
rect 970 7726 1000 7778
rect 1052 7726 1410 7778
rect 1462 7726 2634 7778
rect 2686 7726 3040 7778
rect 3092 7726 4266 7778
rect 4318 7726 13680 7778
rect 970 7724 13680 7726
rect 13736 7724 13768 7780
rect 970 7722 13768 7724
rect 987 7713 1065 7722
rect 1397 7713 1475 7722
rect 2621 7713 2699 7722
rect 3027 7713 3105 7722
rect 4253 7713 4331 7722
rect 13667 7711 13749 7722
rect 581 7646 659 7655
rect 1805 7646 1883 7655
rect 2213 7646 2291 7655
rect 3437 7646 3515 7655
rect 3845 7646 3923 7655
rect 13391 7646 13473 7657
rect 564 7644 13492 7646
rect 564 7642 13404 7644
rect 564 7590 594 7642
rect 646 7590 1818 7642
rect 1870 7590 2226 7642
rect 2278 7590 3450 7642
rect 3502 7590 3858 7642
rect 3910 7590 13404 7642
rect 564 7588 13404 7590
rect 13460 7588 13492 7644
rect 564 7586 13492 7588
rect 581 7577 659 7586
rect 1805 7577 1883 7586
rect 2213 7577 2291 7586
rect 3437 7577 3515 7586
rect 3845 7577 3923 7586
rect 13391 7575 13473 7586
rect 4655 6150 4733 6159
rect 6269 6150 6347 6159
rect 7777 6150 7855 6159
rect 9285 6150 9363 6159
rect 10793 6150 10871 6159
rect 13662 6150 13754 6166
rect 4654 6148 13768 6150
rect 4654 6146 13680 6148
rect 4654 6094 4668 6146
rect 4720 6094 6282 6146
rect 6334 6094 7790 6146
rect 7842 6094 9298 6146
rect 9350 6094 10806 6146
rect 10858 6094 13680 6146
rect 4654 6092 13680 6094
rect 13736 6092 13768 6148
rect 4654 6090 13768 6092
rect 4655 6081 4733 6090
rect 6269 6081 6347 6090
rect 7777 6081 7855 6090
rect 9285 6081 9363 6090
rect 10793 6081 10871 6090
rect 13662 6074 13754 6090
rect 485 6014 563 6023
rect 893 6014 971 6023
rect 1301 6014 1379 6023
rect 1709 6014 1787 6023
rect 2117 6014 2195 6023
rect 2525 6014 2603 6023
rect 2933 6014 3011 6023
rect 3341 6014 3419 6023
rect 3749 6014 3827 6023
rect 4157 6014 4235 6023
rect 13391 6014 13473 6025
rect 484 6012 13492 6014
rect 484 6010 13404 6012
rect 484 5958 498 6010
rect 550 5958 906 6010
rect 958 5958 1314 6010
rect 1366 5958 1722 6010
rect 1774 5958 2130 6010
rect 2182 5958 2538 6010
rect 2590 5958 2946 6010
rect 2998 5958 3354 6010
rect 3406 5958 3762 6010
rect 3814 5958 4170 6010
rect 4222 5958 13404 6010
rect 484 5956 13404 5958
rect 13460 5956 13492 6012
rect 484 5954 13492 5956
rect 485 5945 563 5954
rect 893 5945 971 5954
rect 1301 5945 1379 5954
rect 1709 5945 1787 5954
rect 2117 5945 2195 5954
rect 2525 5945 2603 5954
rect 2933 5945 3011 5954
rect 3341 5945 3419 5954
rect 3749 5945 3827 5954
rect 4157 5945 4235 5954
rect 13391 5943 13473 5954
rect 11705 5878 11783 5887
rect 11989 5878 12067 5887
rect 13938 5878 14030 5894
rect 11704 5876 14044 5878
rect 11704 5874 13956 5876
rect 11704 5822 11718 5874
rect 11770 5822 12002 5874
rect 12054 5822 13956 5874
rect 11704 5820 13956 5822
rect 14012 5820 14044 5876
rect 11704 5818 14044 5820
rect 11705 5809 11783 5818
rect 11989 5809 12067 5818
rect 13938 5802 14030 5818
rect 499 5742 577 5751
rect 1135 5742 1213 5751
rect 1571 5742 1649 5751
rect 2007 5742 2085 5751
rect 2443 5742 2521 5751
rect 2879 5742 2957 5751
rect 13115 5742 13197 5753
rect 498 5740 13216 5742
rect 498 5738 13128 5740
rect 498 5686 512 5738
rect 564 5686 1148 5738
rect 1200 5686 1584 5738
rect 1636 5686 2020 5738
rect 2072 5686 2456 5738
rect 2508 5686 2892 5738
rect 2944 5686 13128 5738
rect 498 5684 13128 5686
rect 13184 5684 13216 5740
rect 498 5682 13216 5684
rect 499 5673 577 5682
rect 1135 5673 1213 5682
rect 1571 5673 1649 5682
rect 2007 5673 2085 5682
rect 2443 5673 2521 5682
rect 2879 5673 2957 5682
rect 13115 5671 13197 5682
rect 3801 5606 3879 5615
rect 4137 5606 4215 5615
rect 5145 5606 5223 5615
rect 5481 5606 5559 5615
rect 6489 5606 6567 5615
rect 6825 5606 6903 5615
rect 7833 5606 7911 5615
rect 8169 5606 8247 5615
rect 9177 5606 9255 5615
rect 9513 5606 9591 5615
rect 10521 5606 10599 5615
rect 10857 5606 10935 5615
rect 12839 5606 12921 5617
rect 3800 5604 12940 5606
rect 3800 5602 12852 5604
rect 3800 5550 3814 5602
rect 3866 5550 4150 5602
rect 4202 5550 5158 5602
rect 5210 5550 5494 5602
rect 5546 5550 6502 5602
rect 6554 5550 6838 5602
rect 6890 5550 7846 5602
rect 7898 5550 8182 5602
rect 8234 5550 9190 5602
rect 9242 5550 9526 5602
rect 9578 5550 10534 5602
rect 10586 5550 10870 5602
rect 10922 5550 12852 5602
rect 3800 5548 12852 5550
rect 12908 5548 12940 5604
rect 3800 5546 12940 5548
rect 3801 5537 3879 5546
rect 4137 5537 4215 5546
rect 5145 5537 5223 5546
rect 5481 5537 5559 5546
rect 6489 5537 6567 5546
rect 6825 5537 6903 5546
rect 7833 5537 7911 5546
rect 8169 5537 8247 5546
rect 9177 5537 9255 5546
rect 9513 5537 9591 5546
rect 10521 5537 10599 5546
rect 10857 5537 10935 5546
rect 12839 5535 12921 5546
rect 3465 5470 3543 5479
rect 4473 5470 4551 5479
rect 4809 5470 4887 5479
rect 5817 5470 5895 5479
rect 6153 5470 6231 5479
rect 7161 5470 7239 5479
rect 7497 5470 7575 5479
rect 8505 5470 8583 5479
rect 8841 5470 8919 5479
rect 9849 5470 9927 5479
rect 10185 5470 10263 5479
rect 11193 5470 11271 5479
rect 12563 5470 12645 5481
rect 3464 5468 12664 5470
rect 3464 5466 12576 5468
rect 3464 5414 3478 5466
rect 3530 5414 4486 5466
rect 4538 5414 4822 5466
rect 4874 5414 5830 5466
rect 5882 5414 6166 5466
rect 6218 5414 7174 5466
rect 7226 5414 7510 5466
rect 7562 5414 8518 5466
rect 8570 5414 8854 5466
rect 8906 5414 9862 5466
rect 9914 5414 10198 5466
rect 10250 5414 11206 5466
rect 11258 5414 12576 5466
rect 3464 5412 12576 5414
rect 12632 5412 12664 5468
rect 3464 5410 12664 5412
rect 3465 5401 3543 5410
rect 4473 5401 4551 5410
rect 4809 5401 4887 5410
rect 5817 5401 5895 5410
rect 6153 5401 6231 5410
rect 7161 5401 7239 5410
rect 7497 5401 7575 5410
rect 8505 5401 8583 5410
rect 8841 5401 8919 5410
rect 9849 5401 9927 5410
rect 10185 5401 10263 5410
rect 11193 5401 11271 5410
rect 12563 5399 12645 5410
rect 3895 4110 3973 4119
rect 4233 4110 4311 4119
rect 5239 4110 5317 4119
rect 5575 4110 5653 4119
rect 6583 4110 6661 4119
rect 6921 4110 6999 4119
rect 7929 4110 8007 4119
rect 8265 4110 8343 4119
rect 9273 4110 9351 4119
rect 9609 4110 9687 4119
rect 10617 4110 10695 4119
rect 10953 4110 11031 4119
rect 13667 4110 13749 4121
rect 3878 4108 13768 4110
rect 3878 4106 13680 4108
rect 3878 4054 3908 4106
rect 3960 4054 4246 4106
rect 4298 4054 5252 4106
rect 5304 4054 5588 4106
rect 5640 4054 6596 4106
rect 6648 4054 6934 4106
rect 6986 4054 7942 4106
rect 7994 4054 8278 4106
rect 8330 4054 9286 4106
rect 9338 4054 9622 4106
rect 9674 4054 10630 4106
rect 10682 4054 10966 4106
rect 11018 4054 13680 4106
rect 3878 4052 13680 4054
rect 13736 4052 13768 4108
rect 3878 4050 13768 4052
rect 3895 4041 3973 4050
rect 4233 4041 4311 4050
rect 5239 4041 5317 4050
rect 5575 4041 5653 4050
rect 6583 4041 6661 4050
rect 6921 4041 6999 4050
rect 7929 4041 8007 4050
rect 8265 4041 8343 4050
rect 9273 4041 9351 4050
rect 9609 4041 9687 4050
rect 10617 4041 10695 4050
rect 10953 4041 11031 4050
rect 13667 4039 13749 4050
rect 3559 3974 3637 3983
rect 4569 3974 4647 3983
rect 4903 3974 4981 3983
rect 5913 3974 5991 3983
rect 6249 3974 6327 3983
rect 7255 3974 7333 3983
rect 7593 3974 7671 3983
rect 8601 3974 8679 3983
rect 8937 3974 9015 3983
rect 9945 3974 10023 3983
rect 10281 3974 10359 3983
rect 11289 3974 11367 3983
rect 13391 3974 13473 3985
rect 3542 3972 13492 3974
rect 3542 3970 13404 3972
rect 3542 3918 3572 3970
rect 3624 3918 4582 3970
rect 4634 3918 4916 3970
rect 4968 3918 5926 3970
rect 5978 3918 6262 3970
rect 6314 3918 7268 3970
rect 7320 3918 7606 3970
rect 7658 3918 8614 3970
rect 8666 3918 8950 3970
rect 9002 3918 9958 3970
rect 10010 3918 10294 3970
rect 10346 3918 11302 3970
rect 11354 3918 13404 3970
rect 3542 3916 13404 3918
rect 13460 3916 13492 3972
rect 3542 3914 13492 3916
rect 3559 3905 3637 3914
rect 4569 3905 4647 3914
rect 4903 3905 4981 3914
rect 5913 3905 5991 3914
rect 6249 3905 6327 3914
rect 7255 3905 7333 3914
rect 7593 3905 7671 3914
rect 8601 3905 8679 3914
rect 8937 3905 9015 3914
rect 9945 3905 10023 3914
rect 10281 3905 10359 3914
rect 11289 3905 11367 3914
rect 13391 3903 13473 3914
rect 1281 3838 1359 3847
rect 1717 3838 1795 3847
rect 2153 3838 2231 3847
rect 2589 3838 2667 3847
rect 3025 3838 3103 3847
rect 3371 3838 3449 3847
rect 3707 3838 3785 3847
rect 4043 3838 4121 3847
rect 4379 3838 4457 3847
rect 4715 3838 4793 3847
rect 5051 3838 5129 3847
rect 5387 3838 5465 3847
rect 5721 3838 5799 3847
rect 6057 3838 6135 3847
rect 6393 3838 6471 3847
rect 6729 3838 6807 3847
rect 7067 3838 7145 3847
rect 7401 3838 7479 3847
rect 7739 3838 7817 3847
rect 8073 3838 8151 3847
rect 8411 3838 8489 3847
rect 8747 3838 8825 3847
rect 9083 3838 9161 3847
rect 9419 3838 9497 3847
rect 9755 3838 9833 3847
rect 10091 3838 10169 3847
rect 10427 3838 10505 3847
rect 10763 3838 10841 3847
rect 11099 3838 11177 3847
rect 1264 3834 11214 3838
rect 1264 3782 1294 3834
rect 1346 3782 1730 3834
rect 1782 3782 2166 3834
rect 2218 3782 2602 3834
rect 2654 3782 3038 3834
rect 3090 3782 3384 3834
rect 3436 3782 3720 3834
rect 3772 3782 4056 3834
rect 4108 3782 4392 3834
rect 4444 3782 4728 3834
rect 4780 3782 5064 3834
rect 5116 3782 5400 3834
rect 5452 3782 5734 3834
rect 5786 3782 6070 3834
rect 6122 3782 6406 3834
rect 6458 3782 6742 3834
rect 6794 3782 7080 3834
rect 7132 3782 7414 3834
rect 7466 3782 7752 3834
rect 7804 3782 8086 3834
rect 8138 3782 8424 3834
rect 8476 3782 8760 3834
rect 8812 3782 9096 3834
rect 9148 3782 9432 3834
rect 9484 3782 9768 3834
rect 9820 3782 10104 3834
rect 10156 3782 10440 3834
rect 10492 3782 10776 3834
rect 10828 3782 11112 3834
rect 11164 3782 11214 3834
rect 1264 3778 11214 3782
rect 1281 3769 1359 3778
rect 1717 3769 1795 3778
rect 2153 3769 2231 3778
rect 2589 3769 2667 3778
rect 3025 3769 3103 3778
rect 3371 3769 3449 3778
rect 3707 3769 3785 3778
rect 4043 3769 4121 3778
rect 4379 3769 4457 3778
rect 4715 3769 4793 3778
rect 5051 3769 5129 3778
rect 5387 3769 5465 3778
rect 5721 3769 5799 3778
rect 6057 3769 6135 3778
rect 6393 3769 6471 3778
rect 6729 3769 6807 3778
rect 7067 3769 7145 3778
rect 7401 3769 7479 3778
rect 7739 3769 7817 3778
rect 8073 3769 8151 3778
rect 8411 3769 8489 3778
rect 8747 3769 8825 3778
rect 9083 3769 9161 3778
rect 9419 3769 9497 3778
rect 9755 3769 9833 3778
rect 10091 3769 10169 3778
rect 10427 3769 10505 3778
rect 10763 3769 10841 3778
rect 11099 3769 11177 3778
rect 645 3702 723 3711
rect 13115 3702 13197 3713
rect 628 3700 13216 3702
rect 628 3698 13128 3700
rect 628 3646 658 3698
rect 710 3646 13128 3698
rect 628 3644 13128 3646
rect 13184 3644 13216 3700
rect 628 3642 13216 3644
rect 645 3633 723 3642
rect 13115 3631 13197 3642
rect 11775 3566 11853 3575
rect 12061 3566 12139 3575
rect 13943 3566 14025 3577
rect 11758 3564 14044 3566
rect 11758 3562 13956 3564
rect 11758 3510 11788 3562
rect 11840 3510 12074 3562
rect 12126 3510 13956 3562
rect 11758 3508 13956 3510
rect 14012 3508 14044 3564
rect 11758 3506 14044 3508
rect 11775 3497 11853 3506
rect 12061 3497 12139 3506
rect 13943 3495 14025 3506
rect 475 3134 557 3147
rect 10957 3136 11035 3145
rect 13115 3136 13197 3147
rect 475 3078 488 3134
rect 544 3078 557 3134
rect 475 3065 557 3078
rect 10956 3134 13216 3136
rect 10956 3132 13128 3134
rect 10956 3080 10970 3132
rect 11022 3080 13128 3132
rect 10956 3078 13128 3080
rect 13184 3078 13216 3134
rect 10956 3076 13216 3078
rect 10957 3067 11035 3076
rect 13115 3065 13197 3076
rect 557 2184 635 2193
rect 12839 2184 12921 2195
rect 556 2182 12940 2184
rect 556 2180 12852 2182
rect 556 2128 570 2180
rect 622 2128 12852 2180
rect 556 2126 12852 2128
rect 12908 2126 12940 2182
rect 556 2124 12940 2126
rect 557 2115 635 2124
rect 12839 2113 12921 2124
rect 475 2016 557 2029
rect 475 1960 488 2016
rect 544 1960 557 2016
rect 475 1947 557 1960
rect 6909 1526 6987 1535
rect 12563 1526 12645 1537
rect 6908 1524 12664 1526
rect 6908 1522 12576 1524
rect 6908 1470 6922 1522
rect 6974 1470 12576 1522
rect 6908 1468 12576 1470
rect 12632 1468 12664 1524
rect 6908 1466 12664 1468
rect 6909 1457 6987 1466
rect 12563 1455 12645 1466
rect 0 348 14260 408
rect 0 60 60 348
rect 14200 60 14260 348
rect 0 0 14260 60
<< via2 >>
rect 456 10616 576 10736
rect 13956 7996 14012 8052
rect 12576 7860 12632 7916
rect 13680 7724 13736 7780
rect 13404 7588 13460 7644
rect 13680 6092 13736 6148
rect 13404 5956 13460 6012
rect 13956 5820 14012 5876
rect 13128 5684 13184 5740
rect 12852 5548 12908 5604
rect 12576 5412 12632 5468
rect 13680 4052 13736 4108
rect 13404 3916 13460 3972
rect 13128 3644 13184 3700
rect 13956 3508 14012 3564
rect 488 3078 544 3134
rect 13128 3078 13184 3134
rect 12852 2126 12908 2182
rect 488 1960 544 2016
rect 12576 1468 12632 1524
rect 1176 120 1656 288
<< metal3 >>
rect 456 10749 576 10776
rect 443 10736 589 10749
rect 443 10616 456 10736
rect 576 10616 589 10736
rect 443 10603 589 10616
rect 456 3134 576 10603
rect 13924 8052 14044 8084
rect 13924 7996 13956 8052
rect 14012 7996 14044 8052
rect 456 3078 488 3134
rect 544 3078 576 3134
rect 456 2016 576 3078
rect 456 1960 488 2016
rect 544 1960 576 2016
rect 456 1928 576 1960
rect 12544 7916 12664 7948
rect 12544 7860 12576 7916
rect 12632 7860 12664 7916
rect 12544 5468 12664 7860
rect 13648 7780 13768 7812
rect 13648 7724 13680 7780
rect 13736 7724 13768 7780
rect 13372 7644 13492 7676
rect 13372 7588 13404 7644
rect 13460 7588 13492 7644
rect 13372 6012 13492 7588
rect 13372 5956 13404 6012
rect 13460 5956 13492 6012
rect 13096 5740 13216 5772
rect 13096 5684 13128 5740
rect 13184 5684 13216 5740
rect 12544 5412 12576 5468
rect 12632 5412 12664 5468
rect 12544 1524 12664 5412
rect 12820 5604 12940 5636
rect 12820 5548 12852 5604
rect 12908 5548 12940 5604
rect 12820 2182 12940 5548
rect 13096 3700 13216 5684
rect 13372 3972 13492 5956
rect 13648 6148 13768 7724
rect 13648 6092 13680 6148
rect 13736 6092 13768 6148
rect 13648 4108 13768 6092
rect 13924 5876 14044 7996
rect 13924 5820 13956 5876
rect 14012 5820 14044 5876
rect 13924 5193 14044 5820
rect 13911 5180 14057 5193
rect 13911 5060 13924 5180
rect 14044 5060 14057 5180
rect 13911 5047 14057 5060
rect 13648 4052 13680 4108
rect 13736 4052 13768 4108
rect 13648 4020 13768 4052
rect 13372 3916 13404 3972
rect 13460 3916 13492 3972
rect 13372 3884 13492 3916
rect 13096 3644 13128 3700
rect 13184 3644 13216 3700
rect 13096 3134 13216 3644
rect 13924 3564 14044 5047
rect 13924 3508 13956 3564
rect 14012 3508 14044 3564
rect 13924 3476 14044 3508
rect 13096 3078 13128 3134
rect 13184 3078 13216 3134
rect 13096 3046 13216 3078
rect 12820 2126 12852 2182
rect 12908 2126 12940 2182
rect 12820 2094 12940 2126
rect 12544 1468 12576 1524
rect 12632 1468 12664 1524
rect 12544 1436 12664 1468
rect 1116 288 1716 800
rect 1116 120 1176 288
rect 1656 120 1716 288
rect 1116 60 1716 120
<< via3 >>
rect 13924 5060 14044 5180
<< metal4 >>
rect 4616 5180 14084 5220
rect 4616 5060 13924 5180
rect 14044 5060 14084 5180
rect 4616 5020 14084 5060
rect 4616 4600 4816 5020
use sky130_fd_pr__cap_mim_m3_1_Z4Y3HY  xcbr
timestamp 0
transform 1 0 3302 0 1 2840
box -2186 -2040 2186 2040
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_7
timestamp 0
transform 1 0 3504 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_10
timestamp 0
transform 1 0 4512 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_11
timestamp 0
transform 1 0 4848 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_14
timestamp 0
transform 1 0 5856 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_15
timestamp 0
transform 1 0 6192 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_18
timestamp 0
transform 1 0 7200 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_19
timestamp 0
transform 1 0 7536 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_22
timestamp 0
transform 1 0 8544 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_23
timestamp 0
transform 1 0 8880 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_26
timestamp 0
transform 1 0 9888 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_27
timestamp 0
transform 1 0 10224 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_30
timestamp 0
transform 1 0 11232 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_8
timestamp 0
transform 1 0 3840 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_9
timestamp 0
transform 1 0 4176 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_12
timestamp 0
transform 1 0 5184 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_13
timestamp 0
transform 1 0 5520 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_16
timestamp 0
transform 1 0 6528 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_17
timestamp 0
transform 1 0 6864 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_20
timestamp 0
transform 1 0 7872 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_21
timestamp 0
transform 1 0 8208 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_24
timestamp 0
transform 1 0 9216 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_25
timestamp 0
transform 1 0 9552 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_28
timestamp 0
transform 1 0 10560 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_29
timestamp 0
transform 1 0 10896 0 1 4657
box -108 -457 108 457
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_1
timestamp 0
transform 1 0 524 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_4
timestamp 0
transform 1 0 1748 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_5
timestamp 0
transform 1 0 2156 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_8
timestamp 0
transform 1 0 3380 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_9
timestamp 0
transform 1 0 3788 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_2
timestamp 0
transform 1 0 932 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_3
timestamp 0
transform 1 0 1340 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_6
timestamp 0
transform 1 0 2564 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_7
timestamp 0
transform 1 0 2972 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_10
timestamp 0
transform 1 0 4196 0 1 6784
box -144 -544 144 578
use sky130_fd_pr__nfet_01v8_6LBLR2  xMB_1
timestamp 0
transform 1 0 538 0 1 4457
box -158 -257 158 257
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_1
timestamp 0
transform 1 0 6308 0 1 6804
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_2
timestamp 0
transform 1 0 7816 0 1 6804
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_3
timestamp 0
transform 1 0 9324 0 1 6804
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_4
timestamp 0
transform 1 0 10832 0 1 6804
box -694 -564 694 598
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_2
timestamp 0
transform 1 0 1174 0 1 4737
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_3
timestamp 0
transform 1 0 1610 0 1 4737
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_4
timestamp 0
transform 1 0 2046 0 1 4737
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_5
timestamp 0
transform 1 0 2482 0 1 4737
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_6
timestamp 0
transform 1 0 2918 0 1 4737
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_31
timestamp 0
transform 1 0 11743 0 1 4457
box -83 -257 83 257
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_32
timestamp 0
transform 1 0 12029 0 1 4457
box -83 -257 83 257
use sky130_fd_pr__res_high_po_0p35_JBAR6L  xrb
timestamp 0
transform 0 1 5796 -1 0 3105
box -35 -5416 35 5416
use sky130_fd_pr__res_high_po_0p35_XXHXWE  xrdivb
timestamp 0
transform 0 1 2796 -1 0 2629
box -201 -2416 201 2416
use sky130_fd_pr__res_high_po_0p35_XWGB92  xrdivt
timestamp 0
transform 0 1 2717 -1 0 2070
box -118 -2337 118 2337
use sky130_fd_pr__res_high_po_1p41_ECU9YR  xrr
timestamp 0
transform 1 0 3734 0 1 1156
box -3354 -556 3354 556
<< labels >>
flabel via1 6937 1485 6957 1505 0 FreeSans 3 0 0 0 X
flabel metal2 13662 6074 13754 6166 0 FreeSans 3 0 0 0 VPON
port 1 nsew signal bidirectional
flabel metal2 13938 5802 14030 5894 0 FreeSans 3 0 0 0 VBREF
port 2 nsew signal bidirectional
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 3 nsew ground bidirectional
flabel metal1 0 10472 14260 10880 0 FreeSans 3 0 0 0 VDD
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 14260 10880
<< end >>
