v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VREF dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VPTAT dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VBP dir=inout}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
T {VREF} 38 -26 0 0 0.2 0.2 {}
T {VPTAT} 30 -6 0 0 0.2 0.2 {}
T {VBP} 44 14 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
