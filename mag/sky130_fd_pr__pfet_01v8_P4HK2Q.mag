magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1954 -1860 1954 1858
<< nwell >>
rect -694 -564 694 598
<< pmos >>
rect -600 -464 600 536
<< pdiff >>
rect -658 524 -600 536
rect -658 -452 -646 524
rect -612 -452 -600 524
rect -658 -464 -600 -452
rect 600 524 658 536
rect 600 -452 612 524
rect 646 -452 658 524
rect 600 -464 658 -452
<< pdiffc >>
rect -646 -452 -612 524
rect 612 -452 646 524
<< poly >>
rect -600 536 600 562
rect -600 -511 600 -464
rect -600 -545 -584 -511
rect 584 -545 600 -511
rect -600 -561 600 -545
<< polycont >>
rect -584 -545 584 -511
<< locali >>
rect -646 524 -612 540
rect -646 -468 -612 -452
rect 612 524 646 540
rect 612 -468 646 -452
rect -600 -545 -584 -511
rect 584 -545 600 -511
<< viali >>
rect -646 -452 -612 524
rect 612 -452 646 524
rect -584 -545 584 -511
<< metal1 >>
rect -652 524 -606 536
rect -652 -452 -646 524
rect -612 -452 -606 524
rect -652 -464 -606 -452
rect 606 524 652 536
rect 606 -452 612 524
rect 646 -452 652 524
rect 606 -464 652 -452
rect -596 -511 596 -505
rect -596 -545 -584 -511
rect 584 -545 596 -511
rect -596 -551 596 -545
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 5.0 l 6 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
