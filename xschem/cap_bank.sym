v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 120 100 120 {}
L 4 -100 -100 -100 120 {}
L 4 100 -100 100 120 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
T {VDD} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
T {VSS} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=P dir=inout}
T {P} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=N dir=inout}
T {N} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VTUNE dir=inout}
T {VTUNE} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CODE0 dir=inout}
T {CODE0} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CODE1 dir=inout}
T {CODE1} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CODE2 dir=inout}
T {CODE2} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VMID dir=inout}
T {VMID} -95 74 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
