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
X level, so its offset and the ramp's start level cancel. At ss, 1.62 V and
85 C, X has not settled when az1 opens after a conversion of a much lower
input, so the next code reads low. A full-scale step from near code 0 fails
to settle there. The comparator's first stage is held to about 1.2 MHz,
which sets its noise bandwidth. The logic captures the first synchronised
trip count k and gives CODE = k - LAT, clipped to 0 to 1023. In test mode the input switch converts VREF_INIT and
VREF_LAST in turn, so a tester checks each part's ramp from two codes.

Both analog blocks that a column readout needs are drawn. The ramp core is
one block shared by the columns, and the comparator is one cell 25 um wide,
so that comparator columns abut at that pitch. Every channel figure below
comes from their extracted netlists.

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
ramp ending more than 12 LSB low reads 0, a comparator that trips at once
reads 0 in both test codes, and a ramp ending high reads low by its error.
At ss, 1.62 V and 85 C the VREF_LAST code also reads low by the
comparator's unsettled auto-zero, because it always follows a VREF_INIT
conversion.

5. Blocks
=========

Each block is one SPICE subcircuit in cells/. The table gives the blocks
with their supply current at tt. Bias, OA1, OA2 and the sink carry their
design currents; the comparator's is the mean over a period from one
``signoff sim`` of the comparator_block bench at tt on the extracted
comparator (3.86 uA).

=================  =========================================================  ==========
Block              Contents                                                   AVDD (uA)
=================  =========================================================  ==========
bias               IBIAS diode (four W=1 L=4 units), 0.25 uA pfet units,      1.0 + 0.75
                   vcasc and vcmp branches
oa1                two-stage Miller amplifier, lvt PMOS pair W=40 L=4,        7.0
                   1.5 uA tail, 5.5 uA output, Rz 105 kOhm poly in 20
                   segments, Cc 0.4 pF
ramp_source        nfet_01v8 W=25 L=8 sink (200 um2), steered W=2.5 L=0.5     0.1
                   cascodes, sum dummy, 0.83 pF on vcasc
error_network      p_track, q_track, p_ref, q_share T-switch whose middle     0
                   node q_hold ties to the OA2 output, preset, dummies
oa2                five-transistor follower, 2.5 uA tail, lvt PMOS pair       2.5
                   W=80 L=8, lvt NMOS mirror W=30 L=10
ramp_core          the blocks above, CR 24, Cf 4 and Cg 93 units of
                   cap_mim_m3_1 10 x 10 um, drawn as one layout
comparator         input switch, C1 = C2 = 5 units, stage 1 (3 uA tail,       3.9
                   lvt pair W=48 L=1, degenerated mirror, 1.4 MHz output
                   pole with the drawn wiring, sampled reference),
                   AC-coupled stage 2 with an az2 T-switch, threshold
                   stage, gated output NOR, drawn as one 25 um cell
phase_driver       inverter pair giving each switch phase and its             DVDD
                   complement
adc_ctrl.sv        conversion FSM, 11-bit counter, synchronisers, test        DVDD
                   sequence
=================  =========================================================  ==========

5.1 Layout of ramp_core
-----------------------

ramp_core is drawn by layout/ramp_core.py with klayout.db (``make layout``)
and measures 480 x 211 um (bounding box of build/gds/ramp_core.gds). CR, Cf and Cg are one 13 x 13 array of 10 x 10 um
cap_mim_m3_1 units with a ring of dummies tied to AVSS; the four Cf units
sit round the centre among Cg and CR, and the CR units are placed
symmetrically about the centre. G runs on met4 over Cg units only, so their
AVSS plates shield it from the RAMP wiring, and the summing node runs alone
on met5. The devices sit in one row below the array in guard rings, with the
input pairs of OA1 and OA2 interdigitated between end dummies and the 200
um2 sink in a ring of its own. OA1's pair sits next to its load ring and
Rz, so the first stage's output n1 runs 67 um in a lane with nothing
beside it and carries 20.5 fF of wiring in the extracted netlist. The
figure is drawn by layout/plot_layout.py.

.. image:: ramp_core_layout.png

5.2 Layout of the comparator
----------------------------

The comparator is drawn by layout/comparator.py (``make layout``) as one
leaf cell of 25.0 x 265.8 um (6,645 um2), so that columns abut at a 25 um
pitch. The drawing code that both layouts use sits in layout/drawing.py.
The table gives the floorplan from the top of the cell down.

=====================  ======================================================
Part                   Contents
=====================  ======================================================
capacitor columns      C1 and C2 in one column of 10 x 10 um units in the
                       order A B B A A B B A A B with a dummy at each end
                       (centroids 2.5 um apart); CREF (10 units) and the
                       tail filter (5 units) in the column beside them
interface              RAMP and AVSS tracks across the cell; X and X_GATE
                       labelled side by side on met4
stage 1                tail units and the three W=0.5 L=20 devices beside the
                       filter, the input pair as ABBAABBA between end
                       dummies, the mirror and load, and every az1 switch in
                       one row at its foot
stage 2                stage 2, the threshold stage and the output gate,
                       below an AVSS lane
input switch           sample, hold_ref and the test selects
ports                  phase lines and COMP on pads at the bottom edge, VIN
                       at the top
=====================  ======================================================

X runs as a met4 spine over the C1 and C2 top plates with no other net
beside it, and S and RAMP reach the bottom plates from opposite sides of the
column, so RAMP and S reach X only through C2 and C1. The nets that a bank
shares (RAMP, VREF_INIT, VREF_LAST, pbias, nbias, vcmp, AVDD and AVSS) run
from edge to edge, and every other shape keeps half its layer's spacing
from the side edges. Stage 1's high-impedance nets (the tail gate, X_GATE,
X, the held reference and the mirror) see under 0.1 fF from any switching
net (design notes 12.1). Stage 1's input gate (X_GATE) and the switch side
of X (X) are separate ports that the level above joins, so the auto-zero
loop can be broken there on the extracted netlist.

The ``signoff run`` of signoff/comparator.toml in the run of 6.1 gave zero
DRC errors in KLayout's deck and Magic's full rules, an LVS match (66
devices after merging, 26 ports) and 578 fF of wiring capacitance in all.
The extracted wiring of the sensitive nets, at tt, is given below.

=========  ==========  ========================================================
Net        Total (fF)  Largest parts (fF)
=========  ==========  ========================================================
X          53.7        AVSS 19.7, RAMP 13.9, S 13.9, AVDD 1.9, stage 1 output 1.2
X_GATE     11.2        stage 1's own nets and the supplies
RAMP       55.5        AVSS, X 13.9, S
S          71.5        AVSS, X 13.9, RAMP
reference  53.2        AVSS, AVDD, vcmp
=========  ==========  ========================================================

X couples to RAMP and to S by nearly the same amount (13.93 and 13.87 fF),
so the fringe of the spine adds about 1.4 % to C1 and C2 alike. The figure
is drawn by layout/plot_layout.py.

.. image:: comparator_layout.png

6. Characteristics
==================

6.1 Specification rows
----------------------

The figures below come from the ``signoff run`` of signoff/adc_channel.toml,
signoff/ramp_core.toml, signoff/comparator.toml and signoff/crossings.toml
inside the .ci/run named in the README. ramp_core and the comparator are simulated from their
extracted layouts in every bench that uses them. The bias and the phase
drivers are schematics with estimated wire loads, which is what signoff's
words 'on the schematic' refer to. The OA1 stability bench simulates the
drawn OA1 inside the extracted core, its loop broken at the gates of its
inverting input. The OA2 stability bench and the sink and OA2 noise runs
simulate the schematics of those blocks with the extracted wiring of the
drawn blocks as loads. The last column names the
source of each figure. Mismatch figures
give the range of 10 fixed-seed samples. The ideal code of an input is
floor((VIN - VREF_INIT) / LSB) with LSB = 1 V / 1024, and the five DC inputs
sit mid-code at codes 51, 300, 512, 750 and 972.

=============================  ==============  =============  =============  =============  ==========================
Figure                         Limit           tt             slow_cold      fast_hot       Source
=============================  ==============  =============  =============  =============  ==========================
Ramp end error (mV)            -10 to 10       -1.58 to 0.61  -1.69 to 0.55  -1.12 to 1.15  extracted, mismatch
Ramp end error, stretch (mV)   -4 to 4         -1.58 to 0.61  -1.69 to 0.55  -1.12 to 1.15  extracted, mismatch
Adaptation in 16 ramps (mV)    at most 2       below 0.001    below 0.001    below 0.001    extracted
Loop factor                    0.5 to 1.5      0.945          1.162          0.801          extracted
DC code error (LSB)            3 (tt), 12      0              1              1              both blocks extracted
Codes of the DC inputs                         51 300 512     51 300 512     51 300 512     both blocks extracted
                                               750 972        750 973        749 971
Test code, VREF_INIT           0 to 12         0              0              0              both blocks extracted
Test code, VREF_LAST           1011 to 1023    1023           1023           1023           both blocks extracted
Analog power (uW)              at most 30      27.4           23.3           31.0           both blocks extracted
                               (tt)
OA1 phase margin (deg)         at least 60     69.7           64.9           62.7           extracted core
OA2 phase margin (deg)         at least 60     70.0           71.4           68.8           schematic, extracted loads
Comparator stage 1 margin      at least 60     89.6           90.6           89.3           extracted comparator
(deg)
Comparator width (um)          at most 25,     25.0                                         drawn comparator
                               stretch
INL (LSB)                      at most 1.5     0.47 (-)       0.48 (-)       0.35 (-)       model, both extracted
DNL (LSB)                      at most 0.5     0.21 (-)       0.22 (-)       0.18 (-)       model, both extracted
Noise at mid-scale (LSB rms)   at most 0.5     0.39           0.37           0.45           model, estimate
Model against transistors      at most 2       0                                            model and both blocks
(LSB)
Logic bench failures           0               0                                            RTL
Unknown outputs after reset    0               0                                            RTL
Routed violations              0               0                                            flow, slow and fast
Setup slack (ns)               at least 0      8.49                                         flow, slow and fast
Hold slack (ns)                at least 0      0.195                                        flow, slow and fast
=============================  ==============  =============  =============  =============  ==========================

INL and DNL are the largest magnitudes over all codes, which the rows
bound, and (-) marks a worst value that is negative. The comparator stage 1
margin appears twice with the same figures: as comparator_stability in the
channel (bench comparator_az) and as comparator_stability_extracted of the
comparator's own configuration (bench comparator_loop), both on the same
deck, which breaks the loop between X and X_GATE with double injection.
Power at fast_hot is printed by the same bench but has no limit there. The
drawn core has zero DRC errors in KLayout's deck and in Magic's full rules
and matches its schematic in LVS (218 devices, 24 ports). Its wiring
capacitance is 2210 fF and its area 101,100 um2. The drawn comparator is
described in 5.2.

With the drawn comparator the mid-code inputs read their ideal code at tt
(one code high before, with the schematic comparator), and the held ramp
end spreads by at most 0.05 mV over the DC conversions (6.2), so a trip
does not disturb the end that the loop holds.

6.2 Ramp
--------

The ramp bench also prints the loop's settled state and the ramp's own
shape from one settled ramp sampled at every count, against a line fitted
over counts 6 to 1023, on the extracted core in the same run. These are not
rows.

=============================================  =======  =========  ========
Figure                                         tt       slow_cold  fast_hot
=============================================  =======  =========  ========
Settled end error (mV)                         -0.32    -0.26      0.19
Settled gate voltage (V)                       0.4459   0.5326     0.3672
Span error Vend - Vstart - 1 V (mV)            -0.44    -0.44      0.03
Preset gap (mV)                                110.9    197.6      32.2
Count 0 from the line (LSB)                    0.94     0.93       0.90
Count 1 from the line (LSB)                    -0.07    -0.13      -0.19
Worst step between counts less 1 LSB           -1.01    -1.06      -1.09
RAMP undershoot at the reset (mV)              0.21     0.17       12.5
Sink gate overshoot after the first P step     14.3     15.1       6.6
(mV)
Held-end spread over the DC conversions (mV)   0.045    0.050      0.035
=============================================  =======  =========  ========

Count 0 is the held start level, which sits above the running line by the
step that OA1's input needs to let the ramp run. From count 1 on the ramp
lies within 0.07, 0.13 and 0.19 LSB of its line. The model takes the start
and end of this ramp sampled every 5 ns, so the code edges near both ends
carry them. The figure below shows both ends of the settled ramp of the
model bench at each corner (``make model-records``, extracted core), drawn
by doc/model_plots.py. RAMP steps at count 1026 when p_track connects Cf.

.. image:: ramp_ends.png

The plots below come from doc/plots.py (``make plots``) on this tree. It
runs the ramp bench on the extracted core at tt in plain ngspice with the
kit's tt library, whose model set-up differs from signoff's, and the OA1
loop bench at tt through ``signoff sim``.

.. image:: ramp_adaptation.png

.. image:: ramp_start.png

.. image:: oa1_loop.png

6.3 Linearity and comparator lag
--------------------------------

INL and DNL come from the model (model/), which builds the ramp from the
extracted core's settled ramp at the corner and takes the comparator's
trip lag from the clock-free channel (extracted core and comparator on the
shared bias, the channel's phase drivers, phases from the count table of
rtl/adc_ctrl.sv): 28 DC inputs from 0.5 to 1024 LSB above VREF_INIT,
converted one a ramp in ascending order in two runs after two warm-up
ramps each, and once unread first where the input before lies more than
4 LSB away, the lag running from the first time the run's own RAMP
reaches the input to the rise of COMP. A code
edge c lies at the input whose crossing plus the lag at that input meets
the edge that ends count c + LAT - 3. INL and DNL are taken over all 1023
edges against the line through the first and last edge. The lag is given
below in clocks from the model bench of the run in 6.1.

=====================================  =======  =========  ========
Lag (clocks)                           tt       slow_cold  fast_hot
=====================================  =======  =========  ========
Largest over 0.5 to 24 LSB             3.25     3.22       2.94
At 512 LSB                             3.27     3.27       2.92
Largest over 1000 to 1024 LSB          10.42    21.59      3.48
Inputs with no trip (of 28)            0        1          0
=====================================  =======  =========  ========

The lag rises over the first two LSB (from 2.18 clocks at 0.5 LSB to 2.92
at 2 LSB at tt) and grows steeply above about 1023 LSB, where the ramp has
stopped and only the kick of ramp_on's fall reaches the input, which then
trips late or not at all. The model counts an input with no trip as
never tripping. The widths of codes 1 to 4 are printed beside DNL.

=========================  =======  =========  ========
Code width (LSB)           tt       slow_cold  fast_hot
=========================  =======  =========  ========
Code 1                     0.79     0.78       0.82
Code 2                     0.87     0.88       0.90
Code 3                     0.93     0.93       0.95
Code 4                     0.98     0.97       0.99
=========================  =======  =========  ========

The model's rows are also kept at six crossings of the specification's
ranges (signoff/crossings.toml, which includes the locked
crossings.limits.toml), in the same run:

=================  =====================  =========  =========  ==========  ===========
Crossing           Process, supply,       INL (LSB)  DNL (LSB)  Noise       Code 1
                   temperature, passives                        (LSB rms)   width (LSB)
=================  =====================  =========  =========  ==========  ===========
slow_cold_high     ss, 1.98 V, -40 C,     0.44 (-)   0.21 (-)   0.36        0.79
                   R and C high
fast_hot_low       ff, 1.62 V, 85 C,      0.44 (-)   0.17 (-)   0.44        0.83
                   R and C low
ss_passives_low    ss, 1.62 V, -40 C,     0.35 (-)   0.19 (-)   0.40        0.83
                   R and C low
ff_passives_high   ff, 1.98 V, 85 C,      0.55 (-)   0.24 (-)   0.40        0.76
                   R and C high
sf_low_hot         sf, 1.62 V, 85 C       0.54 (-)   0.24 (-)   0.40        0.76
fs_low_cold        fs, 1.62 V, -40 C      0.30 (-)   0.19 (-)   0.40        0.85
Limit                                     1.5        0.5        0.5
=================  =====================  =========  =========  ==========  ===========

The model's code edges were compared with the clock-free channel's at
edges 1 to 4, 512 and 1020 to 1023 at the three corners and the six
crossings (``make model-edges``, model_edges.rst, run on the tree of the
run in 6.1): 42 DC inputs on odd eighths of an LSB, none of them a place
at which the model takes its lag, converted by the channel in the same way
with each corner's files. The model's edges lie within 0.069 LSB of the channel's at
edges 1 to 4 and within 0.255 LSB at every edge recorded (edge 512 at
fast_hot), and its widths of codes 1 to 3 within 0.039 LSB of the
channel's.

The drawn comparator trips sooner than it did with an az2 dummy on stage
2's input (design notes 12.3). The figure shows the
transfer, INL and DNL at slow_cold, the corner of the largest INL, from
``make model-records`` on this tree (the same figures as 6.1), drawn by
doc/model_plots.py.

.. image:: model_linearity.png

At tt the model was compared with the clock-free transistor channel
(extracted core and comparator, schematic bias, phases from PWL sources, G
started at the settled gate voltage) on nine mid-code inputs. The codes are
those of the second ramp after release.

=========  ====  ====  ====  ====  ====  ====  ====  ====  ====
Ideal      4     12    51    300   512   750   972   1010  1019
Model      4     12    51    300   512   750   972   1010  1019
Channel    4     12    51    300   512   750   972   1010  1019
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====

A longer check at tt (``make linearity``, linearity.rst) converted 33
mid-code inputs from code 1 to 1022, one input a run, on the channel and
with the model: both give the ideal code at every input. The model bench
at every corner is recorded in model_records.rst.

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
OA1 (noise_oa1_lsb)                              0.170    0.144      0.216
Comparator stage 1 (noise_comparator_lsb)        0.162    0.145      0.210
X at auto-zero (noise_ktc_x_lsb)                 0.098    0.081      0.118
C1 at input sampling (noise_ktc_c1_lsb)          0.065    0.053      0.075
Reference hold of stage 1 (noise_ktc_ref_lsb)    0.106    0.088      0.131
Root sum of squares (noise_lsb)                  0.389    0.369      0.445
===============================================  =======  =========  ========

The comparator's noise run holds the whole extracted comparator with
stage 2 as the load of stage 1. The res_high_po resistor gives 1.00 times
4kTR in ``.noise`` at every corner. fast_hot is the corner of the largest
total, 0.445 LSB (0.421 LSB with the schematic comparator). The figure
draws the same terms from ``make model-records`` on this tree.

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
crossings.rst          make crossings    every short bench meets its row at six crossings,
                                         comparator_az and comparator_block on the
                                         extracted comparator; VPRESET sits 27.3 mV below
                                         the lowest settled gate voltage (sf, 1.62 V, 85 C)
mismatch.rst           make gain-spread  20 mismatch seeds of the clock-free channel at
                                         tt, both blocks extracted: the column gain
                                         spread of 7.1
model_records.rst      make              the model at every corner with all 1023 code
                       model-records     edges
model_edges.rst        make model-edges  the model's code edges 1 to 4, 512 and 1020 to
                                         1023 against the clock-free channel's at the
                                         three corners and six crossings (6.3)
linearity.rst          make linearity    33 inputs at tt on the clock-free channel and the
                                         model, both equal to ideal
=====================  ================  ===================================================

All five records were written on the tree of commit 5079ace, whose
cells, layouts, benches and model are those of the run in 6.1.
model_records.rst comes from its own model runs (``record.py model``).

The comparator block bench at the crossings, on the extracted comparator,
gave trip delays of 1.96 to 3.71 clocks with a spread over codes of 0.68 to
1.53 clocks, the largest at sf, 1.62 V and 85 C. The drawn OA1 kept 62.2
to 67.9 degrees of margin there. The model's rows at the
crossings are in CI (6.3).

7.1 Gain spread of columns
--------------------------

C1 and C2 set each column's gain, and no loop corrects their ratio. The
gain-spread record ran the clock-free channel (extracted ramp_core and
comparator, schematic bias, the channel's phase drivers fed with the
phases of rtl/adc_ctrl.sv) over signoff's 20 fixed mismatch seeds at tt.
Each seed adapts from VPRESET over 16 ramps of a 1.35 V input (ideal code
972) and then converts VREF_INIT and VREF_LAST in test mode. The table gives
the spread of the codes over the seeds.

===================  =====  =======  =====  =====
Code                 Ideal  Mean     Sigma  Worst
===================  =====  =======  =====  =====
1.35 V input         972    971.90   1.92   977
Test code VREF_INIT  0      0.00     0.00   0
Test code VREF_LAST  1023   1022.50  1.10   1019
===================  =====  =======  =====  =====

Of the 1.96 LSB sigma of the 1.35 V trip, 0.84 LSB follows the seed's
ramp end and 1.69 LSB remains, mostly C1/C2 mismatch, near the 1.7 LSB
that 0.18 % at one sigma gives at code 972. Every seed meets the test code
rows (worst 1019 against 1011).

8. Verification status
======================

Every row of the specification has its bench, and every row is met at
every corner in the run of 6.1, the stretch rows included, and the model's
rows at the six crossings. The four configurations gave SIGNOFF PASS
there. Four planted faults are patches that ``signoff run`` applies to a
copy of the project, and each is caught by the check named below.

=======================================  ================================================  ==================
Fault                                    Slip                                              Caught by
=======================================  ================================================  ==================
circuit_oa1_miller.patch                 OA1's Miller capacitor returned to n1, past Rz,   oa1_stability
                                         in the schematic and the drawn core
layout_missing_via.patch                 one Cg unit drawn without its via3                LVS (ramp_core)
layout_comparator_dummy_on_x.patch       the bottom C1/C2 dummy drawn with its top         LVS (comparator)
                                         plate on X
logic_share_overlap.patch                q_share opens on p_ref's edge (count 1107)        logic_bench
=======================================  ================================================  ==================

Two planted cases are not caught and are listed in tests/faults/missed,
which .ci/run prints. circuit_comparator_load.patch leaves stage 1's
gate-capacitor load out of the comparator. Sized for the drawn wiring, that
load is about 8 fF, and without it no row leaves its limit (design notes
12.4). circuit_comparator_az2_dummy.patch puts the customary az2 dummy back
on stage 2's input, in netlist and layout: it delays every trip, but since
the model takes its lag on the channel and solves each edge at its own
input, DNL stays within its row (0.145 LSB at tt; design notes 13.5).
Neither is in a configuration, since signoff fails an uncaught fault.

Two items stay open in signoff/pending. The ramp is not within 0.1 LSB of
its line at count 1 at slow_cold (-0.16 LSB) and fast_hot (-0.22 LSB) on
the extracted core after the attempts of the design notes, section 10.1;
the model carries that start into its DNL. The bank of eight comparator
columns on one ramp, whose rows are locked, is not built yet.
