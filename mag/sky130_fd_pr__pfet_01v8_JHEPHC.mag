magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1379 -1729 1379 1727
<< nwell >>
rect -119 -433 119 467
<< pmos >>
rect -25 -333 25 405
<< pdiff >>
rect -83 393 -25 405
rect -83 -321 -71 393
rect -37 -321 -25 393
rect -83 -333 -25 -321
rect 25 393 83 405
rect 25 -321 37 393
rect 71 -321 83 393
rect 25 -333 83 -321
<< pdiffc >>
rect -71 -321 -37 393
rect 37 -321 71 393
<< poly >>
rect -25 405 25 431
rect -25 -364 25 -333
rect -33 -380 33 -364
rect -33 -414 -17 -380
rect 17 -414 33 -380
rect -33 -430 33 -414
<< polycont >>
rect -17 -414 17 -380
<< locali >>
rect -71 393 -37 409
rect -71 -337 -37 -321
rect 37 393 71 409
rect 37 -337 71 -321
rect -33 -414 -17 -380
rect 17 -414 33 -380
<< viali >>
rect -71 -321 -37 393
rect 37 -321 71 393
rect -17 -414 17 -380
<< metal1 >>
rect -77 393 -31 405
rect -77 -321 -71 393
rect -37 -321 -31 393
rect -77 -333 -31 -321
rect 31 393 77 405
rect 31 -321 37 393
rect 71 -321 77 393
rect 31 -333 77 -321
rect -29 -380 29 -374
rect -29 -414 -17 -380
rect 17 -414 29 -380
rect -29 -420 29 -414
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 3.69 l 0.25 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
