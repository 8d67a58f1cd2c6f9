* ----------------------------------------------------------------------------
* comparator.spice  auto-zeroed ramp comparator with gated output
* ----------------------------------------------------------------------------
* Junction areas use a 0.29 um diffusion (one contact row): ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29). The block is drawn by layout/comparator.py and
* simulated from its extracted netlist, so it carries no wire loads.

* ----------------------------------------------------------------------------
* Input switch onto the C1 bottom plate
* ----------------------------------------------------------------------------

.subckt comparator_input s vin vref_init vref_last sample sample_b hold_ref
+ sel_init sel_last_b AVDD AVSS

* sample, VIN anywhere from AVSS to AVDD
* lvt on both sides, because a regular pair leaves a dead band near mid-rail
* at ss, 1.62 V and -40 C; sized to settle C1 well inside the sample window
XMN_SAMPLE vin sample s AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_SAMPLE vin sample_b s AVDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF_INIT at 0.4 V, NMOS alone
* 1.2 V of gate drive, so W=2 settles C1 within a few ns
XMN_HOLD   vref_init hold_ref s AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_INIT   vref_init sel_init s AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF_LAST at 1.4 V, PMOS alone
* twice the NMOS width for the same drive
XMP_LAST   vref_last sel_last_b s AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58


.ends comparator_input

* ----------------------------------------------------------------------------
* Summing capacitors, one instance a unit
* ----------------------------------------------------------------------------

.subckt comparator_caps x s ramp AVSS

* C1, input side
XC1_1      x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_2      x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_3      x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_4      x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_5      x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* C2, ramp side
XC2_1      x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_2      x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_3      x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_4      x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_5      x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1


.ends comparator_caps

* ----------------------------------------------------------------------------
* Stage 1 with its auto-zero switches
* ----------------------------------------------------------------------------
* gate is the inverting input and x the switch side of X, so a loop-gain
* bench can break the loop between them.

.subckt comparator_stage1 gate x out vcmp pbias az1 az1_b AVDD AVSS

* tail gate filter
* The tail copies the pbias branch twelve times, noise included, and the
* part the mirror does not cancel is largest at ff and 85 C. A long NMOS
* (0.3 to 0.9 MOhm) and 1 pF to AVDD put a pole near 0.3 MHz in the tail
* gate line, which carries no DC current.
XMN_FILTER pbias AVDD tail_gate AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCFILTER1  tail_gate AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCFILTER2  tail_gate AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCFILTER3  tail_gate AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCFILTER4  tail_gate AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCFILTER5  tail_gate AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* tail, 3 uA
* twelve pbias units, because one wide device gives only 0.8 uA; the pair's
* white noise falls with its current
XMP_TAIL1  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL2  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL3  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL4  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL5  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL6  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL7  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL8  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL9  tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL10 tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL11 tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TAIL12 tail tail_gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt, W=48 L=1 near weak inversion (gm/I about 17) for low white noise,
* with a gain near 40, above the 23 that holds the coupled-node leakage
* under 1 LSB. The bulk sits at AVDD. At ff and 85 C the body effect
* adds about 0.14 V to |VGS| and so to the pair's VDS (0.38 V), which holds
* the gain between 38 and 42 over corners. At ss the tail is within 0.1 V
* of AVDD, so the body effect vanishes there and the tail keeps its 0.1 V.
XMP_REF    mirror reference tail AVDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP_IN     out gate tail AVDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror, degenerated
* A saturated nfet in this kit has about twice the long-channel thermal
* noise, so the mirror current is set by triode source devices (gate at
* AVDD, about 0.2 MOhm), which give half the noise current of a saturated
* sink with the same headroom. lvt top devices keep the mirror node within
* 20 mV of the out level at every corner.
XMN_DIODE  mirror mirror diode_source AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RDIODE diode_source AVDD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_OUT    out mirror out_source AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_ROUT   out_source AVDD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output load
* The output pole sets the comparator's noise bandwidth, about 1.2 MHz with
* stage 2 attached, which keeps stage 1 under 0.2 LSB while the trip delay
* spread stays under 1 clock. The gates are sized for the drawn cell, whose
* wiring on out (about 25 fF in its extracted netlist) takes the place of
* gate area: with W=0.7 and 0.7 by L=0.7 and 0.9 the extracted stage 1 has
* the output pole that the schematic had with W=1.5 and 2 by L=1.5, so the
* schematic alone is faster and a little noisier than the drawn cell. The
* NMOS gate is inverted at the out level at every corner. The hvt PMOS gate
* to AVDD is inverted only where AVDD - out is large, so it adds least at
* ss and 1.62 V and most at ff and 1.98 V, where the noise is highest.
* Supply noise coupled through it refers to X divided by the stage gain.
XMN_LOAD   AVSS out AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP_LOAD   AVDD out AVDD AVDD sky130_fd_pr__pfet_01v8_hvt W=0.7 L=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* az1 transmission gate
* X sits near vcmp, where at ss and 1.62 V a regular pair is off, so both
* sides are lvt; W=1 keeps the second loop pole far above the crossing
XMN_AZ     out az1 x AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_AZ     out az1_b x AVDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* az1 dummies on X, half size
XMN_AZD    x az1_b x AVSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_AZD    x az1 x AVDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference hold
* The reference gate samples vcmp with az1 and holds it on a copy of the X
* capacitance, because vcmp moves by about 1 mV whenever the later stages
* switch, and that shift adds straight to the trip point. The switches copy
* az1, so their injection is common to both gates.
XMN_REFS   vcmp az1 reference AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_REFS   vcmp az1_b reference AVDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_REFD   reference az1_b reference AVSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_REFD   reference az1 reference AVDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCREF1     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF2     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF3     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF4     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF5     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF6     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF7     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF8     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF9     reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF10    reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1


.ends comparator_stage1

* ----------------------------------------------------------------------------
* Stage 2, threshold stage and output gate
* ----------------------------------------------------------------------------
* Stage 3 is built from the same PMOS and sink units as stage 2, at the same
* current per unit, so it switches at the stage 2 auto-zero level and not at
* the threshold of a logic gate.

.subckt comparator_stage2 in comp az2 az2_b comp_en_b nbias AVDD AVSS

* coupling and attenuation capacitors
* Y is about 0.42 of the coupled node, so a saturated stage 1 or the jump of
* X at auto-zero entry keeps that node 0.2 V inside the rails at ss; the
* total of about 80 fF holds its kT/C
XCY        coupled in sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
XCATT      coupled AVSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* stage 2, common-source PMOS, four units
* a regular PMOS puts the auto-zero level near mid-rail at every corner
XMP_AMP1   stage2 coupled AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_AMP2   stage2 coupled AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_AMP3   stage2 coupled AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_AMP4   stage2 coupled AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 2 sink, four nbias units, 1 uA
* W/L of the bias unit at a quarter of its area, because a sink in triode
* couples its channel charge into nbias
XMN_SINK1  stage2 nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_SINK2  stage2 nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_SINK3  stage2 nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_SINK4  stage2 nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* az2 T-switch
* Two NMOS in series, with the middle node pulled to AVDD while open, so the
* coupled-side device sees VGS < 0 and does not leak the coupled node down
* toward the trip at ff and 85 C. The shunt turns on only after the series
* devices are off, since their threshold on the falling edge is higher.
* There is no dummy on the coupled node. In the drawn cell the middle node's
* step to AVDD reaches the coupled node through about 0.26 fF of wiring,
* which returns the charge that the series device leaves there; a dummy on
* top of it delayed every trip by about a clock and let code 1022 trip
* after the ramp stopped.
XMN_AZA    middle az2 coupled AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_AZB    stage2 az2 middle AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_AZS    middle az2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3, two units of each, 0.5 uA
XMP_THR1   stage3 stage2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_THR2   stage3 stage2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_THR1   stage3 nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_THR2   stage3 nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output gate, COMP = NOR(stage3, comp_en_b)
* comp_en_b cuts the PMOS stack, so the gate draws no current while the
* stages sit at their auto-zero levels; minimum NMOS for a light stage 3
* load, W=1 PMOS for the COMP rise into its 10 fF load
XMP_NA     stack comp_en_b AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_NB     comp stage3 stack AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_NA     comp stage3 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_NB     comp comp_en_b AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends comparator_stage2

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

.subckt comparator VIN VREF_INIT VREF_LAST RAMP COMP X X_GATE sample sample_b
+ hold_ref hold_ref_b sel_init sel_init_b sel_last sel_last_b az1 az1_b az2 az2_b
+ comp_en comp_en_b pbias nbias vcmp AVDD AVSS

XINPUT  s VIN VREF_INIT VREF_LAST sample sample_b hold_ref sel_init sel_last_b
+       AVDD AVSS comparator_input
XCAPS   X s RAMP AVSS comparator_caps
XSTAGE1 X_GATE X stage1 vcmp pbias az1 az1_b AVDD AVSS comparator_stage1
XSTAGE2 stage1 COMP az2 az2_b comp_en_b nbias AVDD AVSS comparator_stage2

.ends comparator
