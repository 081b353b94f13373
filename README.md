# tsense: Duty-Cycled PTAT Temperature Sensor, IHP SG13G2

## 1 Design

tsense is a temperature sensor macro for a processor's thermal loop, built on the IHP SG13G2 PDK. It wakes on an enable pin and drives 4.000 mV/K, referred to absolute zero (0.9326 V at −40 °C to 1.5926 V at 125 °C), onto a shared analog monitor bus that an on-die SAR ADC samples. The bus carries 10 pF of wire and a 2 pF sampling capacitor. While the macro is disabled its output is high impedance. One gain trim at 60 °C sets it to ±3 °C from −40 to 125 °C.

A 1:8 pair of diode-connected npn13G2 transistors (8 units against 64, each a separate instance) gives ΔVbe, which an NMOS pair with cascoded drains forces across R1. A cascoded PMOS mirror copies the resulting PTAT current into a string of 477 short rppd units, and a 6-level tree of transmission gates hands one of 64 taps to a unity-gain class-AB buffer. The buffer's folded cascodes are biased from replicas that track temperature, and each Miller capacitor reaches the output through a transmission gate that opens while the macro is disabled, so a disabled macro shows the shared bus only switch and drain junctions. The core's start-up is limited in voltage: followers drive the pair's gates toward a replica level a few millivolts below their operating value and the mirror's gate to the edge of conduction, so the core never runs far above its final current. A detector holds a copy of the core current against a pull-up current at least seven times smaller, through a Schmitt trigger, releases the branch and raises a run flag. The bias block enables the buffer once a copy of the core current has stayed above a threshold for a set charge after the run flag, 0.15 to 0.4 µs, and latches the enable until en falls, so a dead or cycling core never drives the bus. Until then two amplifiers hold the buffer's free Miller plates at the bus voltage, so an enable onto a bus at 0 V or still charged by another sensor keeps every node within 0.3 V of the rails and does not pull the bus down. The buffer is drawn by a script (build/gds/buffer.gds, shown in doc/buffer_layout.png), and every row of the macro simulates its Magic extraction. The npn13G2 emission coefficient rises with temperature, so ΔVbe/T rises 2.8 % from −40 to 125 °C (design run `make dr1`, doc/design_runs.md). R1 is one long rppd unit and the string is made of short units, whose head resistance has a different temperature coefficient, so the string-to-R1 ratio falls by about as much and the output at a fixed code stays within 0.05 °C of a straight line.

The block diagram is shown below.

```
 en ──► bias ──── en_i/enb_i, ibp, ibn, buf_en/buf_enb (latched on the core's state), hold_p/hold_n ──┐
         ▲ vbp, vbpc   ▲ run   ▲ vout (plate levels follow the bus)                                     ▼
     ptat_core ── iout ──► trim_string ── vtap ──► buffer (+) ──► vout ── bus: 10 pF wire + 2 pF sampler
     Q1 8 units, Q8 64 units  477 rppd units       PMOS pair, folded   │
     NMOS pair with cascodes  64-tap gate tree     cascode, class-AB   │
     PMOS cascode mirror, R1     ▲ trim[5:0]       (−) ◄───────────────┘ feedback wire in tsense
     start-up followers and replicas, current detector, run flag
```

The blocks are listed below.

| Block       | File                    | Contents |
|-------------|-------------------------|----------|
| ptat_core   | circuits/ptat_core.sp   | npn pair, NMOS pair with cascodes, R1, PMOS cascode mirror with its cascode gate from the diode branch, output branch, start-up followers with their replica levels, current detector, Schmitt trigger and run flag, power-down switches |
| trim_string | circuits/trim_string.sp | rppd string, transmission-gate tree, trim inverters (typed out by scripts/gen_trim_string.py) |
| bias        | circuits/bias.sp        | enable buffer, PTAT bias currents for the buffer, buffer enable on the core's state with its latch, Miller plate-level amplifiers that follow the bus, power-down switches |
| buffer      | circuits/buffer.sp      | PMOS input pair, folded cascode with replica cascode bias, floating class-AB control, push-pull output, Miller compensation with nulling resistors and bus-side transmission gates, plate holds at hold_p and hold_n, disable switches (drawn by scripts/draw_buffer.py) |
| tsense_open | circuits/tsense.sp      | the four blocks with their wire load estimates, the buffer's inn a pin |
| tsense      | circuits/tsense.sp      | top level, tsense_open with the unity feedback wire from vout to inn |

## 2 Pins

The macro pins are listed below.

| Pin       | Direction | Level          | Function |
|-----------|-----------|----------------|----------|
| vdd       | supply    | 3.0 to 3.6 V   | analog supply |
| vss       | ground    | 0 V            | ground and substrate |
| en        | input     | 0 V / vdd      | high wakes the macro, low powers it down |
| trim[5:0] | input     | 0 V / vdd      | static gain trim code, trim5 is the MSB, 32 is nominal |
| vout      | output    | 0.93 to 1.59 V | PTAT output onto the bus, high impedance while en is low |

## 3 Results

The figures below were made by the sign-off run `signoff run signoff/tsense.toml` in .ci/run (the README's test command) on a clean clone of commit 3f7900c with an empty HOME and the shared folder beside the clone on 2026-12-26 (run V of the datasheet), which ends SIGNOFF PASS, as does signoff/buffer.toml in the same run, with the lock comparison passed. Every row of the macro simulates the buffer as extracted from its layout (Magic, capacitance only) and the core, the string and the bias as schematics with estimated wire loads, so the Source column reads "extracted buffer" for them. The model rows compare the Verilog-A model, fitted through block runs at the same corner, with the transistors. The limits are the specification's. The trimmed error is the worst over −40 to 125 °C and over 3.0, the corner's and 3.6 V supplies, with the code chosen once at 60 °C by the production trim module. The circuits of commit 3f7900c hold the start-up limited in voltage, the buffer enabled on the core's state and the plate levels that follow the bus (integration notes, section 2.28), so every mismatch seed is a new die against the earlier runs. The commits after 3f7900c change only the area estimate script and its test (rhigh is now sized), documents, signoff/pending, comments of circuits/ptat_core.sp and circuits/bias.sp, and the context lines of tests/faults/replica_narrow.patch, which still makes the start-up overshoot 1.27 at tt (`signoff sim` on a copy with the patch applied); `make layout rules unit` and `signoff lock` pass on a clean clone of commit df6ec82. A second run of .ci/run on a clean clone of df6ec82 (2026-12-26, empty HOME, shared folder beside it) ended SIGNOFF PASS for both configurations, with every row figure of its spec/table.md equal to run V's, in 2472 s on 8 cores and 16,351 s of summed run time (429 unit tests). Commit 55981cb then moves the model bench's 10 % line check of the wake-up reading into tsense/checks.py beside its twins, with the same window and message; the 429 unit tests and `make rules` pass on it, and `signoff sim signoff/tsense.toml model --corner tt` on it gives the run V figures of model_agreement (0.034 °C), model_trimmed_error (0.320 °C) and model_wakeup (0.076 µs). .ci/run was not run again on it.

The results are listed below. Each row is held at tt (3.3 V, 27 °C), slow_cold (ss, 3.0 V, −40 °C, worst-case passives and HBT) and fast_hot (ff, 3.6 V, 125 °C, best-case passives and HBT) unless the Corners column says otherwise, and "20 seeds" means 20 fixed-seed mismatch samples at each of those corners.

| Row | Limit | Worst | Where | Corners | Source | Status |
|-----|-------|-------|-------|---------|--------|--------|
| function_typical: trimmed error, no mismatch | ≤ 3 °C | 0.35 °C | tt | tt | extracted buffer | met |
| function_corners: trimmed error, no mismatch | ≤ 3 °C | 0.87 °C | fast_hot | all three | extracted buffer | met |
| temperature_error: trimmed error with mismatch | ≤ 3 °C | 1.46 °C | slow_cold, seed 14 | all three, 20 seeds | extracted buffer | met |
| temperature_error_stretch | ≤ 1.5 °C | 1.46 °C | slow_cold, seed 14 | all three, 20 seeds | extracted buffer | met (stretch) on the 20 seeds a corner of run V, fails on other mismatch samples, which the trim bench does not run |
| core_offset_sigma: core offset referred to ΔVbe | σ ≤ 0.3 mV | σ = 0.197 mV | tt | tt, 30 seeds | extracted buffer | met |
| buffer_offset_sigma: vout − vtap in the macro | σ ≤ 2 mV | σ = 1.77 mV | tt | tt, 30 seeds | extracted buffer | met |
| wakeup: en to within 0.5 °C, bus from 0 V, no checked net 0.3 V past a rail, vout below 1.75 V | ≤ 5 µs | 1.97 µs | slow_cold | all three | extracted buffer | met |
| wakeup_stretch | ≤ 2 µs | 1.97 µs | slow_cold | all three | extracted buffer | met (stretch) on the nominal die at the three sign-off corners (1.85 µs at tt, 1.87 µs at fast_hot), fails at the slow corner (ss, worst-case passives) at 125 °C and 3.0 V and on some mismatch samples at slow_cold, which the wakeup bench does not run |
| kick_recovery: to within 1 mV after a discharged 2 pF sampler joins | ≤ 1 µs | 0.26 µs | slow_cold | all three | extracted buffer | met |
| phase_margin: buffer loop in the macro, 10 and 20 pF bus | ≥ 55° | 61.7° | fast_hot, 20 pF | all three | extracted buffer | met |
| startup: to within 0.5 °C after a 1 µs and a 100 µs supply ramp | ≤ 5 µs | 3.18 µs | slow_cold | all three | extracted buffer | met |
| active_current | ≤ 180 µA | 152.7 µA | tt | tt | extracted buffer | met |
| powerdown_current: bus held at 0 V | ≤ 200 nA | 24.4 nA | fast_hot | fast_hot | extracted buffer | met |
| model_agreement: Verilog-A model against transistors, eight temperatures | ≤ 0.5 °C | 0.034 °C | tt | tt | model | met |
| buffer_phase_margin: the buffer alone, 10 and 20 pF bus (signoff/buffer.toml, SIGNOFF PASS) | ≥ 55° | 60.4° | fast_hot, 20 pF | all three | extracted buffer | met |

The project's own rows, held in signoff/tsense.toml, are listed below with the same sources.

| Row | Limit | Worst | Where | Corners | Status |
|-----|-------|-------|-------|---------|--------|
| supply_shift: output shift when the supply moves to 3.0 or 3.6 V after trim | ≤ 0.25 °C | 0.056 °C | fast_hot, seed 18 | all three, 20 seeds | met |
| model_trimmed_error: the model trimmed on its own, −40 to 125 °C in 1 °C steps | ≤ 3 °C | 0.320 °C | tt | tt | met (model) |
| model_wakeup: the model's wake-up against the transistors' in the same bench | ≤ 0.2 µs | 0.076 µs | tt | tt | met (model) |
| saturation_margin: smallest Vds − Vdsat of the devices that must saturate | ≥ 100 mV | 101.5 mV | fast_hot, 3.6 V, core NMOS cascode | all three, at 3.0 and 3.6 V | met |
| disabled_leakage: DC current into vout with the bus at 0 V, 1.6 V and vdd | ≤ 10 nA | 4.89 nA | fast_hot | all three | met |
| disabled_capacitance: vout at 1 MHz | ≤ 1 pF | 0.407 pF | fast_hot | all three | met |
| disabled_charge: charge per volt while the bus swings 0 V to vdd and back | ≤ 1 pF | 0.429 pF | fast_hot | all three | met |
| startup_hold: start-up detector's copy current over its pull-up current, core and bias, 3.0 → 3.6 → 3.0 V | ≥ 4 | 7.75 | slow_cold, −40 °C | all three, at −40 and 125 °C | met |
| startup_hold_samples: the same over mismatch | ≥ 4 | 7.73 | tt, −40 °C, seed 7 | tt at −40 °C, 20 seeds | met |
| start_overshoot: peak of the voltage across R1 over its final value, bus from 0 V | ≤ 1.10 | 1.039 | tt | all three | met |
| charged_wakeup: en onto a bus charged to 0.93 and 1.59 V, no buffer node 0.3 V past a rail, vout within 0.8 to 1.75 V, settled to 0.5 °C | ≤ 5 µs | 2.05 µs | slow_cold, 1.59 V | all three | met |

In charged_wakeup the worst excursions were 0.21 V above vdd and 0.12 V below vss (fast_hot), and the output stayed within 0.89 to 1.63 V. From a bus at 0 V the worst excursions were the same, and the output overshot its final value by 16 to 29 mV (peak_v of the wakeup bench). Over the 60 trim runs with mismatch the code chosen at 60 °C ranged from 8 to 45, and the error before trim reached 22.7 °C (fast_hot, seed 6). The eight planted faults of signoff/tsense.toml and the one of signoff/buffer.toml are each caught (section 6). The datasheet (doc/datasheet.md) gives every characteristic of the same run with its minimum, typical and maximum over the corners, the waveforms, the loop gain, the currents, the disabled output, the area and the model's parameters, and the records too long for CI are in doc/records.md.

The whole CI run V (.ci/run on a clean clone of commit 3f7900c with an empty HOME: set-up, layout, rule check, 428 unit tests and both sign-off runs) took 39.6 minutes (2378 s) on 8 cores, 9.6 minutes above the 30 minutes aimed at. The spec check of signoff/tsense.toml took 30.9 minutes (1856 s) and its eight planted faults 7.8 minutes (467 s). The run time of every run of both configurations, summed over their run folders with `make times` (scripts/run_times.py, which takes each run's log's last write less its command file's), is listed below. The sum, 15,590 s, is above the 10,000 s aimed at for a machine with 2 cores, and it stands in signoff/pending.

| Bench | Runs | Run time (s) | Per run (s) |
|-------|------|--------------|-------------|
| trim | 64 | 9338 | 146 |
| buffer_offset (30 seeds and the no_startup fault's 30) | 60 | 1783 | 30 |
| core_offset | 30 | 922 | 31 |
| model (with the r1_short_units fault) | 2 | 804 | 402 |
| startup (with the no_startup fault) | 6 | 649 | 108 |
| wakeup (with the no_startup and replica_narrow faults) | 9 | 438 | 49 |
| disabled | 3 | 346 | 115 |
| loop | 6 | 309 | 51 |
| margin | 6 | 202 | 34 |
| charged_wakeup | 6 | 200 | 33 |
| supply (with the no_startup fault) | 3 | 199 | 66 |
| hold (with the hold_copy_narrow fault) | 32 | 189 | 6 |
| kick | 3 | 180 | 60 |
| buffer_loop (signoff/buffer.toml) | 6 | 33 | 5 |
| total | 236 | 15590 | |

The runs ran 8 at a time, which makes each of them slower than alone. Against the previous clean-clone run of .ci/run (commit e14475c, 2070 s, 13,526 s summed), the trim bench took 15 % longer a run (146 against 127 s), which was not traced further, the startup bench's slow ramp now steps at most 20 ns (integration notes, section 2.28), the model bench gained a 12 µs wake-up of the macro, and the wakeup bench gained its rail checks and a third run for the replica_narrow fault. The trim bench carries each temperature's operating point from its neighbours instead of a new power-up (integration notes, section 2.26), and its nodesets leave out the string's unit chain (section 2.27). Static readings of the trim rows from DC sweeps and operating points were tried and dropped, because each sweep or operating point from nodesets costs more at its start than the transient it would replace (same section). The trim bench is 60 % of CI's run time.

## 4 Layout

The buffer is drawn by scripts/draw_buffer.py with the kit's PCells, one finger a cell, in rows with a routing channel on each side: the input pair as a common-centroid array with dummies, the sinks, cascodes, mirrors and output devices interdigitated with dummies, the Miller capacitors and nulling resistors mirrored about the centre, and substrate and NWell ties every 24 µm. In each routing channel stack_n and vab_n run at the edge beside vss, away from enb and plate_p, since the enable edge coupled into them when the tracks were in alphabetical order (layout notes, section 4.2). The placement, wiring and design failures of the layout are described in doc/notes/layout.md. The figures below come from the sign-off run of signoff/buffer.toml in the clean-clone CI run of commit 65c5f47 (SIGNOFF PASS), and from `make rules` in the same run.

| Figure | Value |
|--------|-------|
| Cell | 171.8 × 322.3 µm (55371 µm²) |
| KLayout DRC, kit deck | 0 violations (density and antenna rules not run) |
| netgen LVS against circuits/buffer.sp | match |
| Extracted wiring capacitance (Magic, capacitance only) | 2477 fF |
| LU.b, worst distance from N+ to a substrate tie | 11.27 µm (limit 20 µm) |
| Wide-metal spacing, smallest margin | 6.40 µm (M5.f, between the capacitor plates) |

The row buffer_phase_margin of the extracted buffer alone (bench buffer_loop, bias lines fed from 5 µA sources with 10 MΩ in parallel, inp at 1.2 V) is listed below.

| Corner | 10 pF bus | 20 pF bus | Unity-gain frequency, 20 pF |
|--------|-----------|-----------|-----------------------------|
| tt | 80.4° | 68.2° | 2.39 MHz |
| slow_cold | 88.1° | 75.5° | 2.61 MHz |
| fast_hot | 72.2° | 60.4° | 2.11 MHz |

## 5 Use

The project needs the `signoff` command of this machine, which runs the benches and judges them. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason. Two commands do all the set-up on a fresh machine:

```
make main    # the whole macro at typical, trimmed at 60 degC: output and error against temperature
make test    # the buffer drawn, its rule check, unit tests, then signoff run of signoff/buffer.toml and signoff/tsense.toml
```

The main job prints a table of the output and its error at eight temperatures and three supplies. The test command is what CI runs (.ci/run), after it installs what it uses. Both sign-off configurations run whole even when the first fails. Other targets are listed below.

| Target         | What it does |
|----------------|--------------|
| make layout    | draws the buffer as build/gds/buffer.gds (scripts/draw_buffer.py, kit PCells made in $PYTHON_EXE; stops with an error when $PYTHON_EXE is unset or has no klayout module) |
| make times     | the run time of each bench summed over its run folders, faults included, for the last sign-off runs in build/signoff (scripts/run_times.py) |
| make rules     | measures rule LU.b and the wide-metal spacing rules on the drawn buffer (scripts/check_rules.py) |
| make buffer    | signoff run signoff/buffer.toml alone |
| make picture   | redraws doc/buffer_layout.png from the layout (scripts/plot_layout.py) |
| make plots     | draws the datasheet plots doc/plots/*.png from the sign-off run in build/signoff/tsense (scripts/plot_datasheet.py) |
| make area      | the drawn buffer's area and an estimate of the blocks not drawn yet, scaled by the buffer's packing factor (scripts/estimate_area.py) |
| make crossings | the block benches at the corner crossings outside CI, every bench run even when one misses a row (crossings/crossings.toml, recorded in doc/crossings.md) |
| make record-model-linearity | the model bench at tt, then the model's line at every code from −40 to 125 °C in 1 °C steps (recorded in doc/records.md) |
| make record-model-corners | the model bench at tt, slow_cold and fast_hot, each without mismatch and with 5 samples (recorded in doc/records.md) |
| make record-mismatch | the trim bench at tt with 100 mismatch samples, 34 minutes with 7 runs at once (`JOBS=7`; 3 unless given; recorded in doc/records.md) |
| make record-startup-hold | the hold_macro bench (the whole macro enabled at 3.0 V, then moved to 3.6 V and back) at tt and −40 °C with 100 mismatch samples, through records/startup_hold.toml, about 14 minutes with 3 runs at once (`HOLD_SAMPLES=3` for a short trial; recorded in doc/records.md) |
| make record-acquisition | the acquisition bench (a discharged 2 pF sampler on the bus for 200, 400 or 1000 ns of every period at 250 kS/s, 500 kS/s and 1 MS/s, ten conversions, 1000 ns at 1 MS/s left out) at tt, slow_cold and fast_hot, through records/acquisition.toml, about 17 minutes with 2 runs at once (recorded in doc/records.md) |
| make gmid      | rebuilds the gm/ID tables of sg13_hv (doc/gmid_tables.md) |
| make strings   | types out circuits/trim_string.sp again |
| make dr1       | design run: npn pair ΔVbe/T in the macro at −40, 60 and 125 °C |
| make dr8       | design run: NMOS pair drains and source difference at −40, 60 and 125 °C, 3.0 and 3.6 V, at each corner |
| make r1-open   | design run: R1 left open on a copy of the circuits (tests/faults/r1_open.patch), an enable onto a bus charged to 1.2 V for 20 µs at tt, the bus's drift and whether the buffer was enabled (benches/undriven.sp, integration notes, section 2.28) |

The plot script reads the trim sweeps and the waveform files of the wakeup, kick and loop benches (section 8), and fails without drawing anything when a file is missing or garbled or a corner of the specification has no nominal run. Each plot names its run folder and which cells were simulated as extracted. For trial runs, `--trim`, `--wakeup`, `--kick` and `--loop` each take another run folder, such as build/signoff/tsense.sim.wakeup of `signoff sim`, and `--corners tt` narrows the corners that must be present.

The SAR ADC that samples the bus must give it at least 400 ns of acquisition, which keeps the sampled value within 1 mV (0.25 °C) of the settled bus at every corner and at 250 kS/s to 1 MS/s, while 200 ns leaves it 1.86 mV off at tt and 3.57 mV off at slow_cold (record run of `make record-acquisition` at commit 839b6db with uncommitted changes, Records Outside CI, section 5, extracted buffer). The datasheet gives the shortest acquisition time for each corner (section 7).

## 6 Tests

The unit tests (`make unit`, part of `make test`) are listed below.

| File | What it tests |
|------|---------------|
| tests/test_trim.py | the production trim module: the nominal line, readings whole steps high and low in both orders, clamping at 0 and 63, garbled readings that must raise |
| tests/test_trim_bench.py | the trim bench's own measurements: interpolation, the max − min settling window, the core and follower checks, the worst error and supply shift picked in both orders, garbled readings |
| tests/test_measures.py | the measurement functions of benches/measures.inc and benches/loop_margin.inc, run in ngspice on the known-answer decks of tests/cases, among them the floating outputs of a dead core at −40 and 125 °C, the hold ratio (the smallest in every position, missing readings), the charged wake-up's rail excursions, output window and settling (both orders, each bound, a missing node), and the acquisition bench's worst sample (both orders, above and below), its window spread and its checks (a failing part, a moving bus, missing readings and nodes) |
| tests/test_margin.py | the margin bench's matching of devices to roles by their nets (schematic and extracted netlists), the smallest margin and its device in both orders, garbled netlists |
| tests/test_disabled.py | the disabled bench's leakage, capacitance and charge measurements on a resistor and a capacitor with known answers, garbled input |
| tests/test_rules.py | the rule script on small GDS cases that the test writes: each rule met and missed by a small amount, the worst picked in both orders, missing and garbled files |
| tests/test_generated.py | circuits/trim_string.sp equals what its generator writes, with the right unit and gate counts |
| tests/test_model.py | the model's fits through three points (known answers, either order, bad points), the compiled model against its own equations at several temperatures and at each trim pin, a broken model source that must fail, the model bench's crossing, settling, slope, average and worst-difference readings with known answers in both orders, the enable sequence's flag timing and parameters on synthetic waveforms with missing events that must fail, the wake-up's checks on good and failing parts, and short runs of the compiled model's enable timing and core start-up |
| tests/test_estimate_area.py | the area estimate on small netlists and GDS cells with known device areas and packing factors, the kit's MOS and rppd extensions and the npn13G2 footprint read from its PCells, unknown devices and garbled netlists that must fail |
| tests/test_plot_datasheet.py | the plot script's readers: run folder names, the trim sweep, the waveform files (one written by ngspice) with known edges, dips and gains, missing and garbled inputs that must fail before any plot is drawn |
| tests/test_run_times.py | the run-time sums of a sign-off output by bench (known times set on small run folders, faults' folders, the largest picked in both orders) and the run-by-run comparison of two trim outputs, missing, garbled and unreadable logs that must fail |
| tests/test_pcell_python.py | the check of $PYTHON_EXE before the layout is drawn: unset, missing, without the klayout module, and with it |
| tests/test_draw_buffer.py | the layout script's track order, which puts stack_n and vab_n at the edge of their channels beside vss |
| tests/test_records.py | the record summaries: figures read from run logs, failed runs told from failed parts, missing, repeated and garbled figures, missing or extra samples, mean, sigma and the worst picked in both orders, the line fit and its deviation on known answers, the start-up hold record's smallest ratio and fired samples, the options and sentences the record scripts share |

The planted faults are listed below. Each is a patch whose first lines say that it is a deliberate test bug, and the sign-off run applies it to a copy of the project. tests/faults/r1_open.patch, which leaves R1 open, serves the design run `make r1-open` and no row.

| Patch | Fault | Must fail |
|-------|-------|-----------|
| tests/faults/no_startup.patch | the core's start-up followers and cascode lift are removed | function_typical, wakeup, startup, active_current and buffer_offset_sigma (five entries of signoff/tsense.toml) |
| tests/faults/replica_narrow.patch | the start-up's replica of the NMOS pair is drawn at a quarter of its width, so the replica level sits above x | start_overshoot |
| tests/faults/hold_copy_narrow.patch | the start-up detector's copy device xmhc is drawn at an eighth of its width | startup_hold |
| tests/faults/r1_short_units.patch | R1 is drawn as 21 short rppd units, the string's own geometry, so the string-to-R1 ratio loses its temperature coefficient | model_trimmed_error (the model's own trimmed error, from block runs of the changed core) |
| tests/faults/vdd_ties.patch | the layout script wires the buffer's substrate ties to vdd | lvs of signoff/buffer.toml |

## 7 Production Trim

The module tsense/trim.py turns one output reading at a known die temperature into a code. The output is I_PTAT·R_unit·(414 + code), so the code that puts the reading on the nominal line is (414 + k)·V_line(T)/V_measured − 414 for a reading taken at code k, rounded and clamped to 0 to 63. A clamped result is reported as such, and a reading that is not a positive finite voltage, or a temperature outside −40 to 125 °C, raises an error. From the command line: `python3 -m tsense.trim 1.3326 60 --code 32`.

## 8 Simulation Conditions

Every run uses method=gear, reltol=1e-4 and rshunt=1e12 (1 TΩ from each node to ground, at most about 4 nA in all). The npn13G2 units run with self-heating off, which changes their temperature by about 11 mK. Every bench powers the macro up from 0 V in 1 µs with en low and then enables it, because the operating point of the powered, disabled macro does not converge in some mismatch samples. The trim bench does so once, at 60 °C, and starts each trimmed point from the operating point at its temperature, which ngspice finds from nodesets that carry the state of the neighbouring points (integration notes, section 2.26). The nodesets leave out the string's unit chain, which the string current sets, because every nodeset costs a pass over all nodes in each iteration (integration notes, section 2.27). Static readings from DC sweeps and operating points were tried for the trim rows and dropped, because the start of each costs more than the transient it would replace (same section). The wakeup bench holds the bus at 0 V through a kit switch until the en edge, checks the same nets as the charged_wakeup bench against the rails, and prints the peak of the voltage across R1 over its final value. Settling times are counted from the en edge, or from the end of the supply ramp in the startup bench. Every bench that enables the macro checks, at its final time, that the voltage across R1 lies within 20 % of ΔVbe and the output within 10 mV of the tap, and a part that fails prints a figure that fails its row (1000 in the figure's unit, 0° of phase margin, −1000 mV of saturation margin, or a seeded draw of 500 to 1500 mV for a sigma row). The trim bench reads its start-up 7 µs after the en edge and each carried point 1 µs after its start, moves the supply to the other ends of its range in 1 µs and reads it 4 µs later, each reading after a 0.5 µs window of at most 0.2 mV max − min. A carried point whose operating point fails, or whose reading fails a check, is taken again from a power-up and read as the start-up is. The trim and model benches ramp the supply in ten straight pieces of 100 ns, which crosses the ramp in short steps (integration notes, section 2.18). A transient that crosses the buffer's delayed enable steps at most 50 ns (20 ns in the loop bench's start-up), and the carried points of the trim bench at most 100 ns (integration notes, section 2.25). The loop bench takes its operating point from nodesets that ngspice writes at the end of a start-up transient (integration notes, section 2.24). The charged_wakeup bench holds the bus at 0.93 or 1.59 V through a kit switch that opens at the en edge, and checks every net that the buffer's extraction keeps by name, the bias lines and the enable lines against the rails from the en edge on. The startup bench's 100 µs ramp steps at most 20 ns (integration notes, section 2.28). The reasons are given in doc/notes/integration.md.

The wakeup, kick and loop benches also write their waveforms into their run folders for the datasheet plots, and print the peaks of the transients as figures that no row judges. The files and figures are listed below. The waveforms are interpolated onto an even time grid to keep the files small, and the peaks are measured on the simulator's own time points.

| Bench  | File            | Columns                                   | Extra figures |
|--------|-----------------|-------------------------------------------|---------------|
| wakeup | wakeup_wave.dat | time, en, vout, line (4 mV/K at the die temperature), 20 ns apart from 0.2 µs before the en edge to the end | peak_v (highest vout after the en edge), overshoot_mv (peak_v over the final vout) |
| kick   | kick_wave.dat   | time, gate (the sampler switch's gate), vout, final (the settled bus), 2 ns apart from 0.1 µs before to 1.1 µs after the kick | dip_mv (depth of the lowest vout after the kick below the settled bus) |
| loop   | loop_gain.dat   | frequency, loop_db, loop_deg (the loop gain −v(vout)/v(inn) at the run's cbus) | none |

## 9 Limitations

- Gates driven to 3.6 V exceed the 3.3 V maximum of the process specification.
- The Q8 units run at about 0.2 µA each, below the current at which the HBT model's Vbe is characterised above room temperature.
- A supply that slews at 0.6 V/µs moves the output by about 50 mV while it slews (slow_cold, −40 °C, one mismatch sample, from the trim bench's transient rerun by hand on the first cut), and the output settles to 0.1 mV about 3 µs after the supply stops. No row of the specification covers supply transients, so an ADC should not sample during a supply move.
- Only the buffer is drawn. The core, the string and the bias are schematics with estimated wire loads in every run, and their area is an estimate (`make area`). The redraw of the buffer for the layout findings LR1 to LR5 is not done (signoff/pending).
- The wake-up stretch goal of 2 µs is met on the nominal die at the three sign-off corners. It fails at the slow corner (ss, worst-case passives) at 125 °C and 3.0 V and on some mismatch samples at slow_cold, neither of which the wakeup bench or `make crossings` runs. The start-up's replica level follows the core's operating point at the sign-off corners, but its current flows in rhigh and rppd while the core's is set by R1 in rppd alone. At the crossings with the passives of the other corner the wake-up misses the stretch goal (tt_wcs, fast_hot_wcs) and the voltage across R1 peaks above 1.10 times its final value (slow_cold_bcs), and at −40 °C and 3.6 V it peaks at up to 1.24 times (doc/crossings.md, signoff/pending).
- With R1 left open the buffer is never enabled, but the charged bus moves by about 21 mV while the dead core's start-up fires again and again (integration notes, section 2.28, signoff/pending).

## 10 Documents

| Document | Contents |
|----------|----------|
| doc/design_review.rst | findings of the plan reviews, of the first-cut review, of the start-up record and of the later reviews, with the test or run that covers each |
| doc/crossings.md | the block benches at the corner crossings, with their commands |
| doc/records.md | the records too long for CI (model linearity, model trim over corners, 100 mismatch seeds of the trim bench, 100 seeds of the macro's start-up hold, the ADC's acquisition time), with their commands |
| doc/design_runs.md | results of the design runs make dr1 and make dr8 |
| doc/datasheet.md | the datasheet: characteristics over corners, transfer line and trim, accuracy, dynamics, currents, the disabled output, area, the model, limitations |
| doc/notes/*.md | block notes (each opening with its governing equation and the model against the macro), the model notes, the layout notes and the design failures met, with cause and fix |
| doc/buffer_layout.png | the drawn buffer (scripts/plot_layout.py) |
| doc/gmid_tables.md | gm/ID tables (generated by scripts/gmid.py) |
