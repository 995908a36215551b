* ss_delay with the mapped sequencer, reset pulses of 30 ps to 1 ns in segment 2

* Each bias copy follows the string, VREF over about 400 kOhm of rppd mirrored at 1/41.3 (24.4 nA
* at tt), so the charging current moves with the resistor corner as in the block. The copy's drain
* and its wire put about 20 fF on each bias node. With gates alone on it, ngspice stopped with a time
* step too small at tt.
.param copy={1/41.25}
VDDL1 vddl 0 {vddl}
VREFB vrefb 0 {vref}
VSTR vrefb str 0
XSTR str 0 0 rppd w=2u l=3068u

* Pulse widths: EN and READY rise at 2 us and CMP1 at 17 us, so S1 is set, and POR_N falls for 30 ps
* to 1 ns at 18 us with 5 ps edges.
VEN en 0 PWL(0 0 2u 0 2.001u {vddl})
VCMP cmp 0 PWL(0 0 17u 0 17.001u {vddl})
FBIAS2 vddl ibias2 VSTR {copy}
CBIAS2 ibias2 0 20f
VPOR2 por2 0 PWL(0 0 2u 0 2.001u {vddl} 18u {vddl} 18000.005n 0 18000.035n 0 18000.040n {vddl})
X2 en por2 en cmp 0 0 0 full2 empty2 chg2 rst2 s12 s22 s32 hold2 done2 e02 e12 e22 e32 e0b2 e1b2 e2b2
+ e3b2 ce12 ce22 ce32 ce42 vddl 0 ss_seq
XD2 chg2 full2 empty2 ibias2 vddl 0 ss_delay
FBIAS3 vddl ibias3 VSTR {copy}
CBIAS3 ibias3 0 20f
VPOR3 por3 0 PWL(0 0 2u 0 2.001u {vddl} 18u {vddl} 18000.005n 0 18000.065n 0 18000.070n {vddl})
X3 en por3 en cmp 0 0 0 full3 empty3 chg3 rst3 s13 s23 s33 hold3 done3 e03 e13 e23 e33 e0b3 e1b3 e2b3
+ e3b3 ce13 ce23 ce33 ce43 vddl 0 ss_seq
XD3 chg3 full3 empty3 ibias3 vddl 0 ss_delay
FBIAS4 vddl ibias4 VSTR {copy}
CBIAS4 ibias4 0 20f
VPOR4 por4 0 PWL(0 0 2u 0 2.001u {vddl} 18u {vddl} 18000.005n 0 18000.105n 0 18000.110n {vddl})
X4 en por4 en cmp 0 0 0 full4 empty4 chg4 rst4 s14 s24 s34 hold4 done4 e04 e14 e24 e34 e0b4 e1b4 e2b4
+ e3b4 ce14 ce24 ce34 ce44 vddl 0 ss_seq
XD4 chg4 full4 empty4 ibias4 vddl 0 ss_delay
FBIAS5 vddl ibias5 VSTR {copy}
CBIAS5 ibias5 0 20f
VPOR5 por5 0 PWL(0 0 2u 0 2.001u {vddl} 18u {vddl} 18000.005n 0 18001.005n 0 18001.010n {vddl})
X5 en por5 en cmp 0 0 0 full5 empty5 chg5 rst5 s15 s25 s35 hold5 done5 e05 e15 e25 e35 e0b5 e1b5 e2b5
+ e3b5 ce15 ce25 ce35 ce45 vddl 0 ss_seq
XD5 chg5 full5 empty5 ibias5 vddl 0 ss_delay

* The operating point at -40 C needs the 1 TOhm shunt. Every node carries 20 nA or more, or is held
* by an on device, so the shunt moves no state. With the default truncation error, steps of 4 to 10 ns
* across the slow fall of EMPTY flipped the request latch of the standard cells (ff_cold_lowrc), which
* steps of 0.5 ns never do, so the deck runs at trtol 1 and reltol 1e-4 with gear.
.options rshunt=1e12 reltol=1e-4 trtol=1 method=gear
.tran 1n 21u 0 10n

.control
run

* Ten ns after a pulse ends, RST is either asserted, and must then have cleared S1 and stay asserted
* until 2 us after the pulse, or released with S1 set. A pulse near the latch's own width can leave a
* runt on RST, which must stay above VDDL/2 for less than 1 ns, because the reset switch takes about
* 1 mV off C2 in that time. CMP1 stays high here, so a cleared S1 sets again at once. Any other outcome
* scores 0.
meas tran vddl_v find v(vddl) at=1u
let half = vddl_v/2
let pulse_ok = 1
let shortest_clear_ps = 1000
let runt_ns = 0
let widths = vector(4)
let widths[0] = 30
let widths[1] = 60
let widths[2] = 100
let widths[3] = 1000
let index = 0
foreach unit 2 3 4 5
  let width_ps = widths[index]
  let late_at = 18.00001u + width_ps*1e-12 + 10n
  let held_at = 18.00001u + width_ps*1e-12 + 2u
  meas tran s1_before find v(s1$unit) at=17.9u
  meas tran s1_low min v(s1$unit) from=18u to=19.5u
  meas tran rst_peak max v(rst$unit) from=18u to=19.5u
  meas tran rst_late find v(rst$unit) at=$&late_at
  meas tran s1_late find v(s1$unit) at=$&late_at
  meas tran rst_held find v(rst$unit) at=$&held_at
  print width_ps rst_peak rst_late s1_late s1_low rst_held
  if rst_late > half
    if rst_held < half or s1_low > half
      let pulse_ok = 0
    end
    if width_ps < shortest_clear_ps
      let shortest_clear_ps = width_ps
    end
  else
    if s1_late < half
      let pulse_ok = 0
    end
    if rst_peak > half
      meas tran runt_up when v(rst$unit)=$&half rise=1 td=18u
      meas tran runt_down when v(rst$unit)=$&half fall=1 td=18u
      let runt = (runt_down - runt_up)*1e9
      if runt > runt_ns
        let runt_ns = runt
      end
      if runt > 1
        let pulse_ok = 0
      end
    end
  end
  if s1_before < half
    let pulse_ok = 0
  end
  let index = index + 1
end
print pulse_ok shortest_clear_ps runt_ns
.endc
.end
