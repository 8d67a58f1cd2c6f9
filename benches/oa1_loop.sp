oa1_loop  OA1 phase margin in the reset, ramp and hold loops
* ----------------------------------------------------------------------------
* oa1_loop.sp  OA1 loop gain with reset, ramp and hold loads
* ----------------------------------------------------------------------------
* Each loop is broken at the XINN gate. A voltage injection alone reads the
* margin 9 to 15 degrees high here, because the gate of the 160 um2 input
* device loads the network noticeably at the crossing. A current injection is
* therefore run at the same point and the two are combined (Middlebrook's
* double injection).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/oa1.spice


.param v_init=0.4  v_ramp=0.9  v_hold=1.4  i_sink=97.6n

* ----------------------------------------------------------------------------
* Loads common to the three loops
* ----------------------------------------------------------------------------
* CR, the reset switch, the sink cascodes and the comparator's C2 side
.subckt ramp_loads ramp sum rst rst_b ramp_on ramp_off AVDD AVSS i_sink=97.6n

* CR, 24 units
XCR1   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR2   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR3   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR4   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR5   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR6   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR7   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR8   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR9   sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR10  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR11  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR12  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR13  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR14  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR15  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR16  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR17  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR18  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR19  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR20  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR21  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR22  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR23  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR24  sum  ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* ramp_rst and its half-size dummy
XRST   ramp  rst    sum   AVSS  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRSTD  sum   rst_b  sum   AVSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* sink cascodes, steered
XCASR  sum   ramp_on   cas  AVSS  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCASD  AVDD  ramp_off  cas  AVSS  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Isink  cas   AVSS  {i_sink}

* C2 to X, C1 from X to the low-impedance input side
XC2a   x    ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2b   x    ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2c   x    ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2d   x    ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2e   x    ramp  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1a   x    s     sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1b   x    s     sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1c   x    s     sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1d   x    s     sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1e   x    s     sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Cx     x    AVSS  100f
Rx     x    xdc   1G
Vx     xdc  AVSS  0.8
Rs     s    sdc   1k
Vs     sdc  AVSS  0.9

* wiring of the drawn core, from its extracted netlist: RAMP 428 fF to the
* supplies, the summing node 206 fF, and 61 fF between the two beside CR
Cx_rmp ramp  AVSS  428f
Cx_sum sum   AVSS  206f
Cx_sr  sum   ramp  61f

* wiring of the drawn comparator, from its extracted netlist: RAMP 55.2 fF,
* of which 32.3 fF to the supplies and quiet nets (C2's bottom plate), 14.0
* fF to X and 8.9 fF to S; S 64.9 fF, of which 41.8 fF to the supplies,
* references and quiet nets (C1's bottom plate) and 14.3 fF to X
Cc_rmp ramp  AVSS  32.3f
Cc_rx  ramp  x     14.0f
Cc_rs  ramp  s     8.9f
Cc_s   s     AVSS  41.8f
Cc_sx  s     x     14.3f

* channel wiring between the blocks, the estimate of cells/adc_channel.spice
Cw_rmp ramp  AVSS  50f

.ends ramp_loads

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------
Vdd    AVDD   0  {vdd}
Ibias  AVDD   nbias  1u
Xbias  nbias  pbias  vcasc  vcmp  AVDD  0  bias

Vinit  init_src  0  {v_init}
Rinit  init_src  inp  1k
Von    hi  0  {vdd}

* ----------------------------------------------------------------------------
* Reset loop: ramp_rst closed, OA1 a follower
* ----------------------------------------------------------------------------
* series voltage and shunt current injections at the XINN gate
Xa_rst    inp  gate_rst  ramp_rst  pbias  AVDD  0  oa1
Vp_rst    gate_rst  sum_rst  dc 0  ac 1
Ip_rst    0  gate_rst  dc 0  ac 0
Xl_rst    ramp_rst  sum_rst  hi  0  0  vcasc  AVDD  0  ramp_loads i_sink={i_sink}

* ----------------------------------------------------------------------------
* Ramp loop: reset open, sink on, CR the only feedback
* ----------------------------------------------------------------------------
* The inductor closes the loop at DC only and sets RAMP to v_ramp. It is an
* open circuit from 1 kHz up.
Xa_ramp   inp  gate_ramp  ramp_ramp  pbias  AVDD  0  oa1
Vp_ramp   gate_ramp  sum_ramp  dc 0  ac 1
Ip_ramp   0  gate_ramp  dc 0  ac 0
Xl_ramp   ramp_ramp  sum_ramp  0  hi  vcasc  0  AVDD  0  ramp_loads i_sink={i_sink}
Ldc_ramp  ramp_ramp  dc_ramp  1e9
Vdc_ramp  dc_ramp  sum_ramp  {v_ramp-v_init}

* ----------------------------------------------------------------------------
* Hold loop: ramp loop plus Cf, its far plate on the OA2 follower
* ----------------------------------------------------------------------------
Xa_hold   inp  gate_hold  ramp_hold  pbias  AVDD  0  oa1
Vp_hold   gate_hold  sum_hold  dc 0  ac 1
Ip_hold   0  gate_hold  dc 0  ac 0
Xl_hold   ramp_hold  sum_hold  0  hi  0  vcasc  AVDD  0  ramp_loads i_sink={i_sink}
Ldc_hold  ramp_hold  dc_hold  1e9
Vdc_hold  dc_hold  sum_hold  {v_hold-v_init}

* Cf, 4 units, bottom plate on the RAMP side
XCf1      q  ramp_hold  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCf2      q  ramp_hold  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCf3      q  ramp_hold  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCf4      q  ramp_hold  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Cb_cf     ramp_hold  0  12f
* follower output and switch, estimate
Rq        q  q_src  10k
Vq        q_src  0  0.5

* ----------------------------------------------------------------------------
* Analysis; benches/measure.py takes the margins from the written loop gains
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(gate_rst) v(sum_rst) i(vp_rst) v(gate_ramp) v(sum_ramp) i(vp_ramp) v(gate_hold) v(sum_hold) i(vp_hold)

* voltage injection
ac dec 40 1k 1g
set vinj = $curplot

* current injection
alter @vp_rst[acmag]=0
alter @vp_ramp[acmag]=0
alter @vp_hold[acmag]=0
alter @ip_rst[acmag]=1
alter @ip_ramp[acmag]=1
alter @ip_hold[acmag]=1
ac dec 40 1k 1g
set iinj = $curplot

* loop gains
let tv_rst  = -{$vinj}.v(sum_rst)/{$vinj}.v(gate_rst)
let tv_ramp = -{$vinj}.v(sum_ramp)/{$vinj}.v(gate_ramp)
let tv_hold = -{$vinj}.v(sum_hold)/{$vinj}.v(gate_hold)
let ti_rst  = {$iinj}.i(vp_rst)/(1-{$iinj}.i(vp_rst))
let ti_ramp = {$iinj}.i(vp_ramp)/(1-{$iinj}.i(vp_ramp))
let ti_hold = {$iinj}.i(vp_hold)/(1-{$iinj}.i(vp_hold))
let t_rst   = (tv_rst*ti_rst-1)/(tv_rst+ti_rst+2)
let t_ramp  = (tv_ramp*ti_ramp-1)/(tv_ramp+ti_ramp+2)
let t_hold  = (tv_hold*ti_hold-1)/(tv_hold+ti_hold+2)
wrdata reset.txt t_rst
wrdata ramp.txt t_ramp
wrdata hold.txt t_hold
.endc

.end
