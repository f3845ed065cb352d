v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 -100 350 100 350 {}
L 4 -100 -170 -100 350 {}
L 4 100 -170 100 350 {}
L 7 -120 -150 -100 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=VDD dir=inout}
T {VDD} -95 -156 0 0 0.2 0.2 {}
L 7 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=VSS dir=inout}
T {VSS} -95 -136 0 0 0.2 0.2 {}
L 7 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=IP dir=inout}
T {IP} -95 -116 0 0 0.2 0.2 {}
L 7 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=IN dir=inout}
T {IN} -95 -96 0 0 0.2 0.2 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=QP dir=inout}
T {QP} -95 -76 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=QN dir=inout}
T {QN} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=TAILI dir=inout}
T {TAILI} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TAILQ dir=inout}
T {TAILQ} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VBN dir=inout}
T {VBN} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VBP dir=inout}
T {VBP} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VTUNE dir=inout}
T {VTUNE} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=CODE0 dir=inout}
T {CODE0} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CODE1 dir=inout}
T {CODE1} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=CODE2 dir=inout}
T {CODE2} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=EN dir=inout}
T {EN} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=BNIP dir=inout}
T {BNIP} -95 144 0 0 0.2 0.2 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=BNIN dir=inout}
T {BNIN} -95 164 0 0 0.2 0.2 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=BPIP dir=inout}
T {BPIP} -95 184 0 0 0.2 0.2 {}
L 7 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=BPIN dir=inout}
T {BPIN} -95 204 0 0 0.2 0.2 {}
L 7 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=BNQP dir=inout}
T {BNQP} -95 224 0 0 0.2 0.2 {}
L 7 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=BNQN dir=inout}
T {BNQN} -95 244 0 0 0.2 0.2 {}
L 7 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=BPQP dir=inout}
T {BPQP} -95 264 0 0 0.2 0.2 {}
L 7 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=BPQN dir=inout}
T {BPQN} -95 284 0 0 0.2 0.2 {}
L 7 -120 310 -100 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=VMID dir=inout}
T {VMID} -95 304 0 0 0.2 0.2 {}
T {@symname} -40 -190 0 0 0.3 0.3 {}
T {@name} -40 355 0 0 0.2 0.2 {}
