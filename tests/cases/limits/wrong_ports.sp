* an instance with one net too few

VG g 0 1.0
X1 g 0 gate_edge
.tran 1u 10u
.end
