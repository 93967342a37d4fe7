v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 -10 160 70 {}
B 5 -22.5 7.5 -17.5 12.5 {name=VDD dir=inout pinnumber=1}
L 4 -20 10 0 10 {}
T {VDD} 5 4 0 0 0.2 0.2 {}
B 5 -22.5 27.5 -17.5 32.5 {name=VSS dir=inout pinnumber=2}
L 4 -20 30 0 30 {}
T {VSS} 5 24 0 0 0.2 0.2 {}
B 5 -22.5 47.5 -17.5 52.5 {name=VX dir=out pinnumber=3}
L 4 -20 50 0 50 {}
T {VX} 5 44 0 0 0.2 0.2 {}
T {@symname} 20 75 0 0 0.25 0.25 {}
T {@name} 20 -25 0 0 0.25 0.25 {}
