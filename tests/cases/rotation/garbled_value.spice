* a capacitor whose value is not a number
.subckt qvco VSS IP IN QP QN
C0 IP VSS 1f
C1 QP VSS 1x5f
C2 IN VSS 1f
C3 QN VSS 1f
.ends qvco
