* two instances, the second with the larger gate voltage

VG1 g1 0 3.0
VG2 g2 0 3.2
X1 g1 0 0 gate_edge
X2 g2 0 0 gate_edge
.tran 1u 10u
.end
