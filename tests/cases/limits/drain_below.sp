* gate 3.2 V over the source and 3.301 V over the drain

VG g 0 3.2
VD d 0 -0.101
X1 g d 0 gate_edge
.tran 1u 10u
.end
