* ----------------------------------------------------------------------------
* oa1.spice  two-stage Miller integrator amplifier
* ----------------------------------------------------------------------------
* Diffusions are 0.29 um long (one contact row), so ad = as = 0.29*W and
* pd = ps = 2*(W + 0.29).

.subckt oa1 inp inn out pbias AVDD AVSS

* tail source, 1.5 uA
* six repeated bias units, because a single wide device carries well under
* its W ratio in the model. The tail sets gm1, and with it how fast the loop
* settles after the sink turns on at count 0.
XTAIL1    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL2    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL3    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL4    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL5    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL6    tail  pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* input pair
* lvt to work at 0.4 V, 160 um2 each for about 1.1 mV of pair offset (one
* sigma). W/L of 10 takes the pair toward weak inversion (gm/I of 18 /V
* against 15 /V at W/L 2.5), so 0.75 uA gives 13 uS at tt. That settles the
* ramp start within one clock and cuts the input step that the slope needs
* from 1.1 to 0.7 LSB. The body sits at AVDD because the raised VSG keeps the
* pair saturated above the mirror at ff.
XINP      n1    inp   tail  AVDD  sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XINN      n2    inn   tail  AVDD  sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* 12 um2 each for offset. The mirror pole sits in the signal path, and 24 um2
* already takes 5 degrees from the hold loop at ff.
XLOADD    n2    n2    AVSS  AVSS  sky130_fd_pr__nfet_01v8     W=2  L=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XLOADO    n1    n2    AVSS  AVSS  sky130_fd_pr__nfet_01v8     W=2  L=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* output driver
* VGS at 5.5 uA lands within 3 mV of the mirror's at 0.75 uA at every corner,
* which holds the systematic offset under 0.1 mV, and L=1 keeps the load on n1
* small
XDRIVE    out   n1    AVSS  AVSS  sky130_fd_pr__nfet_01v8     W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* output source, 5.5 uA
* twenty-two bias units, VSD sat about 0.1 V for the 1.42 V top at 1.62 V.
* The current sets gm2, which keeps the output pole clear of the 7 to 13 MHz
* crossing of the faster input stage.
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
XSOURCE17 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE18 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE19 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE20 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE21 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSOURCE22 out   pbias AVDD  AVDD  sky130_fd_pr__pfet_01v8     W=2  L=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* compensation
* Rz sets the level of the loop gain between its zero and the output pole.
* A larger Rz settles the ramp start faster at fast_hot and adds margin to
* the track loop there, but takes margin from the ramp loop at slow_cold.
* 105 kOhm holds the start within 0.07 LSB of its line from count 1 on the
* schematic. A poly resistor is used because a triode device spreads 2:1
* over the corners.
* Rz is drawn as 20 series segments, and each segment's contact ends add
* about 0.96 kOhm, so 86.6 um of poly makes the 105 kOhm at tt. It is written
* here as drawn, so that the schematic carries the same ends.
XRZ1    n1    rz1   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ2    rz1   rz2   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ3    rz2   rz3   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ4    rz3   rz4   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ5    rz4   rz5   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ6    rz5   rz6   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ7    rz6   rz7   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ8    rz7   rz8   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ9    rz8   rz9   AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ10   rz9   rz10  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ11   rz10  rz11  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ12   rz11  rz12  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ13   rz12  rz13  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ14   rz13  rz14  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ15   rz14  rz15  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ16   rz15  rz16  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ17   rz16  rz17  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ18   rz17  rz18  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ19   rz18  rz19  AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
XRZ20   rz19  nz    AVSS        sky130_fd_pr__res_high_po   W=0.35 L=4.33
* 400 fF sets the unity-gain frequency at 6 to 10 MHz in the reset loop
XCC       nz    out               sky130_fd_pr__cap_mim_m3_1  W=14 L=14 MF=1

.ends oa1
