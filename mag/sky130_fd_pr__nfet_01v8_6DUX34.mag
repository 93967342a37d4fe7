magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1744 1360 1828
rect -1406 1740 1406 1744
rect -1418 -1771 1418 1740
rect -1406 -1775 1406 -1771
rect -1360 -1797 1360 -1775
<< nmos >>
rect -100 -511 100 449
<< ndiff >>
rect -158 437 -100 449
rect -158 -499 -146 437
rect -112 -499 -100 437
rect -158 -511 -100 -499
rect 100 437 158 449
rect 100 -499 112 437
rect 146 -499 158 437
rect 100 -511 158 -499
<< ndiffc >>
rect -146 -499 -112 437
rect 112 -499 146 437
<< poly >>
rect -100 521 100 537
rect -100 487 -84 521
rect 84 487 100 521
rect -100 449 100 487
rect -100 -537 100 -511
<< polycont >>
rect -84 487 84 521
<< locali >>
rect -100 487 -84 521
rect 84 487 100 521
rect -146 437 -112 453
rect -146 -515 -112 -499
rect 112 437 146 453
rect 112 -515 146 -499
<< viali >>
rect -84 487 84 521
rect -146 -499 -112 437
rect 112 -499 146 437
<< metal1 >>
rect -96 521 96 527
rect -96 487 -84 521
rect 84 487 96 521
rect -96 481 96 487
rect -152 437 -106 449
rect -152 -499 -146 437
rect -112 -499 -106 437
rect -152 -511 -106 -499
rect 106 437 152 449
rect 106 -499 112 437
rect 146 -499 152 437
rect 106 -511 152 -499
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 4.8 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
