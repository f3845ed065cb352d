* one pair written in both orders, and a second, smaller imbalance written first
.subckt qvco VSS IP IN QP QN VBP BPIP BPIN BPQP BPQN
C0 BPIN VBP 0.3f
C1 IP QP 0.25f
C2 QP IP 0.15f
C3 IP VSS 1f
C4 QP VSS 1f
C5 IN VSS 1f
C6 QN VSS 1f
.ends qvco
