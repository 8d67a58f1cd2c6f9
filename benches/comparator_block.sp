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
* One comparator with its own bias, sources and load
* ----------------------------------------------------------------------------

Vavdd       avdd       0 {vdd}
Vinit_s     init_s     0 {vref_init}
Vlast_s     last_s     0 {vref_last}

.subckt slice vin_s ramp_s init_s last_s comp sample sample_b hold hold_b
+ az1 az1_b az2 az2_b en en_b on off avdd
Iibias avdd    nbias 1u
XBIAS  nbias pbias vcasc vcmp avdd 0 bias
Vsense avdd    supply 0
Rvin   vin_s   vin       1k
Rinit  init_s  vref_init 1k
Rlast  last_s  vref_last 1k
Rramp  ramp_s  ramp      2k
* test-mode selects held open, stage 1's gate joined to X
XCMP vin vref_init vref_last ramp comp x x sample sample_b hold hold_b off on off on
+    az1 az1_b az2 az2_b en en_b pbias nbias vcmp supply 0 comparator
Cload  comp    0 10f
.ends slice

* inputs: codes 1, 2, 512, 1021 and 1022 from VREF_INIT, and both rails
Vin_c1      in_c1_s    0 {vref_init+1*lsb}
Vin_c2      in_c2_s    0 {vref_init+2*lsb}
Vin_c512    in_c512_s  0 {vref_init+512*lsb}
Vin_c1021   in_c1021_s 0 {vref_init+1021*lsb}
Vin_c1022   in_c1022_s 0 {vref_init+1022*lsb}
Vin_gnd     in_gnd_s   0 0
Vin_vdd     in_vdd_s   0 {vdd}

XC1     in_c1_s    ramp_s init_s last_s comp_c1    sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice
XC2     in_c2_s    ramp_s init_s last_s comp_c2    sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice
XC512   in_c512_s  ramp_s init_s last_s comp_c512  sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice
XC1021  in_c1021_s ramp_s init_s last_s comp_c1021 sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice
XC1022  in_c1022_s ramp_s init_s last_s comp_c1022 sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice
XGND    in_gnd_s   ramp_s init_s last_s comp_gnd   sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice
XVDD    in_vdd_s   ramp_s init_s last_s comp_vdd   sample sample_b hold hold_b
+       az1 az1_b az2 az2_b en en_b on off avdd slice

* ----------------------------------------------------------------------------
* Samples: trip times, node ranges, supply current; benches/measure.py turns
* them into delays against the ideal crossing
* ----------------------------------------------------------------------------
* Only the second period counts: its auto-zero starts at 56.25 us and its
* count 0 falls at 58.75 us.

.control
set num_threads=1
save v(avdd) v(comp_c1) v(comp_c2) v(comp_c512) v(comp_c1021) v(comp_c1022) v(comp_gnd)
+ v(comp_vdd) i(v.xc512.vsense)
+ v(xc1.xcmp.xstage2.coupled) v(xc2.xcmp.xstage2.coupled) v(xc512.xcmp.xstage2.coupled)
+ v(xc1021.xcmp.xstage2.coupled) v(xc1022.xcmp.xstage2.coupled)
+ v(xgnd.xcmp.xstage2.coupled) v(xvdd.xcmp.xstage2.coupled) v(xgnd.x) v(xvdd.x)
tran 1n 112.5u 0 10n

let half = v(avdd)[0]/2
meas tran trip_c1    when v(comp_c1)=$&half    rise=1 from=58.75u
meas tran trip_c2    when v(comp_c2)=$&half    rise=1 from=58.75u
meas tran trip_c512  when v(comp_c512)=$&half  rise=1 from=58.75u
meas tran trip_c1021 when v(comp_c1021)=$&half rise=1 from=58.75u
meas tran trip_c1022 when v(comp_c1022)=$&half rise=1 from=58.75u

meas tran c1_min    min v(xc1.xcmp.xstage2.coupled)    from=56.25u to=112.5u
meas tran c2_min    min v(xc2.xcmp.xstage2.coupled)    from=56.25u to=112.5u
meas tran c512_min  min v(xc512.xcmp.xstage2.coupled)  from=56.25u to=112.5u
meas tran c1021_min min v(xc1021.xcmp.xstage2.coupled) from=56.25u to=112.5u
meas tran c1022_min min v(xc1022.xcmp.xstage2.coupled) from=56.25u to=112.5u
meas tran gnd_min   min v(xgnd.xcmp.xstage2.coupled)   from=56.25u to=112.5u
meas tran vdd_min   min v(xvdd.xcmp.xstage2.coupled)   from=56.25u to=112.5u
meas tran c1_max    max v(xc1.xcmp.xstage2.coupled)    from=56.25u to=112.5u
meas tran c2_max    max v(xc2.xcmp.xstage2.coupled)    from=56.25u to=112.5u
meas tran c512_max  max v(xc512.xcmp.xstage2.coupled)  from=56.25u to=112.5u
meas tran c1021_max max v(xc1021.xcmp.xstage2.coupled) from=56.25u to=112.5u
meas tran c1022_max max v(xc1022.xcmp.xstage2.coupled) from=56.25u to=112.5u
meas tran gnd_max   max v(xgnd.xcmp.xstage2.coupled)   from=56.25u to=112.5u
meas tran vdd_max   max v(xvdd.xcmp.xstage2.coupled)   from=56.25u to=112.5u
meas tran g1    max v(comp_c1)    from=56.3u to=58.74u
meas tran g2    max v(comp_c2)    from=56.3u to=58.74u
meas tran g512  max v(comp_c512)  from=56.3u to=58.74u
meas tran g1021 max v(comp_c1021) from=56.3u to=58.74u
meas tran g1022 max v(comp_c1022) from=56.3u to=58.74u
meas tran ggnd  max v(comp_gnd)   from=56.3u to=58.74u
meas tran gvdd  max v(comp_vdd)   from=56.3u to=58.74u
meas tran x_max_v max v(xgnd.x) from=56.25u to=112.5u
meas tran x_min_v min v(xvdd.x) from=56.25u to=112.5u

meas tran idd_period avg i(v.xc512.vsense) from=56.25u to=112.45u
meas tran idd_zero   avg i(v.xc512.vsense) from=57.2u  to=58.2u
let start_s = 58.75u
let clock_s = 50n
print start_s clock_s
.endc
.end
