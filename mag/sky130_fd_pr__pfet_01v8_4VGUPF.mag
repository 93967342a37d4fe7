magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1404 -1840 1404 1838
<< nwell >>
rect -144 -544 144 578
<< pmos >>
rect -50 -444 50 516
<< pdiff >>
rect -108 504 -50 516
rect -108 -432 -96 504
rect -62 -432 -50 504
rect -108 -444 -50 -432
rect 50 504 108 516
rect 50 -432 62 504
rect 96 -432 108 504
rect 50 -444 108 -432
<< pdiffc >>
rect -96 -432 -62 504
rect 62 -432 96 504
<< poly >>
rect -50 516 50 542
rect -50 -491 50 -444
rect -50 -525 -34 -491
rect 34 -525 50 -491
rect -50 -541 50 -525
<< polycont >>
rect -34 -525 34 -491
<< locali >>
rect -96 504 -62 520
rect -96 -448 -62 -432
rect 62 504 96 520
rect 62 -448 96 -432
rect -50 -525 -34 -491
rect 34 -525 50 -491
<< viali >>
rect -96 -432 -62 504
rect 62 -432 96 504
rect -34 -525 34 -491
<< metal1 >>
rect -102 504 -56 516
rect -102 -432 -96 504
rect -62 -432 -56 504
rect -102 -444 -56 -432
rect 56 504 102 516
rect 56 -432 62 504
rect 96 -432 102 504
rect 56 -444 102 -432
rect -46 -491 46 -485
rect -46 -525 -34 -491
rect 34 -525 46 -491
rect -46 -531 46 -525
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.8 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
