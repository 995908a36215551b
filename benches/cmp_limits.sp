* ss_cmp states for the device-limit check

* Every instance sits at VDD 3.6 V. The device-limit check adds the process, the temperature and
* the cell, and reads every terminal of every device over the whole run.

VCAS vcas 0 1.2
VTAP tap 0 0.16
VLOW low 0 0
VHIGH high 0 0.4

* enabled, input below the tap
VDD1 vdd1 0 3.6
VDDL1 vddl1 0 1.32
IB1 vdd1 ibias1 25n
X1 low tap out1 vddl1 ibias1 vcas vdd1 vddl1 0 ss_cmp

* enabled, input above the tap
VDD2 vdd2 0 3.6
VDDL2 vddl2 0 1.32
IB2 vdd2 ibias2 25n
X2 high tap out2 vddl2 ibias2 vcas vdd2 vddl2 0 ss_cmp

* trickle tail, enable low
VDD3 vdd3 0 3.6
VDDL3 vddl3 0 1.32
IB3 vdd3 ibias3 25n
X3 low tap out3 0 ibias3 vcas vdd3 vddl3 0 ss_cmp

* logic supply off, no bias
VDD4 vdd4 0 3.6
VDDL4 vddl4 0 0
X4 low tap out4 0 ibias4 vcas vdd4 vddl4 0 ss_cmp
IB4 vdd4 ibias4 0

* logic supply off, bias on
VDD5 vdd5 0 3.6
VDDL5 vddl5 0 0
IB5 vdd5 ibias5 25n
X5 low tap out5 0 ibias5 vcas vdd5 vddl5 0 ss_cmp

* start-up, VDD rising to 3.6 V in 10 us with the logic up, then the enable and the input toggling,
* with the cascode gate following VDD up to 1.2 V as the block's clamp makes it
VDD6 vdd6 0 PWL(0 0 10u 3.6)
Bcas6 vcas6 0 V='min(v(vdd6), 1.2)'
VDDL6 vddl6 0 1.32
IB6 vdd6 ibias6 25n
VEN6 en6 0 PWL(0 0 20u 0 20.1u 1.32 40u 1.32 40.1u 0)
VIN6 in6 0 PWL(0 0 25u 0 25.1u 0.4 35u 0.4 35.1u 0)
X6 in6 tap out6 en6 ibias6 vcas6 vdd6 vddl6 0 ss_cmp

.options klu
.tran 50n 50u
.end
