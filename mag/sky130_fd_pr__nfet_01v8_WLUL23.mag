magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 1464 1293 1548
rect -1331 1460 1331 1464
rect -1343 -1491 1343 1460
rect -1331 -1495 1331 -1491
rect -1285 -1517 1285 -1495
<< nmos >>
rect -25 -231 25 169
<< ndiff >>
rect -83 157 -25 169
rect -83 -219 -71 157
rect -37 -219 -25 157
rect -83 -231 -25 -219
rect 25 157 83 169
rect 25 -219 37 157
rect 71 -219 83 157
rect 25 -231 83 -219
<< ndiffc >>
rect -71 -219 -37 157
rect 37 -219 71 157
<< poly >>
rect -33 241 33 257
rect -33 207 -17 241
rect 17 207 33 241
rect -33 191 33 207
rect -25 169 25 191
rect -25 -257 25 -231
<< polycont >>
rect -17 207 17 241
<< locali >>
rect -33 207 -17 241
rect 17 207 33 241
rect -71 157 -37 173
rect -71 -235 -37 -219
rect 37 157 71 173
rect 37 -235 71 -219
<< viali >>
rect -17 207 17 241
rect -71 -219 -37 157
rect 37 -219 71 157
<< metal1 >>
rect -29 241 29 247
rect -29 207 -17 241
rect 17 207 29 241
rect -29 201 29 207
rect -77 157 -31 169
rect -77 -219 -71 157
rect -37 -219 -31 157
rect -77 -231 -31 -219
rect 31 157 77 169
rect 31 -219 37 157
rect 71 -219 77 157
rect 31 -231 77 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.0 l 0.25 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
