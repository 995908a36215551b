* ss_feed bench, string current, ratio and the drains under the cascodes

* an ideal A1 that forces the top of the string to VREF through the pass gate
Bamp gp 0 V='min(max(1.5+1e4*(v(top)-{vref}), 0), {vdd})'
VCAS vcas 0 1.2
VDD1 vdd1 0 {vdd}
VSENSE top tops 0
XS tops tap1 tap2 tap3 0 ss_string
VARRAY array 0 {vdd-1.8}
X1 gp top array vcas vdd1 0 ss_feed
VDUMMY dummy 0 0

.options klu
.dc VDUMMY 0 0.1 0.1

.meas dc reference_ua find par('i(vsense)*1e6') at=0
.meas dc out_ua find par('-i(varray)*1e6') at=0
.meas dc ratio param='reference_ua/out_ua'
.meas dc pass_vsd_mv find par('(v(vdd1)-v(x1.np))*1000') at=0
.meas dc sink_vds_mv find par('v(x1.nx)*1000') at=0
.end
