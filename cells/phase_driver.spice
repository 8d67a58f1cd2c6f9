* ----------------------------------------------------------------------------
* phase_driver.spice  logic phase to switch gate pair
* ----------------------------------------------------------------------------

.subckt phase_driver in out out_b DVDD DVSS

* input stage
* minimum inverter; the logic drives only this gate
XMN_IN  in_b in DVSS DVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_IN  in_b in DVDD DVDD sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* true output
* sized for edges near 0.1 ns into a few switch gates, so that the channel
* charge of a switch splits evenly and its half-size dummy cancels it
XMN_OUT  out  in_b DVSS DVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_OUT  out  in_b DVDD DVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* complement output
XMN_OUTB out_b out DVSS DVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_OUTB out_b out DVDD DVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
Cw_out   out   DVSS 5f
Cw_out_b out_b DVSS 5f

.ends phase_driver
