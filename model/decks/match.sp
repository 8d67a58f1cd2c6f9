* match.sp  clock-free channel run for the model's code comparison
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
.param vref_init=@VREF_INIT@ vref_last=@VREF_LAST@ vpreset=@VPRESET@ vin=@VIN@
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

* column input through its source impedance
Vvin    vin_src  0 {vin}
Rvin    vin_src  vin 1k
Cvin    vin      0 100f

* ----------------------------------------------------------------------------
* Phases: reset until count 1074 of period 0, then ramps 1 and 2
* ----------------------------------------------------------------------------

* The reset set (preset, ramp_rst, p_ref, q_share, az1, az2) is closed from
* the start and every other switch is open. preset opens at the release and
* q_share stays closed through the first share window, as in the logic.
.param h={vdd}

* reset set
Vpreset_l  preset_l   0 PWL(0 {h} {ton(0,1074)} {h} {ton(0,1074)+edge} 0)
Vramp_rst  ramp_rst_l 0 PWL(0 {h} {ton(0,1110)} {h} {ton(0,1110)+edge} 0
+ {ton(1,1074)} 0 {ton(1,1074)+edge} {h} {ton(1,1110)} {h} {ton(1,1110)+edge} 0
+ {ton(2,1074)} 0 {ton(2,1074)+edge} {h})
Vp_ref     p_ref_l    0 PWL(0 {h} {ton(0,1107)} {h} {ton(0,1107)+edge} 0
+ {ton(1,1074)} 0 {ton(1,1074)+edge} {h} {ton(1,1107)} {h} {ton(1,1107)+edge} 0
+ {ton(2,1074)} 0 {ton(2,1074)+edge} {h})
Vq_share   q_share_l  0 PWL(0 {h} {ton(0,1106)} {h} {ton(0,1106)+edge} 0
+ {ton(1,1075)} 0 {ton(1,1075)+edge} {h} {ton(1,1106)} {h} {ton(1,1106)+edge} 0)
Vaz1       az1_l      0 PWL(0 {h} {ton(0,1114)} {h} {ton(0,1114)+edge} 0
+ {ton(1,1074)} 0 {ton(1,1074)+edge} {h} {ton(1,1114)} {h} {ton(1,1114)+edge} 0
+ {ton(2,1074)} 0 {ton(2,1074)+edge} {h})
Vaz2       az2_l      0 PWL(0 {h} {ton(0,1115)} {h} {ton(0,1115)+edge} 0
+ {ton(1,1074)} 0 {ton(1,1074)+edge} {h} {ton(1,1115)} {h} {ton(1,1115)+edge} 0
+ {ton(2,1074)} 0 {ton(2,1074)+edge} {h})

* ramp, track and hold
Vramp_on   ramp_on_l  0 PWL(0 0
+ {ton(1,0)} 0 {ton(1,0)+edge} {h} {ton(1,1024)} {h} {ton(1,1024)+edge} 0
+ {ton(2,0)} 0 {ton(2,0)+edge} {h} {ton(2,1024)} {h} {ton(2,1024)+edge} 0)
Vq_track   q_track_l  0 PWL(0 0
+ {ton(1,1025)} 0 {ton(1,1025)+edge} {h} {ton(1,1072)} {h} {ton(1,1072)+edge} 0
+ {ton(2,1025)} 0 {ton(2,1025)+edge} {h} {ton(2,1072)} {h} {ton(2,1072)+edge} 0)
Vp_track   p_track_l  0 PWL(0 0
+ {ton(1,1026)} 0 {ton(1,1026)+edge} {h} {ton(1,1073)} {h} {ton(1,1073)+edge} 0
+ {ton(2,1026)} 0 {ton(2,1026)+edge} {h} {ton(2,1073)} {h} {ton(2,1073)+edge} 0)
Vq_hold    q_hold_l   0 PWL(0 0
+ {ton(0,1107)} 0 {ton(0,1107)+edge} {h} {ton(1,1074)} {h} {ton(1,1074)+edge} 0
+ {ton(1,1107)} 0 {ton(1,1107)+edge} {h} {ton(2,1074)} {h} {ton(2,1074)+edge} 0)

* input switch, TEST low
Vhold_ref  hold_ref_l 0 PWL(0 0
+ {ton(0,1117)} 0 {ton(0,1117)+edge} {h} {ton(1,1074)} {h} {ton(1,1074)+edge} 0
+ {ton(1,1117)} 0 {ton(1,1117)+edge} {h} {ton(2,1074)} {h} {ton(2,1074)+edge} 0)
Vsample    sample_l   0 PWL(0 0
+ {ton(0,1075)} 0 {ton(0,1075)+edge} {h} {ton(0,1116)} {h} {ton(0,1116)+edge} 0
+ {ton(1,1075)} 0 {ton(1,1075)+edge} {h} {ton(1,1116)} {h} {ton(1,1116)+edge} 0)
Vsel_init  sel_init_l 0 0
Vsel_last  sel_last_l 0 0

* comparator gate
Vcomp_en   comp_en_l  0 PWL(0 0
+ {ton(1,0)} 0 {ton(1,0)+edge} {h} {ton(1,1074)} {h} {ton(1,1074)+edge} 0
+ {ton(2,0)} 0 {ton(2,0)+edge} {h} {ton(2,1074)} {h} {ton(2,1074)+edge} 0)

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

* The 50 ns maximum step would interpolate straight across the ramp start and
* the trip. The corners of these unloaded pulses, at 0, 15, 25 and 40 ns of
* every count, hold the step under 10 ns over counts -2 to 25 of each ramp
* and over counts trip_from to trip_to, around the expected trip.
.param trip_from=@TRIP_FROM@ trip_to=@TRIP_TO@
Vfine_start1 fine_start1 0 PULSE(0 1 {tc(1,-2)} {0.3*T} {0.3*T} {0.2*T} {T} 28)
Vfine_start2 fine_start2 0 PULSE(0 1 {tc(2,-2)} {0.3*T} {0.3*T} {0.2*T} {T} 28)
Vfine_trip1  fine_trip1  0 PULSE(0 1 {tc(1,trip_from)} {0.3*T} {0.3*T} {0.2*T} {T} {trip_to-trip_from+1})
Vfine_trip2  fine_trip2  0 PULSE(0 1 {tc(2,trip_from)} {0.3*T} {0.3*T} {0.2*T} {T} {trip_to-trip_from+1})
Rfine_start1 fine_start1 0 1meg
Rfine_start2 fine_start2 0 1meg
Rfine_trip1  fine_trip1  0 1meg
Rfine_trip2  fine_trip2  0 1meg

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.param tend={tc(2,1076)}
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
