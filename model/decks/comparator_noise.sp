* comparator_noise.sp  stage 1 noise at its auto-zero point, X capacitance
.include @HEADER@
.include @NETLIST@

* KLU has no noise analysis, so the sparse solver is named here.
.options sparse

.param vref_init=@VREF_INIT@ vref_last=@VREF_LAST@ vstart=@RAMP_START@

* ----------------------------------------------------------------------------
* Supplies and levels shared by every copy
* ----------------------------------------------------------------------------

Vavdd    avdd     0 {vdd}
Vhigh    high     0 {vdd}
Vlow     low      0 0
Vinit    init     0 {vref_init}
Vlast    last     0 {vref_last}
Vramp    ramp_src 0 {vstart}

* ----------------------------------------------------------------------------
* Auto-zero copy: az1 and az2 closed, sample closed, X_GATE on X
* ----------------------------------------------------------------------------

Ibias_az avdd     nbias_az 1u
XBIAS_AZ nbias_az pbias_az vcasc_az vcmp_az avdd 0 bias
Rvin_az  init     vin_az   1k
Rinit_az init     init_az  1k
Rlast_az last     last_az  1k
Rramp_az ramp_src ramp_az  2k
XCMP_AZ  vin_az init_az last_az ramp_az comp_az x_az x_az high low low high low high low high
+        high low high low low high pbias_az nbias_az vcmp_az avdd 0 comparator
Cload_az comp_az  0 10f

* ----------------------------------------------------------------------------
* Noise copy: az1 and az2 open, hold_ref closed, comp_en high
* ----------------------------------------------------------------------------
* X, X_GATE and the held reference are driven straight from sources at
* their auto-zero levels, because after az1 opens they are held by
* capacitors alone and any resistor would add noise of its own. Stage 2
* stays on stage 1's output as its load, because without it stage 1's
* bandwidth, and so its noise at X, read about 9 % high at tt. The coupled
* node gets its auto-zero level through a noiseless 1 GOhm, so above a few
* kHz it floats on its capacitors as in the ramp.

Ibias_n  avdd     nbias_n  1u
XBIAS_N  nbias_n pbias_n vcasc_n vcmp_n avdd 0 bias
Rvin_n   init     vin_n    1k
Rinit_n  init     init_n   1k
Rlast_n  last     last_n   1k
Rramp_n  ramp_src ramp_n   2k
XCMP_N   vin_n init_n last_n ramp_n comp_n x_n x_n low high high low low high low high
+        low high low high high low pbias_n nbias_n vcmp_n avdd 0 comparator
Cload_n  comp_n   0 10f
Vx_n     x_n      0 dc 0.9 ac 1
Vhold_n  xcmp_n.@REFERENCE@ 0 dc 0.9
Vcpl_n   coupled_n 0 dc 0.9
Rcpl_n   coupled_n xcmp_n.@COUPLED@ 1G noisy=0

* ----------------------------------------------------------------------------
* Capacitance copy: az1 open, S held on VREF_INIT, ramp at its start level
* ----------------------------------------------------------------------------
* X gets its DC level through 1 GOhm and an AC current of 1 A, so the
* imaginary part of 1/v(x_c) is w*Cx and the resistor drops out.

Ibias_c  avdd     nbias_c  1u
XBIAS_C  nbias_c pbias_c vcasc_c vcmp_c avdd 0 bias
Rvin_c   init     vin_c    1k
Rinit_c  init     init_c   1k
Rlast_c  last     last_c   1k
Rramp_c  ramp_src ramp_c   2k
XCMP_C   vin_c init_c last_c ramp_c comp_c x_c x_c low high high low low high low high
+        low high low high high low pbias_c nbias_c vcmp_c avdd 0 comparator
Cload_c  comp_c   0 10f
Vset_c   set_c    0 dc 0.9
Rset_c   set_c    x_c 1G
Iac_c    0        x_c dc 0 ac 1
Vhold_c  xcmp_c.@REFERENCE@ 0 dc 0.9
Vcpl_c   coupled_c 0 dc 0.9
Rcpl_c   coupled_c xcmp_c.@COUPLED@ 1G

* ----------------------------------------------------------------------------
* C1 and C2 copies: X on a source, AC on one input at a time
* ----------------------------------------------------------------------------

* sample closed, VIN driven
Ibias_1  avdd     nbias_1  1u
XBIAS_1  nbias_1 pbias_1 vcasc_1 vcmp_1 avdd 0 bias
Vin_1    vin_1    0 dc {vref_init} ac 1
Rinit_1  init     init_1   1k
Rlast_1  last     last_1   1k
Vr_1     ramp_1   0 dc {vstart}
XCMP_1   vin_1 init_1 last_1 ramp_1 comp_1 x_1 x_1 high low low high low high low high
+        low high low high high low pbias_1 nbias_1 vcmp_1 avdd 0 comparator
Cload_1  comp_1   0 10f
Vx_1     x_1      0 dc 0.9
Vhold_1  xcmp_1.@REFERENCE@ 0 dc 0.9
Vcpl_1   coupled_1 0 dc 0.9
Rcpl_1   coupled_1 xcmp_1.@COUPLED@ 1G

* hold_ref closed, RAMP driven
Ibias_2  avdd     nbias_2  1u
XBIAS_2  nbias_2 pbias_2 vcasc_2 vcmp_2 avdd 0 bias
Rvin_2   init     vin_2    1k
Rinit_2  init     init_2   1k
Rlast_2  last     last_2   1k
Vr_2     ramp_2   0 dc {vstart} ac 1
XCMP_2   vin_2 init_2 last_2 ramp_2 comp_2 x_2 x_2 low high high low low high low high
+        low high low high high low pbias_2 nbias_2 vcmp_2 avdd 0 comparator
Cload_2  comp_2   0 10f
Vx_2     x_2      0 dc 0.9
Vhold_2  xcmp_2.@REFERENCE@ 0 dc 0.9
Vcpl_2   coupled_2 0 dc 0.9
Rcpl_2   coupled_2 xcmp_2.@COUPLED@ 1G

* ----------------------------------------------------------------------------
* Auto-zero levels, noise and capacitance for model/comparator.py
* ----------------------------------------------------------------------------

.control
set num_threads=1

* auto-zero levels
op
let x_az_v = v(x_az)
let reference_az_v = v(xcmp_az.@REFERENCE@)
let coupled_az_v = v(xcmp_az.@COUPLED@)
print x_az_v reference_az_v coupled_az_v
set x_level = "$&x_az_v"
set reference_level = "$&reference_az_v"
set coupled_level = "$&coupled_az_v"
alter vx_n dc = $x_level
alter vset_c dc = $x_level
alter vx_1 dc = $x_level
alter vx_2 dc = $x_level
alter vhold_n dc = $reference_level
alter vhold_c dc = $reference_level
alter vhold_1 dc = $reference_level
alter vhold_2 dc = $reference_level
alter vcpl_n dc = $coupled_level
alter vcpl_c dc = $coupled_level
alter vcpl_1 dc = $coupled_level
alter vcpl_2 dc = $coupled_level

* Leakage of a few pA pulls each coupled node off its level through the
* 1 GOhm, and stage 2 amplifies that offset, so the source is moved once by
* the offset found.
op
let coupled_n_v = 2*$coupled_level - v(xcmp_n.@COUPLED@)
let coupled_c_v = 2*$coupled_level - v(xcmp_c.@COUPLED@)
let coupled_1_v = 2*$coupled_level - v(xcmp_1.@COUPLED@)
let coupled_2_v = 2*$coupled_level - v(xcmp_2.@COUPLED@)
alter vcpl_n dc = $&coupled_n_v
alter vcpl_c dc = $&coupled_c_v
alter vcpl_1 dc = $&coupled_1_v
alter vcpl_2 dc = $&coupled_2_v

* noise copy at the auto-zero point
op
let out_noise_v = v(xcmp_n.@OUTPUT@)
let coupled_noise_v = v(xcmp_n.@COUPLED@)
let x_capacitance_v = v(x_c)
print out_noise_v coupled_noise_v x_capacitance_v

noise v(xcmp_n.@OUTPUT@) vx_n dec 20 10 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata @DATA@ inoise_spectrum onoise_spectrum

* capacitance phasors
ac lin 1 @AC_FREQUENCY@ @AC_FREQUENCY@
let ac_hz = real(frequency)
let x_re = real(v(x_c))
let x_im = imag(v(x_c))
let c1_re = real(i(vx_1))
let c1_im = imag(i(vx_1))
let c2_re = real(i(vx_2))
let c2_im = imag(i(vx_2))
print ac_hz x_re x_im c1_re c1_im c2_re c2_im
.endc
.end
