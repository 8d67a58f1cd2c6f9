* model_cells_flat.spice  ramp core and a comparator as flat as extracted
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
X0 X s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 xstage1_reference AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 X RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 X s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 AVSS xstage1_reference sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 xstage1_reference AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 reference AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 xstage1_out X_GATE xstage1_tail AVSS sky130_fd_pr__pfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=1
Cw0 X AVSS 1.2e-15
Cw1 X RAMP 3.1e-16
.ends comparator
