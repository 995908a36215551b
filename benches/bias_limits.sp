* ss_bias states for the device-limit check

* Every instance sits at VDD 3.6 V with VREF at 0.4 V and makes its own VCAS. In shutdown the array's
* reference node is pulled to VDD through 1 GOhm, the way leakage leaves it, and the comparator bias
* pins are held at VSS.
VREF vref 0 0.4

* running, EN rising at 1 us from an operating point in shutdown
VDD1 vdd1 0 3.6
VDL1 vddl1 0 1.32
VEN1 en1 0 PWL(0 0 1u 0 1.01u 1.32)
VIR1 iref1 0 1.8
VIB1 ib1 0 0.6
X1 vref top1 tap11 tap21 tap31 iref1 ib1 ib1 ib1 ib1 vcas1 ready1 en1 vdd1 vddl1 0 ss_bias

* shutdown, EN low
VDD2 vdd2 0 3.6
VDL2 vddl2 0 1.32
RIR2 vdd2 iref2 1G
X2 vref top2 tap12 tap22 tap32 iref2 0 0 0 0 vcas2 ready2 0 vdd2 vddl2 0 ss_bias

* shutdown, logic supply off
VDD3 vdd3 0 3.6
VDL3 vddl3 0 0
RIR3 vdd3 iref3 1G
X3 vref top3 tap13 tap23 tap33 iref3 0 0 0 0 vcas3 ready3 0 vdd3 vddl3 0 ss_bias

* power-up, VDD rising in 10 us with the logic supply off
VDD4 vdd4 0 PWL(0 0 10u 3.6)
VDL4 vddl4 0 0
RIR4 vdd4 iref4 1G
X4 vref top4 tap14 tap24 tap34 iref4 0 0 0 0 vcas4 ready4 0 vdd4 vddl4 0 ss_bias

* A 1 TOhm shunt on every node lets the operating point converge in shutdown at -40 C, where the
* nodes carry femtoamperes. It draws under 4 pA a node.
.options klu reltol=1e-4 rshunt=1e12
.tran 50n 40u
.end
