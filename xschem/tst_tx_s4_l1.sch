v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p_CKCM lab=CKCM}
C {devices/ipin.sym} -200 90 0 0 {name=p_D0 lab=D0}
C {devices/iopin.sym} -200 120 0 0 {name=p_TXP0 lab=TXP0}
C {devices/iopin.sym} -200 150 0 0 {name=p_TXN0 lab=TXN0}
C {tst_bgr.sym} 200 0 0 0 {name=XG}
C {devices/lab_pin.sym} 180.0 10.0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180.0 30.0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 180.0 50.0 0 0 {name=l3 lab=VX}
C {tst_bias.sym} 400 0 0 0 {name=XB}
C {devices/lab_pin.sym} 380.0 10.0 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 380.0 30.0 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 380.0 50.0 0 0 {name=l6 lab=VX}
C {devices/lab_pin.sym} 380.0 70.0 0 0 {name=l7 lab=VPON}
C {devices/lab_pin.sym} 380.0 90.0 0 0 {name=l8 lab=VBREF}
C {tst_vcmref.sym} 600 0 0 0 {name=XR}
C {devices/lab_pin.sym} 580.0 10.0 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580.0 30.0 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580.0 50.0 0 0 {name=l11 lab=VCMREF}
C {tst_nonov.sym} 800 0 0 0 {name=XNO}
C {devices/lab_pin.sym} 780.0 10.0 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 780.0 30.0 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 780.0 50.0 0 0 {name=l14 lab=CKCM}
C {devices/lab_pin.sym} 780.0 70.0 0 0 {name=l15 lab=PH1}
C {devices/lab_pin.sym} 780.0 90.0 0 0 {name=l16 lab=PH1B}
C {devices/lab_pin.sym} 780.0 110.0 0 0 {name=l17 lab=PH2}
C {devices/lab_pin.sym} 780.0 130.0 0 0 {name=l18 lab=PH2B}
C {tst_lane_s4.sym} 1000 0 0 0 {name=XL0}
C {devices/lab_pin.sym} 980.0 10.0 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 980.0 30.0 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 980.0 50.0 0 0 {name=l21 lab=D0}
C {devices/lab_pin.sym} 980.0 70.0 0 0 {name=l22 lab=PH1}
C {devices/lab_pin.sym} 980.0 90.0 0 0 {name=l23 lab=PH1B}
C {devices/lab_pin.sym} 980.0 110.0 0 0 {name=l24 lab=PH2}
C {devices/lab_pin.sym} 980.0 130.0 0 0 {name=l25 lab=PH2B}
C {devices/lab_pin.sym} 980.0 150.0 0 0 {name=l26 lab=VPON}
C {devices/lab_pin.sym} 980.0 170.0 0 0 {name=l27 lab=VBREF}
C {devices/lab_pin.sym} 980.0 190.0 0 0 {name=l28 lab=VCMREF}
C {devices/lab_pin.sym} 980.0 210.0 0 0 {name=l29 lab=TXP0}
C {devices/lab_pin.sym} 980.0 230.0 0 0 {name=l30 lab=TXN0}
