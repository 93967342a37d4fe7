magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -880 12140 1710 15018
rect -1260 9212 15520 12140
rect -1000 9208 13624 9212
rect -1000 6480 15304 9208
rect -1000 4824 15344 6480
rect -880 4497 15344 4824
rect -1121 3760 15344 4497
rect -1121 2080 15304 3760
rect -1121 1668 14476 2080
rect -1260 -1260 15520 1668
<< nwell >>
rect 260 6084 12364 8108
<< psubdiff >>
rect 139 3213 12353 3237
rect 139 3179 243 3213
rect 12249 3179 12353 3213
rect 139 3155 12353 3179
rect 139 3133 221 3155
rect 139 267 163 3133
rect 197 267 221 3133
rect 139 245 221 267
rect 12271 3133 12353 3155
rect 12271 267 12295 3133
rect 12329 267 12353 3133
rect 12271 245 12353 267
rect 139 221 12353 245
rect 139 187 243 221
rect 12249 187 12353 221
rect 139 163 12353 187
<< nsubdiff >>
rect 296 8045 12328 8069
rect 296 8011 400 8045
rect 12224 8011 12328 8045
rect 296 7987 12328 8011
<< psubdiffcont >>
rect 243 3179 12249 3213
rect 163 267 197 3133
rect 12295 267 12329 3133
rect 243 187 12249 221
<< nsubdiffcont >>
rect 400 8011 12224 8045
<< locali >>
rect 320 8011 400 8045
rect 12224 8011 12304 8045
rect 163 3179 243 3213
rect 12249 3179 12329 3213
rect 163 3133 197 3179
rect 163 221 197 267
rect 12295 3133 12329 3179
rect 12295 221 12329 267
rect 163 187 243 221
rect 12249 187 12329 221
<< viali >>
rect 400 8011 12224 8045
rect 243 3179 12249 3213
rect 163 267 197 3133
rect 12295 267 12329 3133
rect 243 187 12249 221
<< metal1 >>
rect 0 10820 14260 10880
rect 0 10532 60 10820
rect 14200 10532 14260 10820
rect 0 10472 14260 10532
rect 320 8051 12304 10472
rect 314 8045 12310 8051
rect 314 8011 400 8045
rect 12224 8011 12310 8045
rect 314 8005 12310 8011
rect 423 7152 469 8005
rect 581 7506 659 7519
rect 581 7454 594 7506
rect 646 7454 659 7506
rect 581 7441 659 7454
rect 581 7152 627 7441
rect 829 7152 875 8005
rect 987 7642 1065 7655
rect 987 7590 1000 7642
rect 1052 7590 1065 7642
rect 987 7577 1065 7590
rect 987 7152 1033 7577
rect 1239 7152 1285 8005
rect 1397 7642 1475 7655
rect 1397 7590 1410 7642
rect 1462 7590 1475 7642
rect 1397 7577 1475 7590
rect 1397 7152 1443 7577
rect 1645 7152 1691 8005
rect 1805 7506 1883 7519
rect 1805 7454 1818 7506
rect 1870 7454 1883 7506
rect 1805 7441 1883 7454
rect 1805 7152 1851 7441
rect 2055 7152 2101 8005
rect 2213 7506 2291 7519
rect 2213 7454 2226 7506
rect 2278 7454 2291 7506
rect 2213 7441 2291 7454
rect 2213 7152 2259 7441
rect 2463 7152 2509 8005
rect 2621 7642 2699 7655
rect 2621 7590 2634 7642
rect 2686 7590 2699 7642
rect 2621 7577 2699 7590
rect 2621 7152 2667 7577
rect 2871 7152 2917 8005
rect 3027 7642 3105 7655
rect 3027 7590 3040 7642
rect 3092 7590 3105 7642
rect 3027 7577 3105 7590
rect 3027 7152 3073 7577
rect 3279 7152 3325 8005
rect 3437 7506 3515 7519
rect 3437 7454 3450 7506
rect 3502 7454 3515 7506
rect 3437 7441 3515 7454
rect 3437 7152 3483 7441
rect 3687 7152 3733 8005
rect 3845 7506 3923 7519
rect 3845 7454 3858 7506
rect 3910 7454 3923 7506
rect 3845 7441 3923 7454
rect 3845 7152 3891 7441
rect 4095 7152 4141 8005
rect 4253 7642 4331 7655
rect 4253 7590 4266 7642
rect 4318 7590 4331 7642
rect 4253 7577 4331 7590
rect 4253 7152 4299 7577
rect 4703 6930 4749 8005
rect 4811 7778 4889 7791
rect 4811 7726 4824 7778
rect 4876 7726 4889 7778
rect 4811 7713 4889 7726
rect 4811 6930 4857 7713
rect 5061 6930 5107 8005
rect 5169 7914 5247 7927
rect 5169 7862 5182 7914
rect 5234 7862 5247 7914
rect 5169 7849 5247 7862
rect 5169 6930 5215 7849
rect 5419 6930 5465 8005
rect 5525 7914 5603 7927
rect 5525 7862 5538 7914
rect 5590 7862 5603 7914
rect 5525 7849 5603 7862
rect 5525 6930 5571 7849
rect 5775 6930 5821 8005
rect 5885 7778 5963 7791
rect 5885 7726 5898 7778
rect 5950 7726 5963 7778
rect 5885 7713 5963 7726
rect 5885 6930 5931 7713
rect 6335 7192 6381 8005
rect 7593 7192 7639 8005
rect 7843 7192 7889 8005
rect 9101 7192 9147 8005
rect 9351 7192 9397 8005
rect 10609 7192 10655 8005
rect 10859 7192 10905 8005
rect 12117 7192 12163 8005
rect 501 5887 547 6123
rect 909 5887 955 6123
rect 1317 5887 1363 6123
rect 1725 5887 1771 6123
rect 2133 5887 2179 6123
rect 2541 5887 2587 6123
rect 2949 5887 2995 6123
rect 3357 5887 3403 6123
rect 3765 5887 3811 6123
rect 4173 5887 4219 6123
rect 4757 6023 4803 6123
rect 5115 6023 5161 6123
rect 5473 6023 5519 6123
rect 5831 6023 5877 6123
rect 6963 6023 7009 6123
rect 8471 6023 8517 6123
rect 9979 6023 10025 6123
rect 11487 6023 11533 6123
rect 4741 6010 4819 6023
rect 4741 5958 4754 6010
rect 4806 5958 4819 6010
rect 4741 5945 4819 5958
rect 5099 6010 5177 6023
rect 5099 5958 5112 6010
rect 5164 5958 5177 6010
rect 5099 5945 5177 5958
rect 5457 6010 5535 6023
rect 5457 5958 5470 6010
rect 5522 5958 5535 6010
rect 5457 5945 5535 5958
rect 5815 6010 5893 6023
rect 5815 5958 5828 6010
rect 5880 5958 5893 6010
rect 5815 5945 5893 5958
rect 6947 6010 7025 6023
rect 6947 5958 6960 6010
rect 7012 5958 7025 6010
rect 6947 5945 7025 5958
rect 8455 6010 8533 6023
rect 8455 5958 8468 6010
rect 8520 5958 8533 6010
rect 8455 5945 8533 5958
rect 9963 6010 10041 6023
rect 9963 5958 9976 6010
rect 10028 5958 10041 6010
rect 9963 5945 10041 5958
rect 11471 6010 11549 6023
rect 11471 5958 11484 6010
rect 11536 5958 11549 6010
rect 11471 5945 11549 5958
rect 485 5874 563 5887
rect 485 5822 498 5874
rect 550 5822 563 5874
rect 485 5809 563 5822
rect 893 5874 971 5887
rect 893 5822 906 5874
rect 958 5822 971 5874
rect 893 5809 971 5822
rect 1301 5874 1379 5887
rect 1301 5822 1314 5874
rect 1366 5822 1379 5874
rect 1301 5809 1379 5822
rect 1709 5874 1787 5887
rect 1709 5822 1722 5874
rect 1774 5822 1787 5874
rect 1709 5809 1787 5822
rect 2117 5874 2195 5887
rect 2117 5822 2130 5874
rect 2182 5822 2195 5874
rect 2117 5809 2195 5822
rect 2525 5874 2603 5887
rect 2525 5822 2538 5874
rect 2590 5822 2603 5874
rect 2525 5809 2603 5822
rect 2933 5874 3011 5887
rect 2933 5822 2946 5874
rect 2998 5822 3011 5874
rect 2933 5809 3011 5822
rect 3341 5874 3419 5887
rect 3341 5822 3354 5874
rect 3406 5822 3419 5874
rect 3341 5809 3419 5822
rect 3749 5874 3827 5887
rect 3749 5822 3762 5874
rect 3814 5822 3827 5874
rect 3749 5809 3827 5822
rect 4157 5874 4235 5887
rect 4157 5822 4170 5874
rect 4222 5822 4235 5874
rect 4157 5809 4235 5822
rect 11705 5738 11783 5751
rect 11705 5686 11718 5738
rect 11770 5686 11783 5738
rect 11705 5673 11783 5686
rect 11989 5738 12067 5751
rect 11989 5686 12002 5738
rect 12054 5686 12067 5738
rect 11989 5673 12067 5686
rect 499 5602 577 5615
rect 499 5550 512 5602
rect 564 5550 577 5602
rect 499 5537 577 5550
rect 1135 5602 1213 5615
rect 1135 5550 1148 5602
rect 1200 5550 1213 5602
rect 1135 5537 1213 5550
rect 1571 5602 1649 5615
rect 1571 5550 1584 5602
rect 1636 5550 1649 5602
rect 1571 5537 1649 5550
rect 2007 5602 2085 5615
rect 2007 5550 2020 5602
rect 2072 5550 2085 5602
rect 2007 5537 2085 5550
rect 2443 5602 2521 5615
rect 2443 5550 2456 5602
rect 2508 5550 2521 5602
rect 2443 5537 2521 5550
rect 2879 5602 2957 5615
rect 2879 5550 2892 5602
rect 2944 5550 2957 5602
rect 2879 5537 2957 5550
rect 515 4562 561 5537
rect 1151 5122 1197 5537
rect 1587 5122 1633 5537
rect 2023 5122 2069 5537
rect 2459 5122 2505 5537
rect 2895 5122 2941 5537
rect 3801 5466 3879 5479
rect 3801 5414 3814 5466
rect 3866 5414 3879 5466
rect 3801 5401 3879 5414
rect 4137 5466 4215 5479
rect 4137 5414 4150 5466
rect 4202 5414 4215 5466
rect 4137 5401 4215 5414
rect 5145 5466 5223 5479
rect 5145 5414 5158 5466
rect 5210 5414 5223 5466
rect 5145 5401 5223 5414
rect 5481 5466 5559 5479
rect 5481 5414 5494 5466
rect 5546 5414 5559 5466
rect 5481 5401 5559 5414
rect 6489 5466 6567 5479
rect 6489 5414 6502 5466
rect 6554 5414 6567 5466
rect 6489 5401 6567 5414
rect 6825 5466 6903 5479
rect 6825 5414 6838 5466
rect 6890 5414 6903 5466
rect 6825 5401 6903 5414
rect 7833 5466 7911 5479
rect 7833 5414 7846 5466
rect 7898 5414 7911 5466
rect 7833 5401 7911 5414
rect 8169 5466 8247 5479
rect 8169 5414 8182 5466
rect 8234 5414 8247 5466
rect 8169 5401 8247 5414
rect 9177 5466 9255 5479
rect 9177 5414 9190 5466
rect 9242 5414 9255 5466
rect 9177 5401 9255 5414
rect 9513 5466 9591 5479
rect 9513 5414 9526 5466
rect 9578 5414 9591 5466
rect 9513 5401 9591 5414
rect 10521 5466 10599 5479
rect 10521 5414 10534 5466
rect 10586 5414 10599 5466
rect 10521 5401 10599 5414
rect 10857 5466 10935 5479
rect 10857 5414 10870 5466
rect 10922 5414 10935 5466
rect 10857 5401 10935 5414
rect 3465 5330 3543 5343
rect 3465 5278 3478 5330
rect 3530 5278 3543 5330
rect 3465 5265 3543 5278
rect 3481 4962 3527 5265
rect 3817 4962 3863 5401
rect 4153 4962 4199 5401
rect 4473 5330 4551 5343
rect 4473 5278 4486 5330
rect 4538 5278 4551 5330
rect 4473 5265 4551 5278
rect 4809 5330 4887 5343
rect 4809 5278 4822 5330
rect 4874 5278 4887 5330
rect 4809 5265 4887 5278
rect 4489 4962 4535 5265
rect 4825 4962 4871 5265
rect 5161 4962 5207 5401
rect 5497 4962 5543 5401
rect 5817 5330 5895 5343
rect 5817 5278 5830 5330
rect 5882 5278 5895 5330
rect 5817 5265 5895 5278
rect 6153 5330 6231 5343
rect 6153 5278 6166 5330
rect 6218 5278 6231 5330
rect 6153 5265 6231 5278
rect 5833 4962 5879 5265
rect 6169 4962 6215 5265
rect 6505 4962 6551 5401
rect 6841 4962 6887 5401
rect 7161 5330 7239 5343
rect 7161 5278 7174 5330
rect 7226 5278 7239 5330
rect 7161 5265 7239 5278
rect 7497 5330 7575 5343
rect 7497 5278 7510 5330
rect 7562 5278 7575 5330
rect 7497 5265 7575 5278
rect 7177 4962 7223 5265
rect 7513 4962 7559 5265
rect 7849 4962 7895 5401
rect 8185 4962 8231 5401
rect 8505 5330 8583 5343
rect 8505 5278 8518 5330
rect 8570 5278 8583 5330
rect 8505 5265 8583 5278
rect 8841 5330 8919 5343
rect 8841 5278 8854 5330
rect 8906 5278 8919 5330
rect 8841 5265 8919 5278
rect 8521 4962 8567 5265
rect 8857 4962 8903 5265
rect 9193 4962 9239 5401
rect 9529 4962 9575 5401
rect 9849 5330 9927 5343
rect 9849 5278 9862 5330
rect 9914 5278 9927 5330
rect 9849 5265 9927 5278
rect 10185 5330 10263 5343
rect 10185 5278 10198 5330
rect 10250 5278 10263 5330
rect 10185 5265 10263 5278
rect 9865 4962 9911 5265
rect 10201 4962 10247 5265
rect 10537 4962 10583 5401
rect 10873 4962 10919 5401
rect 11193 5330 11271 5343
rect 11193 5278 11206 5330
rect 11258 5278 11271 5330
rect 11193 5265 11271 5278
rect 11209 4962 11255 5265
rect 11721 4562 11767 5673
rect 12005 4562 12051 5673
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
rect 2589 3698 2667 3711
rect 2589 3646 2602 3698
rect 2654 3646 2667 3698
rect 2589 3633 2667 3646
rect 2767 3219 2813 4102
rect 3025 3711 3071 4102
rect 3403 3711 3449 4102
rect 3559 3847 3605 4102
rect 3559 3834 3637 3847
rect 3559 3782 3572 3834
rect 3624 3782 3637 3834
rect 3559 3769 3637 3782
rect 3739 3711 3785 4102
rect 3895 3983 3941 4102
rect 3895 3970 3973 3983
rect 3895 3918 3908 3970
rect 3960 3918 3973 3970
rect 3895 3905 3973 3918
rect 4075 3711 4121 4102
rect 4233 3983 4279 4102
rect 4233 3970 4311 3983
rect 4233 3918 4246 3970
rect 4298 3918 4311 3970
rect 4233 3905 4311 3918
rect 4411 3711 4457 4102
rect 4569 3847 4615 4102
rect 4569 3834 4647 3847
rect 4569 3782 4582 3834
rect 4634 3782 4647 3834
rect 4569 3769 4647 3782
rect 4747 3711 4793 4102
rect 4903 3847 4949 4102
rect 4903 3834 4981 3847
rect 4903 3782 4916 3834
rect 4968 3782 4981 3834
rect 4903 3769 4981 3782
rect 5083 3711 5129 4102
rect 5239 3983 5285 4102
rect 5239 3970 5317 3983
rect 5239 3918 5252 3970
rect 5304 3918 5317 3970
rect 5239 3905 5317 3918
rect 5419 3711 5465 4102
rect 5575 3983 5621 4102
rect 5575 3970 5653 3983
rect 5575 3918 5588 3970
rect 5640 3918 5653 3970
rect 5575 3905 5653 3918
rect 5753 3711 5799 4102
rect 5913 3847 5959 4102
rect 5913 3834 5991 3847
rect 5913 3782 5926 3834
rect 5978 3782 5991 3834
rect 5913 3769 5991 3782
rect 6089 3711 6135 4102
rect 6249 3847 6295 4102
rect 6249 3834 6327 3847
rect 6249 3782 6262 3834
rect 6314 3782 6327 3834
rect 6249 3769 6327 3782
rect 6425 3711 6471 4102
rect 6583 3983 6629 4102
rect 6583 3970 6661 3983
rect 6583 3918 6596 3970
rect 6648 3918 6661 3970
rect 6583 3905 6661 3918
rect 6761 3711 6807 4102
rect 6921 3983 6967 4102
rect 6921 3970 6999 3983
rect 6921 3918 6934 3970
rect 6986 3918 6999 3970
rect 6921 3905 6999 3918
rect 7099 3711 7145 4102
rect 7255 3847 7301 4102
rect 7255 3834 7333 3847
rect 7255 3782 7268 3834
rect 7320 3782 7333 3834
rect 7255 3769 7333 3782
rect 7433 3711 7479 4102
rect 7593 3847 7639 4102
rect 7593 3834 7671 3847
rect 7593 3782 7606 3834
rect 7658 3782 7671 3834
rect 7593 3769 7671 3782
rect 7771 3711 7817 4102
rect 7929 3983 7975 4102
rect 7929 3970 8007 3983
rect 7929 3918 7942 3970
rect 7994 3918 8007 3970
rect 7929 3905 8007 3918
rect 8105 3711 8151 4102
rect 8265 3983 8311 4102
rect 8265 3970 8343 3983
rect 8265 3918 8278 3970
rect 8330 3918 8343 3970
rect 8265 3905 8343 3918
rect 8443 3711 8489 4102
rect 8601 3847 8647 4102
rect 8601 3834 8679 3847
rect 8601 3782 8614 3834
rect 8666 3782 8679 3834
rect 8601 3769 8679 3782
rect 8779 3711 8825 4102
rect 8937 3847 8983 4102
rect 8937 3834 9015 3847
rect 8937 3782 8950 3834
rect 9002 3782 9015 3834
rect 8937 3769 9015 3782
rect 9115 3711 9161 4102
rect 9273 3983 9319 4102
rect 9273 3970 9351 3983
rect 9273 3918 9286 3970
rect 9338 3918 9351 3970
rect 9273 3905 9351 3918
rect 9451 3711 9497 4102
rect 9609 3983 9655 4102
rect 9609 3970 9687 3983
rect 9609 3918 9622 3970
rect 9674 3918 9687 3970
rect 9609 3905 9687 3918
rect 9787 3711 9833 4102
rect 9945 3847 9991 4102
rect 9945 3834 10023 3847
rect 9945 3782 9958 3834
rect 10010 3782 10023 3834
rect 9945 3769 10023 3782
rect 10123 3711 10169 4102
rect 10281 3847 10327 4102
rect 10281 3834 10359 3847
rect 10281 3782 10294 3834
rect 10346 3782 10359 3834
rect 10281 3769 10359 3782
rect 10459 3711 10505 4102
rect 10617 3983 10663 4102
rect 10617 3970 10695 3983
rect 10617 3918 10630 3970
rect 10682 3918 10695 3970
rect 10617 3905 10695 3918
rect 10795 3711 10841 4102
rect 10953 3983 10999 4102
rect 10953 3970 11031 3983
rect 10953 3918 10966 3970
rect 11018 3918 11031 3970
rect 10953 3905 11031 3918
rect 11131 3711 11177 4102
rect 11289 3847 11335 4102
rect 11289 3834 11367 3847
rect 11289 3782 11302 3834
rect 11354 3782 11367 3834
rect 11289 3769 11367 3782
rect 3025 3698 3103 3711
rect 3025 3646 3038 3698
rect 3090 3646 3103 3698
rect 3025 3633 3103 3646
rect 3371 3698 3449 3711
rect 3371 3646 3384 3698
rect 3436 3646 3449 3698
rect 3371 3633 3449 3646
rect 3707 3698 3785 3711
rect 3707 3646 3720 3698
rect 3772 3646 3785 3698
rect 3707 3633 3785 3646
rect 4043 3698 4121 3711
rect 4043 3646 4056 3698
rect 4108 3646 4121 3698
rect 4043 3633 4121 3646
rect 4379 3698 4457 3711
rect 4379 3646 4392 3698
rect 4444 3646 4457 3698
rect 4379 3633 4457 3646
rect 4715 3698 4793 3711
rect 4715 3646 4728 3698
rect 4780 3646 4793 3698
rect 4715 3633 4793 3646
rect 5051 3698 5129 3711
rect 5051 3646 5064 3698
rect 5116 3646 5129 3698
rect 5051 3633 5129 3646
rect 5387 3698 5465 3711
rect 5387 3646 5400 3698
rect 5452 3646 5465 3698
rect 5387 3633 5465 3646
rect 5721 3698 5799 3711
rect 5721 3646 5734 3698
rect 5786 3646 5799 3698
rect 5721 3633 5799 3646
rect 6057 3698 6135 3711
rect 6057 3646 6070 3698
rect 6122 3646 6135 3698
rect 6057 3633 6135 3646
rect 6393 3698 6471 3711
rect 6393 3646 6406 3698
rect 6458 3646 6471 3698
rect 6393 3633 6471 3646
rect 6729 3698 6807 3711
rect 6729 3646 6742 3698
rect 6794 3646 6807 3698
rect 6729 3633 6807 3646
rect 7067 3698 7145 3711
rect 7067 3646 7080 3698
rect 7132 3646 7145 3698
rect 7067 3633 7145 3646
rect 7401 3698 7479 3711
rect 7401 3646 7414 3698
rect 7466 3646 7479 3698
rect 7401 3633 7479 3646
rect 7739 3698 7817 3711
rect 7739 3646 7752 3698
rect 7804 3646 7817 3698
rect 7739 3633 7817 3646
rect 8073 3698 8151 3711
rect 8073 3646 8086 3698
rect 8138 3646 8151 3698
rect 8073 3633 8151 3646
rect 8411 3698 8489 3711
rect 8411 3646 8424 3698
rect 8476 3646 8489 3698
rect 8411 3633 8489 3646
rect 8747 3698 8825 3711
rect 8747 3646 8760 3698
rect 8812 3646 8825 3698
rect 8747 3633 8825 3646
rect 9083 3698 9161 3711
rect 9083 3646 9096 3698
rect 9148 3646 9161 3698
rect 9083 3633 9161 3646
rect 9419 3698 9497 3711
rect 9419 3646 9432 3698
rect 9484 3646 9497 3698
rect 9419 3633 9497 3646
rect 9755 3698 9833 3711
rect 9755 3646 9768 3698
rect 9820 3646 9833 3698
rect 9755 3633 9833 3646
rect 10091 3698 10169 3711
rect 10091 3646 10104 3698
rect 10156 3646 10169 3698
rect 10091 3633 10169 3646
rect 10427 3698 10505 3711
rect 10427 3646 10440 3698
rect 10492 3646 10505 3698
rect 10427 3633 10505 3646
rect 10763 3698 10841 3711
rect 10763 3646 10776 3698
rect 10828 3646 10841 3698
rect 10763 3633 10841 3646
rect 11099 3698 11177 3711
rect 11099 3646 11112 3698
rect 11164 3646 11177 3698
rect 11099 3633 11177 3646
rect 11667 3219 11713 4102
rect 11775 3439 11821 4102
rect 11775 3426 11853 3439
rect 11775 3374 11788 3426
rect 11840 3374 11853 3426
rect 11775 3361 11853 3374
rect 11953 3219 11999 4102
rect 12061 3439 12107 4102
rect 12061 3426 12139 3439
rect 12061 3374 12074 3426
rect 12126 3374 12139 3426
rect 12061 3361 12139 3374
rect 157 3213 12335 3219
rect 157 3179 243 3213
rect 12249 3179 12335 3213
rect 157 3173 12335 3179
rect 157 3133 203 3173
rect 157 408 163 3133
rect 0 348 163 408
rect 197 1545 203 3133
rect 12289 3133 12335 3173
rect 475 2990 557 3003
rect 475 2934 488 2990
rect 544 2934 557 2990
rect 475 2921 557 2934
rect 10957 2988 11035 3001
rect 10957 2936 10970 2988
rect 11022 2936 11035 2988
rect 10957 2923 11035 2936
rect 12289 2676 12295 3133
rect 386 2460 506 2676
rect 4785 2626 12295 2676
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
rect 12289 408 12295 2626
rect 197 348 12295 408
rect 12329 408 12335 3133
rect 12329 348 14260 408
rect 0 60 60 348
rect 14200 60 14260 348
rect 0 0 14260 60
<< via1 >>
rect 60 10532 14200 10820
rect 594 7454 646 7506
rect 1000 7590 1052 7642
rect 1410 7590 1462 7642
rect 1818 7454 1870 7506
rect 2226 7454 2278 7506
rect 2634 7590 2686 7642
rect 3040 7590 3092 7642
rect 3450 7454 3502 7506
rect 3858 7454 3910 7506
rect 4266 7590 4318 7642
rect 4824 7726 4876 7778
rect 5182 7862 5234 7914
rect 5538 7862 5590 7914
rect 5898 7726 5950 7778
rect 4754 5958 4806 6010
rect 5112 5958 5164 6010
rect 5470 5958 5522 6010
rect 5828 5958 5880 6010
rect 6960 5958 7012 6010
rect 8468 5958 8520 6010
rect 9976 5958 10028 6010
rect 11484 5958 11536 6010
rect 498 5822 550 5874
rect 906 5822 958 5874
rect 1314 5822 1366 5874
rect 1722 5822 1774 5874
rect 2130 5822 2182 5874
rect 2538 5822 2590 5874
rect 2946 5822 2998 5874
rect 3354 5822 3406 5874
rect 3762 5822 3814 5874
rect 4170 5822 4222 5874
rect 11718 5686 11770 5738
rect 12002 5686 12054 5738
rect 512 5550 564 5602
rect 1148 5550 1200 5602
rect 1584 5550 1636 5602
rect 2020 5550 2072 5602
rect 2456 5550 2508 5602
rect 2892 5550 2944 5602
rect 3814 5414 3866 5466
rect 4150 5414 4202 5466
rect 5158 5414 5210 5466
rect 5494 5414 5546 5466
rect 6502 5414 6554 5466
rect 6838 5414 6890 5466
rect 7846 5414 7898 5466
rect 8182 5414 8234 5466
rect 9190 5414 9242 5466
rect 9526 5414 9578 5466
rect 10534 5414 10586 5466
rect 10870 5414 10922 5466
rect 3478 5278 3530 5330
rect 4486 5278 4538 5330
rect 4822 5278 4874 5330
rect 5830 5278 5882 5330
rect 6166 5278 6218 5330
rect 7174 5278 7226 5330
rect 7510 5278 7562 5330
rect 8518 5278 8570 5330
rect 8854 5278 8906 5330
rect 9862 5278 9914 5330
rect 10198 5278 10250 5330
rect 11206 5278 11258 5330
rect 658 3510 710 3562
rect 1294 3646 1346 3698
rect 1730 3646 1782 3698
rect 2166 3646 2218 3698
rect 2602 3646 2654 3698
rect 3572 3782 3624 3834
rect 3908 3918 3960 3970
rect 4246 3918 4298 3970
rect 4582 3782 4634 3834
rect 4916 3782 4968 3834
rect 5252 3918 5304 3970
rect 5588 3918 5640 3970
rect 5926 3782 5978 3834
rect 6262 3782 6314 3834
rect 6596 3918 6648 3970
rect 6934 3918 6986 3970
rect 7268 3782 7320 3834
rect 7606 3782 7658 3834
rect 7942 3918 7994 3970
rect 8278 3918 8330 3970
rect 8614 3782 8666 3834
rect 8950 3782 9002 3834
rect 9286 3918 9338 3970
rect 9622 3918 9674 3970
rect 9958 3782 10010 3834
rect 10294 3782 10346 3834
rect 10630 3918 10682 3970
rect 10966 3918 11018 3970
rect 11302 3782 11354 3834
rect 3038 3646 3090 3698
rect 3384 3646 3436 3698
rect 3720 3646 3772 3698
rect 4056 3646 4108 3698
rect 4392 3646 4444 3698
rect 4728 3646 4780 3698
rect 5064 3646 5116 3698
rect 5400 3646 5452 3698
rect 5734 3646 5786 3698
rect 6070 3646 6122 3698
rect 6406 3646 6458 3698
rect 6742 3646 6794 3698
rect 7080 3646 7132 3698
rect 7414 3646 7466 3698
rect 7752 3646 7804 3698
rect 8086 3646 8138 3698
rect 8424 3646 8476 3698
rect 8760 3646 8812 3698
rect 9096 3646 9148 3698
rect 9432 3646 9484 3698
rect 9768 3646 9820 3698
rect 10104 3646 10156 3698
rect 10440 3646 10492 3698
rect 10776 3646 10828 3698
rect 11112 3646 11164 3698
rect 11788 3374 11840 3426
rect 12074 3374 12126 3426
rect 488 2934 544 2990
rect 10970 2936 11022 2988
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
rect 5169 7918 5247 7927
rect 5525 7918 5603 7927
rect 13943 7918 14025 7929
rect 5152 7916 14044 7918
rect 5152 7914 13956 7916
rect 5152 7862 5182 7914
rect 5234 7862 5538 7914
rect 5590 7862 13956 7914
rect 5152 7860 13956 7862
rect 14012 7860 14044 7916
rect 5152 7858 14044 7860
rect 5169 7849 5247 7858
rect 5525 7849 5603 7858
rect 13943 7847 14025 7858
rect 4811 7782 4889 7791
rect 5885 7782 5963 7791
rect 12563 7782 12645 7793
rect 4794 7780 12664 7782
rect 4794 7778 12576 7780
rect 4794 7726 4824 7778
rect 4876 7726 5898 7778
rect 5950 7726 12576 7778
rect 4794 7724 12576 7726
rect 12632 7724 12664 7780
rect 4794 7722 12664 7724
rect 4811 7713 4889 7722
rect 5885 7713 5963 7722
rect 12563 7711 12645 7722
rect 987 7646 1065 7655
rect 1397 7646 1475 7655
rect 2621 7646 2699 7655
rect 3027 7646 3105 7655
rect 4253 7646 4331 7655
rect 13667 7646 13749 7657
rect 970 7644 13768 7646
rect 970 7642 13680 7644
rect 970 7590 1000 7642
rect 1052 7590 1410 7642
rect 1462 7590 2634 7642
rect 2686 7590 3040 7642
rect 3092 7590 4266 7642
rect 4318 7590 13680 7642
rect 970 7588 13680 7590
rect 13736 7588 13768 7644
rect 970 7586 13768 7588
rect 987 7577 1065 7586
rect 1397 7577 1475 7586
rect 2621 7577 2699 7586
rect 3027 7577 3105 7586
rect 4253 7577 4331 7586
rect 13667 7575 13749 7586
rect 581 7510 659 7519
rect 1805 7510 1883 7519
rect 2213 7510 2291 7519
rect 3437 7510 3515 7519
rect 3845 7510 3923 7519
rect 13391 7510 13473 7521
rect 564 7508 13492 7510
rect 564 7506 13404 7508
rect 564 7454 594 7506
rect 646 7454 1818 7506
rect 1870 7454 2226 7506
rect 2278 7454 3450 7506
rect 3502 7454 3858 7506
rect 3910 7454 13404 7506
rect 564 7452 13404 7454
rect 13460 7452 13492 7508
rect 564 7450 13492 7452
rect 581 7441 659 7450
rect 1805 7441 1883 7450
rect 2213 7441 2291 7450
rect 3437 7441 3515 7450
rect 3845 7441 3923 7450
rect 13391 7439 13473 7450
rect 4741 6014 4819 6023
rect 5099 6014 5177 6023
rect 5457 6014 5535 6023
rect 5815 6014 5893 6023
rect 6947 6014 7025 6023
rect 8455 6014 8533 6023
rect 9963 6014 10041 6023
rect 11471 6014 11549 6023
rect 13662 6014 13754 6030
rect 4740 6012 13768 6014
rect 4740 6010 13680 6012
rect 4740 5958 4754 6010
rect 4806 5958 5112 6010
rect 5164 5958 5470 6010
rect 5522 5958 5828 6010
rect 5880 5958 6960 6010
rect 7012 5958 8468 6010
rect 8520 5958 9976 6010
rect 10028 5958 11484 6010
rect 11536 5958 13680 6010
rect 4740 5956 13680 5958
rect 13736 5956 13768 6012
rect 4740 5954 13768 5956
rect 4741 5945 4819 5954
rect 5099 5945 5177 5954
rect 5457 5945 5535 5954
rect 5815 5945 5893 5954
rect 6947 5945 7025 5954
rect 8455 5945 8533 5954
rect 9963 5945 10041 5954
rect 11471 5945 11549 5954
rect 13662 5938 13754 5954
rect 485 5878 563 5887
rect 893 5878 971 5887
rect 1301 5878 1379 5887
rect 1709 5878 1787 5887
rect 2117 5878 2195 5887
rect 2525 5878 2603 5887
rect 2933 5878 3011 5887
rect 3341 5878 3419 5887
rect 3749 5878 3827 5887
rect 4157 5878 4235 5887
rect 13391 5878 13473 5889
rect 484 5876 13492 5878
rect 484 5874 13404 5876
rect 484 5822 498 5874
rect 550 5822 906 5874
rect 958 5822 1314 5874
rect 1366 5822 1722 5874
rect 1774 5822 2130 5874
rect 2182 5822 2538 5874
rect 2590 5822 2946 5874
rect 2998 5822 3354 5874
rect 3406 5822 3762 5874
rect 3814 5822 4170 5874
rect 4222 5822 13404 5874
rect 484 5820 13404 5822
rect 13460 5820 13492 5876
rect 484 5818 13492 5820
rect 485 5809 563 5818
rect 893 5809 971 5818
rect 1301 5809 1379 5818
rect 1709 5809 1787 5818
rect 2117 5809 2195 5818
rect 2525 5809 2603 5818
rect 2933 5809 3011 5818
rect 3341 5809 3419 5818
rect 3749 5809 3827 5818
rect 4157 5809 4235 5818
rect 13391 5807 13473 5818
rect 11705 5742 11783 5751
rect 11989 5742 12067 5751
rect 13938 5742 14030 5758
rect 11704 5740 14044 5742
rect 11704 5738 13956 5740
rect 11704 5686 11718 5738
rect 11770 5686 12002 5738
rect 12054 5686 13956 5738
rect 11704 5684 13956 5686
rect 14012 5684 14044 5740
rect 11704 5682 14044 5684
rect 11705 5673 11783 5682
rect 11989 5673 12067 5682
rect 13938 5666 14030 5682
rect 499 5606 577 5615
rect 1135 5606 1213 5615
rect 1571 5606 1649 5615
rect 2007 5606 2085 5615
rect 2443 5606 2521 5615
rect 2879 5606 2957 5615
rect 13115 5606 13197 5617
rect 498 5604 13216 5606
rect 498 5602 13128 5604
rect 498 5550 512 5602
rect 564 5550 1148 5602
rect 1200 5550 1584 5602
rect 1636 5550 2020 5602
rect 2072 5550 2456 5602
rect 2508 5550 2892 5602
rect 2944 5550 13128 5602
rect 498 5548 13128 5550
rect 13184 5548 13216 5604
rect 498 5546 13216 5548
rect 499 5537 577 5546
rect 1135 5537 1213 5546
rect 1571 5537 1649 5546
rect 2007 5537 2085 5546
rect 2443 5537 2521 5546
rect 2879 5537 2957 5546
rect 13115 5535 13197 5546
rect 3801 5470 3879 5479
rect 4137 5470 4215 5479
rect 5145 5470 5223 5479
rect 5481 5470 5559 5479
rect 6489 5470 6567 5479
rect 6825 5470 6903 5479
rect 7833 5470 7911 5479
rect 8169 5470 8247 5479
rect 9177 5470 9255 5479
rect 9513 5470 9591 5479
rect 10521 5470 10599 5479
rect 10857 5470 10935 5479
rect 12839 5470 12921 5481
rect 3800 5468 12940 5470
rect 3800 5466 12852 5468
rect 3800 5414 3814 5466
rect 3866 5414 4150 5466
rect 4202 5414 5158 5466
rect 5210 5414 5494 5466
rect 5546 5414 6502 5466
rect 6554 5414 6838 5466
rect 6890 5414 7846 5466
rect 7898 5414 8182 5466
rect 8234 5414 9190 5466
rect 9242 5414 9526 5466
rect 9578 5414 10534 5466
rect 10586 5414 10870 5466
rect 10922 5414 12852 5466
rect 3800 5412 12852 5414
rect 12908 5412 12940 5468
rect 3800 5410 12940 5412
rect 3801 5401 3879 5410
rect 4137 5401 4215 5410
rect 5145 5401 5223 5410
rect 5481 5401 5559 5410
rect 6489 5401 6567 5410
rect 6825 5401 6903 5410
rect 7833 5401 7911 5410
rect 8169 5401 8247 5410
rect 9177 5401 9255 5410
rect 9513 5401 9591 5410
rect 10521 5401 10599 5410
rect 10857 5401 10935 5410
rect 12839 5399 12921 5410
rect 3465 5334 3543 5343
rect 4473 5334 4551 5343
rect 4809 5334 4887 5343
rect 5817 5334 5895 5343
rect 6153 5334 6231 5343
rect 7161 5334 7239 5343
rect 7497 5334 7575 5343
rect 8505 5334 8583 5343
rect 8841 5334 8919 5343
rect 9849 5334 9927 5343
rect 10185 5334 10263 5343
rect 11193 5334 11271 5343
rect 12563 5334 12645 5345
rect 3464 5332 12664 5334
rect 3464 5330 12576 5332
rect 3464 5278 3478 5330
rect 3530 5278 4486 5330
rect 4538 5278 4822 5330
rect 4874 5278 5830 5330
rect 5882 5278 6166 5330
rect 6218 5278 7174 5330
rect 7226 5278 7510 5330
rect 7562 5278 8518 5330
rect 8570 5278 8854 5330
rect 8906 5278 9862 5330
rect 9914 5278 10198 5330
rect 10250 5278 11206 5330
rect 11258 5278 12576 5330
rect 3464 5276 12576 5278
rect 12632 5276 12664 5332
rect 3464 5274 12664 5276
rect 3465 5265 3543 5274
rect 4473 5265 4551 5274
rect 4809 5265 4887 5274
rect 5817 5265 5895 5274
rect 6153 5265 6231 5274
rect 7161 5265 7239 5274
rect 7497 5265 7575 5274
rect 8505 5265 8583 5274
rect 8841 5265 8919 5274
rect 9849 5265 9927 5274
rect 10185 5265 10263 5274
rect 11193 5265 11271 5274
rect 12563 5263 12645 5274
rect 3895 3974 3973 3983
rect 4233 3974 4311 3983
rect 5239 3974 5317 3983
rect 5575 3974 5653 3983
rect 6583 3974 6661 3983
rect 6921 3974 6999 3983
rect 7929 3974 8007 3983
rect 8265 3974 8343 3983
rect 9273 3974 9351 3983
rect 9609 3974 9687 3983
rect 10617 3974 10695 3983
rect 10953 3974 11031 3983
rect 13667 3974 13749 3985
rect 3878 3972 13768 3974
rect 3878 3970 13680 3972
rect 3878 3918 3908 3970
rect 3960 3918 4246 3970
rect 4298 3918 5252 3970
rect 5304 3918 5588 3970
rect 5640 3918 6596 3970
rect 6648 3918 6934 3970
rect 6986 3918 7942 3970
rect 7994 3918 8278 3970
rect 8330 3918 9286 3970
rect 9338 3918 9622 3970
rect 9674 3918 10630 3970
rect 10682 3918 10966 3970
rect 11018 3918 13680 3970
rect 3878 3916 13680 3918
rect 13736 3916 13768 3972
rect 3878 3914 13768 3916
rect 3895 3905 3973 3914
rect 4233 3905 4311 3914
rect 5239 3905 5317 3914
rect 5575 3905 5653 3914
rect 6583 3905 6661 3914
rect 6921 3905 6999 3914
rect 7929 3905 8007 3914
rect 8265 3905 8343 3914
rect 9273 3905 9351 3914
rect 9609 3905 9687 3914
rect 10617 3905 10695 3914
rect 10953 3905 11031 3914
rect 13667 3903 13749 3914
rect 3559 3838 3637 3847
rect 4569 3838 4647 3847
rect 4903 3838 4981 3847
rect 5913 3838 5991 3847
rect 6249 3838 6327 3847
rect 7255 3838 7333 3847
rect 7593 3838 7671 3847
rect 8601 3838 8679 3847
rect 8937 3838 9015 3847
rect 9945 3838 10023 3847
rect 10281 3838 10359 3847
rect 11289 3838 11367 3847
rect 13391 3838 13473 3849
rect 3542 3836 13492 3838
rect 3542 3834 13404 3836
rect 3542 3782 3572 3834
rect 3624 3782 4582 3834
rect 4634 3782 4916 3834
rect 4968 3782 5926 3834
rect 5978 3782 6262 3834
rect 6314 3782 7268 3834
rect 7320 3782 7606 3834
rect 7658 3782 8614 3834
rect 8666 3782 8950 3834
rect 9002 3782 9958 3834
rect 10010 3782 10294 3834
rect 10346 3782 11302 3834
rect 11354 3782 13404 3834
rect 3542 3780 13404 3782
rect 13460 3780 13492 3836
rect 3542 3778 13492 3780
rect 3559 3769 3637 3778
rect 4569 3769 4647 3778
rect 4903 3769 4981 3778
rect 5913 3769 5991 3778
rect 6249 3769 6327 3778
rect 7255 3769 7333 3778
rect 7593 3769 7671 3778
rect 8601 3769 8679 3778
rect 8937 3769 9015 3778
rect 9945 3769 10023 3778
rect 10281 3769 10359 3778
rect 11289 3769 11367 3778
rect 13391 3767 13473 3778
rect 1281 3702 1359 3711
rect 1717 3702 1795 3711
rect 2153 3702 2231 3711
rect 2589 3702 2667 3711
rect 3025 3702 3103 3711
rect 3371 3702 3449 3711
rect 3707 3702 3785 3711
rect 4043 3702 4121 3711
rect 4379 3702 4457 3711
rect 4715 3702 4793 3711
rect 5051 3702 5129 3711
rect 5387 3702 5465 3711
rect 5721 3702 5799 3711
rect 6057 3702 6135 3711
rect 6393 3702 6471 3711
rect 6729 3702 6807 3711
rect 7067 3702 7145 3711
rect 7401 3702 7479 3711
rect 7739 3702 7817 3711
rect 8073 3702 8151 3711
rect 8411 3702 8489 3711
rect 8747 3702 8825 3711
rect 9083 3702 9161 3711
rect 9419 3702 9497 3711
rect 9755 3702 9833 3711
rect 10091 3702 10169 3711
rect 10427 3702 10505 3711
rect 10763 3702 10841 3711
rect 11099 3702 11177 3711
rect 1264 3698 11214 3702
rect 1264 3646 1294 3698
rect 1346 3646 1730 3698
rect 1782 3646 2166 3698
rect 2218 3646 2602 3698
rect 2654 3646 3038 3698
rect 3090 3646 3384 3698
rect 3436 3646 3720 3698
rect 3772 3646 4056 3698
rect 4108 3646 4392 3698
rect 4444 3646 4728 3698
rect 4780 3646 5064 3698
rect 5116 3646 5400 3698
rect 5452 3646 5734 3698
rect 5786 3646 6070 3698
rect 6122 3646 6406 3698
rect 6458 3646 6742 3698
rect 6794 3646 7080 3698
rect 7132 3646 7414 3698
rect 7466 3646 7752 3698
rect 7804 3646 8086 3698
rect 8138 3646 8424 3698
rect 8476 3646 8760 3698
rect 8812 3646 9096 3698
rect 9148 3646 9432 3698
rect 9484 3646 9768 3698
rect 9820 3646 10104 3698
rect 10156 3646 10440 3698
rect 10492 3646 10776 3698
rect 10828 3646 11112 3698
rect 11164 3646 11214 3698
rect 1264 3642 11214 3646
rect 1281 3633 1359 3642
rect 1717 3633 1795 3642
rect 2153 3633 2231 3642
rect 2589 3633 2667 3642
rect 3025 3633 3103 3642
rect 3371 3633 3449 3642
rect 3707 3633 3785 3642
rect 4043 3633 4121 3642
rect 4379 3633 4457 3642
rect 4715 3633 4793 3642
rect 5051 3633 5129 3642
rect 5387 3633 5465 3642
rect 5721 3633 5799 3642
rect 6057 3633 6135 3642
rect 6393 3633 6471 3642
rect 6729 3633 6807 3642
rect 7067 3633 7145 3642
rect 7401 3633 7479 3642
rect 7739 3633 7817 3642
rect 8073 3633 8151 3642
rect 8411 3633 8489 3642
rect 8747 3633 8825 3642
rect 9083 3633 9161 3642
rect 9419 3633 9497 3642
rect 9755 3633 9833 3642
rect 10091 3633 10169 3642
rect 10427 3633 10505 3642
rect 10763 3633 10841 3642
rect 11099 3633 11177 3642
rect 645 3566 723 3575
rect 13115 3566 13197 3577
rect 628 3564 13216 3566
rect 628 3562 13128 3564
rect 628 3510 658 3562
rect 710 3510 13128 3562
rect 628 3508 13128 3510
rect 13184 3508 13216 3564
rect 628 3506 13216 3508
rect 645 3497 723 3506
rect 13115 3495 13197 3506
rect 11775 3430 11853 3439
rect 12061 3430 12139 3439
rect 13943 3430 14025 3441
rect 11758 3428 14044 3430
rect 11758 3426 13956 3428
rect 11758 3374 11788 3426
rect 11840 3374 12074 3426
rect 12126 3374 13956 3426
rect 11758 3372 13956 3374
rect 14012 3372 14044 3428
rect 11758 3370 14044 3372
rect 11775 3361 11853 3370
rect 12061 3361 12139 3370
rect 13943 3359 14025 3370
rect 475 2990 557 3003
rect 10957 2992 11035 3001
rect 13115 2992 13197 3003
rect 475 2934 488 2990
rect 544 2934 557 2990
rect 475 2921 557 2934
rect 10956 2990 13216 2992
rect 10956 2988 13128 2990
rect 10956 2936 10970 2988
rect 11022 2936 13128 2988
rect 10956 2934 13128 2936
rect 13184 2934 13216 2990
rect 10956 2932 13216 2934
rect 10957 2923 11035 2932
rect 13115 2921 13197 2932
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
rect 13956 7860 14012 7916
rect 12576 7724 12632 7780
rect 13680 7588 13736 7644
rect 13404 7452 13460 7508
rect 13680 5956 13736 6012
rect 13404 5820 13460 5876
rect 13956 5684 14012 5740
rect 13128 5548 13184 5604
rect 12852 5412 12908 5468
rect 12576 5276 12632 5332
rect 13680 3916 13736 3972
rect 13404 3780 13460 3836
rect 13128 3508 13184 3564
rect 13956 3372 14012 3428
rect 488 2934 544 2990
rect 13128 2934 13184 2990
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
rect 456 2990 576 10603
rect 13924 7916 14044 7948
rect 13924 7860 13956 7916
rect 14012 7860 14044 7916
rect 456 2934 488 2990
rect 544 2934 576 2990
rect 456 2016 576 2934
rect 456 1960 488 2016
rect 544 1960 576 2016
rect 456 1928 576 1960
rect 12544 7780 12664 7812
rect 12544 7724 12576 7780
rect 12632 7724 12664 7780
rect 12544 5332 12664 7724
rect 13648 7644 13768 7676
rect 13648 7588 13680 7644
rect 13736 7588 13768 7644
rect 13372 7508 13492 7540
rect 13372 7452 13404 7508
rect 13460 7452 13492 7508
rect 13372 5876 13492 7452
rect 13372 5820 13404 5876
rect 13460 5820 13492 5876
rect 13096 5604 13216 5636
rect 13096 5548 13128 5604
rect 13184 5548 13216 5604
rect 12544 5276 12576 5332
rect 12632 5276 12664 5332
rect 12544 1524 12664 5276
rect 12820 5468 12940 5500
rect 12820 5412 12852 5468
rect 12908 5412 12940 5468
rect 12820 2182 12940 5412
rect 13096 3564 13216 5548
rect 13372 3836 13492 5820
rect 13648 6012 13768 7588
rect 13648 5956 13680 6012
rect 13736 5956 13768 6012
rect 13648 3972 13768 5956
rect 13924 5740 14044 7860
rect 13924 5684 13956 5740
rect 14012 5684 14044 5740
rect 13924 5193 14044 5684
rect 13911 5180 14057 5193
rect 13911 5060 13924 5180
rect 14044 5060 14057 5180
rect 13911 5047 14057 5060
rect 13648 3916 13680 3972
rect 13736 3916 13768 3972
rect 13648 3884 13768 3916
rect 13372 3780 13404 3836
rect 13460 3780 13492 3836
rect 13372 3748 13492 3780
rect 13096 3508 13128 3564
rect 13184 3508 13216 3564
rect 13096 2990 13216 3508
rect 13924 3428 14044 5047
rect 13924 3372 13956 3428
rect 14012 3372 14044 3428
rect 13924 3340 14044 3372
rect 13096 2934 13128 2990
rect 13184 2934 13216 2990
rect 13096 2902 13216 2934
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
transform 1 0 3504 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_10
timestamp 0
transform 1 0 4512 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_11
timestamp 0
transform 1 0 4848 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_14
timestamp 0
transform 1 0 5856 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_15
timestamp 0
transform 1 0 6192 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_18
timestamp 0
transform 1 0 7200 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_19
timestamp 0
transform 1 0 7536 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_22
timestamp 0
transform 1 0 8544 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_23
timestamp 0
transform 1 0 8880 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_26
timestamp 0
transform 1 0 9888 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_27
timestamp 0
transform 1 0 10224 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM1_30
timestamp 0
transform 1 0 11232 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_8
timestamp 0
transform 1 0 3840 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_9
timestamp 0
transform 1 0 4176 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_12
timestamp 0
transform 1 0 5184 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_13
timestamp 0
transform 1 0 5520 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_16
timestamp 0
transform 1 0 6528 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_17
timestamp 0
transform 1 0 6864 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_20
timestamp 0
transform 1 0 7872 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_21
timestamp 0
transform 1 0 8208 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_24
timestamp 0
transform 1 0 9216 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_25
timestamp 0
transform 1 0 9552 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_28
timestamp 0
transform 1 0 10560 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__nfet_01v8_CNYHUK  xM2_29
timestamp 0
transform 1 0 10896 0 1 4521
box -108 -457 108 457
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_1
timestamp 0
transform 1 0 524 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_4
timestamp 0
transform 1 0 1748 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_5
timestamp 0
transform 1 0 2156 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_8
timestamp 0
transform 1 0 3380 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM3_9
timestamp 0
transform 1 0 3788 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_2
timestamp 0
transform 1 0 932 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_3
timestamp 0
transform 1 0 1340 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_6
timestamp 0
transform 1 0 2564 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_7
timestamp 0
transform 1 0 2972 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__pfet_01v8_4VGUPF  xM4_10
timestamp 0
transform 1 0 4196 0 1 6648
box -144 -544 144 578
use sky130_fd_pr__nfet_01v8_6LBLR2  xMB_1
timestamp 0
transform 1 0 538 0 1 4321
box -158 -257 158 257
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_15
timestamp 0
transform 1 0 6986 0 1 6668
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_16
timestamp 0
transform 1 0 8494 0 1 6668
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_17
timestamp 0
transform 1 0 10002 0 1 6668
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_P4HK2Q  xMDEC_18
timestamp 0
transform 1 0 11510 0 1 6668
box -694 -564 694 598
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR2_12
timestamp 0
transform 1 0 5137 0 1 6537
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR2_13
timestamp 0
transform 1 0 5495 0 1 6537
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR_11
timestamp 0
transform 1 0 4779 0 1 6537
box -119 -433 119 467
use sky130_fd_pr__pfet_01v8_JHEPHC  xMR_14
timestamp 0
transform 1 0 5853 0 1 6537
box -119 -433 119 467
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_2
timestamp 0
transform 1 0 1174 0 1 4601
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_3
timestamp 0
transform 1 0 1610 0 1 4601
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_4
timestamp 0
transform 1 0 2046 0 1 4601
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_5
timestamp 0
transform 1 0 2482 0 1 4601
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_6DUX34  xMT_6
timestamp 0
transform 1 0 2918 0 1 4601
box -158 -537 158 537
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_31
timestamp 0
transform 1 0 11743 0 1 4321
box -83 -257 83 257
use sky130_fd_pr__nfet_01v8_WLUL23  xMTR_32
timestamp 0
transform 1 0 12029 0 1 4321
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
flabel metal2 13662 5938 13754 6030 0 FreeSans 3 0 0 0 VPON
port 1 nsew signal bidirectional
flabel metal2 13938 5666 14030 5758 0 FreeSans 3 0 0 0 VBREF
port 2 nsew signal bidirectional
flabel metal1 0 0 60 408 0 FreeSans 3 0 0 0 VSS
port 3 nsew ground bidirectional
flabel metal1 0 10472 14260 10880 0 FreeSans 3 0 0 0 VDD
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 14260 10880
<< end >>
