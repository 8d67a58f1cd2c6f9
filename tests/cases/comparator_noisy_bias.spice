* bias with a poly resistor in the vcmp branch
.subckt comparator X X_GATE vcmp AVDD AVSS
XSTAGE1 X_GATE X stage1 vcmp AVDD AVSS comparator_stage1
.ends comparator
.subckt comparator_stage1 gate x out vcmp AVDD AVSS
* sky130_fd_pr__res_high_po_0p35 named in a comment only
XMP_IN out gate tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=0.75
.ends comparator_stage1
.subckt bias nbias pbias vcasc vcmp AVDD AVSS
XMN0A nbias nbias AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=4
XR1 vcmp top AVSS sky130_fd_pr__res_high_po_0p35 L=5.25
.ends bias
