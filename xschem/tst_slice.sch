v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p_DL lab=DL}
C {devices/ipin.sym} -200 90 0 0 {name=p_DLB lab=DLB}
C {devices/ipin.sym} -200 120 0 0 {name=p_VPON lab=VPON}
C {devices/ipin.sym} -200 150 0 0 {name=p_VB lab=VB}
C {devices/iopin.sym} -200 180 0 0 {name=p_TXP lab=TXP}
C {devices/iopin.sym} -200 210 0 0 {name=p_TXN lab=TXN}
C {devices/iopin.sym} -200 240 0 0 {name=p_CT lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=XDAN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 -30.0 0 0 {name=l1 lab=DLA}
C {devices/lab_pin.sym} 180.0 0.0 0 0 {name=l2 lab=DL}
C {devices/lab_pin.sym} 220.0 30.0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220.0 0.0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=XDAP
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l5 lab=DLA}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l6 lab=DL}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=XDBN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 -30.0 0 0 {name=l9 lab=DLD}
C {devices/lab_pin.sym} 580.0 0.0 0 0 {name=l10 lab=DLA}
C {devices/lab_pin.sym} 620.0 30.0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620.0 0.0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=XDBP
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 30.0 0 0 {name=l13 lab=DLD}
C {devices/lab_pin.sym} 780.0 0.0 0 0 {name=l14 lab=DLA}
C {devices/lab_pin.sym} 820.0 -30.0 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 820.0 0.0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=XDCN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 -30.0 0 0 {name=l17 lab=DLBA}
C {devices/lab_pin.sym} 980.0 0.0 0 0 {name=l18 lab=DLB}
C {devices/lab_pin.sym} 1020.0 30.0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020.0 0.0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=XDCP
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 30.0 0 0 {name=l21 lab=DLBA}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l22 lab=DLB}
C {devices/lab_pin.sym} 1220.0 -30.0 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1220.0 0.0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=XDDN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l25 lab=DLBD}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l26 lab=DLBA}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=XDDP
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 30.0 0 0 {name=l29 lab=DLBD}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l30 lab=DLBA}
C {devices/lab_pin.sym} 1620.0 -30.0 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1620.0 0.0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=XNPNA
L=0.15
W=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 120.0 0 0 {name=l33 lab=DRP}
C {devices/lab_pin.sym} 180.0 150.0 0 0 {name=l34 lab=DL}
C {devices/lab_pin.sym} 220.0 180.0 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220.0 150.0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=XNPNB
L=0.15
W=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 120.0 0 0 {name=l37 lab=DRP}
C {devices/lab_pin.sym} 380.0 150.0 0 0 {name=l38 lab=DLD}
C {devices/lab_pin.sym} 420.0 180.0 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420.0 150.0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=XNPPA
L=0.15
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 180.0 0 0 {name=l41 lab=XNP_m}
C {devices/lab_pin.sym} 580.0 150.0 0 0 {name=l42 lab=DL}
C {devices/lab_pin.sym} 620.0 120.0 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620.0 150.0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=XNPPB
L=0.15
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 180.0 0 0 {name=l45 lab=DRP}
C {devices/lab_pin.sym} 780.0 150.0 0 0 {name=l46 lab=DLD}
C {devices/lab_pin.sym} 820.0 120.0 0 0 {name=l47 lab=XNP_m}
C {devices/lab_pin.sym} 820.0 150.0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=XNNNA
L=0.15
W=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 120.0 0 0 {name=l49 lab=DRN}
C {devices/lab_pin.sym} 980.0 150.0 0 0 {name=l50 lab=DLB}
C {devices/lab_pin.sym} 1020.0 180.0 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020.0 150.0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=XNNNB
L=0.15
W=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 120.0 0 0 {name=l53 lab=DRN}
C {devices/lab_pin.sym} 1180.0 150.0 0 0 {name=l54 lab=DLBD}
C {devices/lab_pin.sym} 1220.0 180.0 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220.0 150.0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=XNNPA
L=0.15
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 180.0 0 0 {name=l57 lab=XNN_m}
C {devices/lab_pin.sym} 1380.0 150.0 0 0 {name=l58 lab=DLB}
C {devices/lab_pin.sym} 1420.0 120.0 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1420.0 150.0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=XNNPB
L=0.15
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 180.0 0 0 {name=l61 lab=DRN}
C {devices/lab_pin.sym} 1580.0 150.0 0 0 {name=l62 lab=DLBD}
C {devices/lab_pin.sym} 1620.0 120.0 0 0 {name=l63 lab=XNN_m}
C {devices/lab_pin.sym} 1620.0 150.0 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CTP
model=cap_mim_m3_1
W=16.1
L=16.1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 270.0 0 0 {name=l65 lab=DRP}
C {devices/lab_pin.sym} 200.0 330.0 0 0 {name=l66 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CBP
model=cap_mim_m3_1
W=16.1
L=16.1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 270.0 0 0 {name=l67 lab=GP}
C {devices/lab_pin.sym} 400.0 330.0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=SWP
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 270.0 0 0 {name=l69 lab=GP}
C {devices/lab_pin.sym} 580.0 300.0 0 0 {name=l70 lab=DRN}
C {devices/lab_pin.sym} 620.0 330.0 0 0 {name=l71 lab=VPON}
C {devices/lab_pin.sym} 620.0 300.0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=KPP
L=10
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 330.0 0 0 {name=l73 lab=GP}
C {devices/lab_pin.sym} 780.0 300.0 0 0 {name=l74 lab=DRN}
C {devices/lab_pin.sym} 820.0 270.0 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 820.0 300.0 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MPP
L=0.25
W=3.69
nf=1
mult=35
model=pfet_01v8
spiceprefix=X
ad=0.550337
as=0.550337
pd=4.09371
ps=4.09371}
C {devices/lab_pin.sym} 1020.0 330.0 0 0 {name=l77 lab=TXP}
C {devices/lab_pin.sym} 980.0 300.0 0 0 {name=l78 lab=GP}
C {devices/lab_pin.sym} 1020.0 270.0 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1020.0 300.0 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CTN
model=cap_mim_m3_1
W=16.1
L=16.1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200.0 270.0 0 0 {name=l81 lab=DRN}
C {devices/lab_pin.sym} 1200.0 330.0 0 0 {name=l82 lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CBN
model=cap_mim_m3_1
W=16.1
L=16.1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 270.0 0 0 {name=l83 lab=GN}
C {devices/lab_pin.sym} 1400.0 330.0 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=SWN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 270.0 0 0 {name=l85 lab=GN}
C {devices/lab_pin.sym} 1580.0 300.0 0 0 {name=l86 lab=DRP}
C {devices/lab_pin.sym} 1620.0 330.0 0 0 {name=l87 lab=VPON}
C {devices/lab_pin.sym} 1620.0 300.0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=KPN
L=10
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 480.0 0 0 {name=l89 lab=GN}
C {devices/lab_pin.sym} 180.0 450.0 0 0 {name=l90 lab=DRP}
C {devices/lab_pin.sym} 220.0 420.0 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 220.0 450.0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MPN
L=0.25
W=3.69
nf=1
mult=35
model=pfet_01v8
spiceprefix=X
ad=0.550337
as=0.550337
pd=4.09371
ps=4.09371}
C {devices/lab_pin.sym} 420.0 480.0 0 0 {name=l93 lab=TXN}
C {devices/lab_pin.sym} 380.0 450.0 0 0 {name=l94 lab=GN}
C {devices/lab_pin.sym} 420.0 420.0 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 420.0 450.0 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MT
L=0.25
W=2
nf=1
mult=35
model=nfet_01v8
spiceprefix=X
ad=0.298286
as=0.298286
pd=2.35543
ps=2.35543}
C {devices/lab_pin.sym} 620.0 420.0 0 0 {name=l97 lab=CT}
C {devices/lab_pin.sym} 580.0 450.0 0 0 {name=l98 lab=VB}
C {devices/lab_pin.sym} 620.0 480.0 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 620.0 450.0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MDEC
L=6
W=10
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 480.0 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 780.0 450.0 0 0 {name=l102 lab=VPON}
C {devices/lab_pin.sym} 820.0 420.0 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 820.0 450.0 0 0 {name=l104 lab=VDD}
