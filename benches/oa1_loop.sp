oa1_loop  OA1 phase margin on the drawn core in each state of the channel
* ----------------------------------------------------------------------------
* oa1_loop.sp  drawn OA1 loop gain in the reset, ramp, hold and track states
* ----------------------------------------------------------------------------
* benches/oa1_loop.py fills in the include paths and writes the channel whose
* core has OA1's inverting-input gates on a port of their own (inn), beside
* sum. Each loop is broken there, between the gates and the rest of the sum
* net. A voltage injection alone reads high because the 160 um2 gates load
* the network at the crossing, so a current injection is run at the same
* point and the two are combined (Middlebrook's double injection).

.include @HEADER@
.include @NETLIST@
.include @PHASE_DRIVER@
.include @CHANNEL@

.param vref_init=0.4 vref_last=1.4 vpreset=0.335 vin=0.9

* ----------------------------------------------------------------------------
* One channel held in one state
* ----------------------------------------------------------------------------
* Every phase is a DC level into its phase driver. preset stays closed in
* every state, because G floats on Cg in operation and needs a DC level
* here. VPRESET sits below the settled gate voltage, so the sink draws less
* than its ramp current, and the switch touches neither RAMP nor sum.
.subckt loop_state ramp sum inn avdd dvdd
+ params: ramp_on=0 ramp_rst=0 p_track=0 q_track=0 p_ref=0 az1=0 az2=0 sample=0 hold_ref=1

Iibias  avdd     ibias 1u
Vinit   init_src 0 {vref_init}
Vlast   last_src 0 {vref_last}
Vpreset pre_src  0 {vpreset}
Rinit   init_src vref_init 1k
Rlast   last_src vref_last 1k
Rpreset pre_src  vpreset   10k
Vvin    vin_src  0 {vin}
Rvin    vin_src  vin 1k
Cvin    vin      0 100f

Vramp_on  ph_ramp_on  0 {ramp_on*vdd}
Vramp_rst ph_ramp_rst 0 {ramp_rst*vdd}
Vp_track  ph_p_track  0 {p_track*vdd}
Vq_track  ph_q_track  0 {q_track*vdd}
Vp_ref    ph_p_ref    0 {p_ref*vdd}
Vq_share  ph_q_share  0 0
Vq_hold   ph_q_hold   0 {vdd}
Vpreset_p ph_preset   0 {vdd}
Vaz1      ph_az1      0 {az1*vdd}
Vaz2      ph_az2      0 {az2*vdd}
Vsample   ph_sample   0 {sample*vdd}
Vhold_ref ph_hold_ref 0 {hold_ref*vdd}
Vsel_init ph_sel_init 0 0
Vsel_last ph_sel_last 0 0
Vcomp_en  ph_comp_en  0 {vdd}

Xch vin vref_init vref_last vpreset ibias comp
+ ph_ramp_on ph_ramp_rst ph_p_track ph_q_track ph_p_ref ph_q_share ph_q_hold ph_preset
+ ph_az1 ph_az2 ph_sample ph_hold_ref ph_sel_init ph_sel_last ph_comp_en
+ avdd 0 dvdd 0 ramp sum inn adc_channel_probe
.ends loop_state

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}

* ----------------------------------------------------------------------------
* Reset: ramp_rst closed, OA1 a follower, both comparator stages auto-zeroed
* ----------------------------------------------------------------------------
Xs_reset  ramp_reset sum_reset gate_reset avdd dvdd loop_state
+ ramp_rst=1 p_ref=1 az1=1 az2=1 sample=1 hold_ref=0
Vp_reset  gate_reset sum_reset dc 0 ac 1
Ip_reset  0 gate_reset dc 0 ac 0

* ----------------------------------------------------------------------------
* Ramp: sink on, CR the only feedback, at three levels of RAMP
* ----------------------------------------------------------------------------
* The inductor closes the loop at DC only and sets RAMP. It is an open
* circuit from 1 kHz up.
Xs_ramp_low  ramp_ramp_low sum_ramp_low gate_ramp_low avdd dvdd loop_state ramp_on=1
Vp_ramp_low  gate_ramp_low sum_ramp_low dc 0 ac 1
Ip_ramp_low  0 gate_ramp_low dc 0 ac 0
L_ramp_low   ramp_ramp_low dc_ramp_low 1e9
V_ramp_low   dc_ramp_low sum_ramp_low {0.45-vref_init}

Xs_ramp_mid  ramp_ramp_mid sum_ramp_mid gate_ramp_mid avdd dvdd loop_state ramp_on=1
Vp_ramp_mid  gate_ramp_mid sum_ramp_mid dc 0 ac 1
Ip_ramp_mid  0 gate_ramp_mid dc 0 ac 0
L_ramp_mid   ramp_ramp_mid dc_ramp_mid 1e9
V_ramp_mid   dc_ramp_mid sum_ramp_mid {0.9-vref_init}

Xs_ramp_high ramp_ramp_high sum_ramp_high gate_ramp_high avdd dvdd loop_state ramp_on=1
Vp_ramp_high gate_ramp_high sum_ramp_high dc 0 ac 1
Ip_ramp_high 0 gate_ramp_high dc 0 ac 0
L_ramp_high  ramp_ramp_high dc_ramp_high 1e9
V_ramp_high  dc_ramp_high sum_ramp_high {1.35-vref_init}

* ----------------------------------------------------------------------------
* Hold: sink dumped, RAMP at its end, before and after the track
* ----------------------------------------------------------------------------
Xs_hold  ramp_hold sum_hold gate_hold avdd dvdd loop_state
Vp_hold  gate_hold sum_hold dc 0 ac 1
Ip_hold  0 gate_hold dc 0 ac 0
L_hold   ramp_hold dc_hold 1e9
V_hold   dc_hold sum_hold {vref_last-vref_init}

* ----------------------------------------------------------------------------
* Track: hold with Cf on RAMP through p_track, Q on the OA2 output
* ----------------------------------------------------------------------------
Xs_track ramp_track sum_track gate_track avdd dvdd loop_state p_track=1 q_track=1
Vp_track gate_track sum_track dc 0 ac 1
Ip_track 0 gate_track dc 0 ac 0
L_track  ramp_track dc_track 1e9
V_track  dc_track sum_track {vref_last-vref_init}

* ----------------------------------------------------------------------------
* Analysis; benches/measure.py takes the margins from the written loop gains
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(gate_reset) v(sum_reset) i(vp_reset) v(gate_ramp_low) v(sum_ramp_low) i(vp_ramp_low)
+ v(gate_ramp_mid) v(sum_ramp_mid) i(vp_ramp_mid) v(gate_ramp_high) v(sum_ramp_high) i(vp_ramp_high)
+ v(gate_hold) v(sum_hold) i(vp_hold) v(gate_track) v(sum_track) i(vp_track)

* voltage injection
ac dec 40 1k 1g
set vinj = $curplot

* current injection
alter @vp_reset[acmag]=0
alter @vp_ramp_low[acmag]=0
alter @vp_ramp_mid[acmag]=0
alter @vp_ramp_high[acmag]=0
alter @vp_hold[acmag]=0
alter @vp_track[acmag]=0
alter @ip_reset[acmag]=1
alter @ip_ramp_low[acmag]=1
alter @ip_ramp_mid[acmag]=1
alter @ip_ramp_high[acmag]=1
alter @ip_hold[acmag]=1
alter @ip_track[acmag]=1
ac dec 40 1k 1g
set iinj = $curplot

* loop gains
let tv = -{$vinj}.v(sum_reset)/{$vinj}.v(gate_reset)
let ti = {$iinj}.i(vp_reset)/(1-{$iinj}.i(vp_reset))
let t_reset = (tv*ti-1)/(tv+ti+2)
wrdata reset.txt t_reset
let tv = -{$vinj}.v(sum_ramp_low)/{$vinj}.v(gate_ramp_low)
let ti = {$iinj}.i(vp_ramp_low)/(1-{$iinj}.i(vp_ramp_low))
let t_ramp_low = (tv*ti-1)/(tv+ti+2)
wrdata ramp_low.txt t_ramp_low
let tv = -{$vinj}.v(sum_ramp_mid)/{$vinj}.v(gate_ramp_mid)
let ti = {$iinj}.i(vp_ramp_mid)/(1-{$iinj}.i(vp_ramp_mid))
let t_ramp_mid = (tv*ti-1)/(tv+ti+2)
wrdata ramp_mid.txt t_ramp_mid
let tv = -{$vinj}.v(sum_ramp_high)/{$vinj}.v(gate_ramp_high)
let ti = {$iinj}.i(vp_ramp_high)/(1-{$iinj}.i(vp_ramp_high))
let t_ramp_high = (tv*ti-1)/(tv+ti+2)
wrdata ramp_high.txt t_ramp_high
let tv = -{$vinj}.v(sum_hold)/{$vinj}.v(gate_hold)
let ti = {$iinj}.i(vp_hold)/(1-{$iinj}.i(vp_hold))
let t_hold = (tv*ti-1)/(tv+ti+2)
wrdata hold.txt t_hold
let tv = -{$vinj}.v(sum_track)/{$vinj}.v(gate_track)
let ti = {$iinj}.i(vp_track)/(1-{$iinj}.i(vp_track))
let t_track = (tv*ti-1)/(tv+ti+2)
wrdata track.txt t_track
.endc

.end
