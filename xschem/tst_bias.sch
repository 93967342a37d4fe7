v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p_VX lab=VX}
C {devices/opin.sym} -200 90 0 0 {name=p_VPON lab=VPON}
C {devices/opin.sym} -200 120 0 0 {name=p_VBREF lab=VBREF}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RB
model=res_high_po_0p35
L=50
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 -30.0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200.0 30.0 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 180.0 0.0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l4 lab=NB}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT
L=1
W=24
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 -30.0 0 0 {name=l8 lab=TL}
C {devices/lab_pin.sym} 580.0 0.0 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 620.0 30.0 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620.0 0.0 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1
L=0.5
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 -30.0 0 0 {name=l12 lab=M1D}
C {devices/lab_pin.sym} 780.0 0.0 0 0 {name=l13 lab=X}
C {devices/lab_pin.sym} 820.0 30.0 0 0 {name=l14 lab=TL}
C {devices/lab_pin.sym} 820.0 0.0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2
L=0.5
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 -30.0 0 0 {name=l16 lab=VPON}
C {devices/lab_pin.sym} 980.0 0.0 0 0 {name=l17 lab=VX}
C {devices/lab_pin.sym} 1020.0 30.0 0 0 {name=l18 lab=TL}
C {devices/lab_pin.sym} 1020.0 0.0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3
L=0.5
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 30.0 0 0 {name=l20 lab=M1D}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l21 lab=M1D}
C {devices/lab_pin.sym} 1220.0 -30.0 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1220.0 0.0 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M4
L=0.5
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l24 lab=VPON}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l25 lab=M1D}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MR
L=0.25
W=3.69
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
ad=0.53505
as=0.668812
pd=3.98
ps=4.975}
C {devices/lab_pin.sym} 1620.0 30.0 0 0 {name=l28 lab=X}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l29 lab=VPON}
C {devices/lab_pin.sym} 1620.0 -30.0 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1620.0 0.0 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 150 0 0 {name=RR0
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 120.0 0 0 {name=l32 lab=X}
C {devices/lab_pin.sym} 200.0 180.0 0 0 {name=l33 lab=RR_0_1}
C {devices/lab_pin.sym} 180.0 150.0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 150 0 0 {name=RR1
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 120.0 0 0 {name=l35 lab=RR_0_1}
C {devices/lab_pin.sym} 400.0 180.0 0 0 {name=l36 lab=RR_0_2}
C {devices/lab_pin.sym} 380.0 150.0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 150 0 0 {name=RR2
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 120.0 0 0 {name=l38 lab=RR_0_2}
C {devices/lab_pin.sym} 600.0 180.0 0 0 {name=l39 lab=RR_0_3}
C {devices/lab_pin.sym} 580.0 150.0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 150 0 0 {name=RR3
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 120.0 0 0 {name=l41 lab=RR_0_3}
C {devices/lab_pin.sym} 800.0 180.0 0 0 {name=l42 lab=RR_0_4}
C {devices/lab_pin.sym} 780.0 150.0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 150 0 0 {name=RR4
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 120.0 0 0 {name=l44 lab=RR_0_4}
C {devices/lab_pin.sym} 1000.0 180.0 0 0 {name=l45 lab=RR_0_5}
C {devices/lab_pin.sym} 980.0 150.0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 150 0 0 {name=RR5
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 120.0 0 0 {name=l47 lab=RR_0_5}
C {devices/lab_pin.sym} 1200.0 180.0 0 0 {name=l48 lab=RR_0_6}
C {devices/lab_pin.sym} 1180.0 150.0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 150 0 0 {name=RR6
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 120.0 0 0 {name=l50 lab=RR_0_6}
C {devices/lab_pin.sym} 1400.0 180.0 0 0 {name=l51 lab=RR_0_7}
C {devices/lab_pin.sym} 1380.0 150.0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 150 0 0 {name=RR7
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 120.0 0 0 {name=l53 lab=RR_0_7}
C {devices/lab_pin.sym} 1600.0 180.0 0 0 {name=l54 lab=RR_0_8}
C {devices/lab_pin.sym} 1580.0 150.0 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RR8
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 270.0 0 0 {name=l56 lab=RR_0_8}
C {devices/lab_pin.sym} 200.0 330.0 0 0 {name=l57 lab=RR_0_9}
C {devices/lab_pin.sym} 180.0 300.0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RR9
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 270.0 0 0 {name=l59 lab=RR_0_9}
C {devices/lab_pin.sym} 400.0 330.0 0 0 {name=l60 lab=RR_0_10}
C {devices/lab_pin.sym} 380.0 300.0 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RR10
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 270.0 0 0 {name=l62 lab=RR_0_10}
C {devices/lab_pin.sym} 600.0 330.0 0 0 {name=l63 lab=RR_0_11}
C {devices/lab_pin.sym} 580.0 300.0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RR11
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 270.0 0 0 {name=l65 lab=RR_0_11}
C {devices/lab_pin.sym} 800.0 330.0 0 0 {name=l66 lab=RR_0_12}
C {devices/lab_pin.sym} 780.0 300.0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RR12
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 270.0 0 0 {name=l68 lab=RR_0_12}
C {devices/lab_pin.sym} 1000.0 330.0 0 0 {name=l69 lab=RR_0_13}
C {devices/lab_pin.sym} 980.0 300.0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RR13
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 270.0 0 0 {name=l71 lab=RR_0_13}
C {devices/lab_pin.sym} 1200.0 330.0 0 0 {name=l72 lab=RR_0_14}
C {devices/lab_pin.sym} 1180.0 300.0 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RR14
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 270.0 0 0 {name=l74 lab=RR_0_14}
C {devices/lab_pin.sym} 1400.0 330.0 0 0 {name=l75 lab=RR_0_15}
C {devices/lab_pin.sym} 1380.0 300.0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 300 0 0 {name=RR15
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 270.0 0 0 {name=l77 lab=RR_0_15}
C {devices/lab_pin.sym} 1600.0 330.0 0 0 {name=l78 lab=RR_0_16}
C {devices/lab_pin.sym} 1580.0 300.0 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 450 0 0 {name=RR16
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 420.0 0 0 {name=l80 lab=RR_0_16}
C {devices/lab_pin.sym} 200.0 480.0 0 0 {name=l81 lab=RR_0_17}
C {devices/lab_pin.sym} 180.0 450.0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 450 0 0 {name=RR17
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 420.0 0 0 {name=l83 lab=RR_0_17}
C {devices/lab_pin.sym} 400.0 480.0 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 380.0 450.0 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 450 0 0 {name=RR18
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 420.0 0 0 {name=l86 lab=X}
C {devices/lab_pin.sym} 600.0 480.0 0 0 {name=l87 lab=RR_1_1}
C {devices/lab_pin.sym} 580.0 450.0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 450 0 0 {name=RR19
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 420.0 0 0 {name=l89 lab=RR_1_1}
C {devices/lab_pin.sym} 800.0 480.0 0 0 {name=l90 lab=RR_1_2}
C {devices/lab_pin.sym} 780.0 450.0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 450 0 0 {name=RR20
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 420.0 0 0 {name=l92 lab=RR_1_2}
C {devices/lab_pin.sym} 1000.0 480.0 0 0 {name=l93 lab=RR_1_3}
C {devices/lab_pin.sym} 980.0 450.0 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 450 0 0 {name=RR21
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 420.0 0 0 {name=l95 lab=RR_1_3}
C {devices/lab_pin.sym} 1200.0 480.0 0 0 {name=l96 lab=RR_1_4}
C {devices/lab_pin.sym} 1180.0 450.0 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 450 0 0 {name=RR22
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 420.0 0 0 {name=l98 lab=RR_1_4}
C {devices/lab_pin.sym} 1400.0 480.0 0 0 {name=l99 lab=RR_1_5}
C {devices/lab_pin.sym} 1380.0 450.0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 450 0 0 {name=RR23
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 420.0 0 0 {name=l101 lab=RR_1_5}
C {devices/lab_pin.sym} 1600.0 480.0 0 0 {name=l102 lab=RR_1_6}
C {devices/lab_pin.sym} 1580.0 450.0 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 600 0 0 {name=RR24
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 570.0 0 0 {name=l104 lab=RR_1_6}
C {devices/lab_pin.sym} 200.0 630.0 0 0 {name=l105 lab=RR_1_7}
C {devices/lab_pin.sym} 180.0 600.0 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 600 0 0 {name=RR25
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 570.0 0 0 {name=l107 lab=RR_1_7}
C {devices/lab_pin.sym} 400.0 630.0 0 0 {name=l108 lab=RR_1_8}
C {devices/lab_pin.sym} 380.0 600.0 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=RR26
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 570.0 0 0 {name=l110 lab=RR_1_8}
C {devices/lab_pin.sym} 600.0 630.0 0 0 {name=l111 lab=RR_1_9}
C {devices/lab_pin.sym} 580.0 600.0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=RR27
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 570.0 0 0 {name=l113 lab=RR_1_9}
C {devices/lab_pin.sym} 800.0 630.0 0 0 {name=l114 lab=RR_1_10}
C {devices/lab_pin.sym} 780.0 600.0 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 600 0 0 {name=RR28
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 570.0 0 0 {name=l116 lab=RR_1_10}
C {devices/lab_pin.sym} 1000.0 630.0 0 0 {name=l117 lab=RR_1_11}
C {devices/lab_pin.sym} 980.0 600.0 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 600 0 0 {name=RR29
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 570.0 0 0 {name=l119 lab=RR_1_11}
C {devices/lab_pin.sym} 1200.0 630.0 0 0 {name=l120 lab=RR_1_12}
C {devices/lab_pin.sym} 1180.0 600.0 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 600 0 0 {name=RR30
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 570.0 0 0 {name=l122 lab=RR_1_12}
C {devices/lab_pin.sym} 1400.0 630.0 0 0 {name=l123 lab=RR_1_13}
C {devices/lab_pin.sym} 1380.0 600.0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 600 0 0 {name=RR31
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 570.0 0 0 {name=l125 lab=RR_1_13}
C {devices/lab_pin.sym} 1600.0 630.0 0 0 {name=l126 lab=RR_1_14}
C {devices/lab_pin.sym} 1580.0 600.0 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 750 0 0 {name=RR32
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 720.0 0 0 {name=l128 lab=RR_1_14}
C {devices/lab_pin.sym} 200.0 780.0 0 0 {name=l129 lab=RR_1_15}
C {devices/lab_pin.sym} 180.0 750.0 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 750 0 0 {name=RR33
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 720.0 0 0 {name=l131 lab=RR_1_15}
C {devices/lab_pin.sym} 400.0 780.0 0 0 {name=l132 lab=RR_1_16}
C {devices/lab_pin.sym} 380.0 750.0 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 750 0 0 {name=RR34
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 720.0 0 0 {name=l134 lab=RR_1_16}
C {devices/lab_pin.sym} 600.0 780.0 0 0 {name=l135 lab=RR_1_17}
C {devices/lab_pin.sym} 580.0 750.0 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 750 0 0 {name=RR35
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 720.0 0 0 {name=l137 lab=RR_1_17}
C {devices/lab_pin.sym} 800.0 780.0 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 780.0 750.0 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 750 0 0 {name=RR36
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 720.0 0 0 {name=l140 lab=X}
C {devices/lab_pin.sym} 1000.0 780.0 0 0 {name=l141 lab=RR_2_1}
C {devices/lab_pin.sym} 980.0 750.0 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 750 0 0 {name=RR37
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 720.0 0 0 {name=l143 lab=RR_2_1}
C {devices/lab_pin.sym} 1200.0 780.0 0 0 {name=l144 lab=RR_2_2}
C {devices/lab_pin.sym} 1180.0 750.0 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 750 0 0 {name=RR38
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 720.0 0 0 {name=l146 lab=RR_2_2}
C {devices/lab_pin.sym} 1400.0 780.0 0 0 {name=l147 lab=RR_2_3}
C {devices/lab_pin.sym} 1380.0 750.0 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 750 0 0 {name=RR39
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 720.0 0 0 {name=l149 lab=RR_2_3}
C {devices/lab_pin.sym} 1600.0 780.0 0 0 {name=l150 lab=RR_2_4}
C {devices/lab_pin.sym} 1580.0 750.0 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 900 0 0 {name=RR40
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 870.0 0 0 {name=l152 lab=RR_2_4}
C {devices/lab_pin.sym} 200.0 930.0 0 0 {name=l153 lab=RR_2_5}
C {devices/lab_pin.sym} 180.0 900.0 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 900 0 0 {name=RR41
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 870.0 0 0 {name=l155 lab=RR_2_5}
C {devices/lab_pin.sym} 400.0 930.0 0 0 {name=l156 lab=RR_2_6}
C {devices/lab_pin.sym} 380.0 900.0 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 900 0 0 {name=RR42
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 870.0 0 0 {name=l158 lab=RR_2_6}
C {devices/lab_pin.sym} 600.0 930.0 0 0 {name=l159 lab=RR_2_7}
C {devices/lab_pin.sym} 580.0 900.0 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 900 0 0 {name=RR43
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 870.0 0 0 {name=l161 lab=RR_2_7}
C {devices/lab_pin.sym} 800.0 930.0 0 0 {name=l162 lab=RR_2_8}
C {devices/lab_pin.sym} 780.0 900.0 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 900 0 0 {name=RR44
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 870.0 0 0 {name=l164 lab=RR_2_8}
C {devices/lab_pin.sym} 1000.0 930.0 0 0 {name=l165 lab=RR_2_9}
C {devices/lab_pin.sym} 980.0 900.0 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 900 0 0 {name=RR45
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 870.0 0 0 {name=l167 lab=RR_2_9}
C {devices/lab_pin.sym} 1200.0 930.0 0 0 {name=l168 lab=RR_2_10}
C {devices/lab_pin.sym} 1180.0 900.0 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 900 0 0 {name=RR46
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 870.0 0 0 {name=l170 lab=RR_2_10}
C {devices/lab_pin.sym} 1400.0 930.0 0 0 {name=l171 lab=RR_2_11}
C {devices/lab_pin.sym} 1380.0 900.0 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 900 0 0 {name=RR47
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 870.0 0 0 {name=l173 lab=RR_2_11}
C {devices/lab_pin.sym} 1600.0 930.0 0 0 {name=l174 lab=RR_2_12}
C {devices/lab_pin.sym} 1580.0 900.0 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1050 0 0 {name=RR48
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 1020.0 0 0 {name=l176 lab=RR_2_12}
C {devices/lab_pin.sym} 200.0 1080.0 0 0 {name=l177 lab=RR_2_13}
C {devices/lab_pin.sym} 180.0 1050.0 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1050 0 0 {name=RR49
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 1020.0 0 0 {name=l179 lab=RR_2_13}
C {devices/lab_pin.sym} 400.0 1080.0 0 0 {name=l180 lab=RR_2_14}
C {devices/lab_pin.sym} 380.0 1050.0 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1050 0 0 {name=RR50
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 1020.0 0 0 {name=l182 lab=RR_2_14}
C {devices/lab_pin.sym} 600.0 1080.0 0 0 {name=l183 lab=RR_2_15}
C {devices/lab_pin.sym} 580.0 1050.0 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1050 0 0 {name=RR51
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 1020.0 0 0 {name=l185 lab=RR_2_15}
C {devices/lab_pin.sym} 800.0 1080.0 0 0 {name=l186 lab=RR_2_16}
C {devices/lab_pin.sym} 780.0 1050.0 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1050 0 0 {name=RR52
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 1020.0 0 0 {name=l188 lab=RR_2_16}
C {devices/lab_pin.sym} 1000.0 1080.0 0 0 {name=l189 lab=RR_2_17}
C {devices/lab_pin.sym} 980.0 1050.0 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1050 0 0 {name=RR53
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 1020.0 0 0 {name=l191 lab=RR_2_17}
C {devices/lab_pin.sym} 1200.0 1080.0 0 0 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1180.0 1050.0 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1050 0 0 {name=RR54
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 1020.0 0 0 {name=l194 lab=X}
C {devices/lab_pin.sym} 1400.0 1080.0 0 0 {name=l195 lab=RR_3_1}
C {devices/lab_pin.sym} 1380.0 1050.0 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1050 0 0 {name=RR55
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 1020.0 0 0 {name=l197 lab=RR_3_1}
C {devices/lab_pin.sym} 1600.0 1080.0 0 0 {name=l198 lab=RR_3_2}
C {devices/lab_pin.sym} 1580.0 1050.0 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1200 0 0 {name=RR56
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 1170.0 0 0 {name=l200 lab=RR_3_2}
C {devices/lab_pin.sym} 200.0 1230.0 0 0 {name=l201 lab=RR_3_3}
C {devices/lab_pin.sym} 180.0 1200.0 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1200 0 0 {name=RR57
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 1170.0 0 0 {name=l203 lab=RR_3_3}
C {devices/lab_pin.sym} 400.0 1230.0 0 0 {name=l204 lab=RR_3_4}
C {devices/lab_pin.sym} 380.0 1200.0 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1200 0 0 {name=RR58
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 1170.0 0 0 {name=l206 lab=RR_3_4}
C {devices/lab_pin.sym} 600.0 1230.0 0 0 {name=l207 lab=RR_3_5}
C {devices/lab_pin.sym} 580.0 1200.0 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1200 0 0 {name=RR59
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 1170.0 0 0 {name=l209 lab=RR_3_5}
C {devices/lab_pin.sym} 800.0 1230.0 0 0 {name=l210 lab=RR_3_6}
C {devices/lab_pin.sym} 780.0 1200.0 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1200 0 0 {name=RR60
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 1170.0 0 0 {name=l212 lab=RR_3_6}
C {devices/lab_pin.sym} 1000.0 1230.0 0 0 {name=l213 lab=RR_3_7}
C {devices/lab_pin.sym} 980.0 1200.0 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1200 0 0 {name=RR61
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 1170.0 0 0 {name=l215 lab=RR_3_7}
C {devices/lab_pin.sym} 1200.0 1230.0 0 0 {name=l216 lab=RR_3_8}
C {devices/lab_pin.sym} 1180.0 1200.0 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1200 0 0 {name=RR62
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 1170.0 0 0 {name=l218 lab=RR_3_8}
C {devices/lab_pin.sym} 1400.0 1230.0 0 0 {name=l219 lab=RR_3_9}
C {devices/lab_pin.sym} 1380.0 1200.0 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1200 0 0 {name=RR63
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 1170.0 0 0 {name=l221 lab=RR_3_9}
C {devices/lab_pin.sym} 1600.0 1230.0 0 0 {name=l222 lab=RR_3_10}
C {devices/lab_pin.sym} 1580.0 1200.0 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1350 0 0 {name=RR64
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 1320.0 0 0 {name=l224 lab=RR_3_10}
C {devices/lab_pin.sym} 200.0 1380.0 0 0 {name=l225 lab=RR_3_11}
C {devices/lab_pin.sym} 180.0 1350.0 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1350 0 0 {name=RR65
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 1320.0 0 0 {name=l227 lab=RR_3_11}
C {devices/lab_pin.sym} 400.0 1380.0 0 0 {name=l228 lab=RR_3_12}
C {devices/lab_pin.sym} 380.0 1350.0 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1350 0 0 {name=RR66
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 1320.0 0 0 {name=l230 lab=RR_3_12}
C {devices/lab_pin.sym} 600.0 1380.0 0 0 {name=l231 lab=RR_3_13}
C {devices/lab_pin.sym} 580.0 1350.0 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1350 0 0 {name=RR67
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 1320.0 0 0 {name=l233 lab=RR_3_13}
C {devices/lab_pin.sym} 800.0 1380.0 0 0 {name=l234 lab=RR_3_14}
C {devices/lab_pin.sym} 780.0 1350.0 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1350 0 0 {name=RR68
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 1320.0 0 0 {name=l236 lab=RR_3_14}
C {devices/lab_pin.sym} 1000.0 1380.0 0 0 {name=l237 lab=RR_3_15}
C {devices/lab_pin.sym} 980.0 1350.0 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1350 0 0 {name=RR69
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 1320.0 0 0 {name=l239 lab=RR_3_15}
C {devices/lab_pin.sym} 1200.0 1380.0 0 0 {name=l240 lab=RR_3_16}
C {devices/lab_pin.sym} 1180.0 1350.0 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1350 0 0 {name=RR70
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 1320.0 0 0 {name=l242 lab=RR_3_16}
C {devices/lab_pin.sym} 1400.0 1380.0 0 0 {name=l243 lab=RR_3_17}
C {devices/lab_pin.sym} 1380.0 1350.0 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1350 0 0 {name=RR71
model=res_high_po_1p41
L=1.4
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 1320.0 0 0 {name=l245 lab=RR_3_17}
C {devices/lab_pin.sym} 1600.0 1380.0 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 1580.0 1350.0 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MR2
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
C {devices/lab_pin.sym} 220.0 1530.0 0 0 {name=l248 lab=VBREF}
C {devices/lab_pin.sym} 180.0 1500.0 0 0 {name=l249 lab=VPON}
C {devices/lab_pin.sym} 220.0 1470.0 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 220.0 1500.0 0 0 {name=l251 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MTR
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
C {devices/lab_pin.sym} 420.0 1470.0 0 0 {name=l252 lab=VBREF}
C {devices/lab_pin.sym} 380.0 1500.0 0 0 {name=l253 lab=VBREF}
C {devices/lab_pin.sym} 420.0 1530.0 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 420.0 1500.0 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CBR
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 1470.0 0 0 {name=l256 lab=VBREF}
C {devices/lab_pin.sym} 600.0 1530.0 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MDEC
L=6
W=10
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 1530.0 0 0 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 780.0 1500.0 0 0 {name=l259 lab=VPON}
C {devices/lab_pin.sym} 820.0 1470.0 0 0 {name=l260 lab=VDD}
C {devices/lab_pin.sym} 820.0 1500.0 0 0 {name=l261 lab=VDD}
