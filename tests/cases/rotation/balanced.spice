* four tank nets, their bodies and a floating dummy, balanced under the rotation
.subckt qvco VDD VSS IP IN QP QN BNIP BNIN BNQP BNQN
X0 IP IN TAILI BNIP sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rfloat0 net_dummy 0 1e15
C0 IP VSS 10f
C1 QP VSS 10f
C2 IN VSS 10f
C3 QN VSS 10f
C4 BNIP QP 2.5e-15
C5 BNQP IN 2.5e-15
C6 BNIN QN 2.5e-15
C7 BNQN IP 2.5e-15
C8 IP IN 4f
C9 QN QP 4f
C10 net_dummy VDD 1f
C11 net_dummy VSS 1f
.ends qvco
