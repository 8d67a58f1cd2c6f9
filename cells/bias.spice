* ----------------------------------------------------------------------------
* bias.spice  reference mirrors, cascode and comparator bias
* ----------------------------------------------------------------------------
* Junction areas use a 0.29 um diffusion (one contact row): ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29). Wire loads are estimates until the block is drawn.

.subckt bias nbias pbias vcasc vcmp AVDD AVSS

* IBIAS diode, 1 uA into nbias
* four W=1 L=4 units, so that one unit elsewhere mirrors exactly 0.25 uA
* (a wider device differs by its narrow-width threshold shift)
XMN0A nbias nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0B nbias nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0C nbias nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0D nbias nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias branch, 0.25 uA
* one unit of the diode
XMN1 pbias nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=2 L=2 is the unit current source of every block (0.25 uA, VSD sat near
* 0.15 V); multiples are repeated units, because a wider pfet carries less
* than its W ratio
XMP0 pbias pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcasc branch, 0.25 uA
XMP1 vcasc pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow long diode sits about 0.2 V above the wide cascode's VGS, which leaves
* the sink 0.17 to 0.25 V over temperature
XMN2 vcasc vcasc AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vcmp branch, 0.25 uA
XMP2 vcmp pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* deep strong inversion keeps vcmp near 0.87 V with a small temperature drift
XMN3 vcmp vcmp AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load estimates
Cw_nbias  nbias  AVSS 20f
Cw_pbias  pbias  AVSS 40f
Cw_vcasc  vcasc  AVSS 10f
Cw_vcmp   vcmp   AVSS 10f

.ends bias
