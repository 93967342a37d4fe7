v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p_TXP lab=TXP}
C {devices/ipin.sym} -200 90 0 0 {name=p_TXN lab=TXN}
C {devices/opin.sym} -200 120 0 0 {name=p_VB lab=VB}
C {devices/ipin.sym} -200 150 0 0 {name=p_VCMREF lab=VCMREF}
C {devices/ipin.sym} -200 180 0 0 {name=p_VBREF lab=VBREF}
C {devices/ipin.sym} -200 210 0 0 {name=p_PH1 lab=PH1}
C {devices/ipin.sym} -200 240 0 0 {name=p_PH1B lab=PH1B}
C {devices/ipin.sym} -200 270 0 0 {name=p_PH2 lab=PH2}
C {devices/ipin.sym} -200 300 0 0 {name=p_PH2B lab=PH2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 -30.0 0 0 {name=l1 lab=TXP}
C {devices/lab_pin.sym} 200.0 30.0 0 0 {name=l2 lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 -30.0 0 0 {name=l3 lab=TXN}
C {devices/lab_pin.sym} 400.0 30.0 0 0 {name=l4 lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3
model=cap_mim_m3_1
W=17.1
L=17.1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 -30.0 0 0 {name=l5 lab=T3}
C {devices/lab_pin.sym} 600.0 30.0 0 0 {name=l6 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C4
model=cap_mim_m3_1
W=17.1
L=17.1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 -30.0 0 0 {name=l7 lab=T4}
C {devices/lab_pin.sym} 800.0 30.0 0 0 {name=l8 lab=B4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RSP
model=res_high_po_0p35
L=16
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 -30.0 0 0 {name=l9 lab=TXP}
C {devices/lab_pin.sym} 1000.0 30.0 0 0 {name=l10 lab=CMS}
C {devices/lab_pin.sym} 980.0 0.0 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RSN
model=res_high_po_0p35
L=16
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 -30.0 0 0 {name=l12 lab=TXN}
C {devices/lab_pin.sym} 1200.0 30.0 0 0 {name=l13 lab=CMS}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=XT1N
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l15 lab=T3}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l16 lab=PH1}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l17 lab=VCMREF}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=XT1P
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 30.0 0 0 {name=l19 lab=T3}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l20 lab=PH1B}
C {devices/lab_pin.sym} 1620.0 -30.0 0 0 {name=l21 lab=VCMREF}
C {devices/lab_pin.sym} 1620.0 0.0 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=XT2N
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 120.0 0 0 {name=l23 lab=B3}
C {devices/lab_pin.sym} 180.0 150.0 0 0 {name=l24 lab=PH1}
C {devices/lab_pin.sym} 220.0 180.0 0 0 {name=l25 lab=VBREF}
C {devices/lab_pin.sym} 220.0 150.0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=XT2P
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 180.0 0 0 {name=l27 lab=B3}
C {devices/lab_pin.sym} 380.0 150.0 0 0 {name=l28 lab=PH1B}
C {devices/lab_pin.sym} 420.0 120.0 0 0 {name=l29 lab=VBREF}
C {devices/lab_pin.sym} 420.0 150.0 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=XT3N
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 120.0 0 0 {name=l31 lab=T3}
C {devices/lab_pin.sym} 580.0 150.0 0 0 {name=l32 lab=PH2}
C {devices/lab_pin.sym} 620.0 180.0 0 0 {name=l33 lab=CMS}
C {devices/lab_pin.sym} 620.0 150.0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=XT3P
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 180.0 0 0 {name=l35 lab=T3}
C {devices/lab_pin.sym} 780.0 150.0 0 0 {name=l36 lab=PH2B}
C {devices/lab_pin.sym} 820.0 120.0 0 0 {name=l37 lab=CMS}
C {devices/lab_pin.sym} 820.0 150.0 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=XT4N
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 120.0 0 0 {name=l39 lab=B3}
C {devices/lab_pin.sym} 980.0 150.0 0 0 {name=l40 lab=PH2}
C {devices/lab_pin.sym} 1020.0 180.0 0 0 {name=l41 lab=VB}
C {devices/lab_pin.sym} 1020.0 150.0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=XT4P
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 180.0 0 0 {name=l43 lab=B3}
C {devices/lab_pin.sym} 1180.0 150.0 0 0 {name=l44 lab=PH2B}
C {devices/lab_pin.sym} 1220.0 120.0 0 0 {name=l45 lab=VB}
C {devices/lab_pin.sym} 1220.0 150.0 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=XT5N
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 120.0 0 0 {name=l47 lab=T4}
C {devices/lab_pin.sym} 1380.0 150.0 0 0 {name=l48 lab=PH1}
C {devices/lab_pin.sym} 1420.0 180.0 0 0 {name=l49 lab=VCMREF}
C {devices/lab_pin.sym} 1420.0 150.0 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 150 0 0 {name=XT5P
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 180.0 0 0 {name=l51 lab=T4}
C {devices/lab_pin.sym} 1580.0 150.0 0 0 {name=l52 lab=PH1B}
C {devices/lab_pin.sym} 1620.0 120.0 0 0 {name=l53 lab=VCMREF}
C {devices/lab_pin.sym} 1620.0 150.0 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=XT6N
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 270.0 0 0 {name=l55 lab=B4}
C {devices/lab_pin.sym} 180.0 300.0 0 0 {name=l56 lab=PH1}
C {devices/lab_pin.sym} 220.0 330.0 0 0 {name=l57 lab=VBREF}
C {devices/lab_pin.sym} 220.0 300.0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=XT6P
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 330.0 0 0 {name=l59 lab=B4}
C {devices/lab_pin.sym} 380.0 300.0 0 0 {name=l60 lab=PH1B}
C {devices/lab_pin.sym} 420.0 270.0 0 0 {name=l61 lab=VBREF}
C {devices/lab_pin.sym} 420.0 300.0 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=XT7N
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 270.0 0 0 {name=l63 lab=T4}
C {devices/lab_pin.sym} 580.0 300.0 0 0 {name=l64 lab=PH2}
C {devices/lab_pin.sym} 620.0 330.0 0 0 {name=l65 lab=CMS}
C {devices/lab_pin.sym} 620.0 300.0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=XT7P
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 330.0 0 0 {name=l67 lab=T4}
C {devices/lab_pin.sym} 780.0 300.0 0 0 {name=l68 lab=PH2B}
C {devices/lab_pin.sym} 820.0 270.0 0 0 {name=l69 lab=CMS}
C {devices/lab_pin.sym} 820.0 300.0 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=XT8N
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 270.0 0 0 {name=l71 lab=B4}
C {devices/lab_pin.sym} 980.0 300.0 0 0 {name=l72 lab=PH2}
C {devices/lab_pin.sym} 1020.0 330.0 0 0 {name=l73 lab=VB}
C {devices/lab_pin.sym} 1020.0 300.0 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=XT8P
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 330.0 0 0 {name=l75 lab=B4}
C {devices/lab_pin.sym} 1180.0 300.0 0 0 {name=l76 lab=PH2B}
C {devices/lab_pin.sym} 1220.0 270.0 0 0 {name=l77 lab=VB}
C {devices/lab_pin.sym} 1220.0 300.0 0 0 {name=l78 lab=VDD}
