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

The figures below come from the `signoff run` of each configuration inside
one .ci/run on a fresh clone of commit dba62e2 (2026-12-22, empty HOME).
Later commits change the model's output reader, records, documents,
plots, signoff/pending and comment lines of rtl/adc_ctrl.sv only; the
final .ci/run of the last commit is named in its closing note. Corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows
give the range of 10 fixed-seed samples. The source column says whether a
figure comes from the extracted layout of ramp_core, a schematic or the
model.
Both configurations gave SIGNOFF PASS in that run: every row is met at
every corner, and the planted faults are caught.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| ramp_end_error_extracted (mV) | -10 to 10 | -0.34 to 0.82 | -0.31 to 0.92 | 0.42 to 1.40 | extracted ramp_core with mismatch (ramp_core.toml) |
| ramp_end_error (mV) | -10 to 10 | -0.34 to 0.82 | -0.31 to 0.92 | 0.42 to 1.40 | the same runs in adc_channel.toml |
| ramp_end_error_stretch (mV) | -4 to 4, stretch | -0.34 to 0.82 | -0.31 to 0.92 | 0.42 to 1.40 | extracted ramp_core with mismatch |
| adaptation (mV) | at most 2 | below 0.001 | below 0.001 | 0.001 | extracted ramp_core |
| loop_factor | 0.5 to 1.5 | 0.947 | 1.163 | 0.802 | extracted ramp_core |
| dc_error_typical (LSB) | at most 3 | 1 | | | channel with its logic: extracted core, schematic comparator and bias |
| dc_error (LSB) | at most 12 | 1 | 1 | 1 | the same |
| test_code_init | 0 to 12 | 0 | 0 | 0 | the same |
| test_code_last | 1011 to 1023 | 1023 | 1023 | 1023 | the same |
| power (uW) | at most 30 | 27.4 | | | the same, AVDD with IBIAS |
| oa1_stability (deg) | at least 60 | 72.5 | 69.6 | 67.3 | OA1 schematic with the extracted core's loads |
| oa2_stability (deg) | at least 60 | 69.4 | 70.9 | 68.1 | OA2 schematic |
| comparator_stability (deg) | at least 60 | 92.4 | 93.2 | 92.4 | comparator schematic |
| inl (LSB) | at most 1.5 | -0.58 | -0.53 | -0.27 | model |
| dnl (LSB) | at most 0.5 | -0.37 | -0.27 | -0.14 | model |
| noise (LSB rms) | at most 0.5 | 0.39 | 0.37 | 0.42 | model, estimate from .noise and kT/C |
| model_match (LSB) | at most 2 | 0 | | | model against the clock-free channel, extracted core |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus RTL bench |
| flow_violations | 0 | 0 | | | stock OpenROAD flow, slow and fast corners |
| flow_setup_slack (ns) | at least 0 | 8.49 | | | the same, 5 % derate |
| flow_hold_slack (ns) | at least 0 | 0.195 | | | the same, 5 % derate |

The codes of the five DC inputs (ideal 51, 300, 512, 750, 972) were 52 301
513 751 972 at tt, 51 301 513 751 973 at slow_cold and 52 301 513 750 972 at
fast_hot: LAT = 6 places every code edge on the rising ramp, and mid-code
inputs read about one code high (datasheet, section 4.1). The comparator
lags the crossing by 2.8 to 4.4 clocks, and the model carries that lag code
by code into INL and DNL. The noise terms, the ramp's own shape and the
records outside CI are in doc/datasheet.rst. The drawn core has zero DRC
errors in KLayout's deck and Magic's full rules, matches its schematic in
LVS (199 devices, 24 ports), and measures 101,900 um2.

Four planted faults are caught: OA1's Miller capacitor returned past Rz by
oa1_stability, the comparator's stage-1 load left out by the model's dnl,
a Cg unit without its via3 by LVS, and q_share opening on p_ref's edge by
the logic bench. signoff/pending holds two items: the ramp's distance from
its line at count 1 (0.16 and 0.22 LSB at slow_cold and fast_hot against
0.1) and the CI time.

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
