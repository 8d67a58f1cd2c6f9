* gain_spread.sp  clock-free channel run, one mismatch sample
.include @HEADER@
.include @NETLIST@
.include @PHASE_DRIVER@
.include @CHANNEL@

* ----------------------------------------------------------------------------
* Timing, counts of the clock; count c of period n starts at t0+(n*period+c)*T
* ----------------------------------------------------------------------------

.param T=@CLOCK@ period=1124
.param release=3.2u t0={release-1074*T}
.param vref_init=@VREF_INIT@ vref_last=@VREF_LAST@ vpreset=@VPRESET@ vin=@VIN@
.func tc(n,c) {t0+(n*period+c)*T}

* ----------------------------------------------------------------------------
* Supplies, references, bias and input
* ----------------------------------------------------------------------------

Vavdd   avdd     0 {vdd}
Vdvdd   dvdd     0 {vdd}
Iibias  avdd     ibias 1u
Vinit   init_src 0 {vref_init}
Vlast   last_src 0 {vref_last}
Vpreset pre_src  0 {vpreset}
Rinit   init_src vref_init 1k
Rlast   last_src vref_last 1k
Rpreset pre_src  vpreset   10k

* column input through its source impedance
Vvin    vin_src  0 {vin}
Rvin    vin_src  vin 1k
Cvin    vin      0 100f

* ----------------------------------------------------------------------------
* Phases of rtl/adc_ctrl.sv, edge by edge from its own simulation
* ----------------------------------------------------------------------------

* Each phase moves 1 ns after its clock edge and takes 1 ns to swing, like
* the logic behind the bridges of benches/adc.sp.
@PHASES@

* logic output impedance into the channel's phase drivers
Rramp_on   ramp_on_l  ramp_on  1k
Rramp_rst  ramp_rst_l ramp_rst 1k
Rp_track   p_track_l  p_track  1k
Rq_track   q_track_l  q_track  1k
Rp_ref     p_ref_l    p_ref    1k
Rq_share   q_share_l  q_share  1k
Rq_hold    q_hold_l   q_hold   1k
Rpreset_l  preset_l   preset   1k
Raz1       az1_l      az1      1k
Raz2       az2_l      az2      1k
Rsample    sample_l   sample   1k
Rhold_ref  hold_ref_l hold_ref 1k
Rsel_init  sel_init_l sel_init 1k
Rsel_last  sel_last_l sel_last 1k
Rcomp_en   comp_en_l  comp_en  1k

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XADC vin vref_init vref_last vpreset ibias comp
+ ramp_on ramp_rst p_track q_track p_ref q_share q_hold preset
+ az1 az2 sample hold_ref sel_init sel_last comp_en
+ avdd 0 dvdd 0 adc_channel

* ----------------------------------------------------------------------------
* Time points
* ----------------------------------------------------------------------------

* The 50 ns maximum step would interpolate straight across a ramp start or
* a trip. The corners of these unloaded pulses, at 0, 15, 25 and 40 ns of
* every count, hold the step under 10 ns over the windows that are read.
@FINE@

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.param tend=@TEND@
.csparam t0={t0}
.csparam clock={T}
.csparam tend={tend}
.csparam vdd={vdd}

* Waveforms only; sweeps/gain_spread.py reads the trips and levels.
.control
set num_threads=1
save v(comp) v(xadc.ramp) v(xadc.xcore.g)
tran 10n $&tend 0 50n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(comp) v(xadc.ramp) v(xadc.xcore.g)
let t0_s = t0
let clock_s = clock
let tend_s = tend
let vdd_v = vdd
set numdgt=12
print t0_s clock_s tend_s vdd_v
.endc
.end
