* comparator_flat.spice  part of a comparator as flat as extracted
.subckt comparator VIN VREF_INIT VREF_LAST RAMP COMP X X_GATE sample sample_b hold_ref hold_ref_b sel_init sel_init_b sel_last sel_last_b az1 az1_b az2 az2_b comp_en comp_en_b pbias nbias vcmp AVDD AVSS
X0 VIN sample s AVSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 X s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 X RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 stage1 X_GATE xstage1_tail AVDD sky130_fd_pr__pfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=1
X4 xstage1_mirror xstage1_reference xstage1_tail AVDD sky130_fd_pr__pfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=1
X5 xstage1_reference AVSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 stage1 az1 X AVSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 xstage2_coupled stage1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 xstage2_stage2 xstage2_coupled AVDD AVDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X9 xstage2_stage3 xstage2_stage2 AVDD AVDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X10 COMP xstage2_stage3 AVSS AVSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 X AVSS 1.2e-15
Cw1 xstage2_coupled AVSS 4.1e-16
.ends comparator
