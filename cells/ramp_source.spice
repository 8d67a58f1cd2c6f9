* ----------------------------------------------------------------------------
* ramp_source.spice  weak-inversion sink with steered cascodes
* ----------------------------------------------------------------------------

.subckt ramp_source sum gate ramp_on ramp_on_b vcasc AVDD AVSS

* sink, 97.6 nA
* 200 um2 for flicker noise and matching; W/L 3.1 puts 97.6 nA at IC near
* 0.07, where gm/I is 24 /V at 27 C and the loop factor follows UT
XMN_SINK drain gate AVSS AVSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ramp and dump cascodes
* wide and short so that VGS sits 0.2 V under vcasc's long diode, which
* leaves the sink and the cascode 0.2 V each below the 0.4 V summing node
XMN_RAMP sum  gate_ramp drain AVSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_DUMP AVDD gate_dump drain AVSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode steering
* minimum switches; the gates swing between vcasc and AVSS only
XMN_RAMP_ON  gate_ramp ramp_on   vcasc AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_RAMP_OFF gate_ramp ramp_on_b AVSS  AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_DUMP_ON  gate_dump ramp_on_b vcasc AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_DUMP_OFF gate_dump ramp_on   AVSS  AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ramp_source
