* ss_core start-up states for the device-limit check

* Both instances hold RST high, with the steering enables as in reset (E0 to E3 low, their complements
* at VDDL) and HOLD low. Each comparator bias pin sinks into a diode-connected NMOS, the comparator's own
* bias input. The deck has no shunt, .ic or .nodeset, so that the nodes inside the array are as free
* as they are on the chip. At -40 C the shutdown instance defeats gmin and source stepping, and ngspice
* starts the run from its transient operating point instead.
VREF vref 0 0.4

* EN rising at 1 us from shutdown at VDD 3.6 V
VDD1 vdd1 0 3.6
VDL1 vddl1 0 1.32
VEN1 en1 0 PWL(0 0 1u 0 1.01u 1.32)
XD11 ib11 ib11 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
XD21 ib21 ib21 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
XD31 ib31 ib31 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
XD41 ib41 ib41 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
X1 vref ramp1 tap11 tap21 tap31 ib11 ib21 ib31 ib41 vcas1 ready1 en1 vddl1 0 0 0 0 0 vddl1 vddl1 vddl1 vddl1 vdd1 vddl1 0 ss_core

* VDD rising from 0 to 3.6 V in 10 us with EN and VDDL up
VDD2 vdd2 0 PWL(0 0 10u 3.6)
VDL2 vddl2 0 1.32
XD12 ib12 ib12 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
XD22 ib22 ib22 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
XD32 ib32 ib32 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
XD42 ib42 ib42 0 0 sg13_hv_nmos w=2.5u l=10u ng=1
X2 vref ramp2 tap12 tap22 tap32 ib12 ib22 ib32 ib42 vcas2 ready2 vddl2 vddl2 0 0 0 0 0 vddl2 vddl2 vddl2 vddl2 vdd2 vddl2 0 ss_core

.options klu reltol=1e-4
.tran 50n 40u
.end
