magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1295 1695 1295 1717
rect -1341 1691 1341 1695
rect -1353 -1660 1353 1691
rect -1341 -1664 1341 -1660
rect -1295 -1748 1295 -1664
<< nmoslvt >>
rect -35 -369 35 431
<< ndiff >>
rect -93 419 -35 431
rect -93 -357 -81 419
rect -47 -357 -35 419
rect -93 -369 -35 -357
rect 35 419 93 431
rect 35 -357 47 419
rect 81 -357 93 419
rect 35 -369 93 -357
<< ndiffc >>
rect -81 -357 -47 419
rect 47 -357 81 419
<< poly >>
rect -35 431 35 457
rect -35 -407 35 -369
rect -35 -441 -19 -407
rect 19 -441 35 -407
rect -35 -457 35 -441
<< polycont >>
rect -19 -441 19 -407
<< locali >>
rect -81 419 -47 435
rect -81 -373 -47 -357
rect 47 419 81 435
rect 47 -373 81 -357
rect -35 -441 -19 -407
rect 19 -441 35 -407
<< viali >>
rect -81 -357 -47 419
rect 47 -357 81 419
rect -19 -441 19 -407
<< metal1 >>
rect -87 419 -41 431
rect -87 -357 -81 419
rect -47 -357 -41 419
rect -87 -369 -41 -357
rect 41 419 87 431
rect 41 -357 47 419
rect 81 -357 87 419
rect 41 -369 87 -357
rect -31 -407 31 -401
rect -31 -441 -19 -407
rect 19 -441 31 -407
rect -31 -447 31 -441
<< properties >>
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 4 l 0.35 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
