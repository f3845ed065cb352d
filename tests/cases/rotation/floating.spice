* a floating dummy between IP and IN, and its rotated partner between QP and QN
.subckt qvco IP IN QP QN
Rfloat0 net_a 0 1e15
Rfloat1 net_b 0 1e15
C0 net_a IP 3f
C1 net_a IN 6f
C2 net_b QP 3f
C3 net_b QN 6f
.ends qvco
