* the same table as both_orders.spice with its lines in the other order
.subckt qvco VSS IP IN QP QN VBP BPIP BPIN BPQP BPQN
C6 QN VSS 1f
C5 IN VSS 1f
C4 QP VSS 1f
C3 IP VSS 1f
C2 IP QP 0.15f
C1 QP IP 0.25f
C0 BPIN VBP 0.3f
.ends qvco
