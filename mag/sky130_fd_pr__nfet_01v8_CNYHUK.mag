magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1310 1664 1310 1748
rect -1356 1660 1356 1664
rect -1368 -1691 1368 1660
rect -1356 -1695 1356 -1691
rect -1310 -1717 1310 -1695
<< nmos >>
rect -50 -431 50 369
<< ndiff >>
rect -108 357 -50 369
rect -108 -419 -96 357
rect -62 -419 -50 357
rect -108 -431 -50 -419
rect 50 357 108 369
rect 50 -419 62 357
rect 96 -419 108 357
rect 50 -431 108 -419
<< ndiffc >>
rect -96 -419 -62 357
rect 62 -419 96 357
<< poly >>
rect -50 441 50 457
rect -50 407 -34 441
rect 34 407 50 441
rect -50 369 50 407
rect -50 -457 50 -431
<< polycont >>
rect -34 407 34 441
<< locali >>
rect -50 407 -34 441
rect 34 407 50 441
rect -96 357 -62 373
rect -96 -435 -62 -419
rect 62 357 96 373
rect 62 -435 96 -419
<< viali >>
rect -34 407 34 441
rect -96 -419 -62 357
rect 62 -419 96 357
<< metal1 >>
rect -46 441 46 447
rect -46 407 -34 441
rect 34 407 46 441
rect -46 401 46 407
rect -102 357 -56 369
rect -102 -419 -96 357
rect -62 -419 -56 357
rect -102 -431 -56 -419
rect 56 357 102 369
rect 56 -419 62 357
rect 96 -419 102 357
rect 56 -431 102 -419
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 4.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
