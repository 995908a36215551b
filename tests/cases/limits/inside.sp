* gate 1 mV inside the rating, drain 0.2 V above the source

VG g 0 3.299
VD d 0 0.2
X1 g d 0 gate_edge
.tran 1u 10u
.end
