* ss_array states for the device-limit check

* Every instance sits at VDD 3.6 V, with IREF sinking the first stage's current unless it is off.

* unit 0 to the ramp at 0 V, the rest to VSS
VDD1 vdd1 0 3.6
IREF1 iref1 0 144n
VON1 on1 0 1.32
X1 iref1 0 on1 0 0 0 0 on1 on1 on1 vdd1 0 ss_array

* every unit to the ramp at 0.4 V
VDD2 vdd2 0 3.6
IREF2 iref2 0 144n
VON2 on2 0 1.32
VRA2 ra2 0 0.4
X2 iref2 ra2 on2 on2 on2 on2 0 0 0 0 vdd2 0 ss_array

* every unit to VSS, as in reset and hold
VDD3 vdd3 0 3.6
IREF3 iref3 0 144n
VON3 on3 0 1.32
X3 iref3 0 0 0 0 0 on3 on3 on3 on3 vdd3 0 ss_array

* shutdown, no reference current, every unit to VSS
VDD4 vdd4 0 3.6
IREF4 iref4 0 0
VON4 on4 0 1.32
X4 iref4 0 0 0 0 0 on4 on4 on4 on4 vdd4 0 ss_array

* shutdown with the logic supply off, every gate at VSS
VDD5 vdd5 0 3.6
IREF5 iref5 0 0
X5 iref5 0 0 0 0 0 0 0 0 0 vdd5 0 ss_array

* start-up, VDD and the reference current rising together in 10 us, unit 0 to the ramp
VDD6 vdd6 0 PWL(0 0 10u 3.6)
IREF6 iref6 0 PWL(0 0 10u 144n)
VON6 on6 0 1.32
X6 iref6 0 on6 0 0 0 0 on6 on6 on6 vdd6 0 ss_array

.options klu
.tran 50n 30u
.end
