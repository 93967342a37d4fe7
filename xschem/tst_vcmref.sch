v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/opin.sym} -200 60 0 0 {name=p_VCMREF lab=VCMREF}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RT
model=res_high_po_1p41
L=11.9
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 200.0 -30.0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200.0 30.0 0 0 {name=l2 lab=VCMREF}
C {devices/lab_pin.sym} 180.0 0.0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RB
model=res_high_po_1p41
L=11.9
mult=1
spiceprefix=X}
C {devices/lab_pin.sym} 400.0 -30.0 0 0 {name=l4 lab=VCMREF}
C {devices/lab_pin.sym} 400.0 30.0 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CC
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 600.0 -30.0 0 0 {name=l7 lab=VCMREF}
C {devices/lab_pin.sym} 600.0 30.0 0 0 {name=l8 lab=VSS}
