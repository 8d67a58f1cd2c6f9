* sink_sweep.sp  MIM unit capacitance and sink current against gate voltage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ramp_source.spice

* ----------------------------------------------------------------------------
* One MIM unit, bottom plate grounded
* ----------------------------------------------------------------------------

Vunit  unit 0 dc 0 ac 1
XUNIT  unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* ----------------------------------------------------------------------------
* Sink with its cascode on, summing node at VREF_INIT
* ----------------------------------------------------------------------------

Vavdd  avdd    0 {vdd}
Iibias avdd    nbias 1u
XBIAS  nbias pbias vcasc vcmp avdd 0 bias
Vgate  gate    0 0.45
Vsum   sum     0 0.4
Von    ramp_on   0 {vdd}
Voff   ramp_on_b 0 0
XSRC   sum gate ramp_on ramp_on_b vcasc avdd 0 ramp_source

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let unit_capacitance_ff = 1e15*abs(i(vunit))/(2*pi*1meg)
print unit_capacitance_ff
dc vgate 0.2 0.7 0.002
let sink_current = -i(vsum)
wrdata @OUT@ sink_current
.endc
.end
