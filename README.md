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
Cg arrays) is drawn by layout/ramp_core.py, and the comparator by
layout/comparator.py as one cell 25 um wide, so that comparator columns
abut at that pitch. Both are simulated from their extracted netlists in
every bench that uses them. The bias and the phase drivers are schematics
with estimated wire loads.

## Results

The figures below come from the `signoff run` of each configuration inside
one .ci/run on a fresh clone of commit b5b35ef (2026-12-23, empty HOME,
nothing else running), which took 1,413 s. The commits after it change only
the docs. Corners are tt (tt, 1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C).
Mismatch rows give the range of 10 fixed-seed samples. The source column
says whether a figure comes from an extracted layout, a schematic or the
model. All four configurations gave SIGNOFF PASS in that run: every row is
met at every corner and at the six crossings, and the planted faults are
caught.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| ramp_end_error_extracted (mV) | -10 to 10 | -1.58 to 0.61 | -1.69 to 0.55 | -1.12 to 1.15 | extracted ramp_core with mismatch (ramp_core.toml) |
| ramp_end_error (mV) | -10 to 10 | -1.58 to 0.61 | -1.69 to 0.55 | -1.12 to 1.15 | the same runs in adc_channel.toml |
| ramp_end_error_stretch (mV) | -4 to 4, stretch | -1.58 to 0.61 | -1.69 to 0.55 | -1.12 to 1.15 | extracted ramp_core with mismatch |
| adaptation (mV) | at most 2 | below 0.001 | below 0.001 | below 0.001 | extracted ramp_core |
| loop_factor | 0.5 to 1.5 | 0.945 | 1.162 | 0.801 | extracted ramp_core |
| dc_error_typical (LSB) | at most 3 | 0 | | | channel with its logic: extracted core and comparator, schematic bias |
| dc_error (LSB) | at most 12 | 0 | 1 | 1 | the same |
| test_code_init | 0 to 12 | 0 | 0 | 0 | the same |
| test_code_last | 1011 to 1023 | 1023 | 1023 | 1023 | the same |
| power (uW) | at most 30 | 27.4 | | | the same, AVDD with IBIAS |
| oa1_stability (deg) | at least 60 | 69.7 | 64.9 | 62.7 | OA1 as drawn in the extracted core, in a channel with the extracted comparator, loop broken at its input gates |
| oa2_stability (deg) | at least 60 | 70.0 | 71.4 | 68.8 | OA2 schematic with the extracted core's loads |
| comparator_stability (deg) | at least 60 | 89.6 | 90.6 | 89.3 | extracted comparator, loop broken between X and X_GATE |
| comparator_stability_extracted (deg) | at least 60 | 89.6 | 90.6 | 89.3 | the same deck in comparator.toml |
| comparator_width (um) | at most 25, stretch | 25.0 | | | drawn comparator |
| inl (LSB, magnitude) | at most 1.5 | 0.47 | 0.48 | 0.35 | model with the lag of the clock-free channel, both blocks extracted |
| dnl (LSB, magnitude) | at most 0.5 | 0.21 | 0.22 | 0.18 | the same |
| noise (LSB rms) | at most 0.5 | 0.39 | 0.37 | 0.45 | model, estimate from .noise and kT/C |
| model_match (LSB) | at most 2 | 0 | | | model against the clock-free channel, both blocks extracted |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus RTL bench |
| flow_violations | 0 | 0 | | | stock OpenROAD flow, slow and fast corners |
| flow_setup_slack (ns) | at least 0 | 8.49 | | | the same, 5 % derate |
| flow_hold_slack (ns) | at least 0 | 0.195 | | | the same, 5 % derate |

The model's rows are also kept at six crossings of the specification's
ranges (signoff/crossings.toml, including the locked
crossings.limits.toml), in the same run:

| Row | Limit | slow_cold_high | fast_hot_low | ss_passives_low | ff_passives_high | sf_low_hot | fs_low_cold |
|---|---|---|---|---|---|---|---|
| inl_crossings (LSB, magnitude) | at most 1.5 | 0.44 | 0.44 | 0.35 | 0.55 | 0.54 | 0.30 |
| dnl_crossings (LSB, magnitude) | at most 0.5 | 0.21 | 0.17 | 0.19 | 0.24 | 0.24 | 0.19 |
| noise_crossings (LSB rms) | at most 0.5 | 0.36 | 0.44 | 0.40 | 0.40 | 0.40 | 0.40 |

The crossings are ss at 1.98 V and -40 C with R and C high, ff at 1.62 V
and 85 C with R and C low, ss at 1.62 V and -40 C with R and C low, ff at
1.98 V and 85 C with R and C high, sf at 1.62 V and 85 C, and fs at
1.62 V and -40 C; every figure there is from the model with both blocks
extracted.

The codes of the five DC inputs (ideal 51, 300, 512, 750, 972) were 51 300
512 750 972 at tt, 51 300 512 750 973 at slow_cold and 51 300 512 749 971
at fast_hot. The comparator lags the crossing by 2.92 to 3.27 clocks at
512 LSB, as the clock-free channel gives it, and the model solves each
code edge at its own input with that lag. Against the clock-free
channel's own code edges (`make model-edges` on commit 5079ace,
doc/model_edges.rst: edges 1 to 4, 512 and 1020 to 1023 at the three
corners and six crossings, on inputs that the lag does not use), the
model's edges lie within 0.069 LSB at edges 1 to 4 and within 0.255 LSB at
every edge (edge 512 at fast_hot).
The noise terms, the ramp's own shape and the records outside CI are in
doc/datasheet.rst.

The drawn core has zero DRC errors in KLayout's deck and Magic's full rules,
matches its schematic in LVS (218 devices, 24 ports), and measures
101,100 um2. The drawn comparator has zero DRC errors in both decks,
matches in LVS (66 devices after merging, 26 ports), measures 25.0 x
265.8 um (6,645 um2) and carries 578 fF of wiring capacitance, of which
53.7 fF is on X (datasheet, section 5.2).

The gain spread of columns was recorded outside CI (`make gain-spread` on
commit 5079ace; doc/mismatch.rst): over 20 fixed mismatch seeds at tt, with both blocks
extracted, the code of a 1.35 V input (ideal 972) has a mean of 971.90 and
a sigma of 1.92 LSB (worst 977), the VREF_LAST test code a mean of 1022.50
(worst 1019) and the VREF_INIT test code 0 in every seed. Of the 1.96 LSB
sigma of the 1.35 V trip, 0.84 LSB follows the ramp end and 1.69 LSB the
rest, mostly C1/C2.

Four planted faults are caught: OA1's Miller capacitor returned past Rz by
oa1_stability, a Cg unit without its via3 and a C1/C2 column dummy tied
to X by LVS of their cells, and q_share opening on p_ref's edge by the
logic bench. Two planted cases are not caught (tests/faults/missed,
printed by .ci/run): leaving stage 1's 8 fF gate-capacitor load out of the
comparator, and putting an az2 dummy back on the drawn comparator's stage
2, which the model's dnl caught until the model took its lag from the
channel (DNL 0.145 LSB at tt with it; design notes 13.5). Neither moves a
row out of its limit. signoff/pending holds the ramp's distance from its line at
count 1 (0.13 and 0.19 LSB at slow_cold and fast_hot against 0.1) and the
bank of eight columns, which is not built yet.

## Tools

The project needs `signoff`, the project's tested sign-off command, which
judges every row of the specification on the benches defined in
signoff/adc_channel.toml (the channel, kind models),
signoff/crossings.toml (the model's INL, DNL and noise at six crossings
of process, supply, temperature and passives, kind models),
signoff/ramp_core.toml (the drawn core, kind analog: DRC, LVS, extraction
and its end error row) and signoff/comparator.toml (the drawn comparator,
kind analog: DRC, LVS, extraction, its auto-zero margin and its width).
Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
is listed in signoff/pending. It also needs ngspice 45 with d_cosim and its
Icarus bridge, Icarus Verilog 13, Magic and Netgen (used by signoff's DRC
and LVS), KLayout's Python module (`$PYTHON_EXE`, for the layout script),
OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (platform
sky130hd), GNU make, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT` (sky130A, combined models, sky130_fd_sc_hd Liberty). matplotlib
is needed only for the plots.

## Use

Build the layouts of ramp_core and the comparator (build/gds/) and check
them:

    make layout
    signoff extract signoff/ramp_core.toml ramp_core
    signoff extract signoff/comparator.toml comparator

Run the tests (measurement code, model arithmetic, deck rules and the logic
bench):

    make test

Run the model at one corner: it characterises the blocks through signoff's
netlists at that corner, prints INL, DNL with the widths of codes 1 to 4,
every noise term and the comparator lag, which it takes from the clock-free
transistor channel, and at tt compares its codes with that channel (about
8 CPU-minutes at tt):

    signoff sim signoff/adc_channel.toml model --corner slow_cold

The run leaves model.json in its folder
(build/signoff/adc_channel.sim.model/spec/model/CORNER/model/), and
`python3 model/codes.py MODEL_JSON VIN ...` prints the codes of chosen
inputs from it.

Run the whole channel at tt, with its logic, and print its codes (about 18
CPU-minutes), or the logic through the stock OpenROAD flow (about 4
CPU-minutes):

    make channel
    make flow

Records outside CI, written under doc/ with failures too: `make crossings`
(the short benches at the six crossings that signoff/crossings.limits.toml
defines, doc/crossings.rst), `make gain-spread` (20 mismatch seeds of
the clock-free channel at tt, doc/mismatch.rst), `make model-records` (the model
at every corner with all 1023 code edges, doc/model_records.rst),
`make model-edges` (the model's code edges 1 to 4, 512 and 1020 to 1023
against the clock-free channel's at the three corners and six crossings,
doc/model_edges.rst) and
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
| layout/ | klayout.db scripts of ramp_core and the comparator, their shared drawing code and the picture script |
| signoff/ | adc_channel.toml, crossings.toml, ramp_core.toml, comparator.toml, the locked limits copies, pending |
| sweeps/ | the linearity and gain-spread configurations, the gain-spread deck and its phase table, and the script that writes the records (and the crossings' scratch configuration under build/) |
| doc/ | datasheet, design review, design notes, records, plots and their generators |
| tests/ | tests of the measurement code, model and flow reading, their cases, and the planted faults |
