# Ramp ADC channel

A 10-bit self-compensating single-slope ADC channel for one image-sensor
column on SKY130, at transistor level. An integrator ramps from VREF_INIT
(0.4 V) to VREF_LAST (1.4 V) in 1024 clocks of 20 MHz while a comparator
watches the sampled column voltage, and the logic captures the trip count.
The ramp's weak-inversion current sink is adapted after every ramp by a
Cf/Cg error network and a follower, so the ramp end holds VREF_LAST over
process, supply and temperature without trim. A test mode converts the two
references, so a tester checks each part's ramp from two codes.

```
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
```

ramp_core (OA1, the ramp source, the error network, OA2 and the CR, Cf and
Cg arrays) is drawn by layout/ramp_core.py and simulated from its extracted
netlist in every bench that uses it. Bias, comparator and phase drivers are
schematics with estimated wire loads.

## Results

All figures below come from one `signoff run` of each configuration on
2026-12-22, run side by side as .ci/run does, on commit 604b1b8. Later
commits change documents, signoff/pending and the record script only, and
the .ci/run of commit e98a74b on a fresh clone (3,436 s) gave the same row
values. Corners
are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and
fast_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows give the range of 10
fixed-seed samples. signoff/ramp_core.toml gave SIGNOFF PASS, and
signoff/adc_channel.toml SIGNOFF OPEN: every row below that is not met
stands in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| ramp_end_error_extracted (mV) | -10 to 10 | -0.34 to 0.82 | -0.31 to 0.92 | 0.42 to 1.40 | extracted ramp_core with mismatch (ramp_core.toml) |
| ramp_end_error (mV) | -10 to 10 | -0.34 to 0.82 | -0.31 to 0.92 | 0.42 to 1.40 | the same runs in adc_channel.toml |
| ramp_end_error_stretch (mV) | -4 to 4, stretch | -0.34 to 0.82 | -0.31 to 0.92 | 0.42 to 1.40 | extracted ramp_core with mismatch |
| adaptation (mV) | at most 2 | below 0.001 | below 0.001 | 0.001 | extracted ramp_core |
| loop_factor | 0.5 to 1.5 | 0.947 | 1.163 | 0.802 | extracted ramp_core |
| dc_error_typical (LSB) | at most 3 | 2 | | | channel with its logic, extracted ramp_core |
| dc_error (LSB) | at most 12 | 2 | 1 | 2 | channel with its logic, extracted ramp_core |
| test_code_init | 0 to 12 | 0 | 0 | 0 | channel with its logic, extracted ramp_core |
| test_code_last | 1011 to 1023 | 1022 | 1022 | 1021 | channel with its logic, extracted ramp_core |
| power (uW) | at most 30 | 24.7 | | | channel, AVDD with IBIAS |
| oa1_stability (deg) | at least 60 | 72.5 | 69.6 | 67.3 | OA1 schematic with the extracted core's loads |
| oa2_stability (deg) | at least 60 | 69.4 | 70.9 | 68.1 | OA2 schematic |
| comparator_stability (deg) | at least 60 | 93.0 | 93.4 | 93.8 | comparator schematic |
| inl, dnl, noise, model_match | | not measured | | | the model is not built yet (pending) |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus RTL bench |
| flow_violations, flow_setup_slack, flow_hold_slack | | not measured | | | the flow script is not built yet (pending) |

The drawn core has zero DRC errors in KLayout's deck and Magic's full rules,
matches its schematic in LVS (199 devices, 24 ports), and carries 2245 fF of
extracted wiring capacitance; its area is 101,900 um2. The same runs printed
these figures without mismatch:

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| settled end error (mV) | -0.42 | -0.32 | 0.17 | extracted ramp_core |
| settled gate voltage (V) | 0.4459 | 0.5326 | 0.3672 | extracted ramp_core |
| span error Vend - Vstart - 1 V (mV) | -0.74 | -0.44 | -0.05 | extracted ramp_core |
| preset gap (mV) | 110.9 | 197.6 | 32.2 | extracted ramp_core |
| ramp start, count 0 from the line (LSB) | 0.89 | 0.92 | 0.88 | extracted ramp_core |
| ramp DNL, worst step less 1 LSB | -0.97 | -1.08 | -1.10 | extracted ramp_core |
| ramp INL, worst distance from the line (LSB) | 0.89 | 0.92 | 0.88 | extracted ramp_core |
| RAMP undershoot at the reset (mV) | 0.21 | 0.18 | 13.4 | extracted ramp_core |
| sink gate overshoot after the first P step (mV) | 14.2 | 15.1 | 6.5 | extracted ramp_core |
| held-end spread over the DC conversions (mV) | 0.048 | 0.048 | 0.036 | channel, extracted ramp_core |
| codes of the five DC inputs (ideal 51 300 512 750 972) | 50 299 511 749 970 | 50 299 511 749 971 | 50 299 510 748 970 | channel, extracted ramp_core |

The ramp's start, DNL and INL are read from one settled ramp sampled at
every count against a line fitted over counts 6 to 1023, so count 0 (the
held start level) carries the step that OA1's input needs once the ramp
runs, which LAT absorbs. From count 1 on, the ramp lies within 0.22 LSB of
its line. The crossings (doc/crossings.rst) and five mismatch samples of
whole conversions (doc/mismatch.rst) are recorded by make targets outside
CI.

The CPU time of one run, on this machine's 8 cores while other runs shared
them: adc about 47 minutes, ramp on the extracted core 35 s, oa1_loop,
oa2_loop and comparator_az about 3 s each, logic 7 s. The adc runs set the
length of the whole `signoff run` of the channel (3,897 s of wall time, with
the five mismatch samples of `make mismatch` running beside it), so
.ci/run takes near an hour against the 30 minutes it aims at; the adc
bench's time points were cut by a third (design notes 8.2).

## Tools

The project needs `signoff`, the project's tested sign-off command, which
judges every row of the specification on the benches defined in
signoff/adc_channel.toml (the channel, kind models) and
signoff/ramp_core.toml (the drawn core, kind analog: DRC, LVS, extraction
and its end error row). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
is listed in signoff/pending. It also needs ngspice 45 with d_cosim and its
Icarus bridge, Icarus Verilog 13, Magic and Netgen (used by signoff's DRC
and LVS), KLayout's Python module (`$PYTHON_EXE`, for the layout script),
OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (platform
sky130hd), GNU make, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT` (sky130A, combined models, sky130_fd_sc_hd Liberty). matplotlib
is needed only for the plots.

## Use

Build the layout of ramp_core (build/gds/ramp_core.gds) and check it:

    make layout
    signoff extract signoff/ramp_core.toml ramp_core

Run the tests (measurement code, model arithmetic, deck rules and the logic
bench):

    make test

Run the model at one corner: it characterises the blocks through signoff's
netlists at that corner, prints INL, DNL, every noise term and the
comparator lag, and at tt compares its codes with the clock-free transistor
channel (about 6 CPU-minutes at tt):

    signoff sim signoff/adc_channel.toml model --corner slow_cold

The run leaves model.json in its folder
(build/signoff/adc_channel.sim.model/spec/model/CORNER/model/), and
`python3 model/codes.py MODEL_JSON VIN ...` prints the codes of chosen
inputs from it.

Run the whole channel at tt, with its logic, and print its codes (about 48
CPU-minutes), or the logic through the stock OpenROAD flow (about 4
CPU-minutes):

    make channel
    make flow

Records outside CI, written under doc/ with failures too: `make crossings`
(the short benches at six crossings of process, supply, temperature and
passives, doc/crossings.rst), `make mismatch` (five mismatch samples of
whole conversions at tt, doc/mismatch.rst), `make model-records` (the model
at every corner with all 1023 code edges, doc/model_records.rst) and
`make linearity` (33 inputs on the clock-free transistor channel at tt
against the model, doc/linearity.rst). `make plots` and `make model-plots`
redraw the datasheet's figures.

`bash .ci/run` builds everything, runs the tests and `signoff run` on each
configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | adc_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice decks, the logic testbench and measure.py, which turns bench samples into figures |
| model/ | the Python model, its characterisation decks and the clock-free transistor comparison |
| flow/ | OpenROAD flow configuration, constraints and the script that runs it and reads its figures |
| layout/ | klayout.db script of ramp_core and its picture |
| signoff/ | adc_channel.toml, ramp_core.toml, the locked limits copies, pending |
| sweeps/ | the crossings and linearity configurations and the script that writes the records |
| doc/ | datasheet, design review, design notes, records, plots and their generators |
| tests/ | tests of the measurement code, model and flow reading, their cases, and the planted faults |
