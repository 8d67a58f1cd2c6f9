* model_cells.spice  small netlist for the capacitor count test
.subckt ramp_core RAMP g AVSS
XCR1 sum RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCR2 sum RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCR3 sum RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCF1 q p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCF2 q p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCG1 g AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCG2 g AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCG3 g AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCG4 AVSS g sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XDUM AVSS AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw1 g AVSS 1e-15
Cw2 RAMP g 2e-15
Cw3 sum RAMP 2e-15
.ends ramp_core
.subckt comparator X X_GATE RAMP AVSS
XCAPS X s RAMP AVSS comparator_caps
XSTAGE1 X_GATE X AVSS comparator_stage1
* a top-level net of the same name as stage 1's inner one
XCD reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends comparator
.subckt comparator_caps x s ramp AVSS
XC1_1 x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC1_2 x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_1 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends comparator_caps
.subckt comparator_stage1 gate x AVSS
XCREF1 reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF2 reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCREF3 reference
+ AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XMP_IN out gate tail AVSS sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends comparator_stage1
