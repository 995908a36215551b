* gate_edge, one HV NMOS for the device-limit check's tests

.subckt gate_edge G D S
XN1 D G S S sg13_hv_nmos w=1u l=1u ng=1
.ends
