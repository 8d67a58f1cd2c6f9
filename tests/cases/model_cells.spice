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
.subckt comparator_caps x s ramp AVSS
XC1_1 x s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XC2_1 x ramp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends comparator_caps
.subckt comparator_stage1 reference AVSS
XCREF1 reference AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends comparator_stage1
