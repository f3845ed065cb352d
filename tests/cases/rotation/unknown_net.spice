* a net that the rotation does not know
.subckt qvco VSS IP IN QP QN
C0 IP VSS 1f
C1 QP VSS 1f
C2 IN VSS 1f
C3 QN VSS 1f
C4 IP net_lost 0.2f
.ends qvco
