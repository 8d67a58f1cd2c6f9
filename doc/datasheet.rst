..
   --------------------------------------------------------------------------
   datasheet.rst  ramp ADC channel datasheet
   --------------------------------------------------------------------------

=========================================================
10-bit self-compensating single-slope ADC channel, SKY130
=========================================================

1. Description
==============

The channel converts one image-sensor column voltage from 0.4 to 1.4 V into
a 10-bit code with a single rising ramp and a 20 MHz counter. An integrator
(OA1) holds its summing node at VREF_INIT while a cascoded weak-inversion
nfet_01v8 sink draws about 98 nA from it, so the ramp rises 1 V across CR in
1024 clocks. After each ramp, the error network samples the held ramp end on
Cf against the OA2 output, moves Cf's far plate to VREF_LAST and shares the
charge onto Cg. The follower OA2 drives the sink gate from Cg, so the ramp
end settles at VREF_LAST plus OA2's offset over process, supply and
temperature with no trim. In weak inversion the loop factor
a = gm*Tramp/CR * Cf/(Cf+Cg) equals the ramp swing over n*UT times the
capacitor ratio, so it is set by Cf/(Cf+Cg) = 4/97.

A continuous-time comparator sums the input and the ramp on node X through
C1 = C2, auto-zeroes both of its stages before every ramp, and trips at one
X level, so its offset and the ramp's start level cancel. Its first stage is
held to about 1.2 MHz, which sets the comparator's noise bandwidth. The
logic captures the first synchronised trip count k and gives CODE = k - LAT,
clipped to 0 to 1023. In test mode the input switch converts VREF_INIT and
VREF_LAST in turn, so a tester checks each part's ramp from two codes.

2. Block diagram
================

The diagram below shows the signal path. Logic signals are in lower case.

::

  IBIAS --> bias --> pbias, vcasc, vcmp (to every block)

              +---------------------------- ramp_core ---------------------------+
  VREF_INIT --+--> OA1 (+)        CR (24 units) with ramp_rst across it          |
              |    OA1 (-) = sum <-- cascoded sink (W=25 L=8), gate from OA2 ----+--> RAMP
              |    G (Cg, 93 units) --> OA2 follower --> sink gate               |
              |    Q (Cf, 4 units) <-- q_track / q_share T-switch (q_hold)       |
              |    P <-- p_track (RAMP) / p_ref (VREF_LAST)                      |
  VPRESET ----+--> preset --> G                                                  |
              +------------------------------------------------------------------+

  VIN, VREF_INIT, VREF_LAST --> input switch --> S --||-- X --||-- RAMP   (C1 = C2)
  X --> stage 1 --> Y --> stage 2 --> threshold stage --> gated NOR --> COMP
  CLK, RST_N, TEST, COMP --> adc_ctrl.sv --> CODE[9:0], VALID, TEST_LAST, phases
  phases --> phase drivers (DVDD) --> switch gates

3. Pins
=======

The channel pins are listed below. Analog and logic supplies are separate
pins at the same voltage.

===========  =========  ====================================================
Pin          Direction  Function
===========  =========  ====================================================
AVDD, AVSS   supply     analog supply, 1.62 to 1.98 V
DVDD, DVSS   supply     logic and phase-driver supply, same range
VIN          input      column voltage, converted from 0.4 to 1.4 V
VREF_INIT    input      ramp start, 0.4 V
VREF_LAST    input      ramp end target, 1.4 V
VPRESET      input      level written to Cg while RST_N is low, 0.335 V
IBIAS        input      1 uA bench current into the channel
CLK          input      20 MHz conversion clock
RST_N        input      asynchronous reset, low for at least 64 clocks at
                        power-up
TEST         input      test mode
CODE[9:0]    output     conversion result
VALID        output     one clock high when CODE is new
TEST_LAST    output     high when CODE came from VREF_LAST in test mode
===========  =========  ====================================================

4. Operation
============

4.1 Conversion sequence
-----------------------

The counter runs from 0 to 1123, so a conversion takes 56.2 us (17.8 kS/s).
The table gives the switch phases by count. Edges that must not overlap are a
whole clock apart.

=============  =============================================================
Count          Action
=============  =============================================================
0              ramp_on rises, the comparator output and synchroniser are
               released
0 to 1073      the first synchronised trip count k gives CODE = k - LAT
1024           ramp_on falls and the ramp holds its end (1036 in the
               VREF_LAST test conversion)
1025, 1026     q_track closes, then p_track
1072, 1073     q_track opens, then p_track
1074           ramp_rst, p_ref, az1 and az2 close, hold_ref and q_hold open,
               COMP is gated low, CODE and VALID update
1075           q_share and sample (or sel_init, sel_last) close
1106, 1107     q_share opens, then p_ref opens and q_hold closes
1110           ramp_rst opens
1114, 1115     az1 opens (the input is sampled), then az2
1116, 1117     sample opens, then hold_ref closes
=============  =============================================================

The input held at count 1114 is converted by the next ramp, and its code
appears at that period's count 1074. No trip reads 1023.

COMP high before the clock edge that ends count j is first seen
synchronised in count k = j + 2. LAT = 6 places every code edge, 1 to 1023,
on the rising ramp at every corner: the comparator trips 2.8 to 4.4 clocks
after the ramp crosses the input, so code edge c lies where the ramp stood
at count c + 4 less that lag. A larger LAT would put edge 1023 after
ramp_on falls and widen code 1022. Mid-code inputs read about one code
high as a result.

4.2 Reset
---------

RST_N low opens every switch at once. On the second clock edge after it the
synchronised reset closes preset, ramp_rst, p_ref, q_share, az1 and az2, so
Cg, Q and the ramp are written to VPRESET and VREF_INIT. At the synchronised
release preset opens and the sequence restarts at count 1074. The first
VALID comes one full period later. The loop then adapts from VPRESET, which
sits 27 mV below the lowest settled gate voltage of the crossings (sf,
1.62 V, 85 C), within 16 ramps.

4.3 Test mode
-------------

With TEST high the conversions alternate between VREF_INIT and VREF_LAST,
starting with VREF_INIT. After a reset, VREF_INIT alone is converted until 16
ramps have been tracked and shared, so a part released with TEST high adapts
fully before its first VREF_LAST code. The VREF_LAST conversion runs the
ramp 12 counts longer and skips the track and share, so the gate voltage is
left alone. Its code is k - LAT like any other and no trip reads 0, so a
ramp ending high reads low by its error, a ramp ending more than 12 LSB low
reads 0, and a comparator that trips at once reads 0 in both test codes.

5. Blocks
=========

Each block is one SPICE subcircuit in cells/. The table gives the blocks
with their supply current at tt. Bias, OA1, OA2 and the sink carry their
design currents; the comparator's is the mean over a period from one
``signoff sim`` of the comparator_block bench at tt on the schematic, run on
this tree (3.86 uA).

=================  =========================================================  ==========
Block              Contents                                                   AVDD (uA)
=================  =========================================================  ==========
bias               IBIAS diode (four W=1 L=4 units), 0.25 uA pfet units,      1.0 + 0.75
                   vcasc and vcmp branches
oa1                two-stage Miller amplifier, lvt PMOS pair W=40 L=4,        7.0
                   1.5 uA tail, 5.5 uA output, Rz 105 kOhm poly, Cc 0.4 pF
ramp_source        nfet_01v8 W=25 L=8 sink (200 um2), steered W=2.5 L=0.5     0.1
                   cascodes, sum dummy, 0.83 pF on vcasc
error_network      p_track, q_track, p_ref, q_share T-switch whose middle     0
                   node q_hold ties to the OA2 output, preset, dummies
oa2                five-transistor follower, 2.5 uA tail, lvt PMOS pair       2.5
                   W=80 L=8, lvt NMOS mirror W=30 L=10
ramp_core          the blocks above, CR 24, Cf 4 and Cg 93 units of
                   cap_mim_m3_1 10 x 10 um, drawn as one layout
comparator         input switch, C1 = C2 = 5 units, stage 1 (3 uA tail,       3.9
                   lvt pair W=48 L=1, degenerated mirror, 1.2 MHz load,
                   sampled reference), AC-coupled stage 2, threshold
                   stage, gated output NOR
phase_driver       inverter pair giving each switch phase and its             DVDD
                   complement
adc_ctrl.sv        conversion FSM, 11-bit counter, synchronisers, test        DVDD
                   sequence
=================  =========================================================  ==========

5.1 Layout of ramp_core
-----------------------

ramp_core is drawn by layout/ramp_core.py with klayout.db (``make layout``)
and measures 484 x 211 um (bounding box of build/gds/ramp_core.gds). CR, Cf and Cg are one 13 x 13 array of 10 x 10 um
cap_mim_m3_1 units with a ring of dummies tied to AVSS; the four Cf units
sit round the centre among Cg and CR, and the CR units are placed
symmetrically about the centre. G runs on met4 over Cg units only, so their
AVSS plates shield it from the RAMP wiring, and the summing node runs alone
on met5. The devices sit in one row below the array in guard rings, with the
input pairs of OA1 and OA2 interdigitated between end dummies and the 200
um2 sink in a ring of its own. The figure is drawn by layout/plot_layout.py.

.. image:: ramp_core_layout.png

6. Characteristics
==================

6.1 Specification rows
----------------------

The figures below come from the ``signoff run`` of signoff/adc_channel.toml
and signoff/ramp_core.toml inside one .ci/run of commit dba62e2 on a fresh
clone, on 2026-12-22. ramp_core is simulated from its extracted layout in
every bench that uses it. The bias, the comparator and the phase drivers are
schematics with estimated wire loads, and the stability and noise benches
simulate the schematics of OA1, OA2, the sink and the comparator's first
stage. The last column names the source of each figure. Mismatch figures
give the range of 10 fixed-seed samples. The ideal code of an input is
floor((VIN - VREF_INIT) / LSB) with LSB = 1 V / 1024, and the five DC inputs
sit mid-code at codes 51, 300, 512, 750 and 972.

=============================  ==============  =============  =============  =============  ==========================
Figure                         Limit           tt             slow_cold      fast_hot       Source
=============================  ==============  =============  =============  =============  ==========================
Ramp end error (mV)            -10 to 10       -0.34 to 0.82  -0.31 to 0.92  0.42 to 1.40   extracted, mismatch
Ramp end error, stretch (mV)   -4 to 4         -0.34 to 0.82  -0.31 to 0.92  0.42 to 1.40   extracted, mismatch
Adaptation in 16 ramps (mV)    at most 2       below 0.001    below 0.001    0.001          extracted
Loop factor                    0.5 to 1.5      0.947          1.163          0.802          extracted
DC code error (LSB)            3 (tt), 12      1              1              1              extracted core, schematics
Codes of the DC inputs                         52 301 513     51 301 513     52 301 513     extracted core, schematics
                                               751 972        751 973        750 972
Test code, VREF_INIT           0 to 12         0              0              0              extracted core, schematics
Test code, VREF_LAST           1011 to 1023    1023           1023           1023           extracted core, schematics
Analog power (uW)              at most 30      27.4           23.3           31.0           extracted core, schematics
                               (tt)
OA1 phase margin (deg)         at least 60     72.5           69.6           67.3           schematic, extracted loads
OA2 phase margin (deg)         at least 60     69.4           70.9           68.1           schematic
Comparator stage 1 margin      at least 60     92.4           93.2           92.4           schematic
(deg)
INL (LSB)                      at most 1.5     -0.58          -0.53          -0.27          model
DNL (LSB)                      at most 0.5     -0.37          -0.27          -0.14          model
Noise at mid-scale (LSB rms)   at most 0.5     0.39           0.37           0.42           model, estimate
Model against transistors      at most 2       0                                            model and extracted core
(LSB)
Logic bench failures           0               0                                            RTL
Unknown outputs after reset    0               0                                            RTL
Routed violations              0               0                                            flow, slow and fast
Setup slack (ns)               at least 0      8.49                                         flow, slow and fast
Hold slack (ns)                at least 0      0.195                                        flow, slow and fast
=============================  ==============  =============  =============  =============  ==========================

Power at fast_hot is printed by the same bench but has no limit there. The
drawn core has zero DRC errors in KLayout's deck and in Magic's full rules
and matches its schematic in LVS (199 devices, 24 ports). Its wiring
capacitance is 2245 fF and its area 101,900 um2.

6.2 Ramp
--------

The ramp bench also prints the loop's settled state and the ramp's own
shape from one settled ramp sampled at every count, against a line fitted
over counts 6 to 1023, on the extracted core in the same run. These are not
rows.

=============================================  =======  =========  ========
Figure                                         tt       slow_cold  fast_hot
=============================================  =======  =========  ========
Settled end error (mV)                         -0.42    -0.32      0.17
Settled gate voltage (V)                       0.4459   0.5326     0.3672
Span error Vend - Vstart - 1 V (mV)            -0.74    -0.44      -0.05
Preset gap (mV)                                110.9    197.6      32.2
Count 0 from the line (LSB)                    0.89     0.92       0.88
Worst step between counts less 1 LSB           -0.97    -1.08      -1.10
RAMP undershoot at the reset (mV)              0.21     0.18       13.4
Sink gate overshoot after the first P step     14.2     15.1       6.5
(mV)
Held-end spread over the DC conversions (mV)   0.04     0.05       0.035
=============================================  =======  =========  ========

Count 0 is the held start level, which sits above the running line by the
step that OA1's input needs to let the ramp run. From count 1 on the ramp
lies within 0.08, 0.16 and 0.22 LSB of its line. The model takes the start
and end of this ramp sampled every 5 ns, so the code edges near both ends
carry them. The figure below shows both ends of the settled ramp of the
model bench at each corner (``make model-records``, extracted core), drawn
by doc/model_plots.py. RAMP steps at count 1026 when p_track connects Cf.

.. image:: ramp_ends.png

The plots below come from doc/plots.py, run at the previous landing
(commit 604b1b8); ramp_core and OA1 have changed in comments only since. It runs the
ramp bench on the extracted core and the OA1 loop bench at tt in plain ngspice with the kit's
tt library. That plain run reads the settled end about 0.3 mV above
signoff's run of the same deck, whose model set-up differs.

.. image:: ramp_adaptation.png

.. image:: ramp_start.png

.. image:: oa1_loop.png

6.3 Linearity and comparator lag
--------------------------------

INL and DNL come from the model (model/), which builds the ramp from the
extracted core's settled ramp at the corner and the comparator's trip lag
per code from the schematic comparator on a copy of that ramp. A code edge
c lies where the ramp stood at count c + LAT - 2 less the lag at that code.
INL and DNL are taken over all 1023 edges against the line through the
first and last edge. The lag near both ends (codes 1 to 20 and 1003 to
1022) and at mid-scale is given below, in clocks after the ideal crossing,
from the model bench of the run in 6.1.

==================================  =======  =========  ========
Lag (clocks)                        tt       slow_cold  fast_hot
==================================  =======  =========  ========
Largest over codes 1 to 20          3.94     3.46       4.36
Code 512                            3.83     3.38       4.09
Largest over codes 1003 to 1022     3.70     3.62       3.83
Spread over all measured codes      0.56     0.80       0.61
==================================  =======  =========  ========

The lag rises by about half a clock over the first 12 codes, which puts
the largest INL near code 12 at tt and slow_cold. The figure shows the
transfer, INL and DNL at tt, the corner of the largest INL, from
``make model-records``.

.. image:: model_linearity.png

At tt the model was compared with the clock-free transistor channel
(extracted core, schematic bias and comparator, phases from PWL sources, G
started at the settled gate voltage) on nine mid-code inputs. The codes are
those of the second ramp after release.

=========  ====  ====  ====  ====  ====  ====  ====  ====  ====
Ideal      4     12    51    300   512   750   972   1010  1019
Model      5     13    52    301   513   751   973   1011  1020
Channel    5     13    52    301   513   751   973   1011  1020
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====

A longer check at tt (``make linearity``, linearity.rst) converted 33
inputs from code 1 to 1022 both ways: the model's codes equal the
channel's at every input, and the channel's codes lie within one code of
the ideal. The model bench at every corner is recorded in
model_records.rst.

6.4 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate from ``.noise`` and kT/C, made by
the model bench at each corner and referred to the input at mid-scale. Noise
integrated during a ramp (OA2, the sink) returns in the next ramp with the
loop's weight a and grows by sqrt(1 + a/(2(2 - a))). Charge left on G once a
cycle (OA2's noise sampled on Q, q_track's and q_share's kT/C) grows by
1/sqrt(a(2 - a)). OA1 and the comparator are counted as the difference
between az1 opening and the trip, weighted by the comparator's first-stage
bandwidth. The table gives every term from the run in 6.1, in LSB rms.

===============================================  =======  =========  ========
Term                                             tt       slow_cold  fast_hot
===============================================  =======  =========  ========
OA2 during the ramp (noise_oa2_lsb)              0.139    0.148      0.131
Sink, flicker and shot (noise_sink_lsb)          0.216    0.221      0.219
OA2 sampled on Q (noise_oa2_sampled_lsb)         0.055    0.055      0.055
q_track kT/C on Cf (noise_ktc_cf_lsb)            0.036    0.038      0.037
q_share kT/C on Cg (noise_ktc_cg_lsb)            0.036    0.038      0.037
OA1 (noise_oa1_lsb)                              0.180    0.150      0.206
Comparator stage 1 (noise_comparator_lsb)        0.160    0.140      0.178
X at auto-zero (noise_ktc_x_lsb)                 0.095    0.079      0.112
C1 at input sampling (noise_ktc_c1_lsb)          0.065    0.054      0.076
Reference hold of stage 1 (noise_ktc_ref_lsb)    0.099    0.081      0.116
Root sum of squares (noise_lsb)                  0.391    0.367      0.421
===============================================  =======  =========  ========

The comparator's noise run leaves stage 2 off stage 1's output, which reads
its term about 12 % high. The res_high_po resistor gives 1.00 times 4kTR in
``.noise`` at every corner. The figure draws the same terms.

.. image:: noise_budget.png

6.5 Logic and flow
------------------

adc_ctrl.sv passes its self-checking Icarus bench (failures 0, no unknown
output after reset). The stock OpenROAD flow (sky130hd) places and routes it
with a 20 MHz clock, the ss 1.60 V -40 C and ff 1.95 V -40 C Liberty views
as its slow and fast corners and a 5 % derate. After routing it has no DRC,
antenna, slew, capacitance or fanout violation, a worst setup slack of
8.49 ns (slow corner, on the 10 ns bound of the asynchronous inputs) and a
worst hold slack of 0.195 ns (fast corner). The reset set's clear is timed
for recovery and removal at both corners.

7. Records
==========

Runs too long for CI are make targets that write records under doc/,
failures too.

=====================  ================  ===================================================
Record                 Target            Result
=====================  ================  ===================================================
crossings.rst          make crossings    every short bench meets its row at six crossings;
                                         VPRESET sits 27.3 mV below the lowest settled
                                         gate voltage (sf, 1.62 V, 85 C)
mismatch.rst           make mismatch     five samples of whole conversions at tt, DC code
                                         error 1 to 5 LSB; run before the comparator's
                                         first stage was redrawn and LAT set to 6, and
                                         not rerun
model_records.rst      make              the model at every corner with all 1023 code
                       model-records     edges; the same figures as 6.3 and 6.4
linearity.rst          make linearity    33 inputs at tt, model equal to the channel,
                                         channel within one code of ideal
=====================  ================  ===================================================

The comparator block bench at the crossings gave trip delays of 2.6 to 4.3
clocks with a spread over codes of 0.55 to 1.32 clocks, the largest at sf,
1.62 V and 85 C. The model was not run at the crossings.

8. Verification status
======================

Every row of the specification has its bench, and every row is met at
every corner in the run of 6.1, the stretch row included. Both
configurations gave SIGNOFF PASS there. Four planted
faults are patches that ``signoff run`` applies to a copy of the project,
and each is caught by the row named below.

=================================  ================================================  ==================
Fault                              Slip                                              Caught by
=================================  ================================================  ==================
circuit_oa1_miller.patch           OA1's Miller capacitor returned to n1, past Rz    oa1_stability
circuit_comparator_load.patch      stage 1's gate-capacitor load left out            dnl (model)
layout_missing_via.patch           one Cg unit drawn without its via3                LVS (ramp_core)
logic_share_overlap.patch          q_share opens on p_ref's edge (count 1107)        logic_bench
=================================  ================================================  ==================

Two items stay open in signoff/pending. The ramp is not within 0.1 LSB of
its line at count 1 at slow_cold (-0.16 LSB) and fast_hot (-0.22 LSB) on
the extracted core after the attempts of the design notes, section 10.1;
the model carries that start into its DNL. .ci/run takes longer than its
30-minute aim, because each adc run takes about 47 CPU-minutes with the
extracted core.
