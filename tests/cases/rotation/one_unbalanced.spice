* the balanced table with one capacitor between the cores' bodies that has no rotated partner
.subckt qvco VDD VSS IP IN QP QN BNIP BNIN BNQP BNQN
C0 IP VSS 10f
C1 QP VSS 10f
C2 IN VSS 10f
C3 QN VSS 10f
C4 BNIP QP 2.5e-15
C5 BNQP IN 2.5e-15
C6 BNIN QN 2.5e-15
C7 BNQN IP 2.5e-15
C8 BNIN BNQP 1.21f
.ends qvco
