* ----------------------------------------------------------------------------
* error_network.spice  Cf/Cg track, reference and share switches
* ----------------------------------------------------------------------------
* Channel charge of a switch splits about evenly between its terminals, so each
* half-size dummy on a held node takes back the share that the switch leaves.

.subckt error_network RAMP VREF_LAST VPRESET P Q G OUT2 p_track p_track_b
+ q_track q_track_b p_ref p_ref_b q_share q_share_b q_hold q_hold_b
+ preset preset_b AVDD AVSS

* p_track, P to RAMP
* transmission gate, since the held ramp end lies anywhere from 0.4 to 1.42 V
* during adaptation; charge left on P is undone by p_ref
XMN_PT P p_track   RAMP AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_PT P p_track_b RAMP AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* q_track, Q to the OA2 output
* NMOS alone, since Q sits near VG (0.3 to 0.6 V); 1 um keeps Ron under 10 kOhm.
* The half-size dummy takes back the charge left on Q as it opens, which
* otherwise read 0.55 to 1.39 mV low in the settled ramp end.
XMN_QT  Q q_track   OUT2 AVSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN_QTD Q q_track_b Q    AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p_ref, P to VREF_LAST
* PMOS alone, since VREF_LAST at 1.4 V keeps it fully on
XMP_PR P p_ref_b VREF_LAST AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* q_share T-switch, Q to G
* Q-side device short for a fast share, G-side device long. Every turn-on draws
* channel charge from Q and G together, while at turn-off the middle node's
* share is thrown away by q_hold, so the middle node carries dummies of its own.
* Those of the G-side device are smaller than half because most of its charge
* leaves toward Cg rather than into the middle node (sized from schematic runs
* of the ramp bench, where without them the settled end read 1.5 to 3 mV high).
XMN_QS1  Q   q_share   mid AVSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN_QS1D Q   q_share_b Q   AVSS sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XMN_QS1M mid q_share_b mid AVSS sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XMN_QS2  mid q_share   G   AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_QS2D G   q_share_b G   AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_QS2M mid q_share_b mid AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q_hold, T-switch middle to the OA2 output
* Holds the G-side device at VDS near OA2's offset and VGS below zero while
* open. The middle node carries about 13 fF of wiring, and held at VPRESET it
* moved the settled end by C*(VG - VPRESET)/Cf, -0.9 to -3.1 mV on the
* extracted core; held at the OA2 output it starts every share at VG. The
* half-size dummy takes back q_hold's charge as it opens.
XMN_QH  mid q_hold   OUT2 AVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_QHD mid q_hold_b mid  AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset, G to VPRESET
* L=2 for low leakage; W=1 still charges Cg within 64 clocks of reset (Ron
* near 10 kOhm, tau near 0.2 us)
XMN_PS  G preset   VPRESET AVSS sky130_fd_pr__nfet_01v8 W=1   L=2 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN_PSD G preset_b G       AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends error_network
