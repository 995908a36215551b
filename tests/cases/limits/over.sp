* gate 1 mV over the rating after 5 us, drain 0.2 V above the source

VG g 0 PWL(0 3.0 5u 3.0 5.1u 3.301)
VD d 0 0.2
X1 g d 0 gate_edge
.tran 1u 10u
.end
