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
on the rising ramp at every corner: the comparator trips 3.4 to 4.3 clocks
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
this tree (2.38 uA).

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
comparator         input switch, C1 = C2 = 5 units, stage 1 with a sampled    2.4
                   reference, AC-coupled stage 2, threshold stage, gated
                   output NOR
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

5. Characteristics
==================

The figures below come from one ``signoff run`` of signoff/adc_channel.toml
and of signoff/ramp_core.toml on 2026-12-22 (commit 604b1b8). ramp_core is
simulated from its extracted layout in every bench that uses it; the bias,
the comparator and the phase drivers are schematics with estimated wire
loads, and the stability benches simulate the schematics of OA1, OA2 and the
comparator's first stage. Mismatch figures give the range of 10 fixed-seed
samples. The ideal code of an input is floor((VIN - VREF_INIT) / LSB) with
LSB = 1 V / 1024, and the five DC inputs sit mid-code at codes 51, 300, 512,
750 and 972.

=============================  ==============  =============  =============  =============
Figure                         Limit           tt             slow_cold      fast_hot
=============================  ==============  =============  =============  =============
Ramp end error (mV)            -10 to 10       -0.34 to 0.82  -0.31 to 0.92  0.42 to 1.40
Adaptation in 16 ramps (mV)    at most 2       below 0.001    below 0.001    0.001
Loop factor                    0.5 to 1.5      0.947          1.163          0.802
Settled gate voltage (V)                       0.4459         0.5326         0.3672
Span error (mV)                                -0.74          -0.44          -0.05
Held-end spread (mV)                           0.048          0.048          0.036
DC code error (LSB)            3 (tt), 12      2              1              2
Codes of the DC inputs                         50 299 511     50 299 511     50 299 510
                                               749 970        749 971        748 970
Test code, VREF_INIT           0 to 12         0              0              0
Test code, VREF_LAST           1011 to 1023    1022           1022           1021
Analog power (uW)              at most 30      24.7           21.2           28.1
OA1 phase margin (deg)         at least 60     72.5           69.6           67.3
OA2 phase margin (deg)         at least 60     69.4           70.9           68.1
Comparator stage 1 margin      at least 60     93.0           93.4           93.8
(deg)
=============================  ==============  =============  =============  =============

The ramp bench also prints the ramp's own shape from one settled ramp
sampled at every count, against a line fitted over counts 6 to 1023, and
the recovery of RAMP and of the sink gate, all on the extracted core. These
figures feed the model and are not rows. Count 1 is read from the samples
that the same runs printed (vcount0 to vcount1023), against the same line.

=============================================  =======  =========  ========
Figure                                         tt       slow_cold  fast_hot
=============================================  =======  =========  ========
Count 0 from the line (LSB)                    0.89     0.92       0.88
Count 1 from the line (LSB)                    -0.08    -0.16      -0.22
Worst step between counts less 1 LSB           -0.97    -1.08      -1.10
Worst distance from the line (LSB)             0.89     0.92       0.88
RAMP undershoot at the reset (mV)              0.21     0.18       13.4
Sink gate overshoot after the first P step     14.2     15.1       6.5
(mV)
=============================================  =======  =========  ========

Count 0 is the held start level, which sits above the running line by the
step that OA1's input needs to let the ramp run; LAT absorbs it. The worst
DNL step and the worst INL are both set by count 0 and 1.

The drawn core has zero DRC errors in KLayout's deck and in Magic's full
rules and matches its schematic in LVS (199 devices, 24 ports). Its wiring
capacitance is 2245 fF and its area 101,900 um2.

The crossings of process, supply, temperature and passives are recorded in
crossings.rst (every short bench meets its row at the six crossings, and
VPRESET sits 27.3 mV below the lowest settled gate voltage, at sf, 1.62 V
and 85 C). Five mismatch samples of whole conversions at tt are recorded in
mismatch.rst: the DC code error ranges from 1 to 5 LSB and the VREF_LAST
test code from 1019 to 1023.

The comparator block bench (``signoff sim``, schematic, not part of
``signoff run``, since no row uses it) gave a trip 2.5 to 2.9 clocks after
the ideal crossing over codes 1 to 1022 at tt, and 1.8 to 3.4 clocks at the
crossings. The plots below come from doc/plots.py, which runs the ramp bench
on the extracted core and the OA1 loop bench at tt in plain ngspice with the
kit's tt library. That plain run reads the settled end about 0.3 mV above
signoff's run of the same deck, whose model set-up differs; the table gives
signoff's.

.. image:: ramp_adaptation.png

.. image:: ramp_start.png

.. image:: oa1_loop.png

6. Verification status
======================

The INL, DNL and noise rows, and the model's agreement with the
transistors, come from a Python model that is not built yet. The OpenROAD
flow of the logic, the planted fault that must move a model figure and the
logic fault are not built either. The ramp is not within 0.1 LSB of its line
at count 1 at slow_cold and fast_hot, LAT is one count above what the
end-to-end rule now gives, and .ci/run takes near an hour. Each stands in
signoff/pending with its reason. The planted circuit fault (OA1's Miller
capacitor returned past Rz) is caught by oa1_stability, and the layout fault
(a Cg unit without its via3) by LVS.
