* noise.sp  follower, sink and integrator noise at the settled gate voltage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/oa1.spice
.include @ROOT@/cells/oa2.spice
.include @ROOT@/cells/ramp_source.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.param vg=@VG@ vref_init=0.4 cf=@CF@

Vavdd  avdd    0 {vdd}
Iibias avdd    nbias 1u
XBIAS  nbias pbias vcasc vcmp avdd 0 bias
Von    ramp_on   0 {vdd}
Voff   ramp_on_b 0 0
Vinit  vref_init 0 {vref_init}

* ----------------------------------------------------------------------------
* Follower driving the sink, as during the ramp
* ----------------------------------------------------------------------------

* G is driven straight from the source, because in the channel only Cg
* holds it and a series resistor would add noise of its own.
Vg_ramp  g_ramp  0 dc {vg} ac 1
XOA2R    g_ramp out_ramp out_ramp pbias avdd 0 oa2
Vsum_r   sum_r   0 {vref_init}
XSRCR    sum_r out_ramp ramp_on ramp_on_b vcasc avdd 0 ramp_source

* ----------------------------------------------------------------------------
* Follower with Cf added, as while q_track is closed
* ----------------------------------------------------------------------------

Vg_track g_track 0 dc {vg} ac 1
XOA2T    g_track out_track out_track pbias avdd 0 oa2
Vsum_t   sum_t   0 {vref_init}
XSRCT    sum_t out_track ramp_on ramp_on_b vcasc avdd 0 ramp_source
Cf_track out_track 0 {cf}

* ----------------------------------------------------------------------------
* Sink alone, gate held by a noiseless source
* ----------------------------------------------------------------------------

Vgate    gate_s  0 dc {vg} ac 1
Vsum_s   sum_s   0 {vref_init}
XSRCS    sum_s gate_s ramp_on ramp_on_b vcasc avdd 0 ramp_source
Hsink    sink_current 0 Vsum_s 1

* ----------------------------------------------------------------------------
* Integrator holding its start, CR across it
* ----------------------------------------------------------------------------

* A noiseless 1 GOhm sets the operating point; the sink is off, so only its
* junctions load sum.
Vinit_i  init_i  0 dc {vref_init} ac 1
XOA1     init_i sum_i ramp_i pbias avdd 0 oa1
Rdc      sum_i ramp_i 1g noisy=0
Vgate_off gate_off 0 0
XSRCI    sum_i gate_off ramp_on ramp_on_b vcasc avdd 0 ramp_source
@CR_UNITS@
@RAMP_LOAD@

* ----------------------------------------------------------------------------
* One segment of the poly resistor of OA1's zero, alone
* ----------------------------------------------------------------------------

Ires     0 rz dc 0 ac 1
XRZ      rz 0 0 sky130_fd_pr__res_high_po W=0.35 L=4.33
Vrz      rz_dc 0 0.1
XRZDC    rz_dc 0 0 sky130_fd_pr__res_high_po W=0.35 L=4.33

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let sink_dc = -i(vsum_s)
let gate_ramp_v = v(out_ramp)
let oa2_offset_mv = 1e3*(v(out_ramp) - v(g_ramp))
let poly_resistance = 0.1/(-i(vrz))
print oa2_offset_mv
set sink_dc_value = "$&sink_dc"
set rz_value = "$&poly_resistance"
set gate_value = "$&gate_ramp_v"
alter vgate dc = $gate_value

* sink gm/I from its gate, 1 kHz
op
let sink_dc = -i(vsum_s)
set sink_dc_value = "$&sink_dc"
let sink_current_na = 1e9*sink_dc
print sink_current_na
ac lin 1 1k 1k
let sink_gm_over_i = abs(i(vsum_s))/$sink_dc_value
print sink_gm_over_i
setplot const

noise v(out_ramp) vg_ramp dec 20 10 100meg
setplot previous
wrdata @PREFIX@_oa2_ramp.dat onoise_spectrum
setplot const

noise v(out_track) vg_track dec 20 10 100meg
setplot previous
wrdata @PREFIX@_oa2_track.dat onoise_spectrum
setplot const

noise v(sink_current) vgate dec 20 10 100meg
setplot previous
wrdata @PREFIX@_sink.dat onoise_spectrum
setplot const

noise v(ramp_i) vinit_i dec 20 10 100meg
setplot previous
wrdata @PREFIX@_oa1.dat onoise_spectrum
setplot const

* poly resistor noise against 4kTR
noise v(rz) ires lin 3 1k 3k
setplot previous
let kelvin = @KELVIN@
let poly_noise_ratio = onoise_spectrum[1]/sqrt(4*1.380649e-23*kelvin*$rz_value)
print poly_noise_ratio
.endc
.end
