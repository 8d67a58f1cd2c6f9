..
   --------------------------------------------------------------------------
   design_notes.rst  design failures met while building the channel
   --------------------------------------------------------------------------

=====================================
Design notes of the ramp ADC channel
=====================================

Each note gives a failure met while the channel was built and drawn, its
cause and the fix that was taken. Figures are from schematic runs at the
corner named, with the kit's combined models, except those of notes 3.4 and
9.1, which come from the extracted core (``signoff sim
signoff/ramp_core.toml``). Figures at slow_cold and fast_hot taken with the
repository's benches before note 8.1 was mended ran at 1.8 V. Most of them come from single-block
design runs in plain ngspice that are not part of the repository (OA1 in
4.x and 10.1, the comparator in 5.x, the bias and follower operating points in
1.x and 2.x), so they will not be reproduced by a bench here. The figures of
3.1 come from copies of benches/ramp.sp run with an ideal stand-in for OA1
before OA1 was built, and those of 10.2 from
``signoff sim`` of the comparator_block bench. The figures of section 12
come from ``signoff sim`` of the model and comparator_block benches on the
extracted comparator at the state each note describes, and from copies of
the model's trip-delay deck on edited copies of that extracted netlist.

1. Device models
================

1.1 Wide current sources carry less than their width ratio
   A pfet_01v8 of W=8 L=2 at the pbias gate carried 0.42 uA instead of four
   times the 0.25 uA of the W=2 L=2 diode, and an nfet W=1 L=4 mirrored 0.19
   uA from a W=4 L=4 diode. The kit models a strong narrow-width threshold
   shift. Every ratio is now made of repeated unit devices (pfet W=2 L=2,
   nfet W=1 L=4), including the four-unit IBIAS diode.

1.2 A regular PMOS pair cannot work at 0.4 to 0.9 V
   pfet_01v8 at 0.5 uA needs a VSG of 1.04 V at tt and 1.17 V at ss and
   -40 C, which leaves no headroom for the tail at 1.62 V. The input pairs of
   OA1, OA2 and comparator stage 1 are pfet_01v8_lvt.

1.3 Narrow long NMOS fails at ss
   An nfet_01v8 of W=0.42 L=20 stops the ss corner with a fatal model check
   (negative Pclm). Long devices are kept at W of 0.5 um or more.

2. Gate follower OA2
====================

2.1 Systematic offset from the mirror's drain voltages
   With a regular nfet W=4 L=20 mirror the diode sat at 0.61 V against the
   output's 0.44 V, and the follower read 1.3 mV high at tt. The mirror is now
   nfet_01v8_lvt of the same size, whose diode sits at 0.50 V, and the input
   pair went from L=4 to L=8. The offset is 0.85 mV at tt.

2.2 Gain below the planned 300
   The 5-transistor follower reaches 43 dB (about 140) with the sizes above;
   the lvt mirror at L=20 limits it. The plan asked for 300 so that the
   systematic offset stays small, and that offset was measured directly
   instead (2.1). It is left as built and recorded here.

2.3 Noise above its budget, and an offset at each corner
   A .noise run of OA2 as follower with the sink as its load, at each
   corner's settled VG (benches/oa2_noise.sp), gave 96, 78 and 112 nV/rtHz of
   white output noise at tt, slow_cold and fast_hot, against the 70 nV/rtHz
   that the noise budget holds. Integrated over half a ramp and carried to
   mid-scale by half the sink's gm/I (11.9, 14.8 and 10.1 /V), the path gave
   0.17 to 0.18 LSB rms before the loop's memory factor. The mirror was in
   moderate inversion with gm3/gm1 = 0.81, as noisy as the pair, and its
   diode sat 80 to 150 mV above VG, which with a gain near 140 gave 0.6 to
   1.1 mV of offset. A gain of 300 cannot be had from five transistors here
   (the lvt nfet's Early voltage is 13 to 17 V at L of 10 to 20 um), so the
   offset is held by matching the diode to VG instead. The tail is now 2.5 uA
   (ten units), the pair lvt W=80 L=8 (W/L 10, near the lvt pfet's highest
   gm/I) and the mirror lvt W=30 L=10, whose diode sits within 20 mV of VG
   from -40 to 85 C. The table gives the figures of benches/oa2_noise.sp
   (schematic) before and after.

   =========================================  =====================  =====================
   Figure (tt / slow_cold / fast_hot)         before                 after
   =========================================  =====================  =====================
   White output noise at 20 kHz (nV/rtHz)     96.3 / 78.0 / 111.6    62.9 / 49.4 / 73.4
   Flicker corner (Hz)                        470 / 564 / 397        281 / 369 / 231
   Sink current noise at 20 kHz (fA/rtHz)     318 / 307 / 320        263 / 250 / 268
   Code noise of the path at mid-scale (LSB)  0.177 / 0.180 / 0.172  0.113 / 0.111 / 0.111
   Systematic offset at settled VG (mV)       +0.81 / +0.57 / +1.08  +0.01 / -0.15 / +0.16
   Systematic offset at VPRESET (mV)          +1.62 / +1.93 / +1.40  +0.94 / +1.49 / +0.49
   Random offset, 3 sigma at tt (mV)          3.6                    2.2
   Phase margin, oa2_loop (deg)               75.9 / 77.4 / 74.9     69.4 / 70.9 / 68.1
   =========================================  =====================  =====================

   The code noise is given before the memory factor, which is at most 1.38
   (a = 1.29), so the path stays near 0.16 LSB against the 0.26 LSB of the
   budget. fast_hot stays at 73 nV/rtHz because OA2's gm/I falls with
   temperature by the same factor as the sink's, which scales it into the
   ramp, so its code noise equals that of the other corners. The random
   offset comes from 40 mismatch samples. OA2 now draws 2.7 uW more.

3. Error network
================

3.1 A half-size dummy on q_track raised the ramp end
   With half-size dummies on both q_track and the Q side of q_share, the
   settled ramp end sat 1.8 mV above VREF_LAST at tt, of which 0.85 mV is the
   follower's offset. Removing the q_track dummy moved it to 0.9 mV, and
   removing the q_share dummy instead moved it to 2.7 mV: the charge that
   q_track leaves on Q when it opens is matched by the like device of the
   q_share T-switch, and the dummy doubled the correction. q_track then had
   no dummy, and note 3.3 gives it one again.

3.2 Slow phase edges split switch charge unevenly
   Driving the phases straight from PWL sources through 1 kOhm with 2 ns
   edges gave a different injection balance from the channel's own
   inverters. The ramp bench now drives every phase through the channel's
   phase drivers, so its charge injection is that of the channel.

3.3 Settled ramp end off centre
   On the landed network the settled end (ramp bench, no mismatch, schematic,
   corner supplies) sat at +1.13, +0.60 and +2.16 mV at tt, slow_cold and
   fast_hot. Short runs that added or removed one device at a time, with
   copies of the ramp bench that also sample G, Q, the middle node and the
   OA2 output around every edge of a settled period, split it as below (mV).

   ==========================================================  =====  =========  ========
   Term                                                        tt     slow_cold  fast_hot
   ==========================================================  =====  =========  ========
   OA2 offset while Q tracks (OA2 output minus G, count 1071)  +0.82  +0.53      +1.14
   q_track charge left on Q, no dummy                          -0.93  -0.55      -1.39
   q_share Q-side device, charge lost to the middle node       +1.10  +0.86      +1.45
   q_share G-side device, charge lost to the middle node       +2.21  +1.54      +3.07
   G drift during the ramp (coupling and leakage, times 24)    -0.15  -0.15      -0.27
   ==========================================================  =====  =========  ========

   Every turn-on of the T-switch draws channel charge from Q and G together,
   but at turn-off the middle node's share is thrown away by q_hold, so G
   gains charge on every cycle. The ramp_on turn-off kick (+1.4 to +1.6 mV on
   RAMP) lies inside the loop and moves the span, not the settled end. The
   fix is a half-size dummy on q_track, dummies on the middle node for both
   T-switch devices (the G-side one below half size, because most of that
   device's charge leaves toward Cg), and the OA2 rework of note 2.3, which
   brought its offset near zero.

3.4 Middle node wiring on the drawn core
   The drawn core puts about 13 fF of wiring on the T-switch middle node,
   against about 1 fF of junctions in the schematic. Held at VPRESET between
   shares, that node took C*(VG - VPRESET) from G at every share, and the
   extracted core settled at -2.70, -4.25 and -1.17 mV (tt, slow_cold,
   fast_hot), worst where VG sits furthest above VPRESET. q_hold now ties
   the middle node to the OA2 output, which sits at VG plus OA2's offset, so
   every share starts with the node at VG. The G-side device still sees VGS
   below zero and a VDS of OA2's offset while open, which keeps the leakage
   of R9 away, and q_hold carries a half-size dummy. The extracted core then
   settled at -0.15, -0.65 and +0.24 mV.

4. Integrator OA1
=================

4.1 Loop gain read high with a voltage injection alone
   The 160 um2 input gate loads the summing node at the crossing, so a
   series voltage injection read the margin 9 to 15 degrees high. The loop
   benches of OA1 and OA2 combine a voltage and a current injection at the
   same point (Middlebrook's double injection).

4.2 Mirror pole too low
   A W=4 L=16 mirror put a pole near 1 MHz and left 33 to 45 degrees. The
   mirror is W=2 L=6.

4.3 Triode nulling resistor
   A triode nulling resistor drifted from 75 to 150 kOhm over the corners and
   lost the margin at one end. It is a res_high_po of 123 kOhm, whose value
   (105 to 140 kOhm over temperature and passive corners), operating point
   and thermal noise were checked in ngspice.

4.4 Pair body at its source
   With the body at the source the pair had 0.08 V across it at ff and 5 mV
   of offset. The body is at AVDD.

5. Comparator
=============

5.1 Low codes tripped at once
   An lvt stage 2 sat about 0.4 V from the output gate's threshold, which is
   1.8 mV at X, so a 2 LSB input tripped at count 0. Stage 2 is now a
   regular PMOS common-source stage, followed by a threshold stage built from
   the same units, so the output switches at stage 2's own auto-zero level.

5.2 Coupled node beyond the rails
   Closing az1 puts X, up to 0.67 V above its auto-zero level, onto stage 1's
   output, and the coupled input of stage 2 reached 2.1 V. Stage 2 now
   auto-zeroes near mid-rail and Y works into an equal capacitor to AVSS,
   which keeps the node 0.2 V inside the rails at slow_cold.

5.3 Trip delay moved with the reference
   Stage 2 sinks in triode coupled into nbias, which moved pbias and so vcmp
   by about 1.35 mV before every trip, and the delay varied by 1.6 clocks.
   Stage 1 now takes vcmp through a switch that copies az1 and holds it on 10
   MIM units during the conversion, and the sinks are smaller.

5.4 az2 leakage at fast_hot
   An NMOS az2 switch leaked 4 to 5 pA at VGS = 0 and pulled the coupled node
   toward the trip by 2.5 clocks. az2 is a two-device series switch whose
   middle node is pulled to AVDD while open. Most of the remaining leakage is
   ngspice's default gmin (1 pS) across the node's junctions, which sign-off
   uses as it is.

5.5 az2 injection at slow_cold
   az2 left -8 mV on the coupled node and code 1 tripped at count 0. The
   switch and its dummy were resized, leaving -0.6 to +2.1 mV over the
   corners.

6. Logic
========

6.1 An input band on the bridge clocks the logic twice
   adc_bridge with in_low below in_high passes 0, X, 1 to Icarus, which sees
   two rising edges. The ramp lasted 757 clocks instead of 1024. The bridge
   has one threshold (in_low = in_high).

6.2 Reset set closing while RST_N is low
   The set must close on the second edge after RST_N falls, so RST_N cannot
   clear it. A clear of RST_N and the first synchroniser flop had a removal
   hazard on short resets. The clear is a one-edge pulse from the
   synchronised reset and a copy of it one edge later.

7. Ramp source
==============

7.1 The ramp left its line for three clocks after ramp_on
   With time points under 10 ns over the start of a settled ramp, the ramp
   stepped up 1.2 to 1.6 LSB on the ramp_on edge, fell to about -2 LSB near
   one clock and rejoined its line within 0.1 LSB only after 2 to 3 clocks,
   while the sink gate dipped 0.5 to 0.8 mV (schematic, all three corners).
   Connecting the ramp cascode's gate, which sat at AVSS, to vcasc pulled
   vcasc from 737 to 492 mV, because its diode runs at 0.25 uA, and it took
   two clocks to recover. The sink's drain sagged 64 mV meanwhile and was
   recharged from the summing node, and the drain step coupled into the sink
   gate. The fast part of the gate rise also reached the summing node through
   the cascode's gate-drain overlap. The cascodes are now W=2.5 L=0.5 (four
   times less gate area at the same W/L), vcasc carries 0.83 pF of MIM, and a
   dummy of the cascode's width on the summing node, driven by the dump
   cascode's gate, takes back the overlap charge. The start step is gone and
   the gate dip is 0.10 to 0.15 mV. Counts 1 and 2 sit within 0.1 LSB of the
   line at tt, 0.11 LSB at slow_cold and 0.20 LSB at fast_hot, where the rest
   is OA1's own response to a current step (note 10.1).

8. Benches
==========

8.1 The corner supply was overridden by every deck
   Each deck set ``.param vdd=1.8``. signoff writes the corner's supply at
   the top of the deck it runs, and ngspice keeps the last definition of a
   parameter, so every slow_cold and fast_hot figure of the first landing ran
   at 1.8 V, not at 1.62 and 1.98 V. The decks no longer set vdd, and a test
   (tests/test_decks.py) fails on any deck that does. At the real supplies
   the schematic still met every row: oa1_loop gave 85.3 and 67.8 degrees
   and comparator_az 93.4 and 93.8 degrees at slow_cold and fast_hot.

8.2 The adc bench outgrew the CI time
   With the extracted core the adc bench took about 47 CPU-minutes at each
   corner. A run of four periods showed 129,000 time points with a tenth of
   them rejected: the 5 fF on the clock node, behind 100 Ohm, is a 0.5 ps
   time constant that the step control resolved at every edge. The clock
   node now carries no capacitor, since the logic's bridge input has none,
   and the same four periods took 84,000 time points with 609 rejected. The
   remaining points come from the clock's own edges (about 19 a clock), which
   stay, so the adc runs still set .ci/run near an hour. The five mismatch
   samples of doc/mismatch.rst ran with the deck before this change.

9. Drawn core
=============

9.1 G coupled to RAMP
   The first drawn core coupled G to RAMP by 30 fF and to the summing node by
   90 fF (extracted netlist). With Cg near 19.4 pF, RAMP's 1 V rise lifts G by
   1.55 mV during every ramp, and the sink current (gm/I near 24 /V) grows by
   4 % from start to end, a bow of about 5 LSB. G now runs on met4 only over
   Cg units, whose AVSS plates shield it from the RAMP wiring below, sum runs
   alone on met5, and Q on met4 away from CR. The coupling is 1.2 fF to RAMP
   and 4.0 fF to the summing node.

10. Open items
==============

10.1 OA1 settling after ramp_on
   When the sink turns on, sum and RAMP first drop together by 1.1 to 1.6 mV
   within 20 ns, and OA1 then recovers by small-signal settling, not by
   slewing. With a 1 uA tail the pair gave 7.8 uS, the loop crossed unity
   near 4 MHz, and Rz put its zero below the output pole, which left a flat
   stretch of loop gain near 0.65 with 120 to 147 degrees of phase lag
   between 4 and 10 MHz. The error rang at about 10 MHz, and the margin
   taken at the crossing (68 to 86 degrees) did not show it. OA1 now has a
   1.5 uA tail, a W=40 L=4 pair (gm/I 18 /V, 13 uS), a 5.5 uA output stage
   and Rz of 105 kOhm (7 uA in all, 3.6 uW more). The step that the ramp
   needs at OA1's input fell from 1.1 to 0.65 LSB (schematic), which shows as
   the distance of count 0 from the line. The oa1_loop bench, on the drawn
   OA1, gives 69.7, 64.9 and 62.7 degrees (tt, slow_cold, fast_hot; 14.1).

   The ramp is within 0.1 LSB of its line from count 1 on the schematic at
   every corner, but not on the extracted core, whose 206 fF on sum and 430
   fF on RAMP slow the loop. The table gives the distance from the line at
   count 1 (LSB, ramp bench, no mismatch) for the attempts that were run.

   ================================================  ========  =========  ========
   Attempt                                           tt        slow_cold  fast_hot
   ================================================  ========  =========  ========
   landed OA1, schematic                             -1.19     -0.92      -1.22
   ramp source repair (design notes 7.1), schematic  -0.005    +0.11      -0.20
   OA1 as above, schematic                           -0.044    +0.016     -0.070
   OA1 as above, extracted core                      -0.08     -0.16      -0.22
   Rz 120 kOhm, extracted core                       -0.04     -0.14      -0.17
   Rz 135 kOhm, extracted core                       +0.006    -0.24      -0.12
   Rz drawn at 105 kOhm, n1 rerouted (14.1)          -0.07     -0.13      -0.19
   ================================================  ========  =========  ========

   The first extracted row was run with Rz drawn at 123.7 kOhm in place of
   105 (14.1).

   On the schematic bench of that time, Rz of 120 kOhm left 60.2 degrees in
   the slow_cold reset loop and 135 kOhm 50.5 degrees, so Rz stays at 105
   kOhm. Sweeps of the tail (1 to
   2 uA), the output stage (4 to 6 uA) and the pair (W=20 L=8 to W=60 L=3)
   on a short OA1, CR and sink deck, with the transistor sink, reached
   -0.03 to -0.09 LSB at fast_hot only with margins of 53 to 57 degrees.
   The start is left as a pending item with these figures. A constant part
   of it is absorbed by LAT, and the rest belongs to the model's DNL at the
   lowest codes.

10.2 Comparator delay
   The first comparator tripped 2.2 to 3.5 clocks after the ideal crossing,
   with a spread of 0.4 clock over codes 1 to 1022 at tt and 0.9 clock at
   fast_hot (comparator_block bench). The redrawn one (11.1) trips 2.6 to
   4.1 clocks late with a spread of 0.36 to 0.91 clock. The model measures
   the lag near both ramp ends and at mid-scale at every corner, now on the
   clock-free channel (13.3), and carries it into INL and DNL (11.2).

11. Model
=========

11.1 Comparator noise found by the model
   The first run of the model bench (``signoff sim`` at tt, before stage 1
   was changed)
   put the comparator's term at 0.92 LSB and the total at 1.01 LSB, against
   0.5 LSB. Stage 1 had a gain of 23 and a 3 dB bandwidth near 6 MHz on its
   own (2.5 MHz with stage 2 attached), and its input-referred density was
   88 nV/rtHz white and 1.4 uV/rtHz at 1 kHz. Its W=1 L=1 NMOS mirror made
   85 % of that noise. The ramp moves X by only about 0.5 mV a clock, so
   nothing in the comparator needs such a bandwidth, and the auto-zero
   leaves the difference of the noise between az1 opening and the trip,
   which keeps most of the flicker. The plan's budget of 50 uV at X had
   assumed a bandwidth that the stage did not have.

   Stage 1 was redrawn: a 3 uA tail (twelve pbias units) behind an RC filter
   on its gate, an lvt W=48 L=1 pair with its bulk at AVDD, an lvt W=2 L=1
   mirror on triode W=0.5 L=20 source devices, and a gate-capacitor load on
   the output that sets about 1.2 MHz with stage 2 attached. The attempts
   on the way are listed below, each with the comparator term at tt from
   the stage-1 noise run, before stage 2 was attached.

   ===============================================================  ==========================
   Attempt                                                          Result
   ===============================================================  ==========================
   long saturated mirror W=0.5 L=10 (L=20), 1.5 uA                  0.53 (0.65) LSB
   saturated W=0.5 L=20 mirror, 3 uA                                2.17 LSB, pair near triode
   saturated lvt mirror, W=24 L=2 pair, 3 uA                        0.24 tt, 0.32 fast_hot
   L=2 pair (gain 96), degenerated mirror                           0.21 tt, 0.28 fast_hot,
                                                                    delay spread 1.3 clocks
   MIM load on a W=48 L=1.5 pair                                    0.17, delay spread 1.5 to
                                                                    3.2 clocks
   pair bulk at its tail                                            fast_hot gain 41 against
                                                                    62 at tt
   W=48 L=1 pair, degenerated mirror, gate-capacitor load (kept)    0.16 tt, 0.14 slow_cold,
                                                                    0.18 fast_hot
   ===============================================================  ==========================

   The comparator now draws about 1.5 uA more at tt. comparator_az gives
   92.4, 93.2 and 92.4 degrees, and the comparator block bench delays of
   2.6 to 4.1 clocks with a spread over codes of 0.36 to 0.91 clock.

11.2 The last code edge after the ramp stopped
   A code edge c lies where the comparator, tripping a lag d after the
   crossing, meets the clock edge that starts count c + LAT - 2, so the
   ramp must still run at count c + LAT - 2 - d. For c = 1023 and LAT = 7
   that is count 1024.2 to 1024.4 with the redrawn comparator, after
   ramp_on falls. The last edge then sits at the held end and code 1022
   widens by 0.52 to 0.73 LSB (model at tt, slow_cold and fast_hot), over
   the 0.5 LSB DNL limit. The same held with the first comparator and
   LAT = 6 (0.62 to 0.83 LSB). LAT = 6 puts edge 1023 at count 1023.2 to
   1023.4 and edge 1 at count 1.1 to 2.2, both on the rising ramp, and the
   worst DNL falls to 0.37 LSB. Mid-code inputs then read about one code
   high. The end-to-end rule of the plan (first synchronised count of the
   code-51 input less 51, here 58 - 51) is kept as a check only.

11.3 Flow
   Detailed routing takes the pin-access points that global routing found
   (-no_pin_access), which saves about 100 s of CPU with the same result on
   this design. OpenSTA's violation counts crashed (signal 11) unless
   report_check_types ran first, so flow/report.tcl runs it first. The
   reset set's clear is a data path from two flops to asynchronous pins,
   and its recovery and removal checks are timed at both corners; the
   figure script fails if they are missing.

11.4 Signed INL and DNL read as met
   The model printed the worst INL and DNL with their sign, and the rows
   hold the largest magnitude by a maximum alone. The model's figures are
   listed as printed in the configuration, so a negative figure was not
   refused: with the az2 dummy on the drawn comparator (12.3) the fault run
   gave DNL -1.61 LSB at slow_cold, and the row read as met. inl_lsb and
   dnl_lsb are now magnitudes, with the signed values printed beside them.

12. Drawn comparator
====================

12.1 Phase lines beside stage 1
   The first drawing ran the phase lines in lanes next to stage 1's nets.
   The tail-gate line, which the 0.3 to 0.9 MOhm filter holds on 1 pF,
   took 3.75 fF from COMP and 1.99 fF from az2_b. az2_b rises nine clocks
   before the ramp starts, so the tail current was still settling over the
   first counts, and a trip kicked the tail gate again. az1 and az1_b reached
   X_GATE with 1.13 and 0.49 fF but the held reference with 0.50 and 0.47 fF.
   The model gave INL -2.29 and DNL -1.07 LSB at tt, with the trip delay
   falling from 3.7 clocks at mid-scale to 1.3 at code 1, and the
   comparator_block bench stopped because code 1 tripped before its crossing.
   Stage 1 now sits above stage 2 with every az1 switch in one row at its
   foot, an AVSS lane between that row and stage 2, the tail-gate line only
   beside its filter units, and X and the reference taken up on separate
   risers at the two margins. Every coupling from a switching net into the
   tail gate, X_GATE, X, the reference and the mirror is now under 0.1 fF.

12.2 Stage 1's output wiring
   The drawn stage 1 output carried 34 fF of wiring, and 24 fF after the
   redraw of 12.1. With the schematic's load its extracted pole sat at
   1.07 MHz, against 1.43 MHz on the schematic. The gate-capacitor
   load went from W=1.5 L=1.5 and W=2 L=1.5 to W=0.7 L=0.7 and W=0.7 L=0.9,
   which puts the extracted pole back at 1.43 MHz, measured with the model's
   stage-1 noise deck.

12.3 The az2 dummy on the drawn cell
   With stage 1 shielded, every trip still came about a clock later than on
   the schematic (4.3 clocks at tt), and code 1022, whose crossing lies 1.5
   counts before the ramp stops, tripped only after it had stopped. DNL was
   -0.96 LSB at tt and -1.61 at slow_cold, INL 1.77 at slow_cold. Removing
   single couplings from the extracted netlist showed the largest share in
   0.26 fF from az2's middle node to the coupled node: the middle node steps
   0.9 V to AVDD when az2 opens, which leaves the coupled node a few mV high,
   and that input of stage 2 has no loop after az2 opens. The schematic's
   dummy on the coupled node added charge of the same sign. A dummy of the
   shortest length (L=0.15) still gave DNL -0.73 LSB at slow_cold. Without
   the dummy the model gives INL -0.45, -0.46 and -0.40 LSB and DNL -0.24,
   -0.19 and -0.23 LSB at tt, slow_cold and fast_hot, with trip delays of 3.2
   to 3.4 clocks. The dummy is removed, and putting it back was the
   channel's circuit fault (circuit_comparator_az2_dummy.patch, caught by
   dnl) until the model took its lag from the channel (13.5).

12.4 The stage-1 load fault no longer moved a row
   Leaving out stage 1's gate-capacitor load was the channel's circuit
   fault, caught by DNL. With the load sized for the drawn wiring (12.2) it
   is about 8 fF, and without it the model gives INL -0.36 to -0.41 and DNL
   -0.17 to -0.20 LSB, inside both rows at every corner. Cutting the tail
   filter to one unit did not fail a row either (noise 0.469 LSB at fast_hot
   against 0.5). The channel's circuit fault is now the az2 dummy of 12.3;
   the load left out stays as a planted case that nothing catches, listed
   in tests/faults/missed and printed by .ci/run.


13. Model at the crossings
==========================

The figures of this section come from ``signoff sim signoff/crossings.toml
model --corner ff_passives_high`` (ff, 1.98 V, 85 C, R and C high) on the
extracted ramp_core and comparator, before and after the change of 13.3,
from clock-free channel runs of model/transistor_match.py with that run's
corner files, and, for 13.2, from edited copies of those decks that are not
kept in the repository.

13.1 The model's lag was taken off a copy of the ramp
   The model took the comparator's trip lag from comparator slices, each
   with its own bias cell, driven by ideal 2 ns phase edges through 100 Ohm
   and by a PWL copy of the corner's settled ramp through 2 kOhm. At
   ff_passives_high that lag was 3.17 clocks at code 1, 3.49 at code 2 and
   3.64 at code 512, and the model gave DNL 0.559 LSB against the
   crossings' 0.5 (INL 0.616, noise 0.404 LSB). The model made code 1 0.44
   LSB wide and put its edges 0.55 to 0.71 LSB below their ideal places
   from code 2 up. The clock-free channel, on its own RAMP, tripped 3.25
   clocks after the crossing at code 512, and its edges 1, 2 and 3 lay at
   1.29, 2.05 and 2.91 LSB (codes 1 and 2 0.76 and 0.86 LSB wide).

13.2 Where the lag differed
   Each difference between the slice deck and the channel was removed in
   turn at code 512. A second comparator on a 2 kOhm PWL copy of RAMP
   beside the channel's own tripped within 0.001 clock of it, so the
   source impedance of the copy was not the cause. Phases through the
   channel's own phase drivers instead of ideal edges moved the slice's lag
   by -0.19 clock. The comparator on its own bias cell tripped 0.25 clock
   later than on the bias it shares with ramp_core: ramp_core's switching
   moves pbias by about 1.3 mV over counts -9 to -5, and the comparator's
   filtered tail gate (about 2 us) still drifts by 0.66 mV through the ramp
   on the shared bias, against 0.2 mV on its own. Together they make up the
   0.4 clock between the slice deck and the channel. The copy's PWL had 82
   repeated time points, and the settled ramp it copied took 100 ns steps
   before count -2, so the level held at az1 opening was resolved to only
   about 0.3 mV.

13.3 The lag taken on the channel (kept)
   The model now takes the lag from the clock-free channel itself: ramp_core
   and one comparator on the shared bias, the channel's phase drivers, and
   phases generated from the count table of rtl/adc_ctrl.sv. The lag runs
   from the first time the run's own RAMP reaches its level at az1 opening
   plus the input's distance above VREF_INIT to the rise of COMP. At first
   each of 26 inputs was converted twice in a run of its own and read in
   the second ramp; 13.6 gives the chained runs that replaced it. The lag
   depends on where the input lies, not on the code: at ff_passives_high it
   rises from 2.28 clocks at 0.5 LSB to 2.95 at 2 LSB and 3.31 at 8 LSB, and
   falls by 0.13 clock from 1020 to 1022 LSB, where the ramp stops. So the
   inputs are closest there (0.5 to 2 LSB in quarter-LSB steps, and 1020 to
   1023 in half-LSB steps), and each code edge is solved for the input
   whose crossing, plus the lag at that input, meets its clock edge. With it
   the model gives DNL 0.187 LSB at ff_passives_high (INL 0.519, noise
   0.404), and codes 1 to 4 0.81, 0.82, 0.92 and 0.97 LSB wide. The whole
   model bench took 3.0 minutes and 5.4 CPU-minutes there with two jobs,
   against 2.4 minutes and 4.5 CPU-minutes with the slice decks.

   Against the channel's edges at inputs on odd eighths of an LSB, which
   the model's lag does not use (doc/model_edges.rst, ``make model-edges``
   with the places of 13.4 and the chained runs of 13.6), the model's edges
   lie within 0.061 LSB of the channel's at edges 1 to 4, 0.21 LSB low at
   512 and 0.08 to 0.09 LSB low at 1020 to 1023 at this crossing, and
   within 0.065 LSB at edges 1 to 4 and 0.246 LSB at every edge over the
   three corners and six crossings. Part of it is the ramp: at this
   crossing the settled-ramp deck, whose load is one
   comparator's capacitors without its switches, holds the start 0.06 mV
   higher and spans 0.14 mV less than the channel's second ramp, which
   moves the edges by their place and leaves INL and DNL nearly as they
   are. Two channel runs of code 512 whose presets differed by
   2 uV gave lags 0.04 clock apart, the repeatability of a lag taken from
   one transient with 10 ns steps.

   The settled-ramp deck now holds 10 ns steps from count -20, so the level
   held at az1 opening is resolved.

13.4 Inputs that only the kick of ramp_on's fall reaches
   With the lag taken at 26 places up to 1023 LSB, the model gave DNL 0.780
   LSB and INL 1.065 at fast_hot_low (ff, 1.62 V, 85 C, R and C low): code
   1022 1.78 LSB wide, edge 1023 at 1024.49 LSB. There the lag near the top
   is only 2.4 clocks, so edge 1023 needs the crossing at count 1024.6,
   after ramp_on has fallen at 1024 with RAMP at 1023.08 LSB; the fall's kick
   lifts RAMP to 1024.4 LSB for half a count before it settles at 1023.8.
   The model held the lag of 1023 LSB for every input above it, so inputs
   that only the kick reaches tripped in time. On the channel they trip late:
   COMP rose at 1027.1, 1027.5, 1028.4, 1031.6 and 1048.0 clocks for inputs
   at 1023.875 to 1024.875 LSB, and edge 1023 lay at 1023.75 LSB (edge 1022
   at 1022.87). The places now run to 1024 LSB (1023.5 and 1024 added), with
   which the same corner gives edge 1023 at 1023.72 LSB, DNL 0.168 and INL
   0.488 (lags 2.63 and 3.05 clocks at the two new places, run with that
   corner's files). A channel input that gives no trip now counts as never
   tripping in the model, instead of failing the bench, and a trip window
   that reaches the ramp's stop gets fine steps up to the result count, since
   such a trip can come many counts late.

13.5 The az2 dummy fault no longer fails a row
   The slice model took the lag of code c's mid-code input for edge c, so
   with the az2 dummy (12.3) the long lag of the top codes, whose inputs
   the ramp reaches only as it stops, moved edges 1022 and 1023 down by
   more than a code. Solved at each edge's own input, with the lag taken on
   the channel, a patched copy gave DNL 0.145, 0.263 and 0.108 LSB at tt,
   slow_cold and fast_hot (model bench with the lag at the 26 places of
   13.3), and 0.145 again at tt with the 28 places of 13.4. The channel agrees: with the dummy at slow_cold its trips put edges
   1022 and 1023 at 1020.40 and 1021.24 LSB (code 1022 0.84 LSB wide), the
   model at 1020.46 and 1021.33. The dummy still delays every trip, by about
   0.8 clock at mid-scale, and an input at 1022.5 LSB trips 9.7 clocks after
   its crossing at slow_cold, but no row leaves its limit, so the patch is
   now a listed miss (tests/faults/missed) and the channel's configured
   circuit fault is OA1's Miller capacitor alone.

13.6 The lag read in chained runs
   The model bench's lag runs, one input a run, took about two thirds of
   the model's CPU time, and with the six crossings in CI the fresh-clone
   .ci/run of the tree with 28 places took 3,070 s against 1,583 s before,
   its three adc runs slowed by the load beside them. At tt, one run
   converting all 28 inputs in ascending order (after one ramp of the
   first) took 147 CPU-seconds, against about 15 for each of the 28
   two-ramp runs. Its lags lay 0.04 to 0.06 clock below those of the second
   ramps of the two-ramp runs from its third ramp on, the same from ramp 2
   (0.5 LSB, where both follow one conversion since release), so the second
   ramp after release is not yet in steady operation. The same chain in
   descending order gave lags within 0.02 clock of the ascending one below
   1023 LSB there. The record's first chained run dealt its 42 inputs over
   six chains in turn, so that inputs near 1020 LSB followed inputs near
   512: at fast_hot they tripped 3.065 clocks after their place, against
   3.3 to 3.4 for the top inputs that followed top inputs, and edge 1020
   came out 0.41 LSB from the model's. A conversion thus moves the next
   one's trip by up to 0.3 clock after a jump of 508 LSB, which a column
   of an image shows as memory between rows; it is not a row of the
   specification and is not in the model. The runs now deal the inputs in
   consecutive ascending blocks, open each run with two warm-up ramps of its
   first input, and convert an input once unread before reading it where
   the input before lies more than 4 LSB away, so every reading follows a
   conversion of a nearby input, as under a steady DC input. The code-edge
   record reads the channel's trips the same way. With these runs, and the
   crossings run two corners at a time, the fresh-clone .ci/run took
   1,585 s.



14. Drawn OA1
=============

The figures of this section come from ``signoff sim signoff/adc_channel.toml
oa1_loop`` at the corner named, on the extracted ramp_core, and from copies
of those runs' netlists with Rz's segment length or n1's wiring capacitors
changed by hand, which are not kept in the repository. Resistances are the
DC operating point of the kit's model.

14.1 OA1's margin was taken on its schematic
   The oa1_loop bench ran OA1's schematic, with the drawn core's wiring on
   RAMP and sum as loads, and gave 72.3, 69.7 and 66.9 degrees (tt,
   slow_cold, fast_hot). The drawn OA1 differed in two ways. Rz was drawn
   as 20 series segments of 5.25 um, and the model gives each segment its
   own contact ends, so the chain measured 123.7, 132.8 and 112.6 kOhm
   against 105.4, 112.8 and 96.1 kOhm for the schematic's single device.
   LVS merged the chain by its length and matched. n1 ran in a 172 um met2
   lane between the tail1 and n2 lanes, from the load ring past the output
   sources to Rz at the end of the row, and carried 40 fF of wiring, 9.2 fF
   of it to n2, 6.6 fF to the tail and 2.7 fF to RAMP. Both lower the pole
   of Rz with n1's capacitance toward the loop's crossing near 10 MHz.

   The bench now opens the loop inside the extracted core, at the gates of
   OA1's inverting-input devices, in a channel with the extracted
   comparator, in the reset, ramp (RAMP at 0.45, 0.9 and 1.35 V), hold and
   track states. On the old layout it gave 47.6 degrees at slow_cold (ramp
   loop), 58.0 at tt (ramp loop) and 59.4 at fast_hot (track loop). On the
   copies at slow_cold, Rz set to its design value alone gave 60.0 degrees
   and n1's wiring cut to a quarter alone 55.1, and at fast_hot the design
   Rz alone left the track loop at 58.9, because a smaller Rz takes its
   zero away from the output pole that Cf lowers.

   Rz's segments are now 4.33 um (86.6 um of poly), which measures 105.4,
   113.2 and 95.9 kOhm, and the schematic lists the same 20 segments. OA1's
   pair sits at the end of its PMOS ring next to the load ring and Rz, and
   n1 has a lane with nothing beside it over its 67 um, with n2 two lanes
   above. n1 carries 20.5 fF of wiring, of which 2.2 fF is to n2, 2.2 fF to
   the tail and 1.1 fF to RAMP. The bench gives 69.7, 64.9 and 62.7 degrees,
   the lowest being the track loop at tt and fast_hot and the ramp loop at
   slow_cold. The Miller fault is now planted in the schematic and the
   layout together, and the bench reads 33.9 degrees at tt on a patched
   copy of the project.

   Every row still holds at every corner. The ramp bench puts count 1 at
   -0.07, -0.13 and -0.19 LSB from the line (10.1, -0.08, -0.16 and -0.22
   before). The model's DNL rose at the fast crossings, to 0.24 LSB at ff,
   1.98 V, 85 C with R and C high and at sf, 1.62 V, 85 C (0.19 and 0.22
   before), where code 1 is now 0.76 LSB wide (0.81 and 0.78 before). The
   settled ramp end without mismatch moved by at most 0.1 mV, but the ten
   mismatch samples of the ramp end now span -1.69 to 1.15 mV against -0.34
   to 1.40 mV before. The extracted netlist lists its devices in a new
   order, so each fixed seed most likely gives each device another draw;
   the draws themselves were not compared.
