* ss_cmp comparator bench

.param rtap=100k ibias=25n

* half of VDDL, the thermal voltage and the cascode gate
Bhalf half 0 V={vddl/2}
VCAS vcas 0 1.2
But ut 0 V=8.617333e-5*(temper+273.15)

* trip, current and headroom instance
VDD1 vdd1 0 {vdd}
VDDL1 vddl1 0 {vddl}
IB1 vdd1 ibias1 {ibias}
VEN1 en1 0 PWL(0 {vddl} 62u {vddl} 62.02u 0 75u 0 75.02u {vddl})
VTAP1 tap1 0 PWL(0 0.16 75u 0.16 75.02u 0.28)
RTAP1 tap1 inn1 {rtap}
VINP1 inp1 0 PWL(0 0 10u 0 10.02u 0.12 20u 0.12 52u 0.20 75u 0.20 75.02u 0.24 85u 0.24 93.51u 0.32)
X1 inp1 inn1 out1 en1 ibias1 vcas vdd1 vddl1 0 ss_cmp

* switch that holds the kick inputs at 0.16 V until 15 us
VHOLD hold 0 PWL(0 1 15u 1 15.02u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* power-up kick, input below the tap
VDD2 vdd2 0 {vdd}
VDDL2 vddl2 0 {vddl}
IB2 vdd2 ibias2 {ibias}
VEN2 en2 0 PWL(0 0 20u 0 20.02u {vddl})
VTAP2 tap2 0 0.28
RTAP2 tap2 inn2 {rtap}
VPRE2 pre2 0 0.16
SPRE2 pre2 inp2 hold 0 hold_switch
CINP2 inp2 0 10p
X2 inp2 inn2 out2 en2 ibias2 vcas vdd2 vddl2 0 ss_cmp

* power-down kick, input just above the tap
VDD3 vdd3 0 {vdd}
VDDL3 vddl3 0 {vddl}
IB3 vdd3 ibias3 {ibias}
VEN3 en3 0 PWL(0 {vddl} 20u {vddl} 20.02u 0)
VTAP3 tap3 0 0.155
RTAP3 tap3 inn3 {rtap}
VPRE3 pre3 0 0.16
SPRE3 pre3 inp3 hold 0 hold_switch
CINP3 inp3 0 10p
X3 inp3 inn3 out3 en3 ibias3 vcas vdd3 vddl3 0 ss_cmp

* shutdown at 3.6 V with the logic supply off
VDD4 vdd4 0 3.6
VDDL4 vddl4 0 0
IB4 vdd4 ibias4 0
VTAP4 inn4 0 0.16
X4 0 inn4 out4 0 ibias4 vcas vdd4 vddl4 0 ss_cmp

* Solve with KLU. With the default sparse solver the operating point of the extracted cell at
* fs_cold fell back to a transient, because the unbiased fourth instance has nodes held only
* by leakage, and every instance converges on its own.
.options klu

.tran 20n 100u 0 20n

* headroom of the input device over 4 UT + 50 mV
.meas tran vsd_margin_0_mv find par('(v(x1.s)-v(x1.d1)-4*v(ut)-0.05)*1000') at=9u
.meas tran vsd_margin_160_mv find par('(v(x1.s)-v(x1.d1)-4*v(ut)-0.05)*1000') when v(inp1)=0.16 cross=1 from=20u

* output below a tenth of VDDL with the input below the tap
.meas tran out_0_margin_pct find par('10-v(out1)/v(vddl1)*100') at=9u

* trip error at 2.5 mV/us and 9.4 mV/us
.meas tran trip1_mv find par('(v(inp1)-0.16)*1000') when v(out1)=v(half) rise=1 from=20u
.meas tran trip3_mv find par('(v(inp1)-0.28)*1000') when v(out1)=v(half) rise=1 from=85u

* supply current, VDD and VDDL with the bias
.meas tran idd_on_ua avg par('-(i(vdd1)+i(vddl1))*1e6') from=55u to=60u
.meas tran idd_trickle_ua avg par('-(i(vdd1)+i(vddl1))*1e6') from=70u to=74u

* state before the enable edges, hold switch open, inputs within 1 mV of 0.16 V and OUT3 high
Bready ready 0 V='(v(hold) < 0.5) * (abs(v(inp2)-0.16) < 1m) * (abs(v(inp3)-0.16) < 1m) * (v(out3) > v(half)) * (time > 19.8u)'
.meas tran ready_at when v(ready)=0.5 rise=1 from=19.5u to=19.95u

* input kick of the enable edges
.meas tran v2a find v(inp2) at=19.9u
.meas tran v2b find v(inp2) at=40u
.meas tran kick_on_mv param='(v2b-v2a)*1000+0*ready_at'
.meas tran v3a find v(inp3) at=19.9u
.meas tran v3b find v(inp3) at=40u
.meas tran kick_off_mv param='(v3b-v3a)*1000+0*ready_at'

* cascode gate to drain in shutdown
.meas tran cas_vgd_v max par('v(x4.pb)-v(vcas)')

.end
