* ss_delay release delay, restart time and time to EMPTY

* The bias copy follows the string, VREF over about 400 kOhm of rppd mirrored at 1/41.3 (24.4 nA at
* tt), so the charging current moves with the resistor corner as in the block. The copy's drain and
* its wire put about 20 fF on the bias node. With gates alone on it, ngspice stopped with a time step
* too small at tt.
.param copy={1/41.25}
VDDL1 vddl 0 {vddl}
VREFB vrefb 0 {vref}
VSTR vrefb str 0
XSTR str 0 0 rppd w=2u l=3068u
FBIAS vddl ibias VSTR {copy}
CBIAS ibias 0 20f

* CHG rises at 2 us as the sequencer raises it once EN, POR_N and READY are high and the capacitor
* reads empty, and falls at 20 us as a reset request drops it. RST follows FULL through one gate.
VCHG chg 0 PWL(0 0 2u 0 2.001u {vddl} 20u {vddl} 20.001u 0)
XD chg full empty ibias vddl 0 ss_delay

* The operating point at -40 C needs the 1 TOhm shunt. Every node carries 20 nA or more, or is held
* by an on device, so the shunt moves no state. The tolerances follow the pulses bench.
.options rshunt=1e12 reltol=1e-4 trtol=1 method=gear
.tran 1n 26u 0 10n

.control
run

* Release from CHG to FULL, and the time from EMPTY falling to FULL rising, which is the shortest
* delay that a reset pulse can leave. A pulse while EMPTY is high is dropped at once and the charge
* resumes from just below the EMPTY threshold.
meas tran vddl_v find v(vddl) at=1u
let half = vddl_v/2
meas tran tstart when v(chg)=$&half rise=1
meas tran tfull when v(full)=$&half rise=1
meas tran tsense when v(empty)=$&half fall=1
meas tran tstop when v(chg)=$&half fall=1
meas tran tempty when v(empty)=$&half rise=1 td=19u
let release_us = (tfull - tstart)*1e6
let restart_us = (tfull - tsense)*1e6
let empty_ns = (tempty - tstop)*1e9
print release_us restart_us empty_ns
.endc
.end
