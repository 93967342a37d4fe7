v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tst_tx_s4_l1.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -20.0 10.0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20.0 30.0 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -20.0 50.0 0 0 {name=l3 lab=ckcm}
C {devices/lab_pin.sym} -20.0 70.0 0 0 {name=l4 lab=d0}
C {devices/lab_pin.sym} -20.0 90.0 0 0 {name=l5 lab=txp0}
C {devices/lab_pin.sym} -20.0 110.0 0 0 {name=l6 lab=txn0}
C {devices/code_shown.sym} 300 -200 0 0 {name=BENCH only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option klu method=gear
Vdd vdd 0 CACE\{vdd\}
Vck ckcm 0 PULSE(0 CACE\{vdd\} 0 200p 200p 4.98e-08 1e-07)
Vd0 d0x 0 PWL(0 0 6.975e-09 0 7.025e-09 1.8 7.975e-09 1.8 8.025e-09 0 1.2975e-08 0 1.3025e-08 1.8 1.4975e-08 1.8 1.5025e-08 0 1.8975e-08 0 1.9025e-08 1.8 1.9975e-08 1.8 2.0025e-08 0 2.0975e-08 0 2.1025e-08 1.8 2.1975e-08 1.8 2.2025e-08 0 2.4975e-08 0 2.5025e-08 1.8 2.8975e-08 1.8 2.9025e-08 0 3.0975e-08 0 3.1025e-08 1.8 3.1975e-08 1.8 3.2025e-08 0 3.4975e-08 0 3.5025e-08 1.8 3.5975e-08 1.8 3.6025e-08 0 3.6975e-08 0 3.7025e-08 1.8 3.8975e-08 1.8 3.9025e-08 0 4.0975e-08 0 4.1025e-08 1.8 4.3975e-08 1.8 4.4025e-08 0 4.4975e-08 0 4.5025e-08 1.8 4.5975e-08 1.8 4.6025e-08 0 4.6975e-08 0 4.7025e-08 1.8 4.7975e-08 1.8 4.8025e-08 0 4.9975e-08 0 5.0025e-08 1.8 5.4975e-08 1.8 5.5025e-08 0 5.5975e-08 0 5.6025e-08 1.8 5.6975e-08 1.8 5.7025e-08 0 6.0975e-08 0 6.1025e-08 1.8 6.3975e-08 1.8 6.4025e-08 0 6.6975e-08 0 6.7025e-08 1.8 6.7975e-08 1.8 6.8025e-08 0 6.9975e-08 0 7.0025e-08 1.8 7.0975e-08 1.8 7.1025e-08 0 7.2975e-08 0 7.3025e-08 1.8 7.4975e-08 1.8 7.5025e-08 0 7.5975e-08 0 7.6025e-08 1.8 7.7975e-08 1.8 7.8025e-08 0 7.8975e-08 0 7.9025e-08 1.8 7.9975e-08 1.8 8.0025e-08 0 8.0975e-08 0 8.1025e-08 1.8 8.2975e-08 1.8 8.3025e-08 0 8.3975e-08 0 8.4025e-08 1.8 8.7975e-08 1.8 8.8025e-08 0 8.8975e-08 0 8.9025e-08 1.8 9.0975e-08 1.8 9.1025e-08 0 9.3975e-08 0 9.4025e-08 1.8 9.5975e-08 1.8 9.6025e-08 0 9.6975e-08 0 9.7025e-08 1.8 9.7975e-08 1.8 9.8025e-08 0 9.9975e-08 0 1.00025e-07 1.8 1.00975e-07 1.8 1.01025e-07 0 1.01975e-07 0 1.02025e-07 1.8 1.04975e-07 1.8 1.05025e-07 0 1.05975e-07 0 1.06025e-07 1.8 1.08975e-07 1.8 1.09025e-07 0 1.10975e-07 0 1.11025e-07 1.8 1.12975e-07 1.8 1.13025e-07 0 1.14975e-07 0 1.15025e-07 1.8 1.15975e-07 1.8 1.16025e-07 0 1.16975e-07 0 1.17025e-07 1.8 1.17975e-07 1.8 1.18025e-07 0 1.18975e-07 0 1.19025e-07 1.8 1.19975e-07 1.8 1.20025e-07 0 1.20975e-07 0 1.21025e-07 1.8 1.27975e-07 1.8 1.28025e-07 0 1.33975e-07 0 1.34025e-07 1.8 1.34975e-07 1.8 1.35025e-07 0 1.39975e-07 0 1.40025e-07 1.8 1.41975e-07 1.8 1.42025e-07 0 1.45975e-07 0 1.46025e-07 1.8 1.46975e-07 1.8 1.47025e-07 0 1.47975e-07 0 1.48025e-07 1.8 1.48975e-07 1.8 1.49025e-07 0 1.51975e-07 0 1.52025e-07 1.8 1.55975e-07 1.8 1.56025e-07 0 1.57975e-07 0 1.58025e-07 1.8 1.58975e-07 1.8 1.59025e-07 0 1.61975e-07 0 1.62025e-07 1.8 1.62975e-07 1.8 1.63025e-07 0 1.63975e-07 0 1.64025e-07 1.8 1.65975e-07 1.8 1.66025e-07 0 1.67975e-07 0 1.68025e-07 1.8 1.70975e-07 1.8 1.71025e-07 0 1.71975e-07 0 1.72025e-07 1.8 1.72975e-07 1.8 1.73025e-07 0 1.73975e-07 0 1.74025e-07 1.8 1.74975e-07 1.8 1.75025e-07 0 1.76975e-07 0 1.77025e-07 1.8 1.81975e-07 1.8 1.82025e-07 0 1.82975e-07 0 1.83025e-07 1.8 1.83975e-07 1.8 1.84025e-07 0 1.87975e-07 0 1.88025e-07 1.8 1.90975e-07 1.8 1.91025e-07 0 1.93975e-07 0 1.94025e-07 1.8 1.94975e-07 1.8 1.95025e-07 0 1.96975e-07 0 1.97025e-07 1.8 1.97975e-07 1.8 1.98025e-07 0 1.99975e-07 0 2.00025e-07 1.8 2.01975e-07 1.8 2.02025e-07 0 2.02975e-07 0 2.03025e-07 1.8 2.04975e-07 1.8 2.05025e-07 0 2.05975e-07 0 2.06025e-07 1.8 2.06975e-07 1.8 2.07025e-07 0 2.07975e-07 0 2.08025e-07 1.8 2.09975e-07 1.8 2.10025e-07 0 2.10975e-07 0 2.11025e-07 1.8 2.14975e-07 1.8 2.15025e-07 0 2.15975e-07 0 2.16025e-07 1.8 2.17975e-07 1.8 2.18025e-07 0 2.20975e-07 0 2.21025e-07 1.8 2.22975e-07 1.8 2.23025e-07 0 2.23975e-07 0 2.24025e-07 1.8 2.24975e-07 1.8 2.25025e-07 0 2.26975e-07 0 2.27025e-07 1.8 2.27975e-07 1.8 2.28025e-07 0 2.28975e-07 0 2.29025e-07 1.8 2.31975e-07 1.8 2.32025e-07 0 2.32975e-07 0 2.33025e-07 1.8 2.35975e-07 1.8 2.36025e-07 0 2.37975e-07 0 2.38025e-07 1.8 2.39975e-07 1.8 2.40025e-07 0 2.41975e-07 0 2.42025e-07 1.8 2.42975e-07 1.8 2.43025e-07 0 2.43975e-07 0 2.44025e-07 1.8 2.44975e-07 1.8 2.45025e-07 0 2.45975e-07 0 2.46025e-07 1.8 2.46975e-07 1.8 2.47025e-07 0 2.47975e-07 0 2.48025e-07 1.8 2.54975e-07 1.8 2.55025e-07 0 2.60975e-07 0 2.61025e-07 1.8 2.61975e-07 1.8 2.62025e-07 0 2.66975e-07 0 2.67025e-07 1.8 2.68975e-07 1.8 2.69025e-07 0 2.72975e-07 0 2.73025e-07 1.8 2.73975e-07 1.8 2.74025e-07 0 2.74975e-07 0 2.75025e-07 1.8 2.75975e-07 1.8 2.76025e-07 0 2.78975e-07 0 2.79025e-07 1.8 2.82975e-07 1.8 2.83025e-07 0 2.84975e-07 0 2.85025e-07 1.8 2.85975e-07 1.8 2.86025e-07 0 2.88975e-07 0 2.89025e-07 1.8 2.89975e-07 1.8 2.90025e-07 0 2.90975e-07 0 2.91025e-07 1.8 2.92975e-07 1.8 2.93025e-07 0 2.94975e-07 0 2.95025e-07 1.8 2.97975e-07 1.8 2.98025e-07 0 2.98975e-07 0 2.99025e-07 1.8 2.99975e-07 1.8 3.00025e-07 0 3.00975e-07 0 3.01025e-07 1.8 3.01975e-07 1.8 3.02025e-07 0 3.03975e-07 0 3.04025e-07 1.8 3.08975e-07 1.8 3.09025e-07 0 3.09975e-07 0 3.10025e-07 1.8 3.10975e-07 1.8 3.11025e-07 0 3.14975e-07 0 3.15025e-07 1.8 3.17975e-07 1.8 3.18025e-07 0 3.20975e-07 0 3.21025e-07 1.8 3.21975e-07 1.8 3.22025e-07 0 3.23975e-07 0 3.24025e-07 1.8 3.24975e-07 1.8 3.25025e-07 0 3.26975e-07 0 3.27025e-07 1.8 3.28975e-07 1.8 3.29025e-07 0 3.29975e-07 0 3.30025e-07 1.8 3.31975e-07 1.8 3.32025e-07 0 3.32975e-07 0 3.33025e-07 1.8 3.33975e-07 1.8 3.34025e-07 0 3.34975e-07 0 3.35025e-07 1.8 3.36975e-07 1.8 3.37025e-07 0 3.37975e-07 0 3.38025e-07 1.8 3.41975e-07 1.8 3.42025e-07 0 3.42975e-07 0 3.43025e-07 1.8 3.44975e-07 1.8 3.45025e-07 0 3.47975e-07 0 3.48025e-07 1.8 3.49975e-07 1.8 3.50025e-07 0 3.50975e-07 0 3.51025e-07 1.8 3.51975e-07 1.8 3.52025e-07 0 3.53975e-07 0 3.54025e-07 1.8 3.54975e-07 1.8 3.55025e-07 0 3.55975e-07 0 3.56025e-07 1.8 3.58975e-07 1.8 3.59025e-07 0 3.59975e-07 0 3.60025e-07 1.8 3.62975e-07 1.8 3.63025e-07 0 3.64975e-07 0 3.65025e-07 1.8 3.66975e-07 1.8 3.67025e-07 0 3.68975e-07 0 3.69025e-07 1.8 3.69975e-07 1.8 3.70025e-07 0 3.70975e-07 0 3.71025e-07 1.8 3.71975e-07 1.8 3.72025e-07 0 3.72975e-07 0 3.73025e-07 1.8 3.73975e-07 1.8 3.74025e-07 0 3.74975e-07 0 3.75025e-07 1.8 3.81975e-07 1.8 3.82025e-07 0 3.87975e-07 0 3.88025e-07 1.8 3.88975e-07 1.8 3.89025e-07 0 3.93975e-07 0 3.94025e-07 1.8 3.95975e-07 1.8 3.96025e-07 0 3.99975e-07 0 4.00025e-07 1.8 4.00975e-07 1.8 4.01025e-07 0 4.01975e-07 0 4.02025e-07 1.8 4.02975e-07 1.8 4.03025e-07 0 4.05975e-07 0 4.06025e-07 1.8 4.09975e-07 1.8 4.10025e-07 0 4.11975e-07 0 4.12025e-07 1.8 4.12975e-07 1.8 4.13025e-07 0 4.15975e-07 0 4.16025e-07 1.8 4.16975e-07 1.8 4.17025e-07 0 4.17975e-07 0 4.18025e-07 1.8 4.19975e-07 1.8 4.20025e-07 0 4.21975e-07 0 4.22025e-07 1.8 4.24975e-07 1.8 4.25025e-07 0 4.25975e-07 0 4.26025e-07 1.8 4.26975e-07 1.8 4.27025e-07 0 4.27975e-07 0 4.28025e-07 1.8 4.28975e-07 1.8 4.29025e-07 0 4.30975e-07 0 4.31025e-07 1.8 4.35975e-07 1.8 4.36025e-07 0 4.36975e-07 0 4.37025e-07 1.8 4.37975e-07 1.8 4.38025e-07 0 4.41975e-07 0 4.42025e-07 1.8 4.44975e-07 1.8 4.45025e-07 0 4.47975e-07 0 4.48025e-07 1.8 4.48975e-07 1.8 4.49025e-07 0 4.50975e-07 0 4.51025e-07 1.8 4.51975e-07 1.8 4.52025e-07 0 4.53975e-07 0 4.54025e-07 1.8 4.55975e-07 1.8 4.56025e-07 0 4.56975e-07 0 4.57025e-07 1.8 4.58975e-07 1.8 4.59025e-07 0 4.59975e-07 0 4.60025e-07 1.8 4.60975e-07 1.8 4.61025e-07 0 4.61975e-07 0 4.62025e-07 1.8 4.63975e-07 1.8 4.64025e-07 0 4.64975e-07 0 4.65025e-07 1.8 4.68975e-07 1.8 4.69025e-07 0 4.69975e-07 0 4.70025e-07 1.8 4.71975e-07 1.8 4.72025e-07 0 4.74975e-07 0 4.75025e-07 1.8 4.76975e-07 1.8 4.77025e-07 0 4.77975e-07 0 4.78025e-07 1.8 4.78975e-07 1.8 4.79025e-07 0 4.80975e-07 0 4.81025e-07 1.8 4.81975e-07 1.8 4.82025e-07 0 4.82975e-07 0 4.83025e-07 1.8 4.85975e-07 1.8 4.86025e-07 0 4.86975e-07 0 4.87025e-07 1.8 4.89975e-07 1.8 4.90025e-07 0 4.91975e-07 0 4.92025e-07 1.8 4.93975e-07 1.8 4.94025e-07 0 4.95975e-07 0 4.96025e-07 1.8 4.96975e-07 1.8 4.97025e-07 0 4.97975e-07 0 4.98025e-07 1.8 4.98975e-07 1.8 4.99025e-07 0 4.99975e-07 0 5.00025e-07 1.8 5.00975e-07 1.8 5.01025e-07 0 5.01975e-07 0 5.02025e-07 1.8 5.08975e-07 1.8 5.09025e-07 0 5.14975e-07 0 5.15025e-07 1.8 5.15975e-07 1.8 5.16025e-07 0 5.20975e-07 0 5.21025e-07 1.8 5.22975e-07 1.8 5.23025e-07 0 5.26975e-07 0 5.27025e-07 1.8 5.27975e-07 1.8 5.28025e-07 0 5.28975e-07 0 5.29025e-07 1.8 5.29975e-07 1.8 5.30025e-07 0 5.32975e-07 0 5.33025e-07 1.8 5.36975e-07 1.8 5.37025e-07 0 5.38975e-07 0 5.39025e-07 1.8 5.39975e-07 1.8 5.40025e-07 0 5.42975e-07 0 5.43025e-07 1.8 5.43975e-07 1.8 5.44025e-07 0 5.44975e-07 0 5.45025e-07 1.8 5.46975e-07 1.8 5.47025e-07 0 5.48975e-07 0 5.49025e-07 1.8 5.51975e-07 1.8 5.52025e-07 0 5.52975e-07 0 5.53025e-07 1.8 5.53975e-07 1.8 5.54025e-07 0 5.54975e-07 0 5.55025e-07 1.8 5.55975e-07 1.8 5.56025e-07 0 5.57975e-07 0 5.58025e-07 1.8 5.62975e-07 1.8 5.63025e-07 0 5.63975e-07 0 5.64025e-07 1.8 5.64975e-07 1.8 5.65025e-07 0 5.68975e-07 0 5.69025e-07 1.8 5.71975e-07 1.8 5.72025e-07 0 5.74975e-07 0 5.75025e-07 1.8 5.75975e-07 1.8 5.76025e-07 0 5.77975e-07 0 5.78025e-07 1.8 5.78975e-07 1.8 5.79025e-07 0 5.80975e-07 0 5.81025e-07 1.8 5.82975e-07 1.8 5.83025e-07 0 5.83975e-07 0 5.84025e-07 1.8 5.85975e-07 1.8 5.86025e-07 0 5.86975e-07 0 5.87025e-07 1.8 5.87975e-07 1.8 5.88025e-07 0 5.88975e-07 0 5.89025e-07 1.8 5.90975e-07 1.8 5.91025e-07 0 5.91975e-07 0 5.92025e-07 1.8 5.95975e-07 1.8 5.96025e-07 0 5.96975e-07 0 5.97025e-07 1.8 5.98975e-07 1.8 5.99025e-07 0 6.01975e-07 0 6.02025e-07 1.8 6.03975e-07 1.8 6.04025e-07 0 6.04975e-07 0 6.05025e-07 1.8 6.05975e-07 1.8 6.06025e-07 0 6.07975e-07 0 6.08025e-07 1.8 6.08975e-07 1.8 6.09025e-07 0 6.09975e-07 0 6.10025e-07 1.8 6.12975e-07 1.8 6.13025e-07 0 6.13975e-07 0 6.14025e-07 1.8 6.16975e-07 1.8 6.17025e-07 0 6.18975e-07 0 6.19025e-07 1.8 6.20975e-07 1.8 6.21025e-07 0 6.22975e-07 0 6.23025e-07 1.8 6.23975e-07 1.8 6.24025e-07 0 6.24975e-07 0 6.25025e-07 1.8 6.25975e-07 1.8 6.26025e-07 0 6.26975e-07 0 6.27025e-07 1.8 6.27975e-07 1.8 6.28025e-07 0 6.28975e-07 0 6.29025e-07 1.8 6.35975e-07 1.8 6.36025e-07 0 6.41975e-07 0 6.42025e-07 1.8 6.42975e-07 1.8 6.43025e-07 0 6.47975e-07 0 6.48025e-07 1.8 6.49975e-07 1.8 6.50025e-07 0 6.53975e-07 0 6.54025e-07 1.8 6.54975e-07 1.8 6.55025e-07 0 6.55975e-07 0 6.56025e-07 1.8 6.56975e-07 1.8 6.57025e-07 0 6.59975e-07 0 6.60025e-07 1.8 6.63975e-07 1.8 6.64025e-07 0 6.65975e-07 0 6.66025e-07 1.8 6.66975e-07 1.8 6.67025e-07 0 6.69975e-07 0 6.70025e-07 1.8 6.70975e-07 1.8 6.71025e-07 0 6.71975e-07 0 6.72025e-07 1.8 6.73975e-07 1.8 6.74025e-07 0 6.75975e-07 0 6.76025e-07 1.8 6.78975e-07 1.8 6.79025e-07 0 6.79975e-07 0 6.80025e-07 1.8 6.80975e-07 1.8 6.81025e-07 0 6.81975e-07 0 6.82025e-07 1.8 6.82975e-07 1.8 6.83025e-07 0 6.84975e-07 0 6.85025e-07 1.8 6.89975e-07 1.8 6.90025e-07 0 6.90975e-07 0 6.91025e-07 1.8 6.91975e-07 1.8 6.92025e-07 0 6.95975e-07 0 6.96025e-07 1.8 6.98975e-07 1.8 6.99025e-07 0 7.01975e-07 0 7.02025e-07 1.8 7.02975e-07 1.8 7.03025e-07 0 7.04975e-07 0 7.05025e-07 1.8 7.05975e-07 1.8 7.06025e-07 0 7.07975e-07 0 7.08025e-07 1.8 7.09975e-07 1.8 7.10025e-07 0 7.10975e-07 0 7.11025e-07 1.8 7.12975e-07 1.8 7.13025e-07 0 7.13975e-07 0 7.14025e-07 1.8 7.14975e-07 1.8 7.15025e-07 0 7.15975e-07 0 7.16025e-07 1.8 7.17975e-07 1.8 7.18025e-07 0 7.18975e-07 0 7.19025e-07 1.8 7.22975e-07 1.8 7.23025e-07 0 7.23975e-07 0 7.24025e-07 1.8 7.25975e-07 1.8 7.26025e-07 0 7.28975e-07 0 7.29025e-07 1.8 7.30975e-07 1.8 7.31025e-07 0 7.31975e-07 0 7.32025e-07 1.8 7.32975e-07 1.8 7.33025e-07 0 7.34975e-07 0 7.35025e-07 1.8 7.35975e-07 1.8 7.36025e-07 0 7.36975e-07 0 7.37025e-07 1.8 7.39975e-07 1.8 7.40025e-07 0 7.40975e-07 0 7.41025e-07 1.8 7.43975e-07 1.8 7.44025e-07 0 7.45975e-07 0 7.46025e-07 1.8 7.47975e-07 1.8 7.48025e-07 0 7.49975e-07 0 7.50025e-07 1.8 7.50975e-07 1.8 7.51025e-07 0 7.51975e-07 0 7.52025e-07 1.8 7.52975e-07 1.8 7.53025e-07 0 7.53975e-07 0 7.54025e-07 1.8 7.54975e-07 1.8 7.55025e-07 0 7.55975e-07 0 7.56025e-07 1.8 7.62975e-07 1.8 7.63025e-07 0 7.68975e-07 0 7.69025e-07 1.8 7.69975e-07 1.8 7.70025e-07 0 7.74975e-07 0 7.75025e-07 1.8 7.76975e-07 1.8 7.77025e-07 0 7.80975e-07 0 7.81025e-07 1.8 7.81975e-07 1.8 7.82025e-07 0 7.82975e-07 0 7.83025e-07 1.8 7.83975e-07 1.8 7.84025e-07 0 7.86975e-07 0 7.87025e-07 1.8 7.90975e-07 1.8 7.91025e-07 0 7.92975e-07 0 7.93025e-07 1.8 7.93975e-07 1.8 7.94025e-07 0 7.96975e-07 0 7.97025e-07 1.8 7.97975e-07 1.8 7.98025e-07 0 7.98975e-07 0 7.99025e-07 1.8 8.00975e-07 1.8 8.01025e-07 0 8.02975e-07 0 8.03025e-07 1.8 8.05975e-07 1.8 8.06025e-07 0 8.06975e-07 0 8.07025e-07 1.8 8.07975e-07 1.8 8.08025e-07 0 8.08975e-07 0 8.09025e-07 1.8 8.09975e-07 1.8 8.10025e-07 0 8.11975e-07 0 8.12025e-07 1.8 8.16975e-07 1.8 8.17025e-07 0 8.17975e-07 0 8.18025e-07 1.8 8.18975e-07 1.8 8.19025e-07 0 8.22975e-07 0 8.23025e-07 1.8 8.25975e-07 1.8 8.26025e-07 0 8.28975e-07 0 8.29025e-07 1.8 8.29975e-07 1.8 8.30025e-07 0 8.31975e-07 0 8.32025e-07 1.8 8.32975e-07 1.8 8.33025e-07 0 8.34975e-07 0 8.35025e-07 1.8 8.36975e-07 1.8 8.37025e-07 0 8.37975e-07 0 8.38025e-07 1.8 8.39975e-07 1.8 8.40025e-07 0 8.40975e-07 0 8.41025e-07 1.8 8.41975e-07 1.8 8.42025e-07 0 8.42975e-07 0 8.43025e-07 1.8 8.44975e-07 1.8 8.45025e-07 0 8.45975e-07 0 8.46025e-07 1.8 8.49975e-07 1.8 8.50025e-07 0 8.50975e-07 0 8.51025e-07 1.8 8.52975e-07 1.8 8.53025e-07 0 8.55975e-07 0 8.56025e-07 1.8 8.57975e-07 1.8 8.58025e-07 0 8.58975e-07 0 8.59025e-07 1.8 8.59975e-07 1.8 8.60025e-07 0 8.61975e-07 0 8.62025e-07 1.8 8.62975e-07 1.8 8.63025e-07 0 8.63975e-07 0 8.64025e-07 1.8 8.66975e-07 1.8 8.67025e-07 0 8.67975e-07 0 8.68025e-07 1.8 8.70975e-07 1.8 8.71025e-07 0 8.72975e-07 0 8.73025e-07 1.8 8.74975e-07 1.8 8.75025e-07 0 8.76975e-07 0 8.77025e-07 1.8 8.77975e-07 1.8 8.78025e-07 0 8.78975e-07 0 8.79025e-07 1.8 8.79975e-07 1.8 8.80025e-07 0 8.80975e-07 0 8.81025e-07 1.8 8.81975e-07 1.8 8.82025e-07 0 8.82975e-07 0 8.83025e-07 1.8 8.89975e-07 1.8 8.90025e-07 0 8.95975e-07 0 8.96025e-07 1.8 8.96975e-07 1.8 8.97025e-07 0 9.01975e-07 0 9.02025e-07 1.8 9.03975e-07 1.8 9.04025e-07 0 9.07975e-07 0 9.08025e-07 1.8 9.08975e-07 1.8 9.09025e-07 0 9.09975e-07 0 9.10025e-07 1.8 9.10975e-07 1.8 9.11025e-07 0 9.13975e-07 0 9.14025e-07 1.8 9.17975e-07 1.8 9.18025e-07 0 9.19975e-07 0 9.20025e-07 1.8 9.20975e-07 1.8 9.21025e-07 0 9.23975e-07 0 9.24025e-07 1.8 9.24975e-07 1.8 9.25025e-07 0 9.25975e-07 0 9.26025e-07 1.8 9.27975e-07 1.8 9.28025e-07 0 9.29975e-07 0 9.30025e-07 1.8 9.32975e-07 1.8 9.33025e-07 0 9.33975e-07 0 9.34025e-07 1.8 9.34975e-07 1.8 9.35025e-07 0 9.35975e-07 0 9.36025e-07 1.8 9.36975e-07 1.8 9.37025e-07 0 9.38975e-07 0 9.39025e-07 1.8 9.43975e-07 1.8 9.44025e-07 0 9.44975e-07 0 9.45025e-07 1.8 9.45975e-07 1.8 9.46025e-07 0 9.49975e-07 0 9.50025e-07 1.8 9.52975e-07 1.8 9.53025e-07 0 9.55975e-07 0 9.56025e-07 1.8 9.56975e-07 1.8 9.57025e-07 0 9.58975e-07 0 9.59025e-07 1.8 9.59975e-07 1.8 9.60025e-07 0 9.61975e-07 0 9.62025e-07 1.8 9.63975e-07 1.8 9.64025e-07 0 9.64975e-07 0 9.65025e-07 1.8 9.66975e-07 1.8 9.67025e-07 0 9.67975e-07 0 9.68025e-07 1.8 9.68975e-07 1.8 9.69025e-07 0 9.69975e-07 0 9.70025e-07 1.8 9.71975e-07 1.8 9.72025e-07 0 9.72975e-07 0 9.73025e-07 1.8 9.76975e-07 1.8 9.77025e-07 0 9.77975e-07 0 9.78025e-07 1.8 9.79975e-07 1.8 9.80025e-07 0 9.82975e-07 0 9.83025e-07 1.8 9.84975e-07 1.8 9.85025e-07 0 9.85975e-07 0 9.86025e-07 1.8 9.86975e-07 1.8 9.87025e-07 0 9.88975e-07 0 9.89025e-07 1.8 9.89975e-07 1.8 9.90025e-07 0 9.90975e-07 0 9.91025e-07 1.8 9.93975e-07 1.8 9.94025e-07 0 9.94975e-07 0 9.95025e-07 1.8 9.97975e-07 1.8 9.98025e-07 0 9.99975e-07 0 1.00003e-06 1.8 1.00198e-06 1.8 1.00203e-06 0 1.00397e-06 0 1.00403e-06 1.8 1.00498e-06 1.8 1.00503e-06 0 1.00598e-06 0 1.00603e-06 1.8 1.00698e-06 1.8 1.00703e-06 0 1.00798e-06 0 1.00803e-06 1.8 1.00898e-06 1.8 1.00903e-06 0 1.00998e-06 0 1.01003e-06 1.8 1.01698e-06 1.8 1.01703e-06 0 1.02298e-06 0 1.02303e-06 1.8 1.02398e-06 1.8 1.02403e-06 0 1.02898e-06 0 1.02903e-06 1.8 1.03098e-06 1.8 1.03103e-06 0 1.03497e-06 0 1.03503e-06 1.8 1.03598e-06 1.8 1.03603e-06 0 1.03698e-06 0 1.03703e-06 1.8 1.03798e-06 1.8 1.03803e-06 0 1.04098e-06 0 1.04103e-06 1.8 1.04498e-06 1.8 1.04503e-06 0 1.04698e-06 0 1.04703e-06 1.8 1.04798e-06 1.8 1.04803e-06 0 1.05098e-06 0 1.05103e-06 1.8 1.05197e-06 1.8 1.05203e-06 0 1.05298e-06 0 1.05303e-06 1.8 1.05498e-06 1.8 1.05503e-06 0 1.05698e-06 0 1.05703e-06 1.8 1.05998e-06 1.8 1.06003e-06 0 1.06098e-06 0 1.06103e-06 1.8 1.06198e-06 1.8 1.06203e-06 0 1.06298e-06 0 1.06303e-06 1.8 1.06398e-06 1.8 1.06403e-06 0 1.06597e-06 0 1.06603e-06 1.8 1.07098e-06 1.8 1.07103e-06 0 1.07198e-06 0 1.07203e-06 1.8 1.07298e-06 1.8 1.07303e-06 0 1.07698e-06 0 1.07703e-06 1.8 1.07998e-06 1.8 1.08003e-06 0 1.08297e-06 0 1.08303e-06 1.8 1.08398e-06 1.8 1.08403e-06 0 1.08598e-06 0 1.08603e-06 1.8 1.08698e-06 1.8 1.08703e-06 0 1.08898e-06 0 1.08903e-06 1.8 1.09098e-06 1.8 1.09103e-06 0 1.09198e-06 0 1.09203e-06 1.8 1.09398e-06 1.8 1.09403e-06 0 1.09498e-06 0 1.09503e-06 1.8 1.09598e-06 1.8 1.09603e-06 0 1.09697e-06 0 1.09703e-06 1.8 1.09898e-06 1.8 1.09903e-06 0 1.09998e-06 0 1.10003e-06 1.8 1.10398e-06 1.8 1.10403e-06 0 1.10498e-06 0 1.10503e-06 1.8 1.10698e-06 1.8 1.10703e-06 0 1.10998e-06 0 1.11003e-06 1.8 1.11198e-06 1.8 1.11203e-06 0 1.11298e-06 0 1.11303e-06 1.8 1.11397e-06 1.8 1.11403e-06 0 1.11598e-06 0 1.11603e-06 1.8 1.11698e-06 1.8 1.11703e-06 0 1.11798e-06 0 1.11803e-06 1.8 1.12098e-06 1.8 1.12103e-06 0 1.12198e-06 0 1.12203e-06 1.8 1.12498e-06 1.8 1.12503e-06 0 1.12698e-06 0 1.12703e-06 1.8 1.12898e-06 1.8 1.12903e-06 0 1.13098e-06 0 1.13103e-06 1.8 1.13198e-06 1.8 1.13203e-06 0 1.13298e-06 0 1.13303e-06 1.8 1.13398e-06 1.8 1.13403e-06 0 1.13498e-06 0 1.13503e-06 1.8 1.13598e-06 1.8 1.13603e-06 0 1.13698e-06 0 1.13703e-06 1.8 1.14398e-06 1.8 1.14403e-06 0 1.14998e-06 0 1.15003e-06 1.8 1.15098e-06 1.8 1.15103e-06 0 1.15598e-06 0 1.15603e-06 1.8 1.15798e-06 1.8 1.15803e-06 0 1.16198e-06 0 1.16203e-06 1.8 1.16298e-06 1.8 1.16303e-06 0 1.16398e-06 0 1.16403e-06 1.8 1.16498e-06 1.8 1.16503e-06 0 1.16798e-06 0 1.16803e-06 1.8 1.17198e-06 1.8 1.17203e-06 0 1.17398e-06 0 1.17403e-06 1.8 1.17498e-06 1.8 1.17503e-06 0 1.17798e-06 0 1.17803e-06 1.8 1.17898e-06 1.8 1.17903e-06 0 1.17998e-06 0 1.18003e-06 1.8 1.18198e-06 1.8 1.18203e-06 0 1.18398e-06 0 1.18403e-06 1.8 1.18698e-06 1.8 1.18703e-06 0 1.18798e-06 0 1.18803e-06 1.8 1.18898e-06 1.8 1.18903e-06 0 1.18998e-06 0 1.19003e-06 1.8 1.19098e-06 1.8 1.19103e-06 0 1.19298e-06 0 1.19303e-06 1.8 1.19798e-06 1.8 1.19803e-06 0 1.19898e-06 0 1.19903e-06 1.8 1.19998e-06 1.8 1.20003e-06 0 1.20398e-06 0 1.20403e-06 1.8 1.20697e-06 1.8 1.20703e-06 0 1.20998e-06 0 1.21003e-06 1.8 1.21098e-06 1.8 1.21103e-06 0 1.21298e-06 0 1.21303e-06 1.8 1.21398e-06 1.8 1.21403e-06 0 1.21598e-06 0 1.21603e-06 1.8 1.21798e-06 1.8 1.21803e-06 0 1.21898e-06 0 1.21903e-06 1.8 1.22098e-06 1.8 1.22103e-06 0 1.22198e-06 0 1.22203e-06 1.8 1.22298e-06 1.8 1.22303e-06 0 1.22397e-06 0 1.22403e-06 1.8 1.22598e-06 1.8 1.22603e-06 0 1.22698e-06 0 1.22703e-06 1.8 1.23098e-06 1.8 1.23103e-06 0 1.23198e-06 0 1.23203e-06 1.8 1.23398e-06 1.8 1.23403e-06 0 1.23698e-06 0 1.23703e-06 1.8 1.23898e-06 1.8 1.23903e-06 0 1.23998e-06 0 1.24003e-06 1.8 1.24098e-06 1.8 1.24103e-06 0 1.24298e-06 0 1.24303e-06 1.8 1.24398e-06 1.8 1.24403e-06 0 1.24498e-06 0 1.24503e-06 1.8 1.24798e-06 1.8 1.24803e-06 0 1.24898e-06 0 1.24903e-06 1.8 1.25198e-06 1.8 1.25203e-06 0 1.25398e-06 0 1.25403e-06 1.8 1.25598e-06 1.8 1.25603e-06 0 1.25798e-06 0 1.25803e-06 1.8 1.25898e-06 1.8 1.25903e-06 0 1.25998e-06 0 1.26003e-06 1.8 1.26098e-06 1.8 1.26103e-06 0 1.26198e-06 0 1.26203e-06 1.8 1.26298e-06 1.8 1.26303e-06 0 1.26398e-06 0 1.26403e-06 1.8 1.27098e-06 1.8 1.27103e-06 0 1.27698e-06 0 1.27703e-06 1.8 1.27798e-06 1.8 1.27803e-06 0 1.28298e-06 0 1.28303e-06 1.8 1.28498e-06 1.8 1.28503e-06 0 1.28898e-06 0 1.28903e-06 1.8 1.28998e-06 1.8 1.29003e-06 0 1.29098e-06 0 1.29103e-06 1.8 1.29198e-06 1.8 1.29203e-06 0 1.29498e-06 0 1.29503e-06 1.8 1.29898e-06 1.8 1.29903e-06 0 1.30098e-06 0 1.30103e-06 1.8 1.30198e-06 1.8 1.30203e-06 0 1.30498e-06 0 1.30503e-06 1.8 1.30598e-06 1.8 1.30603e-06 0 1.30698e-06 0 1.30703e-06 1.8 1.30898e-06 1.8 1.30903e-06 0 1.31098e-06 0 1.31103e-06 1.8 1.31398e-06 1.8 1.31403e-06 0 1.31498e-06 0 1.31503e-06 1.8 1.31598e-06 1.8 1.31603e-06 0 1.31697e-06 0 1.31703e-06 1.8 1.31798e-06 1.8 1.31803e-06 0 1.31998e-06 0 1.32003e-06 1.8 1.32498e-06 1.8 1.32503e-06 0 1.32598e-06 0 1.32603e-06 1.8 1.32698e-06 1.8 1.32703e-06 0 1.33098e-06 0 1.33103e-06 1.8 1.332e-06 1.8)
Ed0 d0 0 d0x 0 'CACE\{vdd\}/1.8'
Cpp0 txp0 0 0.5e-12
Cpn0 txn0 0 0.5e-12
.save v(txp0) v(txn0) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 2e-11 1.329e-06 0 5e-11
meas tran idd avg i(vdd) from=1.2e-06 to=1.329e-06
let iddp = -idd
echo $&iddp > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.wave v(txp0) v(txn0)
.endc
"}
