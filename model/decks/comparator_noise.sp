* comparator_noise.sp  stage 1 noise at its auto-zero point, X capacitance
.include @HEADER@
.include @NETLIST@

* KLU has no noise analysis, so the sparse solver is named here.
.options sparse

.param vref_init=@VREF_INIT@ vref_last=@VREF_LAST@ vstart=@RAMP_START@

Vavdd    avdd     0 {vdd}
Vhigh    high     0 {vdd}
Vlow     low      0 0

* ----------------------------------------------------------------------------
* Auto-zero copy: az1 closed, X on the stage output
* ----------------------------------------------------------------------------

Ibias_az avdd     nbias_az 1u
XBIAS_AZ nbias_az pbias_az vcasc_az vcmp_az avdd 0 bias
XS1_AZ   x_az x_az out_az vcmp_az pbias_az high low avdd 0 comparator_stage1

* ----------------------------------------------------------------------------
* Noise copy: az1 open, X and the held reference set to the auto-zero levels
* ----------------------------------------------------------------------------
* Both nodes are driven straight from sources, because after az1 opens they
* are held by capacitors alone and any resistor would add noise of its own.
* The sources are set from the auto-zero copy before the noise run.

Ibias_n  avdd     nbias_n 1u
XBIAS_N  nbias_n pbias_n vcasc_n vcmp_n avdd 0 bias
XS1_N    x_n x_n out_n vcmp_n pbias_n low high avdd 0 comparator_stage1
Vx_n     x_n      0 dc 0.9 ac 1
Vhold_n  xs1_n.reference 0 dc 0.9

* ----------------------------------------------------------------------------
* Capacitance copy: az1 open, S held on VREF_INIT, ramp at its start level
* ----------------------------------------------------------------------------
* X gets its DC level through 1 GOhm and an AC current of 1 A, so the
* imaginary part of 1/v(x_c) is w*Cx and the resistor drops out.

Ibias_c  avdd     nbias_c 1u
XBIAS_C  nbias_c pbias_c vcasc_c vcmp_c avdd 0 bias
Vinit_c  init_c   0 {vref_init}
Rinit_c  init_c   vref_init_c 1k
Vlast_c  last_c   0 {vref_last}
Rlast_c  last_c   vref_last_c 1k
Vramp_c  ramp_src_c 0 {vstart}
Rramp_c  ramp_src_c ramp_c 2k
Rvin_c   vref_init_c vin_c 1k
* hold_ref closed, sample and the test-mode selects open
XIN_C    s_c vin_c vref_init_c vref_last_c low high high low high avdd 0 comparator_input
XCAPS_C  x_c s_c ramp_c 0 comparator_caps
XS1_C    x_c x_c out_c vcmp_c pbias_c low high avdd 0 comparator_stage1
Vset_c   set_c    0 dc 0.9
Rset_c   set_c    x_c 1G
Iac_c    0        x_c dc 0 ac 1
Vhold_c  xs1_c.reference 0 dc 0.9

* ----------------------------------------------------------------------------
* C1 and C2 copies: X on a source, AC on one bottom plate at a time
* ----------------------------------------------------------------------------

Vx_1     x_1      0 dc 0.9
Vs_1     s_1      0 dc {vref_init} ac 1
Vr_1     ramp_1   0 dc {vstart}
XCAPS_1  x_1 s_1 ramp_1 0 comparator_caps

Vx_2     x_2      0 dc 0.9
Vs_2     s_2      0 dc {vref_init}
Vr_2     ramp_2   0 dc {vstart} ac 1
XCAPS_2  x_2 s_2 ramp_2 0 comparator_caps

* ----------------------------------------------------------------------------
* Auto-zero levels, noise and capacitance for model/comparator.py
* ----------------------------------------------------------------------------

.control
set num_threads=1

* auto-zero levels
op
let x_az_v = v(x_az)
let reference_az_v = v(xs1_az.reference)
print x_az_v reference_az_v
set x_level = "$&x_az_v"
set reference_level = "$&reference_az_v"
alter vx_n dc = $x_level
alter vhold_n dc = $reference_level
alter vset_c dc = $x_level
alter vhold_c dc = $reference_level
alter vx_1 dc = $x_level
alter vx_2 dc = $x_level

* noise copy at the auto-zero point
op
let out_noise_v = v(out_n)
let x_capacitance_v = v(x_c)
print out_noise_v x_capacitance_v

noise v(out_n) vx_n dec 20 10 100meg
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
