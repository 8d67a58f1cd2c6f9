..
   --------------------------------------------------------------------------
   design_review.rst  review findings of the channel plan and their cover
   --------------------------------------------------------------------------

==================================
Design review of the ramp ADC plan
==================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the changed plan found
R8 and R9. A later reading of the plan found S1 and S2. The landed channel
was then read as netlists and waveforms and run, which found F1 to F3. The
work on the drawn core found F4 to F9, and simulating the drawn OA1 found
F10. The table gives each finding with its failing case, its severity, the
fix and the test or run that covers it.
The model and the flow, built last, found M1 to M5. The plan for the drawn
comparator and for a bank of eight columns on one ramp was read by one more
review, given the specification, the plan, the netlists and the datasheet,
which found B1 to B5. Drawing the comparator found D1 to D3, and reading
that change once more found D4. The model run at the crossings of the
specification's ranges, against the clock-free channel, found M7 and M8.
"Not yet built" marks a cover that comes with a later part. Figures of R1 to
S2 come from the ``signoff run`` of the first landing on the schematic,
whose slow_cold and fast_hot runs were at 1.8 V (F4), except the OA1
settling figures, which come from OA1's design runs outside the repository.
Figures of F1 to F10 name their runs or notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0.9 V input reads 0 when a synchroniser sample taken before the ramp
       is high
     - serious
     - COMP gated low and the synchroniser held clear from count 1074 to
       count 0 (comp_en in the logic, output gate in the comparator)
     - logic bench case with COMP high in the gated window; dc_error rows
   * - R2
     - 1.35 V at tt misses 3 LSB on the systematic span error alone
     - serious
     - span error held at tt: q_share dummies, OA2 offset 0.85 mV, OA1
       offset near 0.1 mV; LAT measured end to end; mid-code inputs
     - span_error_mv of the ramp bench; dc_error_typical
   * - R3
     - slow_cold with VPRESET 0.43 V under VG ends ramp 16 2.9 mV off
     - serious
     - VPRESET 0.335 V, 27.3 mV under the lowest settled VG of the
       crossings (0.3623 V at sf, 1.62 V, 85 C, extracted core); slow_cold
       gap 0.198 V against the 0.32 V limit; RST_N low at power-up
     - adaptation row at every corner; preset_gap_mv of the ramp bench;
       doc/crossings.rst
   * - R4
     - P steps 1 V down and pulls Q below AVSS in the first cycles
     - serious
     - T-switch with a held middle node, 46-clock track window, OA2 at 1 uA,
       200 um2 sink gate
     - q_min_v of the ramp bench (-0.12 V at tt, -0.19 V at slow_cold);
       adaptation row
   * - R5
     - a ramp ending at 1.380 V passes the VREF_LAST test
     - serious
     - VREF_LAST conversion ramps 12 counts longer and leaves VG alone
     - test_code_last row; logic bench cases in the extension and with no
       trip
   * - R6
     - noise budget worked at the wrong corner, without the loop's memory
     - serious
     - budget at slow_cold with the loop factor term
     - noise row from the model, every term printed at every corner
   * - R7
     - a 10 um2 sink adds 0.38 LSB of flicker noise
     - serious
     - sink of 200 um2 (W=25 L=8); its gate is in OA2's load
     - oa2_stability with the sink as load; noise row (noise_sink_lsb)
   * - R8
     - a ramp ending 30 mV high, or a comparator stuck high, passes the test
       codes
     - serious
     - VREF_LAST code is k - LAT clipped like any other, only no trip reads 0
     - test_code_last row; logic bench cases for an early trip and a trip at
       count 2
   * - R9
     - the T-switch's G-side device leaks from G at fast_hot
     - serious
     - middle node held by q_hold, a clock away from the series edges, at the
       OA2 output (VPRESET until F6); G-side device at L=1 with a dummy
     - ramp_end_error and span_error_mv at fast_hot
   * - m1
     - a reset inside the track window closes p_ref and q_share with the
       track switches closed
     - minor
     - RST_N opens every switch at once; the reset set closes on the second
       edge
     - logic bench reset cases
   * - m2
     - power-up with RST_N high, Cg not yet at VPRESET
     - minor
     - RST_N low for 64 clocks; preset switch W=1 L=2 charges Cg in about
       0.2 us
     - adc bench power-up
   * - m3
     - OA1's heaviest load (Cf on RAMP) missing from its stability bench
     - minor
     - oa1_loop takes the lowest of the reset, ramp, hold and track loops
     - oa1_stability
   * - m4
     - stage 2's coupled input leaves the rails when stage 1 saturates
     - minor
     - capacitive attenuation of the coupled node keeps it inside the rails
     - comparator block bench
   * - m5
     - leakage on X, Y and the auto-zero switches at fast_hot
     - minor
     - counted in the corner code budget
     - dc_error at fast_hot
   * - m6
     - crossover current at mid-rail in auto-zero
     - minor
     - output gated; stage currents set by bias units
     - power row
   * - m7
     - codes pair with the input of the period before; no conversion in the
       first period after reset
     - minor
     - pairing stated; first VALID one period after release
     - adc bench pairing; logic bench
   * - m8
     - the end error budget cannot meet the 4 mV stretch row
     - minor
     - stretch row printed
     - ramp_end_error_stretch
   * - m9
     - injection at ff and 1.98 V, and G leakage
     - minor
     - dummies on q_share and preset, long preset switch
     - ramp_end_error at fast_hot
   * - m10
     - OA1's lag after ramp_on offsets every code
     - minor
     - LAT measured end to end; the lag is constant once settled (77 ns at
       tt), settling within one clock is not met (0.6 LSB after one clock)
     - dc_error rows; model DNL, which takes the settled ramp's start
       sampled every 5 ns
   * - m11
     - C1/C2 mismatch is the largest gain error of a real part and no row
       samples it
     - minor
     - make target with mismatch samples of whole conversions
     - ``make gain-spread``, doc/mismatch.rst (20 seeds at tt on the
       extracted ramp_core and comparator)
   * - m12
     - the model's transistor comparison was not in the CPU budget
     - minor
     - clock-free transistor run of the same inputs, one input a run
     - model_match row at tt (about 15 CPU-seconds an input)
   * - S1
     - a comparator lag of 8 clocks compresses code 1 to 3.6 LSB and makes
       code 1022 0.44 LSB wide, while a constant-delay model passes INL and
       DNL
     - serious
     - the trip delay is to be measured on transistors near both ramp ends
       (codes 1 to 20 and 1003 to 1022) at each corner and used in the
       model's INL and DNL, with a lag limit set from those rows
     - the model bench measures the lag on the clock-free channel at 26
       inputs from 0.5 to 1023 LSB above VREF_INIT, closest near both ends,
       and prints lag_low_clk, lag_mid_clk and lag_high_clk; the inl and dnl
       rows use it at each code edge's own input. No separate lag limit was
       set, because the DNL row bounds its effect
   * - S2
     - released with TEST high, the loop adapts on every second ramp only and
       a good part reads 0 at VREF_LAST at slow_cold
     - serious
     - after a release, test mode converts VREF_INIT alone until 16 ramps
       have been tracked and shared (the first VREF_LAST conversion is ramp
       18), then alternates
     - logic bench case: reset release with TEST high
   * - F1
     - a settled ramp steps up 1.2 to 1.6 LSB on the ramp_on edge, dips to
       -2 LSB and rejoins its line after 2 to 3 clocks (schematic, 5 ns
       steps, all corners); the 200 ns bench step hid it
     - serious
     - smaller cascodes, 0.83 pF on vcasc, a sum dummy driven by the dump
       cascode's gate (design notes 7.1), and a faster OA1 (design notes
       10.1). Start step gone; count 1 within 0.07 LSB of the line on the
       schematic, but -0.08, -0.16 and -0.22 LSB on the extracted core (tt,
       slow_cold, fast_hot), listed in signoff/pending
     - ramp_start_lsb, ramp_dnl_lsb and ramp_inl_lsb printed by the ramp
       bench on the extracted core
   * - F2
     - the settled end is not centred: +0.25 to +3.68 mV over 10 samples at
       fast_hot
     - serious
     - terms split in design notes 3.3; dummies on q_track and the T-switch
       middle, OA2's diode matched to VG, q_hold to the OA2 output (F6).
       Nominal end on the extracted core -0.15, -0.65 and +0.24 mV (tt,
       slow_cold, fast_hot)
     - ramp_end_error_extracted and ramp_end_error rows with 10 samples at
       every corner
   * - F3
     - a comparator trip could kick RAMP through C2, or nbias through the
       stage-2 sinks, so that the held end depends on the input
     - minor
     - none needed: the held end spreads 0.048, 0.048 and 0.036 mV over
       conversions 17 to 21 (tt, slow_cold, fast_hot, extracted core,
       ``signoff run``), against 0.022 mV at tt on the landed schematic
     - end_spread_mv of the adc bench at every corner
   * - F4
     - every deck set vdd=1.8 after the corner's own supply, and ngspice
       keeps the last definition, so the slow_cold and fast_hot runs of the
       first landing were at 1.8 V
     - serious
     - decks take vdd from the corner (design notes 8.1); every row rerun
     - tests/test_decks.py; every row at its corner supply
   * - F5
     - the first drawn core coupled G to RAMP by 30 fF, so G rose 1.55 mV in
       every ramp, a bow near 5 LSB
     - serious
     - G on met4 over Cg units only, sum alone on met5 (design notes 9.1):
       1.2 fF to RAMP, 4.0 fF to sum
     - ramp_inl_lsb of the ramp bench on the extracted core
   * - F6
     - 13 fF of wiring on the T-switch middle node, held at VPRESET, took
       C*(VG - VPRESET) from G at every share: -4.25 mV at slow_cold on the
       extracted core
     - serious
     - q_hold ties the middle node to the OA2 output, with a dummy (design
       notes 3.4)
     - ramp_end_error_extracted at every corner
   * - F7
     - OA2's white noise of 78 to 112 nV/rtHz exceeds the 70 nV/rtHz of the
       noise budget
     - minor
     - OA2 at 2.5 uA, pair W=80 L=8, mirror W=30 L=10: 49 to 73 nV/rtHz, the
       path 0.11 LSB at mid-scale before the memory factor (design notes 2.3)
     - benches/oa2_noise.sp; noise row (noise_oa2_lsb)
   * - F8
     - the code-51 input now first trips at count 57 at tt (extracted core,
       ``signoff run``), so the end-to-end rule gives LAT = 6, while the
       logic keeps LAT = 7 and every code reads about one low
     - minor
     - LAT stayed 7 in that landing. It was then refitted with the model,
       which carries the comparator lag per code (M2)
     - dc_error rows; dnl row
   * - F9
     - at fast_hot RAMP undershoots its start level by 13.4 mV while the
       reset brings it down (0.2 mV at tt and slow_cold)
     - minor
     - none: it settles before ramp_rst opens at count 1110, and the start
       level is sampled by the comparator's auto-zero after that
     - reset_undershoot_mv of the ramp bench on the extracted core
   * - F10
     - drawn OA1 had 47.6 degrees at slow_cold: Rz drawn 18 % high, n1
       carrying 40 fF
     - serious
     - Rz segments shortened to 105 kOhm, n1 rerouted short (design notes
       14.1)
     - oa1_stability on the extracted core
   * - M1
     - the first model run put the comparator's noise at 0.92 LSB and the
       total at 1.01 LSB at tt (limit 0.5): stage 1 had a W=1 L=1 mirror and
       a bandwidth near 2.5 MHz with stage 2 attached
     - serious
     - stage 1 redrawn: 3 uA tail behind a gate filter, lvt W=48 L=1 pair,
       degenerated mirror, gate-capacitor load for about 1.2 MHz (design
       notes 11.1)
     - noise row at every corner (noise_comparator_lsb, noise_oa1_lsb);
       comparator_stability; power
   * - M2
     - with the redrawn comparator the code-51 input first trips at k = 58,
       so the end-to-end rule gives LAT = 7, which needs code edge 1023
       after ramp_on falls at count 1024 and widens code 1022 by 0.5 to
       0.7 LSB at every corner (model)
     - serious
     - LAT = 6, so that every code edge lies on the rising ramp; mid-code
       inputs then read about one code high (design notes 11.2)
     - dnl row at every corner; dc_error rows; the comparator load fault
   * - M3
     - the release of the reset synchroniser reaches the sequence logic from
       its first stage (reset_next from reset_meta), so a release near a
       clock edge can leave that flop settling while it is read
     - minor
     - none: the next edge is 50 ns away, far beyond the settling time of a
       sky130 flop, and the reset set is released through both stages
     - logic bench reset cases (RTL only)
   * - M4
     - the model's comparator noise run leaves stage 2 off stage 1's output
       (about 19 fF), so it reads the comparator term about 12 % high
     - minor
     - mended with the drawn comparator: the noise run now holds the whole
       cell with stage 2 as the load (0.168 against 0.155 LSB at tt on the
       schematic)
     - noise row
   * - M5
     - the model takes the comparator lag from a comparator on a copy of the
       ramp through 2 kOhm, while on the channel the second ramp after
       release trips about 0.2 clock earlier than the first
     - minor
     - at first none, since the codes of both agreed within the model_match
       row at tt; at the crossings the difference grew past the DNL row's
       margin, and the lag is now taken on the channel itself (M7)
     - model_match row at tt; M7
   * - B1
     - seven or eight columns at 1.4 V or at AVDD with a victim at a low
       code: when hold_ref closes at count 1117 the eight C2 pull about
       3.8 pC out of RAMP, OA1's 5.5 uA pull-up needs about 14 clocks with
       count 0 only 7 away, RAMP and sum fall near -0.27 V, and codes 0 to
       about 7 read about 7
     - serious
     - S moved over about 10 clocks (slowed hold_ref edge or an earlier
       window before count 0) and OA1's output stage sized to restore RAMP
       inside it; the choice is made from a run of the bank
     - the bank bench's bright row with a victim at codes 1 to 12, printing
       RAMP's lowest level after count 1117 and its shift from az1 opening
       to count 0 (not yet built: the bank comes next)
   * - B2
     - a separate buffer after OA1 drives the bank's RAMP: a five-transistor
       follower with a gain near 140 starts 2.8 mV low plus its offset,
       2.7 LSB at code 972 outside any loop
     - serious
     - no buffer outside the loop: OA1's output stage grown by legs that a
       static mode input of ramp_core switches on in the bank only
     - bank_oa1_stability, bank_ramp_end_error and bank_dc_error_typical
       (not yet built: the bank comes next)
   * - B3
     - the channel's 23-conversion pattern on eight comparators (about
       604 MOSFETs, 2.1 CPU-minutes a conversion) takes about 55
       CPU-minutes a corner, which breaks the CI time
     - serious
     - one command bench that finds the settled gate voltage with a ramp
       run, presets G there and puts the DC inputs, victim and aggressors on
       different columns of about 7 conversions; its time measured before
       the count is fixed
     - the bank bench's measured CPU time and the CI time (not yet built:
       the bank comes next)
   * - B4
     - a closed-loop response of the drawn comparator cannot show the
       auto-zero margin: X reaches a port only through held or gated
       stages, and near one pole overshoot gives no reading
     - serious
     - stage 1's input gate (X_GATE) and the switch side of X (X) are two
       labelled ports of the drawn cell, joined by the level above, and the
       loop is broken there with double injection
     - comparator_stability_extracted (comparator_loop on the extracted
       comparator, every corner) and comparator_stability (the same deck as
       comparator_az in the channel)
   * - B5
     - a trip shift taken from the victim's own RAMP crossing cancels a kick
       on RAMP, which moves that crossing by about as much as the trip for
       anything slower than stage 1's 130 ns
     - serious
     - the figure is the difference of the victim's trip times between two
       conversions with the same input, aggressors far below it in one and
       1 to 3 LSB below it in the other
     - bank_crosstalk of the bank bench (not yet built: the bank comes
       next)
   * - M6
     - the model printed INL and DNL with their sign while the rows bound
       the largest magnitude by a maximum alone, so a DNL of -1.61 LSB (the
       az2 dummy on the drawn comparator, slow_cold) read as met
     - serious
     - inl_lsb and dnl_lsb are now magnitudes, and the signed worst values
       are printed beside them as inl_signed_lsb and dnl_signed_lsb; the
       previous model record (INL -0.58, DNL -0.37 LSB at tt, its worst
       corner) lay within both limits in magnitude too
     - tests/test_model.py (magnitudes in both orders); the az2 dummy fault,
       caught by dnl until M7
   * - D1
     - the first drawn comparator ran phase lines beside stage 1: 3.75 fF
       from COMP and 1.99 fF from az2_b into the filtered tail gate, and
       az1 into X_GATE unlike the held reference; the model gave INL -2.29
       and DNL -1.07 LSB at tt and code 1 tripped before its crossing
     - serious
     - stage 1 redrawn above stage 2 behind an AVSS lane, the tail gate only
       beside its filter, every switching coupling into stage 1's high
       impedance nets under 0.1 fF (design notes 12.1)
     - inl and dnl rows on the extracted comparator; comparator_block
   * - D2
     - the drawn stage 1 output carries 24 fF of wiring, which moved its
       pole from 1.43 to 1.07 MHz with the schematic's load
     - minor
     - gate-capacitor load resized for the drawn wiring (design notes 12.2)
     - noise row (noise_comparator_lsb); lag figures of the model bench
   * - D3
     - with the schematic's az2 dummy, the drawn middle-node coupling into
       stage 2's input delays every trip by about a clock, and code 1022
       trips after the ramp stops: DNL -0.96 LSB at tt and -1.61 at
       slow_cold
     - serious
     - az2 dummy removed from the drawn cell (design notes 12.3)
     - dnl row at every corner; circuit_comparator_az2_dummy.patch, a
       listed miss since the model takes its lag on the channel (M7, design
       notes 13.5)
   * - D4
     - the stage-1 load fault stopped failing a row once the load was
       sized for the drawn wiring, and its patch was dropped for the az2
       dummy fault
     - minor
     - the patch is back as a listed miss in tests/faults/missed, which
       .ci/run prints; the az2 dummy was the configured circuit fault until
       M7 made it a listed miss too
     - tests/test_faults.py (every patch configured or listed, the miss
       still applies); model bench at tt on a patched copy (INL 0.36, DNL
       0.17 LSB)
   * - D5
     - after a much lower input, X has not settled when az1 opens at ss,
       1.62 V, 85 C, so the next code reads low
     - minor
     - none in the circuit; datasheet sections 1 and 4.3 state it
     - no bench
   * - M7
     - at ff_passives_high (ff, 1.98 V, 85 C, R and C high) the model gave
       DNL 0.559 LSB against 0.5, with code 1 0.44 LSB wide and its edges
       0.55 to 0.71 LSB below the ideal from code 2 up, while the clock-free
       channel's edges lay 0.18 to 0.29 LSB below and code 1 was 0.76 LSB
       wide: the model's lag, taken from comparator slices on their own bias
       with ideal phase edges, was 0.4 clock longer than the channel's
     - serious
     - the lag is taken on the clock-free channel (shared bias, the
       channel's phase drivers, ramp_core's own RAMP) at 26 inputs, and each
       code edge is solved at its own input (design notes 13); the model
       prints the widths of codes 1 to 4 beside dnl_lsb. The first version,
       with places up to 1023 LSB, gave DNL 0.78 LSB at fast_hot_low, where
       inputs that only ramp_on's kick reaches trip late; the places now run
       to 1024 LSB (design notes 13.4). The az2 dummy fault no longer fails
       a row and is a listed miss (design notes 13.5)
     - inl_crossings, dnl_crossings and noise_crossings at the six crossings
       (signoff/crossings.toml, in CI); ``make model-edges``
       (doc/model_edges.rst), the model's edges 1 to 4, 512 and 1020 to 1023
       against the channel's at the three corners and six crossings, outside
       CI; tests/test_model.py, tests/test_transistor_match.py and
       tests/test_records.py
   * - M8
     - a conversion moves the next one's trip: at fast_hot, inputs near
       1020 LSB read after inputs near 512 LSB tripped about 0.3 clock
       sooner than after inputs near 1020 LSB (the first chained run of the
       code-edge record)
     - minor
     - none in the circuit: no row of the specification bounds memory
       between conversions. The model's lag runs and the code-edge record
       read every input after a conversion of an input within 4 LSB of it
       (design notes 13.6)
     - no bench measures the memory; design notes 13.6 give the one run
       that showed it

