* ss_bias bench, start-up from shutdown, string top, taps, currents and VCAS

* the cell under test starts in shutdown, from its own operating point, and EN rises at 10 us
VDD1 vdd1 0 {vdd}
VDL1 vddl1 0 {vddl}
VEN1 en1 0 PWL(0 0 10u 0 10.01u {vddl})
VREF1 vref1 0 {vref}
VIR1 iref1 0 {vdd-1.8}
VB11 ib11 0 0.6
VB21 ib21 0 0.6
VB31 ib31 0 0.6
VB41 ib41 0 0.6
X1 vref1 top1 tap11 tap21 tap31 iref1 ib11 ib21 ib31 ib41 vcas1 ready1 en1 vdd1 vddl1 0 ss_bias

* Stimulus for the sequencer's release-delay cell, as in the charge bench: REL1 rises once READY has
* been high for 2 us. READY is sampled at the time steps, so the release comes up to 20 ns late.
AREADY [ready1] [readyd1] readyin
.model readyin adc_bridge(in_low={vddl/2} in_high={vddl/2})
AREL readyd1 released1 release
.model release d_buffer(rise_delay=2u fall_delay=1n inertial_delay=true)
ALEVEL [released1] [rel1] level
.model level dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)

* a second copy held in shutdown at VDD 3.6 V
VDD2 vdd2 0 3.6
VDL2 vddl2 0 {vddl}
VREF2 vref2 0 {vref}
VIR2 iref2 0 1.8
X2 vref2 top2 tap12 tap22 tap32 iref2 0 0 0 0 vcas2 ready2 0 vdd2 vddl2 0 ss_bias

* A 1 TOhm shunt on every node lets the operating point converge in shutdown at -40 C, where the
* nodes carry femtoamperes. It draws under 4 pA a node. The trapezoidal method stops with a time step too
* small on A1's tail node at ff_cold_lowrc as the boost lets go, so the deck integrates with gear.
.options klu reltol=1e-4 rshunt=1e12 method=gear
.tran 20n 100u

* start-up
.meas tran ready_at when v(ready1)={vddl/2} rise=1
.meas tran ready_us param='(ready_at-10u)*1e6'

* string top against VREF 20, 30 and 50 us after EN rises
.meas tran top_err_20us_mv find par('(v(top1)-v(vref1))*1000') at=30u
.meas tran top_err_30us_mv find par('(v(top1)-v(vref1))*1000') at=40u
.meas tran top_err_50us_mv find par('(v(top1)-v(vref1))*1000') at=60u

* string top against VREF and the taps, once settled
.meas tran top_err_mv find par('(v(top1)-v(vref1))*1000') at=99u
.meas tran tap1_mv find par('v(tap11)*1000') at=99u
.meas tran tap2_mv find par('v(tap21)*1000') at=99u
.meas tran tap3_mv find par('v(tap31)*1000') at=99u

* string top at the release less the settled top
.meas tran top_release find v(top1) when v(rel1)={vddl/2} rise=1
.meas tran top_settled find v(top1) at=99u
.meas tran settle_mv param='(top_release-top_settled)*1000'

* supply current enabled, VDD and VDDL, and in shutdown at 3.6 V
.meas tran idd_on_ua avg par('-(i(vdd1)+i(vdl1))*1e6') from=90u to=100u
.meas tran idd_off_na avg par('-(i(vdd2)+i(vdl2))*1e9') from=90u to=100u
.meas tran vcas_v find v(vcas1) at=99u
.end
