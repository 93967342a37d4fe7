v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p_D lab=D}
C {devices/opin.sym} -200 90 0 0 {name=p_DL lab=DL}
C {devices/opin.sym} -200 120 0 0 {name=p_DLB lab=DLB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=XI1N
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 -30.0 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 180.0 0.0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 220.0 30.0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220.0 0.0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=XI1P
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=XI2N
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 -30.0 0 0 {name=l9 lab=N2}
C {devices/lab_pin.sym} 580.0 0.0 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 620.0 30.0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620.0 0.0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=XI2P
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 30.0 0 0 {name=l13 lab=N2}
C {devices/lab_pin.sym} 780.0 0.0 0 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 820.0 -30.0 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 820.0 0.0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=XI3N
L=0.15
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 -30.0 0 0 {name=l17 lab=DLB}
C {devices/lab_pin.sym} 980.0 0.0 0 0 {name=l18 lab=N2}
C {devices/lab_pin.sym} 1020.0 30.0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020.0 0.0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=XI3P
L=0.15
W=32
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220.0 30.0 0 0 {name=l21 lab=DLB}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 1220.0 -30.0 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1220.0 0.0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=XTN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l25 lab=D}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l27 lab=M1}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=XTP
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620.0 30.0 0 0 {name=l29 lab=D}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1620.0 -30.0 0 0 {name=l31 lab=M1}
C {devices/lab_pin.sym} 1620.0 0.0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=XI4N
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220.0 120.0 0 0 {name=l33 lab=M2}
C {devices/lab_pin.sym} 180.0 150.0 0 0 {name=l34 lab=M1}
C {devices/lab_pin.sym} 220.0 180.0 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220.0 150.0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=XI4P
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420.0 180.0 0 0 {name=l37 lab=M2}
C {devices/lab_pin.sym} 380.0 150.0 0 0 {name=l38 lab=M1}
C {devices/lab_pin.sym} 420.0 120.0 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 420.0 150.0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=XI5N
L=0.15
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620.0 120.0 0 0 {name=l41 lab=DL}
C {devices/lab_pin.sym} 580.0 150.0 0 0 {name=l42 lab=M2}
C {devices/lab_pin.sym} 620.0 180.0 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620.0 150.0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=XI5P
L=0.15
W=32
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820.0 180.0 0 0 {name=l45 lab=DL}
C {devices/lab_pin.sym} 780.0 150.0 0 0 {name=l46 lab=M2}
C {devices/lab_pin.sym} 820.0 120.0 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820.0 150.0 0 0 {name=l48 lab=VDD}
