* ss_cmp trip at 2.5 mV/us, for the offset spread

* half of VDDL and the cascode gate
Bhalf half 0 V={vddl/2}
VCAS vcas 0 1.2

* input ramp across a 0.16 V tap, as in the first instance of the comparator bench
VDD1 vdd1 0 {vdd}
VDDL1 vddl1 0 {vddl}
IB1 vdd1 ibias1 25n
VEN1 en1 0 {vddl}
VTAP1 tap1 0 0.16
RTAP1 tap1 inn1 100k
VINP1 inp1 0 PWL(0 0 10u 0 10.02u 0.12 20u 0.12 52u 0.20)
X1 inp1 inn1 out1 en1 ibias1 vcas vdd1 vddl1 0 ss_cmp

.options klu
.tran 20n 45u 0 20n

.meas tran trip1_mv find par('(v(inp1)-0.16)*1000') when v(out1)=v(half) rise=1 from=20u
.end
