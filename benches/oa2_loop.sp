* oa2_loop.sp  gate follower loop gain with the sink gate and Cf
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

* replica of the sink at its ramp current gives this corner's settled VG
Ivg    avdd    vg_ref 97.6n
XMN_VG vg_ref vg_ref 0 0 sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Rg     vg_ref  g 1meg
Cg     g       0 19p

* ----------------------------------------------------------------------------
* Follower, loop opened at its inverting gate
* ----------------------------------------------------------------------------

* A voltage source in series and a current source into the gate, run one
* at a time and combined (Middlebrook's double injection), because the 640 um2
* input gate loads the output node at the crossing.
XOA2 g fb out pbias avdd 0 oa2
Vinject fb out dc 0 ac 1
Iinject 0  fb  dc 0 ac 0

* sink gate during the ramp, summing node held at VREF_INIT
Vsum   sum_src 0 0.4
Rsum   sum_src sum 1k
Von    ramp_on   0 {vdd}
Voff   ramp_on_b 0 0
XSRC   sum out ramp_on ramp_on_b vcasc avdd 0 ramp_source

* Cf through the closed q_track switch, P held by the integrator output
XMN_QT q  ramp_on out 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF1   q  p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCF2   q  p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCF3   q  p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCF4   q  p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Vp     p_src 0 1.4
Rp     p_src p 1k

* ----------------------------------------------------------------------------
* Wiring of the drawn core, from its extracted netlist
* ----------------------------------------------------------------------------

* Sink gate net, 97.9 fF in all: 42.4 fF to the supplies and 1.9 fF to the
* phase lines and other quiet nets, 19.6 fF to OA2's mirror diode, 16.9 fF
* to G, 8.8 fF to OA2's tail, 2.5 fF to the sink drain and 1.7 fF to Q. The
* couplings inside OA2 and the sink reach their nets by hierarchical name.
* The 4.0 fF to the share switch's middle node is left out, because q_hold
* ties that node to the sink gate through the ramp and the track.
Cx_gate   out 0          44.3f
Cx_diode  out xoa2.diode 19.6f
Cx_g      out g          16.9f
Cx_tail   out xoa2.tail  8.8f
Cx_drain  out xsrc.drain 2.5f
Cx_gq     out q          1.7f

* Q, 41.1 fF in all: 24.6 fF to the supplies and quiet nets, 10.5 fF to P,
* 2.4 fF to the middle node (so to the sink gate), 1.9 fF to G and the 1.7 fF
* above
Cx_q      q   0          24.6f
Cx_qp     q   p          10.5f
Cx_qmid   q   out        2.4f
Cx_qg     q   g          1.9f

* ----------------------------------------------------------------------------
* Loop gain; benches/measure.py takes the margin from the written loop gain
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(out) v(fb) i(vinject)
ac dec 40 10 100meg
set voltage = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 100meg
set current = $curplot
let tv = -{$voltage}.v(out)/{$voltage}.v(fb)
let ti = {$current}.i(vinject)/(1-{$current}.i(vinject))
let follower = (tv*ti-1)/(tv+ti+2)
wrdata follower.txt follower
.endc
.end
