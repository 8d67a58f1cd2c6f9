* comparator_loop.sp  stage 1 auto-zero loop gain on the whole comparator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/comparator.spice

.param vin=0.9 vref_init=0.4 vref_last=1.4 vstart=0.403

* ----------------------------------------------------------------------------
* Supplies, bias and phases held at auto-zero
* ----------------------------------------------------------------------------

Vavdd    avdd     0 {vdd}
Iibias   avdd     nbias 1u
XBIAS    nbias pbias vcasc vcmp avdd 0 bias

* az1, az2 and sample closed; hold_ref, the test selects and comp_en open
Von_s    on_s     0 {vdd}
Voff_s   off_s    0 0
Ron      on_s     on       100
Roff     off_s    off      100

* ----------------------------------------------------------------------------
* Inputs through their source impedances
* ----------------------------------------------------------------------------

Vin_s    in_s     0 {vin}
Vinit_s  init_s   0 {vref_init}
Vlast_s  last_s   0 {vref_last}
Rin      in_s     vin       1k
Rinit    init_s   vref_init 1k
Rlast    last_s   vref_last 1k

* integrator output at its start level
Vramp_s  ramp_s   0 {vstart}
Rramp    ramp_s   ramp      2k

* ----------------------------------------------------------------------------
* Comparator, loop opened between X and X_GATE
* ----------------------------------------------------------------------------

XCMP vin vref_init vref_last ramp comp x x_gate on off off on off on off on
+    on off on off off on pbias nbias vcmp avdd 0 comparator
Cload    comp     0 10f

* A series voltage and a shunt current into the gate side, run one at a
* time and combined (Middlebrook's double injection), because the input
* pair's gate draws enough current near the crossing that a voltage
* injection alone reads the margin about 2 deg high.
Vinject  x_gate   x  dc 0 ac 1
Iinject  0        x_gate dc 0 ac 0

* ----------------------------------------------------------------------------
* Loop gain; benches/measure.py takes the margin from the written loop gain
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(x) v(x_gate) i(vinject)
ac dec 50 100 1g
set voltage = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 50 100 1g
set current = $curplot
let tv = -{$voltage}.v(x)/{$voltage}.v(x_gate)
let ti = {$current}.i(vinject)/(1-{$current}.i(vinject))
let stage1 = (tv*ti-1)/(tv+ti+2)
wrdata stage1.txt stage1
.endc
.end
