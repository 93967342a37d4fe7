magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1664 1360 1748
rect -1406 1660 1406 1664
rect -1418 -1691 1418 1660
rect -1406 -1695 1406 -1691
rect -1360 -1717 1360 -1695
<< nmos >>
rect -100 -431 100 369
<< ndiff >>
rect -158 357 -100 369
rect -158 -419 -146 357
rect -112 -419 -100 357
rect -158 -431 -100 -419
rect 100 357 158 369
rect 100 -419 112 357
rect 146 -419 158 357
rect 100 -431 158 -419
<< ndiffc >>
rect -146 -419 -112 357
rect 112 -419 146 357
<< poly >>
rect -100 441 100 457
rect -100 407 -84 441
rect 84 407 100 441
rect -100 369 100 407
rect -100 -457 100 -431
<< polycont >>
rect -84 407 84 441
<< locali >>
rect -100 407 -84 441
rect 84 407 100 441
rect -146 357 -112 373
rect -146 -435 -112 -419
rect 112 357 146 373
rect 112 -435 146 -419
<< viali >>
rect -84 407 84 441
rect -146 -419 -112 357
rect 112 -419 146 357
<< metal1 >>
rect -96 441 96 447
rect -96 407 -84 441
rect 84 407 96 441
rect -96 401 96 407
rect -152 357 -106 369
rect -152 -419 -146 357
rect -112 -419 -106 357
rect -152 -431 -106 -419
rect 106 357 152 369
rect 106 -419 112 357
rect 146 -419 152 357
rect 106 -431 152 -419
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 4.0 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
