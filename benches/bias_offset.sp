* ss_bias offset bench, string top against VREF after a start-up from shutdown

VDD1 vdd1 0 {vdd}
VDL1 vddl1 0 {vddl}
VEN1 en1 0 PWL(0 0 1u 0 1.01u {vddl})
VREF1 vref1 0 {vref}
VIR1 iref1 0 {vdd-1.8}
VIB1 ib1 0 0.6
X1 vref1 top1 tap11 tap21 tap31 iref1 ib1 ib1 ib1 ib1 vcas1 ready1 en1 vdd1 vddl1 0 ss_bias

* A 1 TOhm shunt on every node lets the operating point converge in shutdown at -40 C, where the
* nodes carry femtoamperes. It draws under 4 pA a node. The trapezoidal method stops with a time step too
* small in some mismatch samples as the start-up lets go, so the deck integrates with gear.
.options klu reltol=1e-4 rshunt=1e12 method=gear
.tran 20n 60u

* string top 59 us after EN rises, when the loop has settled within 0.1 mV at every corner
.meas tran top_err_mv find par('(v(top1)-v(vref1))*1000') at=60u
.end
