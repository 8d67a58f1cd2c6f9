..
   --------------------------------------------------------------------------
   design_notes.rst  design failures met while building the channel
   --------------------------------------------------------------------------

=====================================
Design notes of the ramp ADC channel
=====================================

Each note gives a failure met while the first circuit was built, its cause
and the fix that was taken. Figures are from schematic runs at the corner
named, with the kit's combined models.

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

5. Logic
========

5.1 An input band on the bridge clocks the logic twice
   adc_bridge with in_low below in_high passes 0, X, 1 to Icarus, which sees
   two rising edges. The ramp lasted 757 clocks instead of 1024. The bridge
   has one threshold (in_low = in_high).

5.2 Reset set closing while RST_N is low
   The set must close on the second edge after RST_N falls, so RST_N cannot
   clear it. A clear of RST_N and the first synchroniser flop had a removal
   hazard on short resets. The clear is a one-edge pulse from the
   synchronised reset and a copy of it one edge later.
