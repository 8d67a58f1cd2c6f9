* ----------------------------------------------------------------------------
* oa2.spice  five-transistor follower driving the sink gate
* ----------------------------------------------------------------------------

.subckt oa2 inp inn out pbias AVDD AVSS

* tail, 2.5 uA
* Ten repeated pbias units, because a wider pfet carries less than its W
* ratio. 2.5 uA with the pair and mirror below gives 63 nV/rtHz of white
* noise at tt in benches/oa2_noise.sp.
XMP_TAILA tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILB tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILC tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILD tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILE tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILF tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILG tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILH tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILI tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAILJ tail pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W/L 10 runs 1.25 uA near the lvt pfet's highest gm/I (about 17 /V), and
* 640 um2 each holds the pair's random offset near 0.6 mV (one sigma). lvt,
* since a regular pfet needs 1.17 V of VSG at ss and -40 C. The bulk at AVDD
* raises VSG, which keeps the diode-side device saturated at ff, 1.62 V and
* 85 C with the gate at VPRESET.
XMP_INP  diode inp  tail AVDD sky130_fd_pr__pfet_01v8_lvt W=80 L=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP_INN  out   inn  tail AVDD sky130_fd_pr__pfet_01v8_lvt W=80 L=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* mirror
* W/L 3 at 1.25 uA puts the diode within 20 mV of the settled VG at every
* corner, which holds the offset from drain mismatch under 0.2 mV at a gain
* near 120. 300 um2 for matching, and L=10 keeps the diode pole clear of the
* loop's crossover.
XMN_DIODE diode diode AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=30 L=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMN_OUT   out   diode AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=30 L=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends oa2
