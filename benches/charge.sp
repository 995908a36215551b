* ss_core bench, slopes, ratios, steps, supply current and reset time, switch enables from the bench

* The core starts in shutdown, from its own operating point, and EN rises at 10 us. The segments are
* 64, 8, 10.667 and 9.6 us long (jinn-slope timing).
.param edge=1n seg1=64u seg2=8u seg3=10.667u seg4=9.6u
VDD1 vdd 0 {vdd}
VDL1 vddl 0 {vddl}
VEN1 en 0 PWL(0 0 10u 0 {10u+edge} {vddl})
VREF1 vref 0 {vref}
VB1 ib1 0 0.6
VB2 ib2 0 0.6
VB3 ib3 0 0.6
VB4 ib4 0 0.6

* Stimulus for the sequencer's release-delay cell: RST falls once READY has been high for 2 us.
* READY is sampled at the time steps, so the release comes up to 20 ns late.
AREADY [ready] [readyd] readyin
.model readyin adc_bridge(in_low={vddl/2} in_high={vddl/2})
AREL readyd released release
.model release d_buffer(rise_delay=2u fall_delay=1n inertial_delay=true)

* S1, S2, S3 and HOLD at the segment ends after the release, and RST again 10 us after HOLD,
* which clears them
AS1 released s1on segment1
.model segment1 d_buffer(rise_delay={seg1} fall_delay=1n)
AS2 released s2on segment2
.model segment2 d_buffer(rise_delay={seg1+seg2} fall_delay=1n)
AS3 released s3on segment3
.model segment3 d_buffer(rise_delay={seg1+seg2+seg3} fall_delay=1n)
AHOLD released holdon segment4
.model segment4 d_buffer(rise_delay={seg1+seg2+seg3+seg4} fall_delay=1n)
ACLEAR released clear reassert
.model reassert d_buffer(rise_delay={seg1+seg2+seg3+seg4+10u} fall_delay=1n)

* levels at VDDL with 1 ns edges, each through one gate so that the edges keep their spacing
ARST [released ~clear] rstd gate_nand
ALS1 [s1on ~clear] s1d gate_and
ALS2 [s2on ~clear] s2d gate_and
ALS3 [s3on ~clear] s3d gate_and
ALHOLD [holdon ~clear] holdd gate_and
.model gate_nand d_nand(rise_delay=1n fall_delay=1n)
.model gate_and d_and(rise_delay=1n fall_delay=1n)
ALEVEL [rstd s1d s2d s3d holdd] [rst s1 s2 s3 hold] level
.model level dac_bridge(out_low=0 out_high={vddl} t_rise={edge} t_fall={edge})

* steering enables as the sequencer makes them: the first unit charges unless RST or HOLD,
* each switched unit while its latch is set and HOLD is not
BE0 e0 0 V={vddl}*(1-v(rst)/{vddl})*(1-v(hold)/{vddl})
BE1 e1 0 V={vddl}*v(s1)/{vddl}*(1-v(hold)/{vddl})
BE2 e2 0 V={vddl}*v(s2)/{vddl}*(1-v(hold)/{vddl})
BE3 e3 0 V={vddl}*v(s3)/{vddl}*(1-v(hold)/{vddl})
BE0B e0b 0 V={vddl}-v(e0)
BE1B e1b 0 V={vddl}-v(e1)
BE2B e2b 0 V={vddl}-v(e2)
BE3B e3b 0 V={vddl}-v(e3)
X1 vref ramp tap1 tap2 tap3 ib1 ib2 ib3 ib4 vcas ready en rst hold e0 e1 e2 e3 e0b e1b e2b e3b vdd vddl 0 ss_core

* A 1 TOhm shunt on every node lets the operating point converge in shutdown at -40 C, where the
* nodes carry femtoamperes. The step is at most 20 ns, which resolves 0.2 mV at the fastest slope.
* The run is long enough for the reset after a READY that rises as late as 90 us after EN.
* The trapezoidal method stops with a time step too small on A1's tail node at ff_cold_lowrc as the
* boost lets go, so the deck integrates with gear, as the start-up bench does.
.options klu reltol=1e-4 rshunt=1e12 method=gear
.tran 20n 210u 0 20n

.control
run

* each edge where its source crosses VDDL/2
meas tran vddl_v find v(vddl) at=1u
let half = vddl_v/2
meas tran ten when v(en)=$&half rise=1
meas tran trel when v(rst)=$&half fall=1
meas tran t1 when v(s1)=$&half rise=1
meas tran t2 when v(s2)=$&half rise=1
meas tran t3 when v(s3)=$&half rise=1
meas tran th when v(hold)=$&half rise=1
meas tran trst when v(rst)=$&half rise=1

* supply current of each segment, VDD and VDDL, mean from edge to edge
let supply = -(i(vdd1)+i(vdl1))
meas tran sum1 integ supply from=$&trel to=$&t1
meas tran sum2 integ supply from=$&t1 to=$&t2
meas tran sum3 integ supply from=$&t2 to=$&t3
meas tran sum4 integ supply from=$&t3 to=$&th
let idd1_ua = sum1/(t1-trel)*1e6
let idd2_ua = sum2/(t2-t1)*1e6
let idd3_ua = sum3/(t3-t2)*1e6
let idd4_ua = sum4/(th-t3)*1e6

* reset time, from RST rising to the ramp below 20 mV
meas tran reset_at when v(ramp)=0.02 fall=1
let reset_us = (reset_at-trst)*1e6
let release_us = (trel-ten)*1e6
print idd1_ua idd2_ua idd3_ua idd4_ua reset_us release_us

* Windows of the line fits: slope 1 over the ramp from 0.02 to 0.14 V, ended 1 us before S1 where
* a slow corner has not reached 0.14 V by then, and slopes 2 to 4 over the middle 80 % of their
* segments
meas tran fit1_from when v(ramp)=0.02 rise=1
meas tran fit1_top when v(ramp)=0.14 rise=1
let fit1_to = fit1_top
if fit1_to > t1 - 1u
  let fit1_to = t1 - 1u
end
let fit2_from = t1 + 0.1*(t2-t1)
let fit2_to = t2 - 0.1*(t2-t1)
let fit3_from = t2 + 0.1*(t3-t2)
let fit3_to = t3 - 0.1*(t3-t2)
let fit4_from = t3 + 0.1*(th-t3)
let fit4_to = th - 0.1*(th-t3)
* the new plot of the resampled ramp reaches these through variables
set from1 = $&fit1_from
set to1 = $&fit1_to
set from2 = $&fit2_from
set to2 = $&fit2_to
set from3 = $&fit3_from
set to3 = $&fit3_to
set from4 = $&fit4_from
set to4 = $&fit4_to
set edge1 = $&t1
set edge2 = $&t2
set edge3 = $&t3

* The least-squares line of each window, on the ramp resampled every 20 ns, which gives every
* point the same weight. Each window gives its line's centre, mean and slope.
let ramp = v(ramp)
linearize ramp
let edge1 = $edge1
let edge2 = $edge2
let edge3 = $edge3
let in1 = (time ge $from1 ) and (time le $to1 )
let mid1 = mean(in1*time)/mean(in1)
let mean1 = mean(in1*ramp)/mean(in1)
let rate1 = mean(in1*(time-mid1)*(ramp-mean1))/mean(in1*(time-mid1)^2)
let in2 = (time ge $from2 ) and (time le $to2 )
let mid2 = mean(in2*time)/mean(in2)
let mean2 = mean(in2*ramp)/mean(in2)
let rate2 = mean(in2*(time-mid2)*(ramp-mean2))/mean(in2*(time-mid2)^2)
let in3 = (time ge $from3 ) and (time le $to3 )
let mid3 = mean(in3*time)/mean(in3)
let mean3 = mean(in3*ramp)/mean(in3)
let rate3 = mean(in3*(time-mid3)*(ramp-mean3))/mean(in3*(time-mid3)^2)
let in4 = (time ge $from4 ) and (time le $to4 )
let mid4 = mean(in4*time)/mean(in4)
let mean4 = mean(in4*ramp)/mean(in4)
let rate4 = mean(in4*(time-mid4)*(ramp-mean4))/mean(in4*(time-mid4)^2)

* slopes in mV/us and their ratios to slope 1
let slope1 = rate1*1e-3
let slope2 = rate2*1e-3
let slope3 = rate3*1e-3
let slope4 = rate4*1e-3
let ratio2 = slope2/slope1
let ratio3 = slope3/slope1
let ratio4 = slope4/slope1

* step at each switch edge: the line after it less the line before it, at the edge, in mV
let step1_mv = (mean2+rate2*(edge1-mid2) - mean1-rate1*(edge1-mid1))*1000
let step2_mv = (mean3+rate3*(edge2-mid3) - mean2-rate2*(edge2-mid2))*1000
let step3_mv = (mean4+rate4*(edge3-mid4) - mean3-rate3*(edge3-mid3))*1000
print slope1 slope2 slope3 slope4 ratio2 ratio3 ratio4 step1_mv step2_mv step3_mv
.endc
.end
