magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1295 1395 1295 1417
rect -1341 1391 1341 1395
rect -1353 -1360 1353 1391
rect -1341 -1364 1341 -1360
rect -1295 -1448 1295 -1364
<< nmoslvt >>
rect -35 -69 35 131
<< ndiff >>
rect -93 119 -35 131
rect -93 -57 -81 119
rect -47 -57 -35 119
rect -93 -69 -35 -57
rect 35 119 93 131
rect 35 -57 47 119
rect 81 -57 93 119
rect 35 -69 93 -57
<< ndiffc >>
rect -81 -57 -47 119
rect 47 -57 81 119
<< poly >>
rect -35 131 35 157
rect -35 -107 35 -69
rect -35 -141 -19 -107
rect 19 -141 35 -107
rect -35 -157 35 -141
<< polycont >>
rect -19 -141 19 -107
<< locali >>
rect -81 119 -47 135
rect -81 -73 -47 -57
rect 47 119 81 135
rect 47 -73 81 -57
rect -35 -141 -19 -107
rect 19 -141 35 -107
<< viali >>
rect -81 -57 -47 119
rect 47 -57 81 119
rect -19 -141 19 -107
<< metal1 >>
rect -87 119 -41 131
rect -87 -57 -81 119
rect -47 -57 -41 119
rect -87 -69 -41 -57
rect 41 119 87 131
rect 41 -57 47 119
rect 81 -57 87 119
rect 41 -69 87 -57
rect -31 -107 31 -101
rect -31 -141 -19 -107
rect 19 -141 31 -107
rect -31 -147 31 -141
<< properties >>
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 1 l 0.35 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
