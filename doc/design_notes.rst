..
   --------------------------------------------------------------------------
   design_notes.rst  design failures met while building the channel
   --------------------------------------------------------------------------

=====================================
Design notes of the ramp ADC channel
=====================================

Each note gives a failure met while the first circuit was built, its cause
and the fix that was taken. Figures are from schematic runs at the corner
named, with the kit's combined models. Most of them come from single-block
design runs in plain ngspice that are not part of the repository (OA1 in
4.x and 7.1, the comparator in 5.x, the bias and follower operating points in
1.x and 2.x), so they will not be reproduced by a bench here. The figures of
3.1 come from copies of benches/ramp.sp run with an ideal stand-in for OA1
before OA1 was built, and those of 7.2 from
``signoff sim`` of the comparator_block bench.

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

3. Error network
================

3.1 A half-size dummy on q_track raised the ramp end
   With half-size dummies on both q_track and the Q side of q_share, the
   settled ramp end sat 1.8 mV above VREF_LAST at tt, of which 0.85 mV is the
   follower's offset. Removing the q_track dummy moved it to 0.9 mV, and
   removing the q_share dummy instead moved it to 2.7 mV: the charge that
   q_track leaves on Q when it opens is matched by the like device of the
   q_share T-switch, and the dummy doubled the correction. q_track now has no
   dummy; the q_share devices keep theirs.

3.2 Slow phase edges split switch charge unevenly
   Driving the phases straight from PWL sources through 1 kOhm with 2 ns
   edges gave a different injection balance from the channel's own
   inverters. The ramp bench now drives every phase through the channel's
   phase drivers, so its charge injection is that of the channel.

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

7. Open items
=============

7.1 OA1 settling after ramp_on
   The ramp deviates from its settled line by -0.6 LSB at tt and -0.9 LSB at
   ff one clock after ramp_on (OA1's design runs, outside the repository), so
   the plan's settling within one clock is not met. The lag is constant once
   settled (77 ns at tt) and LAT absorbs it; the bend at the lowest codes
   belongs to the model's DNL, which is not built yet. Roughly twice the
   output-stage current would be needed.

7.2 Comparator delay
   The comparator trips 2.2 to 3.5 clocks after the ideal crossing, with a
   spread of 0.4 clock over codes 1 to 1022 at tt and 0.9 clock at fast_hot
   (comparator_block bench). The trip delay near both ramp ends is yet to be
   carried into the model's INL and DNL.
