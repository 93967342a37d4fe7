v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/opin.sym} -200 60 0 0 {name=p_VX lab=VX}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP
L=1
W=4
nf=1
mult=4
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 30.0 0 0 {name=l1 lab=VBG}
C {devices/lab_pin.sym} 180.0 0.0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220.0 -30.0 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220.0 0.0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RA0
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 -30.0 0 0 {name=l5 lab=VBG}
C {devices/lab_pin.sym} 400.0 30.0 0 0 {name=l6 lab=RA_1}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=RA1
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 -30.0 0 0 {name=l8 lab=RA_1}
C {devices/lab_pin.sym} 600.0 30.0 0 0 {name=l9 lab=RA_2}
C {devices/lab_pin.sym} 580.0 0.0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RA2
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 -30.0 0 0 {name=l11 lab=RA_2}
C {devices/lab_pin.sym} 800.0 30.0 0 0 {name=l12 lab=RA_3}
C {devices/lab_pin.sym} 780.0 0.0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=RA3
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 -30.0 0 0 {name=l14 lab=RA_3}
C {devices/lab_pin.sym} 1000.0 30.0 0 0 {name=l15 lab=RA_4}
C {devices/lab_pin.sym} 980.0 0.0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=RA4
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 -30.0 0 0 {name=l17 lab=RA_4}
C {devices/lab_pin.sym} 1200.0 30.0 0 0 {name=l18 lab=RA_5}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=RA5
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 -30.0 0 0 {name=l20 lab=RA_5}
C {devices/lab_pin.sym} 1400.0 30.0 0 0 {name=l21 lab=RA_6}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 0 0 0 {name=RA6
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 -30.0 0 0 {name=l23 lab=RA_6}
C {devices/lab_pin.sym} 1600.0 30.0 0 0 {name=l24 lab=RA_7}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 150 0 0 {name=RA7
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 120.0 0 0 {name=l26 lab=RA_7}
C {devices/lab_pin.sym} 200.0 180.0 0 0 {name=l27 lab=RA_8}
C {devices/lab_pin.sym} 180.0 150.0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 150 0 0 {name=RA8
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 120.0 0 0 {name=l29 lab=RA_8}
C {devices/lab_pin.sym} 400.0 180.0 0 0 {name=l30 lab=RA_9}
C {devices/lab_pin.sym} 380.0 150.0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 150 0 0 {name=RA9
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 120.0 0 0 {name=l32 lab=RA_9}
C {devices/lab_pin.sym} 600.0 180.0 0 0 {name=l33 lab=A}
C {devices/lab_pin.sym} 580.0 150.0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 150 0 0 {name=RB0
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 120.0 0 0 {name=l35 lab=VBG}
C {devices/lab_pin.sym} 800.0 180.0 0 0 {name=l36 lab=RB_1}
C {devices/lab_pin.sym} 780.0 150.0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 150 0 0 {name=RB1
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 120.0 0 0 {name=l38 lab=RB_1}
C {devices/lab_pin.sym} 1000.0 180.0 0 0 {name=l39 lab=RB_2}
C {devices/lab_pin.sym} 980.0 150.0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 150 0 0 {name=RB2
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 120.0 0 0 {name=l41 lab=RB_2}
C {devices/lab_pin.sym} 1200.0 180.0 0 0 {name=l42 lab=RB_3}
C {devices/lab_pin.sym} 1180.0 150.0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 150 0 0 {name=RB3
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 120.0 0 0 {name=l44 lab=RB_3}
C {devices/lab_pin.sym} 1400.0 180.0 0 0 {name=l45 lab=RB_4}
C {devices/lab_pin.sym} 1380.0 150.0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 150 0 0 {name=RB4
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 120.0 0 0 {name=l47 lab=RB_4}
C {devices/lab_pin.sym} 1600.0 180.0 0 0 {name=l48 lab=RB_5}
C {devices/lab_pin.sym} 1580.0 150.0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RB5
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 270.0 0 0 {name=l50 lab=RB_5}
C {devices/lab_pin.sym} 200.0 330.0 0 0 {name=l51 lab=RB_6}
C {devices/lab_pin.sym} 180.0 300.0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RB6
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 270.0 0 0 {name=l53 lab=RB_6}
C {devices/lab_pin.sym} 400.0 330.0 0 0 {name=l54 lab=RB_7}
C {devices/lab_pin.sym} 380.0 300.0 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RB7
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 270.0 0 0 {name=l56 lab=RB_7}
C {devices/lab_pin.sym} 600.0 330.0 0 0 {name=l57 lab=RB_8}
C {devices/lab_pin.sym} 580.0 300.0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RB8
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 270.0 0 0 {name=l59 lab=RB_8}
C {devices/lab_pin.sym} 800.0 330.0 0 0 {name=l60 lab=RB_9}
C {devices/lab_pin.sym} 780.0 300.0 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RB9
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 270.0 0 0 {name=l62 lab=RB_9}
C {devices/lab_pin.sym} 1000.0 330.0 0 0 {name=l63 lab=B}
C {devices/lab_pin.sym} 980.0 300.0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1200 300 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 330.0 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1180.0 300.0 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220.0 270.0 0 0 {name=l67 lab=A}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=R1
model=res_high_po_1p41
L=22.5
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 270.0 0 0 {name=l68 lab=B}
C {devices/lab_pin.sym} 1400.0 330.0 0 0 {name=l69 lab=E2}
C {devices/lab_pin.sym} 1380.0 300.0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1600 300 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 330.0 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1580.0 300.0 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1620.0 270.0 0 0 {name=l73 lab=E2}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 450 0 0 {name=RD10
model=res_high_po_1p41
L=24.28
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 420.0 0 0 {name=l74 lab=VBG}
C {devices/lab_pin.sym} 200.0 480.0 0 0 {name=l75 lab=RD1_1}
C {devices/lab_pin.sym} 180.0 450.0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 450 0 0 {name=RD11
model=res_high_po_1p41
L=24.28
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 420.0 0 0 {name=l77 lab=RD1_1}
C {devices/lab_pin.sym} 400.0 480.0 0 0 {name=l78 lab=VX}
C {devices/lab_pin.sym} 380.0 450.0 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 450 0 0 {name=RD20
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 420.0 0 0 {name=l80 lab=VX}
C {devices/lab_pin.sym} 600.0 480.0 0 0 {name=l81 lab=RD2_1}
C {devices/lab_pin.sym} 580.0 450.0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 450 0 0 {name=RD21
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 420.0 0 0 {name=l83 lab=RD2_1}
C {devices/lab_pin.sym} 800.0 480.0 0 0 {name=l84 lab=RD2_2}
C {devices/lab_pin.sym} 780.0 450.0 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 450 0 0 {name=RD22
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 420.0 0 0 {name=l86 lab=RD2_2}
C {devices/lab_pin.sym} 1000.0 480.0 0 0 {name=l87 lab=RD2_3}
C {devices/lab_pin.sym} 980.0 450.0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 450 0 0 {name=RD23
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 420.0 0 0 {name=l89 lab=RD2_3}
C {devices/lab_pin.sym} 1200.0 480.0 0 0 {name=l90 lab=RD2_4}
C {devices/lab_pin.sym} 1180.0 450.0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 450 0 0 {name=RD24
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 420.0 0 0 {name=l92 lab=RD2_4}
C {devices/lab_pin.sym} 1400.0 480.0 0 0 {name=l93 lab=RD2_5}
C {devices/lab_pin.sym} 1380.0 450.0 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 450 0 0 {name=RD25
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 420.0 0 0 {name=l95 lab=RD2_5}
C {devices/lab_pin.sym} 1600.0 480.0 0 0 {name=l96 lab=RD2_6}
C {devices/lab_pin.sym} 1580.0 450.0 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 600 0 0 {name=RD26
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 570.0 0 0 {name=l98 lab=RD2_6}
C {devices/lab_pin.sym} 200.0 630.0 0 0 {name=l99 lab=RD2_7}
C {devices/lab_pin.sym} 180.0 600.0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 600 0 0 {name=RD27
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 570.0 0 0 {name=l101 lab=RD2_7}
C {devices/lab_pin.sym} 400.0 630.0 0 0 {name=l102 lab=RD2_8}
C {devices/lab_pin.sym} 380.0 600.0 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=RD28
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 570.0 0 0 {name=l104 lab=RD2_8}
C {devices/lab_pin.sym} 600.0 630.0 0 0 {name=l105 lab=RD2_9}
C {devices/lab_pin.sym} 580.0 600.0 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=RD29
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 570.0 0 0 {name=l107 lab=RD2_9}
C {devices/lab_pin.sym} 800.0 630.0 0 0 {name=l108 lab=RD2_10}
C {devices/lab_pin.sym} 780.0 600.0 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 600 0 0 {name=RD210
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 570.0 0 0 {name=l110 lab=RD2_10}
C {devices/lab_pin.sym} 1000.0 630.0 0 0 {name=l111 lab=RD2_11}
C {devices/lab_pin.sym} 980.0 600.0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 600 0 0 {name=RD211
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 570.0 0 0 {name=l113 lab=RD2_11}
C {devices/lab_pin.sym} 1200.0 630.0 0 0 {name=l114 lab=RD2_12}
C {devices/lab_pin.sym} 1180.0 600.0 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 600 0 0 {name=RD212
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 570.0 0 0 {name=l116 lab=RD2_12}
C {devices/lab_pin.sym} 1400.0 630.0 0 0 {name=l117 lab=RD2_13}
C {devices/lab_pin.sym} 1380.0 600.0 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 600 0 0 {name=RD213
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600.0 570.0 0 0 {name=l119 lab=RD2_13}
C {devices/lab_pin.sym} 1600.0 630.0 0 0 {name=l120 lab=RD2_14}
C {devices/lab_pin.sym} 1580.0 600.0 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 750 0 0 {name=RD214
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 720.0 0 0 {name=l122 lab=RD2_14}
C {devices/lab_pin.sym} 200.0 780.0 0 0 {name=l123 lab=RD2_15}
C {devices/lab_pin.sym} 180.0 750.0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 750 0 0 {name=RD215
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 720.0 0 0 {name=l125 lab=RD2_15}
C {devices/lab_pin.sym} 400.0 780.0 0 0 {name=l126 lab=RD2_16}
C {devices/lab_pin.sym} 380.0 750.0 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 750 0 0 {name=RD216
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 720.0 0 0 {name=l128 lab=RD2_16}
C {devices/lab_pin.sym} 600.0 780.0 0 0 {name=l129 lab=RD2_17}
C {devices/lab_pin.sym} 580.0 750.0 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 750 0 0 {name=RD217
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 800.0 720.0 0 0 {name=l131 lab=RD2_17}
C {devices/lab_pin.sym} 800.0 780.0 0 0 {name=l132 lab=RD2_18}
C {devices/lab_pin.sym} 780.0 750.0 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 750 0 0 {name=RD218
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000.0 720.0 0 0 {name=l134 lab=RD2_18}
C {devices/lab_pin.sym} 1000.0 780.0 0 0 {name=l135 lab=RD2_19}
C {devices/lab_pin.sym} 980.0 750.0 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 750 0 0 {name=RD219
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 720.0 0 0 {name=l137 lab=RD2_19}
C {devices/lab_pin.sym} 1200.0 780.0 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1180.0 750.0 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=N1
L=5
W=20
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 720.0 0 0 {name=l140 lab=O1}
C {devices/lab_pin.sym} 1380.0 750.0 0 0 {name=l141 lab=B}
C {devices/lab_pin.sym} 1420.0 780.0 0 0 {name=l142 lab=T}
C {devices/lab_pin.sym} 1420.0 750.0 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=N2
L=5
W=20
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 720.0 0 0 {name=l144 lab=G}
C {devices/lab_pin.sym} 1580.0 750.0 0 0 {name=l145 lab=A}
C {devices/lab_pin.sym} 1620.0 780.0 0 0 {name=l146 lab=T}
C {devices/lab_pin.sym} 1620.0 750.0 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=P1
L=3
W=8
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 930.0 0 0 {name=l148 lab=O1}
C {devices/lab_pin.sym} 180.0 900.0 0 0 {name=l149 lab=O1}
C {devices/lab_pin.sym} 220.0 870.0 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 220.0 900.0 0 0 {name=l151 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=P2
L=3
W=8
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 930.0 0 0 {name=l152 lab=G}
C {devices/lab_pin.sym} 380.0 900.0 0 0 {name=l153 lab=O1}
C {devices/lab_pin.sym} 420.0 870.0 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 420.0 900.0 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 900 0 0 {name=RBI
model=res_high_po_0p35
L=50
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 870.0 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 600.0 930.0 0 0 {name=l157 lab=NB}
C {devices/lab_pin.sym} 580.0 900.0 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=NB
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 870.0 0 0 {name=l159 lab=NB}
C {devices/lab_pin.sym} 780.0 900.0 0 0 {name=l160 lab=NB}
C {devices/lab_pin.sym} 820.0 930.0 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 820.0 900.0 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=NT
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 870.0 0 0 {name=l163 lab=T}
C {devices/lab_pin.sym} 980.0 900.0 0 0 {name=l164 lab=NB}
C {devices/lab_pin.sym} 1020.0 930.0 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1020.0 900.0 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CC
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 870.0 0 0 {name=l167 lab=G}
C {devices/lab_pin.sym} 1200.0 930.0 0 0 {name=l168 lab=CZ}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 900 0 0 {name=RZ
model=res_high_po_1p41
L=20
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 870.0 0 0 {name=l169 lab=CZ}
C {devices/lab_pin.sym} 1400.0 930.0 0 0 {name=l170 lab=VBG}
C {devices/lab_pin.sym} 1380.0 900.0 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=S2
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 930.0 0 0 {name=l172 lab=SU}
C {devices/lab_pin.sym} 1580.0 900.0 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1620.0 870.0 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1620.0 900.0 0 0 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=S3
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 1020.0 0 0 {name=l176 lab=SU}
C {devices/lab_pin.sym} 180.0 1050.0 0 0 {name=l177 lab=VBG}
C {devices/lab_pin.sym} 220.0 1080.0 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 220.0 1050.0 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=S1
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 1020.0 0 0 {name=l180 lab=G}
C {devices/lab_pin.sym} 380.0 1050.0 0 0 {name=l181 lab=SU}
C {devices/lab_pin.sym} 420.0 1080.0 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 420.0 1050.0 0 0 {name=l183 lab=VSS}
