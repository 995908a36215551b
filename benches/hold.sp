* ss_hold bench, reset and clamp times on C2

* switch that holds each C2 at its start voltage until 0.9 us
VPRE pre 0 PWL(0 1 0.9u 1 0.91u 0)
.model pre_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* reset, C2 from VREF with RST rising at 1 us
VRST1 rst1 0 PWL(0 0 1u 0 1.01u {vddl})
VREF1 vref1 0 {vref}
SPRE1 vref1 ramp1 pre 0 pre_switch
XC1 ramp1 0 ss_c2
X1 ramp1 vref1 rst1 0 0 ss_hold

* clamp, C2 10 mV above VREF with HOLD rising at 1 us
VHOLD2 hold2 0 PWL(0 0 1u 0 1.01u {vddl})
VREF2 vref2 0 {vref}
VOVER2 over2 0 {vref+0.01}
SPRE2 over2 ramp2 pre 0 pre_switch
XC2 ramp2 0 ss_c2
X2 ramp2 vref2 0 hold2 0 ss_hold

.options klu
.tran 5n 30u

* time from the gate's half swing to the ramp's end point
.meas tran reset_s trig v(rst1) val={vddl/2} rise=1 targ v(ramp1) val=0.02 fall=1
.meas tran reset_us param='reset_s*1e6'
.meas tran clamp_s trig v(hold2) val={vddl/2} rise=1 targ v(ramp2) val={vref+0.001} fall=1
.meas tran clamp_us param='clamp_s*1e6'
.end
