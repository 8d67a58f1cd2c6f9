* settled_ramp.sp  ramp_core ramp from the settled gate voltage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/phase_driver.spice

* ----------------------------------------------------------------------------
* Timing, counts of a 20 MHz clock; count c of period n at t0+(n*1124+c)*T
* ----------------------------------------------------------------------------

.param T=50n edge=2n period=1124 ramps=@RAMPS@
.param release=3.2u t0={release-1074*T}
.param vpreset=@VPRESET@ vref_init=0.4 vref_last=1.4

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

Vavdd   avdd      0 {vdd}
Iibias  avdd      nbias 1u
Vinit   init_src  0 {vref_init}
Vpreset pre_src   0 {vpreset}
Vlast   last_src  0 {vref_last}
Rinit   init_src  vref_init 1k
Rpreset pre_src   vpreset   10k
Rlast   last_src  vref_last 1k

XBIAS nbias pbias vcasc vcmp avdd 0 bias

* ----------------------------------------------------------------------------
* Phases: reset until count 1074, then one period repeated from count 1074.5
* ----------------------------------------------------------------------------

* G starts at VPRESET, which the caller sets near the settled gate voltage,
* so a few shares settle the loop to well under a microvolt.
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
* Core, loaded by one comparator's C2 and the C1 side of its X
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
* Time points
* ----------------------------------------------------------------------------

* The corners of these unloaded pulses, at 0, 15, 25 and 40 ns of every
* count, hold the step under 10 ns over counts -20 to 25 and 1015 to 1035 of
* the last ramp, so the level held when az1 opens (count -10) is resolved.
.param fine_start={t0+(ramps*period-20)*T} fine_end={t0+(ramps*period+1015)*T}
Vfine_start fine_start 0 PULSE(0 1 {fine_start} 15n 15n 10n 50n 46)
Rfine_start fine_start 0 1meg
Vfine_end   fine_end   0 PULSE(0 1 {fine_end} 15n 15n 10n 50n 21)
Rfine_end   fine_end   0 1meg

* ----------------------------------------------------------------------------
* Run and samples
* ----------------------------------------------------------------------------

.param tend={t0+(ramps*period+1074)*T}
.csparam t0={t0}
.csparam tend={tend}
.csparam ramps={ramps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(xcore.g) v(xcore.gate)
tran 10n $&tend 0 100n
let tick = 50n
wrdata @OUT@ v(ramp) v(xcore.g) v(xcore.gate)

* ends of the last two ramps, held at count 1070
let n = ramps - 1
while n <= ramps
  let tv = t0 + (n*1124 + 1070)*tick
  meas tran vend$&n find v(ramp) at=$&tv
  let tv = t0 + (n*1124 - 1)*tick
  meas tran vg$&n find v(xcore.g) at=$&tv
  let n = n + 1
end
.endc
.end
