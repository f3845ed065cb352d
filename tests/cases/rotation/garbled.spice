* a capacitor line without its value
.subckt qvco VSS IP IN QP QN
C0 IP VSS 1f
C1 QP VSS
C2 IN VSS 1f
C3 QN VSS 1f
.ends qvco
