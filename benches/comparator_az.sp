* comparator_az.sp  stage 1 loop gain in auto-zero with its real loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/comparator.spice

.param vin=0.9 vref_init=0.4 vref_last=1.4 vstart=0.403

* ----------------------------------------------------------------------------
* Supplies, bias and phases held at auto-zero
* ----------------------------------------------------------------------------

Vavdd   avdd    0 {vdd}
Iibias  avdd    nbias 1u
XBIAS   nbias pbias vcasc vcmp avdd 0 bias

* phase levels
Vhigh   high    0 {vdd}
Vlow    low     0 0

* ----------------------------------------------------------------------------
* X network: C1 on S through the closed sample switch, C2 on the ramp
* ----------------------------------------------------------------------------

Vin_s   in_s    0 {vin}
Vinit_s init_s  0 {vref_init}
Vlast_s last_s  0 {vref_last}
Rin     in_s    vin       1k
Rinit   init_s  vref_init 1k
Rlast   last_s  vref_last 1k
* sample closed, hold_ref and the test-mode selects open
XINPUT  s vin vref_init vref_last high low low low high avdd 0 comparator_input

* integrator output at its start level
Vramp_s ramp_s  0 {vstart}
Rramp   ramp_s  ramp 2k
XCAPS   x s ramp 0 comparator_caps

* ----------------------------------------------------------------------------
* Stage 1, loop opened at its input gate, and stage 2 in auto-zero as load
* ----------------------------------------------------------------------------

XSTAGE1 gate x stage1 vcmp pbias high low avdd 0 comparator_stage1
Vinject gate x dc 0 ac 1
XSTAGE2 stage1 comp high low high nbias avdd 0 comparator_stage2
Cload   comp 0 10f

* ----------------------------------------------------------------------------
* Loop gain T = -v(x)/v(gate); benches/measure.py takes the margin. The X
* network (C1 and C2, 2 pF to driven nodes) is far stiffer than the gate, so
* a voltage injection alone is exact enough here.
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(x) v(gate)
ac dec 50 100 1g
let stage1 = -v(x)/v(gate)
wrdata stage1.txt stage1
.endc
.end
