* gate driven through a helper cell from another file

VG g 0 6.0
XD g half divider
X1 half 0 0 gate_edge
.tran 1u 10u
.end
