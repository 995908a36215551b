* ss_bias loop gain, opened at A1's output with voltage and current injection

* Two copies of the core: one with a voltage source in series between A1's output (GA) and the
* pass gates (GP), one with a current source into GP. The loop gain follows from both (Middlebrook).
VDD1 vdd 0 {vdd}
VDL1 vddl 0 {vddl}
VEN1 en 0 {vddl}
VREF1 vref 0 {vref}
VIR1 iref 0 {vdd-1.8}
VB1 ib1 0 0.6
VB2 ib2 0 0.6
VB3 ib3 0 0.6
VB4 ib4 0 0.6
X1 vref top1 t11 t21 t31 iref ib1 ib2 ib3 ib4 vcas1 ready1 en ga1 gp1 vdd vddl 0 ss_bias_core
VINJ gp1 ga1 dc 0 ac 1
X2 vref top2 t12 t22 t32 iref ib1 ib2 ib3 ib4 vcas2 ready2 en ga2 gp2 vdd vddl 0 ss_bias_core
VSEN gp2 ga2 0
IINJ 0 gp2 dc 0 ac 1

* The loop has a second state with no current, and Newton's method lands on it or fails unless it
* starts near the regulated state. A 100 GOhm shunt on every node lets it converge at -40 C and draws
* under 40 pA a node. It moves the phase margin at ss_cold_lowrc by 0.7 degrees. The start-up and boost
* mirrors (QD, BD) carry only the shunt's current, and Newton's method converges at every corner only
* when they start about 0.5 V below VDD at 3.3 and 3.6 V and at VDD at 3.0 V, with up to 5000 iterations.
.nodeset v(top1)={vref} v(gp1)={vdd-0.97} v(ga1)={vdd-0.97} v(x1.x1)=0.95 v(x1.da)=0.85 v(x1.nb)=0.65
+ v(x1.ks)=0 v(x1.ksb)={vddl} v(x1.ksd)=0 v(x1.kr)=0 v(x1.krb)={vddl} v(x1.rd)=0
+ v(x1.sd)={vddl} v(x1.qd)={vdd-min(0.5,(vdd-3)*1.67)} v(x1.bd)={vdd-min(0.5,(vdd-3)*1.67)} v(x1.qm)=2.0 v(x1.qs)=0.6 v(x1.bs)=0.6
+ v(x1.bt)=0 v(x1.ksp)={vddl} v(x1.krp)={vddl} v(vcas1)=1.25 v(x1.sa)=1.7
.nodeset v(top2)={vref} v(gp2)={vdd-0.97} v(ga2)={vdd-0.97} v(x2.x1)=0.95 v(x2.da)=0.85 v(x2.nb)=0.65
+ v(x2.ks)=0 v(x2.ksb)={vddl} v(x2.ksd)=0 v(x2.kr)=0 v(x2.krb)={vddl} v(x2.rd)=0
+ v(x2.sd)={vddl} v(x2.qd)={vdd-min(0.5,(vdd-3)*1.67)} v(x2.bd)={vdd-min(0.5,(vdd-3)*1.67)} v(x2.qm)=2.0 v(x2.qs)=0.6 v(x2.bs)=0.6
+ v(x2.bt)=0 v(x2.ksp)={vddl} v(x2.krp)={vddl} v(vcas2)=1.25 v(x2.sa)=1.7
* The transient run for the operating point stops with a time step too small at fs_cold with the
* trapezoidal method, so it integrates with gear, as the start-up bench does.
.options klu reltol=1e-4 rshunt=1e11 itl1=5000 method=gear
.ac dec 40 10 100meg

.control
* When Newton's method fails, ngspice takes the operating point from a transient run, 10 us long by
* default. The loop settles over tens of microseconds, so the run is made 300 us long.
optran 1 1 1 100n 300u 0
run
let tv = -v(ga1)/v(gp1)
let ti = i(vsen)/(1 - i(vsen))
let loop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain_db find mag at=10
meas ac crossing when mag=0
meas ac phase_c find phase when mag=0
let pm_deg = 180 + phase_c
let fc_khz = crossing/1000
print pm_deg fc_khz
.endc
.end
