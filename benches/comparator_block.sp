* comparator_block.sp  comparator trip delay, coupled-node range and current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/comparator.spice

* ----------------------------------------------------------------------------
* Timing, counts of a 20 MHz clock
* ----------------------------------------------------------------------------
* The run starts at count 1073 with both auto-zero switches already closed,
* so the operating point is defined. Two periods follow, and only the second,
* whose auto-zero starts from a real conversion, is measured. Count c of that
* period falls at (1175 + c)*T.

.param T=50n edge=2n lsb={1/1024}
.param vref_init=0.4 vref_last=1.4 vstart=0.403 vend={vstart+1024*lsb}

* ----------------------------------------------------------------------------
* Phases and ramp
* ----------------------------------------------------------------------------

Vaz1_s      az1_s      0 PWL(0 {vdd} {41*T} {vdd} {41*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1165*T} {vdd} {1165*T+edge} 0)
Vaz1_b_s    az1_b_s    0 PWL(0 0 {41*T} 0 {41*T+edge} {vdd} {1125*T} {vdd} {1125*T+edge} 0
+                            {1165*T} 0 {1165*T+edge} {vdd})
Vaz2_s      az2_s      0 PWL(0 {vdd} {42*T} {vdd} {42*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1166*T} {vdd} {1166*T+edge} 0)
Vaz2_b_s    az2_b_s    0 PWL(0 0 {42*T} 0 {42*T+edge} {vdd} {1125*T} {vdd} {1125*T+edge} 0
+                            {1166*T} 0 {1166*T+edge} {vdd})
Vsample_s   sample_s   0 PWL(0 0 {2*T} 0 {2*T+edge} {vdd} {43*T} {vdd} {43*T+edge} 0
+                            {1126*T} 0 {1126*T+edge} {vdd} {1167*T} {vdd} {1167*T+edge} 0)
Vsample_b_s sample_b_s 0 PWL(0 {vdd} {2*T} {vdd} {2*T+edge} 0 {43*T} 0 {43*T+edge} {vdd}
+                            {1126*T} {vdd} {1126*T+edge} 0 {1167*T} 0 {1167*T+edge} {vdd})
Vhold_s     hold_s     0 PWL(0 {vdd} {1*T} {vdd} {1*T+edge} 0 {44*T} 0 {44*T+edge} {vdd}
+                            {1125*T} {vdd} {1125*T+edge} 0 {1168*T} 0 {1168*T+edge} {vdd})
Vhold_b_s   hold_b_s   0 PWL(0 0 {1*T} 0 {1*T+edge} {vdd} {44*T} {vdd} {44*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1168*T} {vdd} {1168*T+edge} 0)
Ven_s       en_s       0 PWL(0 0 {51*T} 0 {51*T+edge} {vdd} {1125*T} {vdd} {1125*T+edge} 0
+                            {1175*T} 0 {1175*T+edge} {vdd})
Ven_b_s     en_b_s     0 PWL(0 {vdd} {51*T} {vdd} {51*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1175*T} {vdd} {1175*T+edge} 0)
Voff_s      off_s      0 0
Von_s       on_s       0 {vdd}

Raz1        az1_s      az1      100
Raz1_b      az1_b_s    az1_b    100
Raz2        az2_s      az2      100
Raz2_b      az2_b_s    az2_b    100
Rsample     sample_s   sample   100
Rsample_b   sample_b_s sample_b 100
Rhold       hold_s     hold     100
Rhold_b     hold_b_s   hold_b   100
Ren         en_s       en       100
Ren_b       en_b_s     en_b     100
Roff        off_s      off      100
Ron         on_s       on       100

* integrator output stand-in: rise from count 0 to 1024, reset at 1074
Vramp_s     ramp_s     0 PWL(0 {vend} {1*T} {vend} {3*T} {vstart} {51*T} {vstart}
+                            {1075*T} {vend} {1125*T} {vend} {1127*T} {vstart}
+                            {1175*T} {vstart} {2199*T} {vend})

* ----------------------------------------------------------------------------
* Comparators, each with its own bias, sources and load
* ----------------------------------------------------------------------------
* The comparators sit at the top level, so that signoff can name the inner
* nets of the extracted cell in the probes below. Test-mode selects are held
* open and stage 1's gate is joined to X.

Vavdd         avdd          0 {vdd}
Vinit_s       init_s        0 {vref_init}
Vlast_s       last_s        0 {vref_last}

* code 1 from VREF_INIT
Vin_c1        in_c1_s       0 {vref_init+1*lsb}
Iibias_c1     avdd          nbias_c1 1u
XBIAS_c1      nbias_c1 pbias_c1 vcasc_c1 vcmp_c1 avdd 0 bias
Rvin_c1       in_c1_s       vin_c1 1k
Rinit_c1      init_s        vref_init_c1 1k
Rlast_c1      last_s        vref_last_c1 1k
Rramp_c1      ramp_s        ramp_c1 2k
XCMP_c1       vin_c1 vref_init_c1 vref_last_c1 ramp_c1 comp_c1 x_c1 x_c1
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_c1 nbias_c1 vcmp_c1 avdd 0 comparator
Cload_c1      comp_c1       0 10f

* code 2
Vin_c2        in_c2_s       0 {vref_init+2*lsb}
Iibias_c2     avdd          nbias_c2 1u
XBIAS_c2      nbias_c2 pbias_c2 vcasc_c2 vcmp_c2 avdd 0 bias
Rvin_c2       in_c2_s       vin_c2 1k
Rinit_c2      init_s        vref_init_c2 1k
Rlast_c2      last_s        vref_last_c2 1k
Rramp_c2      ramp_s        ramp_c2 2k
XCMP_c2       vin_c2 vref_init_c2 vref_last_c2 ramp_c2 comp_c2 x_c2 x_c2
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_c2 nbias_c2 vcmp_c2 avdd 0 comparator
Cload_c2      comp_c2       0 10f

* code 512
Vin_c512      in_c512_s     0 {vref_init+512*lsb}
Vsense_c512   avdd          supply_c512 0
Iibias_c512   avdd          nbias_c512 1u
XBIAS_c512    nbias_c512 pbias_c512 vcasc_c512 vcmp_c512 avdd 0 bias
Rvin_c512     in_c512_s     vin_c512 1k
Rinit_c512    init_s        vref_init_c512 1k
Rlast_c512    last_s        vref_last_c512 1k
Rramp_c512    ramp_s        ramp_c512 2k
XCMP_c512     vin_c512 vref_init_c512 vref_last_c512 ramp_c512 comp_c512 x_c512 x_c512
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_c512 nbias_c512 vcmp_c512 supply_c512 0 comparator
Cload_c512    comp_c512     0 10f

* code 1021
Vin_c1021     in_c1021_s    0 {vref_init+1021*lsb}
Iibias_c1021  avdd          nbias_c1021 1u
XBIAS_c1021   nbias_c1021 pbias_c1021 vcasc_c1021 vcmp_c1021 avdd 0 bias
Rvin_c1021    in_c1021_s    vin_c1021 1k
Rinit_c1021   init_s        vref_init_c1021 1k
Rlast_c1021   last_s        vref_last_c1021 1k
Rramp_c1021   ramp_s        ramp_c1021 2k
XCMP_c1021    vin_c1021 vref_init_c1021 vref_last_c1021 ramp_c1021 comp_c1021 x_c1021 x_c1021
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_c1021 nbias_c1021 vcmp_c1021 avdd 0 comparator
Cload_c1021   comp_c1021    0 10f

* code 1022
Vin_c1022     in_c1022_s    0 {vref_init+1022*lsb}
Iibias_c1022  avdd          nbias_c1022 1u
XBIAS_c1022   nbias_c1022 pbias_c1022 vcasc_c1022 vcmp_c1022 avdd 0 bias
Rvin_c1022    in_c1022_s    vin_c1022 1k
Rinit_c1022   init_s        vref_init_c1022 1k
Rlast_c1022   last_s        vref_last_c1022 1k
Rramp_c1022   ramp_s        ramp_c1022 2k
XCMP_c1022    vin_c1022 vref_init_c1022 vref_last_c1022 ramp_c1022 comp_c1022 x_c1022 x_c1022
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_c1022 nbias_c1022 vcmp_c1022 avdd 0 comparator
Cload_c1022   comp_c1022    0 10f

* input at AVSS
Vin_gnd       in_gnd_s      0 0
Iibias_gnd    avdd          nbias_gnd 1u
XBIAS_gnd     nbias_gnd pbias_gnd vcasc_gnd vcmp_gnd avdd 0 bias
Rvin_gnd      in_gnd_s      vin_gnd 1k
Rinit_gnd     init_s        vref_init_gnd 1k
Rlast_gnd     last_s        vref_last_gnd 1k
Rramp_gnd     ramp_s        ramp_gnd 2k
XCMP_gnd      vin_gnd vref_init_gnd vref_last_gnd ramp_gnd comp_gnd x_gnd x_gnd
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_gnd nbias_gnd vcmp_gnd avdd 0 comparator
Cload_gnd     comp_gnd      0 10f

* input at AVDD
Vin_vdd       in_vdd_s      0 {vdd}
Iibias_vdd    avdd          nbias_vdd 1u
XBIAS_vdd     nbias_vdd pbias_vdd vcasc_vdd vcmp_vdd avdd 0 bias
Rvin_vdd      in_vdd_s      vin_vdd 1k
Rinit_vdd     init_s        vref_init_vdd 1k
Rlast_vdd     last_s        vref_last_vdd 1k
Rramp_vdd     ramp_s        ramp_vdd 2k
XCMP_vdd      vin_vdd vref_init_vdd vref_last_vdd ramp_vdd comp_vdd x_vdd x_vdd
+             sample sample_b hold hold_b off on off on az1 az1_b az2 az2_b en en_b
+             pbias_vdd nbias_vdd vcmp_vdd avdd 0 comparator
Cload_vdd     comp_vdd      0 10f

* ----------------------------------------------------------------------------
* Samples: trip times, node ranges, supply current; benches/measure.py turns
* them into delays against the ideal crossing
* ----------------------------------------------------------------------------
* Only the second period counts: its auto-zero starts at 56.25 us and its
* count 0 falls at 58.75 us.

.control
set num_threads=1
save v(avdd) v(comp_c1) v(comp_c2) v(comp_c512) v(comp_c1021) v(comp_c1022) v(comp_gnd)
+ v(comp_vdd) i(vsense_c512)
+ v(xcmp_c1.xstage2.coupled) v(xcmp_c2.xstage2.coupled) v(xcmp_c512.xstage2.coupled)
+ v(xcmp_c1021.xstage2.coupled) v(xcmp_c1022.xstage2.coupled)
+ v(xcmp_gnd.xstage2.coupled) v(xcmp_vdd.xstage2.coupled) v(x_gnd) v(x_vdd)
tran 1n 112.5u 0 10n

let half = v(avdd)[0]/2
meas tran trip_c1    when v(comp_c1)=$&half    rise=1 from=58.75u
meas tran trip_c2    when v(comp_c2)=$&half    rise=1 from=58.75u
meas tran trip_c512  when v(comp_c512)=$&half  rise=1 from=58.75u
meas tran trip_c1021 when v(comp_c1021)=$&half rise=1 from=58.75u
meas tran trip_c1022 when v(comp_c1022)=$&half rise=1 from=58.75u

meas tran c1_min    min v(xcmp_c1.xstage2.coupled)    from=56.25u to=112.5u
meas tran c2_min    min v(xcmp_c2.xstage2.coupled)    from=56.25u to=112.5u
meas tran c512_min  min v(xcmp_c512.xstage2.coupled)  from=56.25u to=112.5u
meas tran c1021_min min v(xcmp_c1021.xstage2.coupled) from=56.25u to=112.5u
meas tran c1022_min min v(xcmp_c1022.xstage2.coupled) from=56.25u to=112.5u
meas tran gnd_min   min v(xcmp_gnd.xstage2.coupled)   from=56.25u to=112.5u
meas tran vdd_min   min v(xcmp_vdd.xstage2.coupled)   from=56.25u to=112.5u
meas tran c1_max    max v(xcmp_c1.xstage2.coupled)    from=56.25u to=112.5u
meas tran c2_max    max v(xcmp_c2.xstage2.coupled)    from=56.25u to=112.5u
meas tran c512_max  max v(xcmp_c512.xstage2.coupled)  from=56.25u to=112.5u
meas tran c1021_max max v(xcmp_c1021.xstage2.coupled) from=56.25u to=112.5u
meas tran c1022_max max v(xcmp_c1022.xstage2.coupled) from=56.25u to=112.5u
meas tran gnd_max   max v(xcmp_gnd.xstage2.coupled)   from=56.25u to=112.5u
meas tran vdd_max   max v(xcmp_vdd.xstage2.coupled)   from=56.25u to=112.5u
meas tran g1    max v(comp_c1)    from=56.3u to=58.74u
meas tran g2    max v(comp_c2)    from=56.3u to=58.74u
meas tran g512  max v(comp_c512)  from=56.3u to=58.74u
meas tran g1021 max v(comp_c1021) from=56.3u to=58.74u
meas tran g1022 max v(comp_c1022) from=56.3u to=58.74u
meas tran ggnd  max v(comp_gnd)   from=56.3u to=58.74u
meas tran gvdd  max v(comp_vdd)   from=56.3u to=58.74u
meas tran x_max_v max v(x_gnd) from=56.25u to=112.5u
meas tran x_min_v min v(x_vdd) from=56.25u to=112.5u

meas tran idd_period avg i(vsense_c512) from=56.25u to=112.45u
meas tran idd_zero   avg i(vsense_c512) from=57.2u  to=58.2u
let start_s = 58.75u
let clock_s = 50n
print start_s clock_s
.endc
.end
