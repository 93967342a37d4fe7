v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/opin.sym} -200 60 0 0 {name=p_VPON lab=VPON}
C {devices/opin.sym} -200 90 0 0 {name=p_VBREF lab=VBREF}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RXT0
model=res_high_po_0p35
L=19.21
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 -30.0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200.0 30.0 0 0 {name=l2 lab=RXT_1}
C {devices/lab_pin.sym} 180.0 0.0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RXT1
model=res_high_po_0p35
L=19.21
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 -30.0 0 0 {name=l4 lab=RXT_1}
C {devices/lab_pin.sym} 400.0 30.0 0 0 {name=l5 lab=VX}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RXB0
model=res_high_po_0p35
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 -30.0 0 0 {name=l7 lab=VX}
C {devices/lab_pin.sym} 600.0 30.0 0 0 {name=l8 lab=RXB_1}
C {devices/lab_pin.sym} 580.0 0.0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RXB1
model=res_high_po_0p35
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 -30.0 0 0 {name=l10 lab=RXB_1}
C {devices/lab_pin.sym} 800.0 30.0 0 0 {name=l11 lab=RXB_2}
C {devices/lab_pin.sym} 780.0 0.0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RXB2
model=res_high_po_0p35
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 -30.0 0 0 {name=l13 lab=RXB_2}
C {devices/lab_pin.sym} 1000.0 30.0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 980.0 0.0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RB
model=res_high_po_0p35
L=50
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 -30.0 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1200.0 30.0 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l19 lab=NB}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l20 lab=NB}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT
L=1
W=24
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 -30.0 0 0 {name=l23 lab=TL}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l24 lab=NB}
C {devices/lab_pin.sym} 1620.0 30.0 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1620.0 0.0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M1
L=0.5
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 120.0 0 0 {name=l27 lab=M1D}
C {devices/lab_pin.sym} 180.0 150.0 0 0 {name=l28 lab=X}
C {devices/lab_pin.sym} 220.0 180.0 0 0 {name=l29 lab=TL}
C {devices/lab_pin.sym} 220.0 150.0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M2
L=0.5
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 120.0 0 0 {name=l31 lab=VPON}
C {devices/lab_pin.sym} 380.0 150.0 0 0 {name=l32 lab=VX}
C {devices/lab_pin.sym} 420.0 180.0 0 0 {name=l33 lab=TL}
C {devices/lab_pin.sym} 420.0 150.0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M3
L=0.5
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 180.0 0 0 {name=l35 lab=M1D}
C {devices/lab_pin.sym} 580.0 150.0 0 0 {name=l36 lab=M1D}
C {devices/lab_pin.sym} 620.0 120.0 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 620.0 150.0 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M4
L=0.5
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 180.0 0 0 {name=l39 lab=VPON}
C {devices/lab_pin.sym} 780.0 150.0 0 0 {name=l40 lab=M1D}
C {devices/lab_pin.sym} 820.0 120.0 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820.0 150.0 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MR
L=0.25
W=3.69
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
ad=0.53505
as=1.0701
pd=3.98
ps=7.96}
C {devices/lab_pin.sym} 1020.0 180.0 0 0 {name=l43 lab=X}
C {devices/lab_pin.sym} 980.0 150.0 0 0 {name=l44 lab=VPON}
C {devices/lab_pin.sym} 1020.0 120.0 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1020.0 150.0 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 150 0 0 {name=RR0
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 120.0 0 0 {name=l47 lab=X}
C {devices/lab_pin.sym} 1200.0 180.0 0 0 {name=l48 lab=RR_1}
C {devices/lab_pin.sym} 1180.0 150.0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 150 0 0 {name=RR1
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 120.0 0 0 {name=l50 lab=RR_1}
C {devices/lab_pin.sym} 1400.0 180.0 0 0 {name=l51 lab=RR_2}
C {devices/lab_pin.sym} 1380.0 150.0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 150 0 0 {name=RR2
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 120.0 0 0 {name=l53 lab=RR_2}
C {devices/lab_pin.sym} 1600.0 180.0 0 0 {name=l54 lab=RR_3}
C {devices/lab_pin.sym} 1580.0 150.0 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RR3
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 270.0 0 0 {name=l56 lab=RR_3}
C {devices/lab_pin.sym} 200.0 330.0 0 0 {name=l57 lab=RR_4}
C {devices/lab_pin.sym} 180.0 300.0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RR4
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 270.0 0 0 {name=l59 lab=RR_4}
C {devices/lab_pin.sym} 400.0 330.0 0 0 {name=l60 lab=RR_5}
C {devices/lab_pin.sym} 380.0 300.0 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RR5
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 270.0 0 0 {name=l62 lab=RR_5}
C {devices/lab_pin.sym} 600.0 330.0 0 0 {name=l63 lab=RR_6}
C {devices/lab_pin.sym} 580.0 300.0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RR6
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 270.0 0 0 {name=l65 lab=RR_6}
C {devices/lab_pin.sym} 800.0 330.0 0 0 {name=l66 lab=RR_7}
C {devices/lab_pin.sym} 780.0 300.0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RR7
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 270.0 0 0 {name=l68 lab=RR_7}
C {devices/lab_pin.sym} 1000.0 330.0 0 0 {name=l69 lab=RR_8}
C {devices/lab_pin.sym} 980.0 300.0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RR8
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 270.0 0 0 {name=l71 lab=RR_8}
C {devices/lab_pin.sym} 1200.0 330.0 0 0 {name=l72 lab=RR_9}
C {devices/lab_pin.sym} 1180.0 300.0 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RR9
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 270.0 0 0 {name=l74 lab=RR_9}
C {devices/lab_pin.sym} 1400.0 330.0 0 0 {name=l75 lab=RR_10}
C {devices/lab_pin.sym} 1380.0 300.0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 300 0 0 {name=RR10
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 270.0 0 0 {name=l77 lab=RR_10}
C {devices/lab_pin.sym} 1600.0 330.0 0 0 {name=l78 lab=RR_11}
C {devices/lab_pin.sym} 1580.0 300.0 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 450 0 0 {name=RR11
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 420.0 0 0 {name=l80 lab=RR_11}
C {devices/lab_pin.sym} 200.0 480.0 0 0 {name=l81 lab=RR_12}
C {devices/lab_pin.sym} 180.0 450.0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 450 0 0 {name=RR12
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 420.0 0 0 {name=l83 lab=RR_12}
C {devices/lab_pin.sym} 400.0 480.0 0 0 {name=l84 lab=RR_13}
C {devices/lab_pin.sym} 380.0 450.0 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 450 0 0 {name=RR13
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 420.0 0 0 {name=l86 lab=RR_13}
C {devices/lab_pin.sym} 600.0 480.0 0 0 {name=l87 lab=RR_14}
C {devices/lab_pin.sym} 580.0 450.0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 450 0 0 {name=RR14
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 420.0 0 0 {name=l89 lab=RR_14}
C {devices/lab_pin.sym} 800.0 480.0 0 0 {name=l90 lab=RR_15}
C {devices/lab_pin.sym} 780.0 450.0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 450 0 0 {name=RR15
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 420.0 0 0 {name=l92 lab=RR_15}
C {devices/lab_pin.sym} 1000.0 480.0 0 0 {name=l93 lab=RR_16}
C {devices/lab_pin.sym} 980.0 450.0 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 450 0 0 {name=RR16
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 420.0 0 0 {name=l95 lab=RR_16}
C {devices/lab_pin.sym} 1200.0 480.0 0 0 {name=l96 lab=RR_17}
C {devices/lab_pin.sym} 1180.0 450.0 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 450 0 0 {name=RR17
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 420.0 0 0 {name=l98 lab=RR_17}
C {devices/lab_pin.sym} 1400.0 480.0 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1380.0 450.0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MR2
L=0.25
W=3.69
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
ad=0.53505
as=1.0701
pd=3.98
ps=7.96}
C {devices/lab_pin.sym} 1620.0 480.0 0 0 {name=l101 lab=VBREF}
C {devices/lab_pin.sym} 1580.0 450.0 0 0 {name=l102 lab=VPON}
C {devices/lab_pin.sym} 1620.0 420.0 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1620.0 450.0 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MTR
L=0.25
W=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
ad=0.29
as=0.58
pd=2.29
ps=4.58}
C {devices/lab_pin.sym} 220.0 570.0 0 0 {name=l105 lab=VBREF}
C {devices/lab_pin.sym} 180.0 600.0 0 0 {name=l106 lab=VBREF}
C {devices/lab_pin.sym} 220.0 630.0 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 220.0 600.0 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CBR
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 570.0 0 0 {name=l109 lab=VBREF}
C {devices/lab_pin.sym} 400.0 630.0 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MDEC
L=6
W=10
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 630.0 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 580.0 600.0 0 0 {name=l112 lab=VPON}
C {devices/lab_pin.sym} 620.0 570.0 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 620.0 600.0 0 0 {name=l114 lab=VDD}
