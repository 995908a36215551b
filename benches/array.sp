* ss_array bench, unit current, ratio, output conductance and compliance

VDUMMY dummy 0 0
But ut 0 V=8.617333e-5*(temper+273.15)

* one unit on, ramp at 0, 0.2 and 0.4 V
VDD1 vdd1 0 {vdd}
IREF1 iref1 0 {iref}
VON1 on1 0 {vddl}
VRA1 ra1 0 0
X1 iref1 ra1 on1 0 0 0 0 on1 on1 on1 vdd1 0 ss_array
VDD2 vdd2 0 {vdd}
IREF2 iref2 0 {iref}
VON2 on2 0 {vddl}
VRA2 ra2 0 0.2
X2 iref2 ra2 on2 0 0 0 0 on2 on2 on2 vdd2 0 ss_array
VDD3 vdd3 0 {vdd}
IREF3 iref3 0 {iref}
VON3 on3 0 {vddl}
VRA3 ra3 0 0.4
X3 iref3 ra3 on3 0 0 0 0 on3 on3 on3 vdd3 0 ss_array

* every unit on, ramp at 0.2 V
VDD4 vdd4 0 {vdd}
IREF4 iref4 0 {iref}
VON4 on4 0 {vddl}
VRA4 ra4 0 0.2
X4 iref4 ra4 on4 on4 on4 on4 0 0 0 0 vdd4 0 ss_array

.options klu
.dc VDUMMY 0 0.1 0.1

* unit current at 0.2 V and its change from 0 to 0.4 V
.meas dc unit_na find par('i(vra2)*1e9') at=0
.meas dc unit_0_na find par('i(vra1)*1e9') at=0
.meas dc unit_4_na find par('i(vra3)*1e9') at=0
.meas dc rout_pct param='(unit_4_na-unit_0_na)/unit_na*100'

* all units against one
.meas dc all_na find par('i(vra4)*1e9') at=0
.meas dc ratio_all param='all_na/unit_na'

* VSD of the unit's cascode over 4 UT, ramp at 0 V
.meas dc compliance_mv find par('(v(x1.y0)-v(x1.c0)-4*v(ut))*1000') at=0
.end
