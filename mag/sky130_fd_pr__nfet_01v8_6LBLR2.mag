magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1464 1360 1548
rect -1406 1460 1406 1464
rect -1418 -1491 1418 1460
rect -1406 -1495 1406 -1491
rect -1360 -1517 1360 -1495
<< nmos >>
rect -100 -231 100 169
<< ndiff >>
rect -158 157 -100 169
rect -158 -219 -146 157
rect -112 -219 -100 157
rect -158 -231 -100 -219
rect 100 157 158 169
rect 100 -219 112 157
rect 146 -219 158 157
rect 100 -231 158 -219
<< ndiffc >>
rect -146 -219 -112 157
rect 112 -219 146 157
<< poly >>
rect -100 241 100 257
rect -100 207 -84 241
rect 84 207 100 241
rect -100 169 100 207
rect -100 -257 100 -231
<< polycont >>
rect -84 207 84 241
<< locali >>
rect -100 207 -84 241
rect 84 207 100 241
rect -146 157 -112 173
rect -146 -235 -112 -219
rect 112 157 146 173
rect 112 -235 146 -219
<< viali >>
rect -84 207 84 241
rect -146 -219 -112 157
rect 112 -219 146 157
<< metal1 >>
rect -96 241 96 247
rect -96 207 -84 241
rect 84 207 96 241
rect -96 201 96 207
rect -152 157 -106 169
rect -152 -219 -146 157
rect -112 -219 -106 157
rect -152 -231 -106 -219
rect 106 157 152 169
rect 106 -219 112 157
rect 146 -219 152 157
rect 106 -231 152 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.0 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
