* divider, a helper cell for the device-limit check's tests

.subckt divider IN OUT
R1 IN OUT 1k
R2 OUT 0 1k
.ends
