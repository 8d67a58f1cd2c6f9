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

## Results

All figures below come from one `signoff run signoff/adc_channel.toml` of
this tree on 2026-12-21 (27 minutes on 8 cores), on the schematic: every
block is simulated from its SPICE netlist with estimated wire loads, since
nothing is drawn yet. Corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Mismatch
rows give the range of 10 fixed-seed samples. The verdict of that run was
SIGNOFF OPEN: every row below that is not met stands in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| ramp_end_error (mV) | -10 to 10 | -1.24 to 2.02 | -2.53 to 0.84 | 0.25 to 3.68 | schematic with mismatch; the specification asks for the extracted core, which is not drawn yet |
| ramp_end_error_stretch (mV) | -4 to 4, stretch | -1.24 to 2.02 | -2.53 to 0.84 | 0.25 to 3.68 | schematic with mismatch |
| adaptation (mV) | at most 2 | below 0.001 | below 0.001 | below 0.001 | schematic |
| loop_factor | 0.5 to 1.5 | 0.982 | 1.207 | 0.834 | schematic |
| dc_error_typical (LSB) | at most 3 | 2 | | | schematic, channel with its logic |
| dc_error (LSB) | at most 12 | 2 | 1 | 4 | schematic, channel with its logic |
| test_code_init | 0 to 12 | 0 | 0 | 0 | schematic, channel with its logic |
| test_code_last | 1011 to 1023 | 1021 | 1023 | 1020 | schematic, channel with its logic |
| power (uW) | at most 30 | 18.4 | | | schematic, AVDD with IBIAS |
| oa1_stability (deg) | at least 60 | 76.1 | 83.1 | 66.7 | schematic |
| oa2_stability (deg) | at least 60 | 76.0 | 77.4 | 74.9 | schematic |
| comparator_stability (deg) | at least 60 | 93.0 | 93.4 | 93.8 | schematic |
| inl, dnl, noise, model_match | | not measured | | | the model is not built yet (pending) |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus RTL bench |
| flow_violations, flow_setup_slack, flow_hold_slack | | not measured | | | the flow script is not built yet (pending) |

The same run printed these figures of the ramp bench without mismatch: the
settled gate voltage is 0.4445 V at tt, 0.5314 V at slow_cold and 0.3656 V at
fast_hot, the span error Vend - Vstart - 1 V is 0.71, -0.19 and 2.48 mV, and
the preset gap is 109.5, 196.4 and 30.6 mV. VPRESET is 0.335 V, 30 mV below
the settled gate voltage found at ff, 1.62 V and 85 C (0.3656 V, one run of
the ramp bench outside CI).

## Tools

The project needs `signoff`, the project's tested sign-off command, which
judges every row of the specification on the benches defined in
signoff/adc_channel.toml. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
is listed in signoff/pending. It also needs ngspice 45 with d_cosim and its
Icarus bridge, Icarus Verilog 13, GNU make, Python 3 with pytest, and the
SKY130 PDK under `$PDK_ROOT` (sky130A, combined models). matplotlib is needed
only for `make plots`.

## Use

Run the whole channel at tt, with its logic, and print its codes (about 28
CPU-minutes):

    make channel

Run the tests (measurement code and the logic bench):

    make test

`bash .ci/run` builds everything, runs the tests and `signoff run` on each
configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | adc_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice decks, the logic testbench and measure.py, which turns bench samples into figures |
| signoff/ | adc_channel.toml, the locked limits copy, pending |
| doc/ | datasheet, design review, design notes, plots and their generator |
| tests/ | tests of measure.py and their cases |
