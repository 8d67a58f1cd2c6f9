oa1_block  OA1 through one reset and one ramp with its real loads
* ----------------------------------------------------------------------------
* oa1_block.sp  OA1 reset and ramp transient
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/oa1.spice
.option num_threads=1

.param vdd=1.8
.param v_init=0.4  v_cas=0.71
.param t_clk=50n  t_edge=2n
.param t_rst_on={100n}  t_rst_off={t_rst_on+36*t_clk}
.param t_ramp_on={t_rst_off+14*t_clk}  t_ramp_off={t_ramp_on+1024*t_clk}
.param t_stop={t_ramp_off+6*t_clk}
.csparam vdd={vdd} t_clk={t_clk} t_rst_off={t_rst_off}
.csparam t_ramp_on={t_ramp_on} t_ramp_off={t_ramp_off} t_stop={t_stop}

* ----------------------------------------------------------------------------
* Supplies, bias and reference
* ----------------------------------------------------------------------------
* OA1 has a supply source of its own so that its current reads alone
Vdd    AVDD     0  {vdd}
Voa1   AVDD_OA  0  {vdd}
Ibias  AVDD     nbias  1u
Xbias  nbias  pbias  vcasc  vcmp  AVDD  0  bias

Vinit  init_src  0  {v_init}
Rinit  init_src  inp  1k

* ----------------------------------------------------------------------------
* OA1 with CR and ramp_rst
* ----------------------------------------------------------------------------
Xoa1   inp  sum  ramp  pbias  AVDD_OA  0  oa1

* CR, 24 units, bottom plate on RAMP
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

* ramp_rst and its half-size dummy, driven to AVDD
Vrst    rst_src    0  pwl(0 0 {t_rst_on} 0 {t_rst_on+t_edge} {vdd} {t_rst_off} {vdd} {t_rst_off+t_edge} 0)
Vrst_b  rst_b_src  0  pwl(0 {vdd} {t_rst_on} {vdd} {t_rst_on+t_edge} 0 {t_rst_off} 0 {t_rst_off+t_edge} {vdd})
Rrst    rst_src    rst    1k
Rrst_b  rst_b_src  rst_b  1k
XRST    ramp  rst    sum  0  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XRSTD   sum   rst_b  sum  0  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Sink standing in for the ramp source
* ----------------------------------------------------------------------------
* bench current steered between sum and a dump to AVDD by two cascodes
Von    on_src   0  pwl(0 0 {t_ramp_on} 0 {t_ramp_on+t_edge} {v_cas} {t_ramp_off} {v_cas} {t_ramp_off+t_edge} 0)
Voff   off_src  0  pwl(0 {v_cas} {t_ramp_on} {v_cas} {t_ramp_on+t_edge} 0 {t_ramp_off} 0 {t_ramp_off+t_edge} {v_cas})
Ron    on_src   ramp_on   1k
Roff   off_src  ramp_off  1k
XCASR  sum   ramp_on   cas  0  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCASD  AVDD  ramp_off  cas  0  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The sink current copies six times the current of a four-unit replica of CR
* driven at 1 V per 1024 clocks. RAMP then spans 1 V at every cap corner, as
* the adaptive loop would set it (97 nA at tt).
Vrep    rep_src  0  pwl(0 0 {t_stop} {t_stop/t_clk/1024})
XREP1   rep_src  rep  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XREP2   rep_src  rep  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XREP3   rep_src  rep  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XREP4   rep_src  rep  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Vrep_i  rep      0    0
Fsink   cas      0    Vrep_i  6

* ----------------------------------------------------------------------------
* Comparator load on RAMP
* ----------------------------------------------------------------------------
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
Cx     x    0     100f
* open auto-zero switch, leakage estimate
Rx     x    xdc   1G
Vx     xdc  0     0.8
Rs     s    sdc   1k
Vs     sdc  0     0.9

* wire and bottom-plate estimates
* bottom plates at 3 fF a 10 um unit (met3 over substrate)
Cb_cr   ramp  0  72f
Cb_c2   ramp  0  15f
Cb_c1   s     0  15f
Cw_ramp ramp  0  50f
Cw_sum  sum   0  30f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* RAMP starts held at the end of a previous ramp, so the reset is a full step
.ic v(ramp)=1.4 v(sum)=0.4

.control
save v(ramp) v(sum) v(inp) i(voa1) i(vdd) i(vrep_i)
tran 1n $&t_stop 0 5n

* sample times
let t_pre  = t_ramp_on-10n
let t_rst  = t_rst_off-10n
let t_1clk = t_ramp_on+t_clk
let t_a    = t_ramp_on+5u
let t_b    = t_ramp_on+50u
let lsb    = 1/1024

* levels
meas tran ramp_start_v find v(ramp)   at=$&t_pre
meas tran ramp_end_v   find v(ramp)   at=$&t_ramp_off
meas tran ramp_top_v   max  v(ramp)   from=$&t_ramp_on to=$&t_stop
meas tran rst_ramp     find v(ramp)   at=$&t_rst
meas tran rst_sum      find v(sum)    at=$&t_rst
meas tran rst_inp      find v(inp)    at=$&t_rst
meas tran ramp_a       find v(ramp)   at=$&t_a
meas tran ramp_b       find v(ramp)   at=$&t_b
meas tran ramp_1clk    find v(ramp)   at=$&t_1clk
meas tran sum_a        find v(sum)    at=$&t_a
meas tran sum_end      find v(sum)    at=$&t_ramp_off
meas tran i_oa1        avg  i(voa1)   from=$&t_ramp_on to=$&t_ramp_off
meas tran i_rest       avg  i(vdd)    from=$&t_ramp_on to=$&t_ramp_off
meas tran i_rep        avg  i(vrep_i) from=$&t_ramp_on to=$&t_ramp_off

* figures
* The settled slope comes from 5 us to 50 us into the ramp. The lag is the
* time by which that line trails a ramp of the same slope leaving the start
* level at ramp_on.
let slope_v_clk        = (ramp_b-ramp_a)/(t_b-t_a)*t_clk
let slope_error_pct    = (slope_v_clk/lsb-1)*100
let lag_ns             = (t_a-(ramp_a-ramp_start_v)/slope_v_clk*t_clk-t_ramp_on)*1e9
let lag_mv             = lag_ns*1e-9/t_clk*slope_v_clk*1e3
let lag_error_1clk_lsb = (ramp_1clk-ramp_a-(t_1clk-t_a)/t_clk*slope_v_clk)/lsb
let headroom_v         = vdd-ramp_top_v
let offset_mv          = (rst_sum-rst_inp)*1e3
let reset_step_mv      = (ramp_start_v-rst_ramp)*1e3
let sum_drift_mv       = (sum_end-sum_a)*1e3
let i_oa1_ua           = -i_oa1*1e6
let i_avdd_ua          = -(i_oa1+i_rest)*1e6
let i_sink_na          = 6*i_rep*1e9
print ramp_start_v ramp_end_v slope_error_pct lag_ns lag_mv lag_error_1clk_lsb
print headroom_v offset_mv reset_step_mv sum_drift_mv i_oa1_ua i_avdd_ua i_sink_na
.endc

.end
