* ----------------------------------------------------------------------------
* oa2.spice  five-transistor follower driving the sink gate
* ----------------------------------------------------------------------------

.subckt oa2 inp inn out pbias AVDD AVSS

* tail, 1 uA
* four pbias units
XMP_TAILA tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILB tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILC tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILD tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 160 um2 each for a 3-sigma random offset under 3 mV; L=8 for a gain near
* 140 with the mirror below; lvt, since a regular pfet needs 1.17 V of VSG at
* ss and -40 C; bulk at AVDD raises VSG, which keeps the diode-side device in
* saturation at ff and 85 C
XMP_INP  diode inp  tail AVDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP_INN  out   inn  tail AVDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror
* 80 um2 at L=20 keeps its share of the random offset small; lvt brings the
* diode to 0.50 V, nearer the output's VG, which halves the systematic offset
* and leaves the diode-side input 0.44 V at ff, 1.62 V and 85 C
XMN_DIODE diode diode AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_OUT   out   diode AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends oa2
