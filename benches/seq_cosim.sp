* Soft-start sequencer, RTL and mapped gates co-simulated in ngspice

* The run folder holds the stimulus (stimulus.sp, written by jinn_slope.cosim with the run length,
* VDDL, the edge time and the delay-cell constants) and the RTL built by vlnggen (softstart_seq.so).
.include stimulus.sp
VDL1 vddl 0 {vddl}

* bridge the inputs at VDDL/2
AIN [en por_n ready cmp1 cmp2 cmp3 cmp4] [d_en d_por_n d_ready d_cmp1 d_cmp2 d_cmp3 d_cmp4] input_bridge
.model input_bridge adc_bridge(in_low={vddl/2} in_high={vddl/2})

* Run the RTL through Verilator. Its ports follow the module's declaration order, inputs then
* outputs. The vlnggen shim keeps its last outputs in statics, so one library file can serve one
* d_cosim instance only.
ARTL [d_en d_por_n d_ready d_cmp1 d_cmp2 d_cmp3 d_cmp4 rtl_full_d rtl_empty_d]
+ [rtl_chg_d rtl_rst_d rtl_s1_d rtl_s2_d rtl_s3_d rtl_hold_d rtl_done_d rtl_e0_d rtl_e1_d rtl_e2_d rtl_e3_d
+ rtl_e0b_d rtl_e1b_d rtl_e2b_d rtl_e3b_d rtl_ce1_d rtl_ce2_d rtl_ce3_d rtl_ce4_d] rtl
.model rtl d_cosim simulation="./softstart_seq.so"

* Stand in for the delay cell. Both delays are inertial, so a CHG pulse shorter than the delay
* never reaches FULL or EMPTY.
AFULL rtl_chg_d rtl_full_d full_delay
AEMPTY rtl_chg_d rtl_empty_d empty_delay
.model full_delay d_buffer(rise_delay={full_rise} fall_delay={full_fall} inertial_delay=true)
.model empty_delay d_inverter(rise_delay={empty_rise} fall_delay={empty_fall} inertial_delay=true)

* drive the outputs to VDDL levels
AOUT [rtl_chg_d rtl_rst_d rtl_s1_d rtl_s2_d rtl_s3_d rtl_hold_d rtl_done_d rtl_e0_d rtl_e1_d rtl_e2_d rtl_e3_d
+ rtl_e0b_d rtl_e1b_d rtl_e2b_d rtl_e3b_d rtl_ce1_d rtl_ce2_d rtl_ce3_d rtl_ce4_d]
+ [rtl_chg rtl_rst rtl_s1 rtl_s2 rtl_s3 rtl_hold rtl_done rtl_e0 rtl_e1 rtl_e2 rtl_e3
+ rtl_e0b rtl_e1b rtl_e2b rtl_e3b rtl_ce1 rtl_ce2 rtl_ce3 rtl_ce4] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddl} t_rise={edge} t_fall={edge})

.save v(rtl_chg) v(rtl_rst) v(rtl_s1) v(rtl_s2) v(rtl_s3) v(rtl_hold) v(rtl_done) v(rtl_e0) v(rtl_e1)
+ v(rtl_e2) v(rtl_e3) v(rtl_e0b) v(rtl_e1b) v(rtl_e2b) v(rtl_e3b) v(rtl_ce1) v(rtl_ce2) v(rtl_ce3) v(rtl_ce4)

* add the mapped sequencer on sg13g2 standard cells (ss_seq.spice, copied from cells/) on the same inputs
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ss_seq.spice
XGATES en por_n ready cmp1 cmp2 cmp3 cmp4 gates_full gates_empty gates_chg gates_rst gates_s1 gates_s2 gates_s3
+ gates_hold gates_done gates_e0 gates_e1 gates_e2 gates_e3 gates_e0b gates_e1b gates_e2b gates_e3b
+ gates_ce1 gates_ce2 gates_ce3 gates_ce4 vddl 0 ss_seq

* give it its own delay-cell stand-in, CHG read at VDDL/2
AGCHG [gates_chg] [gates_chg_d] input_bridge
AGFULL gates_chg_d gates_full_d full_delay
AGEMPTY gates_chg_d gates_empty_d empty_delay
AGDELAY [gates_full_d gates_empty_d] [gates_full gates_empty] output_bridge

.save v(gates_chg) v(gates_rst) v(gates_s1) v(gates_s2) v(gates_s3) v(gates_hold) v(gates_done) v(gates_e0)
+ v(gates_e1) v(gates_e2) v(gates_e3) v(gates_e0b) v(gates_e1b) v(gates_e2b) v(gates_e3b) v(gates_ce1)
+ v(gates_ce2) v(gates_ce3) v(gates_ce4)

* The step is at most 10 ns. The input and RTL edges are breakpoints and the gates' edges are
* held to small steps by the truncation error, so each output is read at VDDL/2 between two close
* points. At 50 ns a single step of 0.5 to 0.8 ns across the release flipped the latches of the
* gates with their GATE low (cases en_off and pulse_done), which steps of 0.2 ns never show. The
* deck integrates with gear for the same reason.
.options method=gear
.tran 1n {stop} 0 10n

* The runner reads every saved column named instance_output (rtl_chg) as one output of that instance.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata seq_cosim.txt all
.endc
.end
