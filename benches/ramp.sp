* ramp.sp  ramp_core adaptation, end error, loop factor and linearity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/oa1.spice
.include cells/ramp_source.spice
.include cells/error_network.spice
.include cells/oa2.spice
.include cells/ramp_core.spice
.include cells/phase_driver.spice

* ----------------------------------------------------------------------------
* Timing, counts of a 20 MHz clock; t0 puts count c of period n at t0+(n*1124+c)*T
* ----------------------------------------------------------------------------

.param T=50n edge=2n period=1124
.param release=3.2u t0={release-1074*T}
.param vpreset=0.335 vref_init=0.4 vref_last=1.4 step=0.02

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

Vavdd   avdd      0 {vdd}
Iibias  avdd      nbias 1u
Vinit   init_src  0 {vref_init}
Vpreset pre_src   0 {vpreset}
Vlast   last_src  0 PWL(0 {vref_last} {t0+(21*period+500)*T} {vref_last}
+                  {t0+(21*period+500)*T+1u} {vref_last+step})
Rinit   init_src  vref_init 1k
Rpreset pre_src   vpreset   10k
Rlast   last_src  vref_last 1k

XBIAS nbias pbias vcasc vcmp avdd 0 bias

* ----------------------------------------------------------------------------
* Phases: reset until count 1074, then one period repeated from count 1074.5
* ----------------------------------------------------------------------------

.param h={vdd} s={t0+1074.5*T}
Vramp_on   ramp_on_s   0 PWL(0 0 {s} 0 {t0+1124*T} 0 {t0+1124*T+edge} {h}
+                        {t0+2148*T} {h} {t0+2148*T+edge} 0 {t0+2198.5*T} 0) r={s}
Vramp_rst  ramp_rst_s  0 PWL(0 {h} {s} {h} {t0+1110*T} {h} {t0+1110*T+edge} 0
+                        {t0+2198*T} 0 {t0+2198*T+edge} {h} {t0+2198.5*T} {h}) r={s}
Vp_track   p_track_s   0 PWL(0 0 {s} 0 {t0+2150*T} 0 {t0+2150*T+edge} {h}
+                        {t0+2197*T} {h} {t0+2197*T+edge} 0 {t0+2198.5*T} 0) r={s}
Vq_track   q_track_s   0 PWL(0 0 {s} 0 {t0+2149*T} 0 {t0+2149*T+edge} {h}
+                        {t0+2196*T} {h} {t0+2196*T+edge} 0 {t0+2198.5*T} 0) r={s}
Vp_ref     p_ref_s     0 PWL(0 {h} {s} {h} {t0+1107*T} {h} {t0+1107*T+edge} 0
+                        {t0+2198*T} 0 {t0+2198*T+edge} {h} {t0+2198.5*T} {h}) r={s}
Vq_share   q_share_s   0 PWL(0 {h} {release} {h} {release+edge} 0 {s} 0
+                        {t0+1075*T} 0 {t0+1075*T+edge} {h} {t0+1106*T} {h}
+                        {t0+1106*T+edge} 0 {t0+2198.5*T} 0) r={s}
Vq_hold    q_hold_s    0 PWL(0 0 {s} 0 {t0+1107*T} 0 {t0+1107*T+edge} {h}
+                        {t0+2198*T} {h} {t0+2198*T+edge} 0 {t0+2198.5*T} 0) r={s}
Vpreset_ph preset_s    0 PWL(0 {h} {release} {h} {release+edge} 0)

* channel phase drivers, fed through the logic's output impedance
.subckt phase_input source out out_b supply
Rlogic source in 1k
XDRV   in out out_b supply 0 phase_driver
.ends phase_input
XPH1 ramp_on_s  ramp_on  ramp_on_b  avdd phase_input
XPH2 ramp_rst_s ramp_rst ramp_rst_b avdd phase_input
XPH3 p_track_s  p_track  p_track_b  avdd phase_input
XPH4 q_track_s  q_track  q_track_b  avdd phase_input
XPH5 p_ref_s    p_ref    p_ref_b    avdd phase_input
XPH6 q_share_s  q_share  q_share_b  avdd phase_input
XPH7 q_hold_s   q_hold   q_hold_b   avdd phase_input
XPH8 preset_s   preset   preset_b   avdd phase_input

* ----------------------------------------------------------------------------
* Device under test, loaded by the comparator's C2 (5 units to X) and X's own
* C1 side (5 units to a held node)
* ----------------------------------------------------------------------------

XCORE vref_init vref_last vpreset ramp ramp_on ramp_on_b ramp_rst ramp_rst_b
+ p_track p_track_b q_track q_track_b p_ref p_ref_b q_share q_share_b
+ q_hold q_hold_b preset preset_b pbias vcasc avdd 0 ramp_core
XC2_1 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_2 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_3 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_4 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_5 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_1 x vref_init sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_2 x vref_init sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_3 x vref_init sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_4 x vref_init sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_5 x vref_init sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Rx x vcmp 100meg

* ----------------------------------------------------------------------------
* Time points over the start of ramp 20
* ----------------------------------------------------------------------------

* The 200 ns maximum step interpolates straight across the first counts of a
* ramp. The corners of this unloaded pulse, at 0, 15, 25 and 40 ns of every
* count from count -1 to count 22, hold the step there under 10 ns.
.param fine={t0+(20*period-1)*T}
Vfine fine 0 PULSE(0 1 {fine} 15n 15n 10n 50n 23)
Rfine fine 0 1meg

* the same over the reset of period 20 (counts 1073 to 1111) and over the
* first track window after release (counts 1024 to 1074 of period 1)
.param fine_reset={t0+(20*period+1073)*T} fine_track={t0+(period+1024)*T}
Vfine_reset fine_reset 0 PULSE(0 1 {fine_reset} 15n 15n 10n 50n 38)
Rfine_reset fine_reset 0 1meg
Vfine_track fine_track 0 PULSE(0 1 {fine_track} 15n 15n 10n 50n 50)
Rfine_track fine_track 0 1meg

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.param tend={t0+(22*period+1073)*T}
.csparam t0={t0}
.csparam tend={tend}

* Samples only; benches/measure.py turns them into the figures.
.control
set num_threads=1
save v(ramp) v(xcore.q) v(xcore.g) v(xcore.gate) v(vref_last) v(vpreset) v(vref_init)
tran 10n $&tend 0 200n

* ramp ends in mid-hold, the start just before ramp_on, VG after the share
let tick = 50n
let n = 16
while n <= 22
  let tv = t0 + (n*1124 + 1070)*tick
  meas tran vend$&n find v(ramp) at=$&tv
  meas tran vlast$&n find v(vref_last) at=$&tv
  let n = n + 1
end
let tv = t0 + (19*1124 + 1123)*tick
meas tran vstart20 find v(ramp) at=$&tv
let tv = t0 + (20*1124 + 1123)*tick
meas tran vg20 find v(xcore.g) at=$&tv
meas tran vpreset_v find v(vpreset) at=$&tv
meas tran qmin min v(xcore.q)

* ramp 20 at every count, VREF_INIT at its start
* Past count 22, find interpolates between time points up to 200 ns apart,
* which the settled ramp allows.
let n = 0
while n < 1024
  let tv = t0 + (20*1124 + n)*tick
  meas tran vcount$&n find v(ramp) at=$&tv
  let n = n + 1
end
let tv = t0 + 20*1124*tick
meas tran vinit20 find v(vref_init) at=$&tv

* largest time step over counts 0 to 21 of ramp 20
let last = length(time) - 1
let within = (time[1,last] gt tv) & (time[1,last] le tv + 21*tick)
let fine_step_s = vecmax((time[1,last] - time[0,last-1])*within)
print fine_step_s

* RAMP brought down to VREF_INIT by the reset of period 20
let t1 = t0 + (20*1124 + 1074)*tick
let t2 = t0 + (20*1124 + 1110)*tick
meas tran reset_min min v(ramp) from=$&t1 to=$&t2
let tv = t0 + (20*1124 + 1109.9)*tick
meas tran reset_end find v(ramp) at=$&tv
let within = (time[1,last] gt t1) & (time[1,last] le t2)
let reset_step_s = vecmax((time[1,last] - time[0,last-1])*within)
print reset_step_s

* sink gate as OA2 recovers from the first P step after release
let tv = t0 + (1124 + 1024.9)*tick
meas tran gate_before find v(xcore.gate) at=$&tv
let t1 = t0 + (1124 + 1026)*tick
let t2 = t0 + (1124 + 1072)*tick
meas tran gate_low min v(xcore.gate) from=$&t1 to=$&t2
meas tran gate_high max v(xcore.gate) from=$&t1 to=$&t2
let tv = t0 + (1124 + 1071.9)*tick
meas tran gate_final find v(xcore.gate) at=$&tv
let within = (time[1,last] gt t1) & (time[1,last] le t2)
let track_step_s = vecmax((time[1,last] - time[0,last-1])*within)
print track_step_s
.endc
.end
