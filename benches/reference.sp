* reference path bench, string and C2 with an ideal mirror

* VREF forced on the top of the string, as A1 does
VREF top 0 {vref}
XS top tap1 tap2 tap3 0 ss_string

* one unit of the string current, I_REF over the mirror ratio, charges C2 from 0 V
Fu ramp 0 VREF {1/ratio}
XC ramp 0 ss_c2
.ic v(ramp)=0

.tran 0.1u 40u uic

* string current and resistance
.meas tran reference_ua find par('-i(vref)*1e6') at=20u
.meas tran string_kohm param='vref/reference_ua*1e3'

* taps
.meas tran tap1_mv find par('v(tap1)*1000') at=20u
.meas tran tap2_mv find par('v(tap2)*1000') at=20u
.meas tran tap3_mv find par('v(tap3)*1000') at=20u

* slope of one unit on C2, and C2 from it
.meas tran ramp_a find v(ramp) at=10u
.meas tran ramp_b find v(ramp) at=30u
.meas tran slope1_mv_per_us param='(ramp_b-ramp_a)*1000/20'
.meas tran c2_pf param='reference_ua/ratio/slope1_mv_per_us*1000'
.end
