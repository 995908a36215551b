* ss_feed states for the device-limit check

* Every instance sits at VDD 3.6 V with VCAS at 1.2 V. Where A1 runs it is a high-gain source behind a
* 1 us pole whose output stays between VDD - 3.0 V and VDD, the range that A1 must keep. In shutdown the
* pass gate and the array's reference node are pulled to VDD through 1 GOhm, the way leakage leaves them.
VCAS vcas 0 1.2

* running, the top of the string at VREF, the array's reference node 1.8 V below VDD
VDD1 vdd1 0 3.6
Bamp1 amp1 0 V='min(max(1.5+1e4*(v(top1)-0.4), 0.6), 3.6)'
RAMP1 amp1 gp1 1Meg
CAMP1 gp1 0 1p
VARR1 arr1 0 1.8
XS1 top1 t11 t12 t13 0 ss_string
X1 gp1 top1 arr1 vcas vdd1 0 ss_feed

* shutdown, A1 off
VDD2 vdd2 0 3.6
RGP2 vdd2 gp2 1G
RARR2 vdd2 arr2 1G
XS2 top2 t21 t22 t23 0 ss_string
X2 gp2 top2 arr2 vcas vdd2 0 ss_feed

* start-up, VDD and VCAS rising together in 10 us while an ideal A1 follows
VDD3 vdd3 0 PWL(0 0 10u 3.6)
Bcas3 vcas3 0 V='min(v(vdd3), 1.2)'
Bamp3 amp3 0 V='min(max(1.5+1e4*(v(top3)-0.4), max(v(vdd3)-3.0, 0)), v(vdd3))'
RAMP3 amp3 gp3 1Meg
CAMP3 gp3 0 1p
Barr3 arr3 0 V='max(v(vdd3)-1.8, 0)'
XS3 top3 t31 t32 t33 0 ss_string
X3 gp3 top3 arr3 vcas3 vdd3 0 ss_feed

.options klu
.tran 50n 30u
.end
