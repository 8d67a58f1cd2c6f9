* match.sp  clock-free channel run for the model's comparator lag and codes
.include @HEADER@
.include @NETLIST@
.include @PHASE_DRIVER@
.include @CHANNEL@

* ----------------------------------------------------------------------------
* Timing, counts of the clock; count c of period n starts at t0+(n*period+c)*T
* ----------------------------------------------------------------------------

* The phases move delay after each clock edge and take edge to swing, like
* the logic behind the bridges of benches/adc.sp (1 ns input delay, 1 ns edges).
.param T=@CLOCK@ period=1124 delay=1n edge=1n
.param release=3.2u t0={release-1074*T}
.param vref_init=@VREF_INIT@ vref_last=@VREF_LAST@ vpreset=@VPRESET@
.func tc(n,c) {t0+(n*period+c)*T}
.func ton(n,c) {t0+(n*period+c)*T+delay}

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

* column input through its source impedance, one level a ramp
* Each level is applied half a count after the previous ramp's result, while
* the sample switch is still open.
Vvin    vin_src  0 PWL(
@VIN@
+ )
Rvin    vin_src  vin 1k
Cvin    vin      0 100f

* ----------------------------------------------------------------------------
* Phases: reset until count 1074 of period 0, then one ramp a period
* ----------------------------------------------------------------------------

* The reset set (preset, ramp_rst, p_ref, q_share, az1, az2) is closed from
* the start and every other switch is open. preset opens at the release and
* q_share stays closed through the first share window, as in the logic.
.param h={vdd}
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
* Channel under test, one comparator on the ramp
* ----------------------------------------------------------------------------

XADC vin vref_init vref_last vpreset ibias comp
+ ramp_on ramp_rst p_track q_track p_ref q_share q_hold preset
+ az1 az2 sample hold_ref sel_init sel_last comp_en
+ avdd 0 dvdd 0 adc_channel

* ----------------------------------------------------------------------------
* Time points
* ----------------------------------------------------------------------------

* The 50 ns maximum step would interpolate straight across the auto-zero
* edges, the ramp start and the trip. The corners of these unloaded pulses,
* at 0, 15, 25 and 40 ns of every count, hold the step under 10 ns over
* counts -20 to 25 of each ramp and around its expected trip.
@FINE@

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.param tend={tc(@RAMPS@,1076)}
.csparam t0={t0}
.csparam clock={T}
.csparam tend={tend}
.csparam vdd={vdd}

* Waveforms only; model/transistor_match.py reads the trips and levels.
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
