* oa2_noise.sp  follower noise, offset and headroom with the sink load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/oa2.spice
.include cells/ramp_source.spice

* ----------------------------------------------------------------------------
* Supplies, bias and the settled gate voltage
* ----------------------------------------------------------------------------

Vavdd  avdd    0 {vdd}
Iibias avdd    nbias 1u
XBIAS  nbias pbias vcasc vcmp avdd 0 bias

* The replica of the sink at its ramp current is read once and its voltage is
* copied onto vg, because a controlled copy would pass the replica's own noise
* to G.
Ivg    avdd    vg_ref 97.6n
XMN_VG vg_ref vg_ref 0 0 sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* G is driven straight from the source: in the channel only Cg holds it, and
* a series resistor would add noise of its own to the follower's.
Vg     g       0 dc 0.44 ac 1

* ----------------------------------------------------------------------------
* Follower with the sink as its load
* ----------------------------------------------------------------------------

XOA2   g out out pbias avdd 0 oa2

* sink on, summing node held at VREF_INIT
Vsum   sum_src   0 0.4
Rsum   sum_src   sum 1k
Von    ramp_on   0 {vdd}
Voff   ramp_on_b 0 0
XSRC   sum out ramp_on ramp_on_b vcasc avdd 0 ramp_source

* sink drain current as a voltage, 1 V per A
Hsink  sink_current 0 Vsum 1

* ----------------------------------------------------------------------------
* Offset, headroom, noise
* ----------------------------------------------------------------------------

.control
set num_threads=1

* settled gate voltage from the replica
op
let vg_settled = v(vg_ref)
set vg_value = "$&vg_settled"
alter vg dc = $vg_value

* offset and sink current at the settled VG
op
let oa2_vg_settled_mv = 1e3*v(g)
let oa2_offset_mv     = 1e3*(v(out) - v(g))
let oa2_diode_gap_mv  = 1e3*(v(xoa2.diode) - v(out))
let sink_current_na   = -1e9*i(vsum)
print oa2_vg_settled_mv oa2_offset_mv oa2_diode_gap_mv sink_current_na
let sink_dc = -i(vsum)
set sink_dc_value = "$&sink_dc"

* sink gm through the follower, 1 kHz
ac lin 1 1k 1k
let sink_gm_over_i = abs(i(vsum))/$sink_dc_value
print sink_gm_over_i
set gm_over_i_value = "$&sink_gm_over_i"

* OA2 output noise, ramp band 20 Hz to 10 MHz
noise v(out) vg dec 20 20 10meg
let oa2_noise_20hz_10mhz_uv = 1e6*onoise_total
print oa2_noise_20hz_10mhz_uv
setplot previous

* white level at 20 kHz, where a half ramp's noise bandwidth sits
let k = 0
while frequency[k] lt 20e3
  let k = k + 1
end
let white = onoise_spectrum[k]
set white_index = "$&k"
let oa2_white_nv = 1e9*white
print oa2_white_nv

* flicker corner, where the density is sqrt(2) times the white level
let j = 0
while onoise_spectrum[j] gt sqrt(2)*white
  let j = j + 1
end
let oa2_flicker_corner_hz = frequency[0]
if j gt 0
  let upper = ln(onoise_spectrum[j-1]/(sqrt(2)*white))
  let lower = ln(onoise_spectrum[j-1]/onoise_spectrum[j])
  let oa2_flicker_corner_hz = frequency[j-1]*exp(ln(frequency[j]/frequency[j-1])*upper/lower)
end
print oa2_flicker_corner_hz

* Mean of the output over half a ramp (25.6 us), from the density weighted by
* sinc squared and summed by trapezoids. The ramp spans 1 V, so a gate step
* moves the mid-scale crossing by half the sink's gm/I per volt, and one LSB
* is 1 V/1024. The code noise is printed before the loop's memory factor.
let window = 25.6e-6
let x = pi*frequency*window
let weighted = onoise_spectrum^2*(sin(x)/x)^2
let total = 0
let i = 0
while i lt length(frequency) - 1
  let total = total + 0.5*(weighted[i] + weighted[i+1])*(frequency[i+1] - frequency[i])
  let i = i + 1
end
let oa2_half_ramp_uv   = 1e6*sqrt(total)
let oa2_code_noise_lsb = 0.5*$gm_over_i_value*sqrt(total)*1024
print oa2_half_ramp_uv oa2_code_noise_lsb

* sink drain current noise
noise v(sink_current) vg dec 20 20 10meg
setplot previous
let sink_noise_fa = 1e15*onoise_spectrum[$white_index]
print sink_noise_fa

* VPRESET, the lowest VG during adaptation
alter vg dc = 0.335
op
let oa2_preset_offset_mv   = 1e3*(v(out) - v(g))
let oa2_preset_diode_vsd_mv = 1e3*(v(xoa2.tail) - v(xoa2.diode))
print oa2_preset_offset_mv oa2_preset_diode_vsd_mv
.endc
.end
