* ----------------------------------------------------------------------------
* oa1.spice  two-stage Miller integrator amplifier
* ----------------------------------------------------------------------------
* Diffusions are 0.29 um long (one contact row), so ad = as = 0.29*W and
* pd = ps = 2*(W + 0.29).

.subckt oa1 inp inn out pbias AVDD AVSS

* tail source, 1 uA
* four repeated bias units, because a single W=8 device carries only about
* 2.2 units in the model
XTAIL1    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL2    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL3    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL4    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* input pair
* lvt to work at 0.4 V, 160 um2 each for about 1.1 mV of pair offset (one
* sigma), L=8 for stage-one gain. The body sits at AVDD because the raised
* VSG keeps the pair saturated above the mirror at ff.
XINP      n1    inp   tail  AVDD  sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58
XINN      n2    inn   tail  AVDD  sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

* mirror load
* 12 um2 each for offset. The mirror pole sits in the signal path, and 24 um2
* already takes 5 degrees from the hold loop at ff.
XLOADD    n2    n2    AVSS  AVSS  sky130_fd_pr__nfet_01v8     W=2  L=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XLOADO    n1    n2    AVSS  AVSS  sky130_fd_pr__nfet_01v8     W=2  L=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* output driver
* VGS at 4 uA lands within 15 mV of the mirror's at every corner, which holds
* the systematic offset near 0.1 mV, and L=1 keeps the load on n1 small
XDRIVE    out   n1    AVSS  AVSS  sky130_fd_pr__nfet_01v8     W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* output source, 4 uA
* sixteen bias units, VSD sat about 0.1 V for the 1.42 V top at 1.62 V
XSOURCE1  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE2  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE3  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE4  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE5  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE6  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE7  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE8  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE9  out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE10 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE11 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE12 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE13 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE14 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE15 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE16 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* compensation
* Rz of 123 kOhm puts the zero near the output pole of the hold loop. A poly
* resistor is used because a triode device spreads 2:1 over the corners,
* while the margin holds only from about 90 kOhm (ff) to 140 kOhm (ss).
XRZ       n1    nz    AVSS        sky130_fd_pr__res_high_po   W=0.35 L=123
* 400 fF sets the unity-gain frequency near 4 MHz in the reset loop
XCC       nz    out               sky130_fd_pr__cap_mim_m3_1  W=14 L=14 MF=1

.ends oa1
