* ----------------------------------------------------------------------------
* ramp_source.spice  weak-inversion sink with steered cascodes
* ----------------------------------------------------------------------------

.subckt ramp_source sum gate ramp_on ramp_on_b vcasc AVDD AVSS

* sink, 97.6 nA
* 200 um2 for flicker noise and matching; W/L 3.1 puts 97.6 nA at IC near
* 0.07, where gm/I is 24 /V at 27 C and the loop factor follows UT
XMN_SINK drain gate AVSS AVSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ramp and dump cascodes
* W/L 5 under vcasc's long diode leaves 0.15 V (slow_cold) to 0.21 V
* (fast_hot) across the sink, below the 0.4 V summing node. The small area
* (1.25 um2) keeps the gate charge that each ramp_on edge moves through
* vcasc and into sum low; W=5 L=1 took vcasc down 0.25 V at every start.
XMN_RAMP sum  gate_ramp drain AVSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_DUMP AVDD gate_dump drain AVSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cascode steering
* minimum switches; the gates swing between vcasc and AVSS only
XMN_RAMP_ON  gate_ramp ramp_on   vcasc AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_RAMP_OFF gate_ramp ramp_on_b AVSS  AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_DUMP_ON  gate_dump ramp_on_b vcasc AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_DUMP_OFF gate_dump ramp_on   AVSS  AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sum dummy
* gate_dump falls by the same vcasc step as gate_ramp rises, so this device
* of the cascode's width, with both ends on sum, takes back the charge that
* the cascode's gate-drain overlap puts on sum at either edge
XMN_SUMD sum gate_dump sum AVSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vcasc reservoir, 4 units of cap_mim_m3_1
* The gate turning on is charged from vcasc, whose diode runs at 0.25 uA.
* 0.83 pF holds that dip near 5 mV, which moves the drain node and so the
* ramp by under 0.05 LSB while vcasc recovers.
XCV1 vcasc AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCV2 vcasc AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCV3 vcasc AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCV4 vcasc AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.ends ramp_source
