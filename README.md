# tsense: Duty-Cycled PTAT Temperature Sensor, IHP SG13G2

## 1 Design

tsense is a temperature sensor macro for a processor's thermal loop, built on the IHP SG13G2 PDK. It wakes on an enable pin and drives 4.000 mV/K, referred to absolute zero (0.9326 V at −40 °C to 1.5926 V at 125 °C), onto a shared analog monitor bus that an on-die SAR ADC samples. The bus carries 10 pF of wire and a 2 pF sampling capacitor. While the macro is disabled its output is high impedance. One gain trim at 60 °C sets it to ±3 °C from −40 to 125 °C.

A 1:8 pair of diode-connected npn13G2 transistors (8 units against 64, each a separate instance) gives ΔVbe, which an NMOS pair with cascoded drains forces across R1. A cascoded PMOS mirror copies the resulting PTAT current into a string of 477 short rppd units, and a 6-level tree of transmission gates hands one of 64 taps to a unity-gain class-AB buffer. The buffer's folded cascodes are biased from replicas that track temperature, and each Miller capacitor reaches the output through a transmission gate that opens while the macro is disabled, so a disabled macro shows the shared bus only switch and drain junctions. The buffer is drawn by a script (build/gds/buffer.gds, shown in doc/buffer_layout.png), and every row of the macro simulates its Magic extraction. The npn13G2 emission coefficient rises with temperature, so ΔVbe/T rises 2.8 % from −40 to 125 °C (design run `make dr1`, doc/design_runs.md). R1 is one long rppd unit and the string is made of short units, whose head resistance has a different temperature coefficient, so the string-to-R1 ratio falls by about as much and the output at a fixed code stays within 0.05 °C of a straight line.

The block diagram is shown below.

```
 en ──► bias ─────────────── en_i/enb_i, ibp, ibn ─────────────┐
         ▲ vbp, vbpc                                           ▼
     ptat_core ── iout ──► trim_string ── vtap ──► buffer (+) ──► vout ── bus: 10 pF wire + 2 pF sampler
     Q1 8 units, Q8 64 units  477 rppd units       PMOS pair, folded   │
     NMOS pair with cascodes  64-tap gate tree     cascode, class-AB   │
     PMOS cascode mirror, R1     ▲ trim[5:0]       (−) ◄───────────────┘ feedback wire in tsense
     start-up branch
```

The blocks are listed below.

| Block       | File                    | Contents |
|-------------|-------------------------|----------|
| ptat_core   | circuits/ptat_core.sp   | npn pair, NMOS pair with cascodes, R1, PMOS cascode mirror and its bias, output branch, start-up branch, power-down switches |
| trim_string | circuits/trim_string.sp | rppd string, transmission-gate tree, trim inverters (typed out by scripts/gen_trim_string.py) |
| bias        | circuits/bias.sp        | enable buffer, PTAT bias currents for the buffer, power-down switches |
| buffer      | circuits/buffer.sp      | PMOS input pair, folded cascode with replica cascode bias, floating class-AB control, push-pull output, Miller compensation with nulling resistors and bus-side transmission gates, disable switches (drawn by scripts/draw_buffer.py) |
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

The figures below were made by the sign-off run `signoff run signoff/tsense.toml` (the README's test command), on the schematic with estimated wire loads. The limits are the specification's. The trimmed error is the worst over −40 to 125 °C and over 3.0, the corner's and 3.6 V supplies, with the code chosen once at 60 °C by the production trim module.

The results are listed below. Each row is held at tt (3.3 V, 27 °C), slow_cold (ss, 3.0 V, −40 °C, worst-case passives and HBT) and fast_hot (ff, 3.6 V, 125 °C, best-case passives and HBT) unless the Corners column says otherwise, and "20 seeds" means 20 fixed-seed mismatch samples at each of those corners.

| Row | Limit | Worst | Where | Corners | Status |
|-----|-------|-------|-------|---------|--------|
| function_typical: trimmed error, no mismatch | ≤ 3 °C | 0.31 °C | tt | tt | met |
| function_corners: trimmed error, no mismatch | ≤ 3 °C | 0.80 °C | fast_hot | all three | met |
| temperature_error: trimmed error with mismatch | ≤ 3 °C | 1.40 °C | slow_cold, seed 10 | all three, 20 seeds | met |
| temperature_error_stretch | ≤ 1.5 °C | 1.40 °C | slow_cold, seed 10 | all three, 20 seeds | met (stretch) |
| supply_shift: output shift from 3.0 to 3.6 V after trim (project row) | ≤ 0.25 °C | 0.16 °C | slow_cold, seed 10 | all three, 20 seeds | met |
| core_offset_sigma: core offset referred to ΔVbe | σ ≤ 0.3 mV | σ = 0.217 mV | tt | tt, 30 seeds | met |
| buffer_offset_sigma: buffer input offset | σ ≤ 2 mV | σ = 1.57 mV | tt | tt, 30 seeds | met |
| wakeup: en to within 0.5 °C, bus from 0 V | ≤ 5 µs | 1.86 µs | slow_cold | all three | met |
| wakeup_stretch | ≤ 2 µs | 1.86 µs | slow_cold | all three | met (stretch) |
| kick_recovery: to within 1 mV after a discharged 2 pF sampler joins | ≤ 1 µs | 0.26 µs | slow_cold | all three | met |
| phase_margin: buffer loop, 10 and 20 pF bus | ≥ 55° | 65.2° | fast_hot, 20 pF | all three | met |
| startup: to within 0.5 °C after a 1 µs and a 100 µs supply ramp | ≤ 5 µs | 1.56 µs | slow_cold | all three | met |
| active_current | ≤ 180 µA | 154.0 µA | tt | tt | met |
| powerdown_current: bus held at 0 V | ≤ 200 nA | 19.3 nA | fast_hot | fast_hot | met |
| model_agreement: Verilog-A model against transistors | ≤ 0.5 °C | none | | tt | not measured, pending |

The sign-off run ends SIGNOFF OPEN, not PASS, because the model is not written yet and the buffer is not drawn, and signoff/pending lists both with the other parts still to come. Over the 63 trim runs the code chosen at 60 °C ranged from 11 to 50, and the error before trim reached 18.9 °C (fast_hot). The whole CI run (.ci/run, with set-up and unit tests) took 16 minutes (960 s) on 8 cores.

At tt the trimmed output and its error are listed below (from `make main`, the trim bench at tt without mismatch, schematic).

| T (°C) | vout at 3.3 V (V) | Error at 3.0 / 3.3 / 3.6 V (°C) |
|--------|-------------------|---------------------------------|
| −40    | 0.93147           | −0.310 / −0.283 / −0.257        |
| −15    | 1.03159           | −0.277 / −0.251 / −0.228        |
| 10     | 1.13169           | −0.251 / −0.227 / −0.205        |
| 35     | 1.23174           | −0.238 / −0.215 / −0.194        |
| 60     | 1.33173           | −0.239 / −0.217 / −0.198        |
| 85     | 1.43166           | −0.256 / −0.236 / −0.217        |
| 110    | 1.53159           | −0.274 / −0.253 / −0.235        |
| 125    | 1.59171           | −0.246 / −0.223 / −0.203        |

The code stays at 32 at tt, since the error of −0.22 °C at 60 °C is less than half a code step.

## 4 Layout

LAYOUT_PLACEHOLDER

## 5 Use

The project needs the `signoff` command of this machine, which runs the benches and judges them. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason. Two commands do all the set-up on a fresh machine:

```
make main    # the whole macro at typical, trimmed at 60 degC: output and error against temperature
make test    # the buffer drawn, its rule check, unit tests, then signoff run of signoff/buffer.toml and signoff/tsense.toml
```

The main job prints a table of the output and its error at eight temperatures and three supplies. The test command is what CI runs (.ci/run), after it installs what it uses. Both sign-off configurations run whole even when the first fails. Other targets are listed below.

| Target         | What it does |
|----------------|--------------|
| make layout    | draws the buffer as build/gds/buffer.gds (scripts/draw_buffer.py, kit PCells made in $PYTHON_EXE) |
| make rules     | measures rule LU.b and the wide-metal spacing rules on the drawn buffer (scripts/check_rules.py) |
| make buffer    | signoff run signoff/buffer.toml alone |
| make picture   | redraws doc/buffer_layout.png from the layout (scripts/plot_layout.py) |
| make crossings | the block benches at the corner crossings outside CI (crossings/crossings.toml, recorded in doc/crossings.md) |
| make gmid      | rebuilds the gm/ID tables of sg13_hv (doc/gmid_tables.md) |
| make strings   | types out circuits/trim_string.sp again |
| make dr1       | design run: npn pair ΔVbe/T in the macro at −40, 60 and 125 °C |
| make dr8       | design run: NMOS pair drains and source difference at −40, 60 and 125 °C, 3.0 and 3.6 V, at each corner |

## 6 Tests

The unit tests (`make unit`, part of `make test`) are listed below.

| File | What it tests |
|------|---------------|
| tests/test_trim.py | the production trim module: the nominal line, readings whole steps high and low in both orders, clamping at 0 and 63, garbled readings that must raise |
| tests/test_trim_bench.py | the trim bench's own measurements: interpolation, the max − min settling window, the core and follower checks, the worst error and supply shift picked in both orders, garbled readings |
| tests/test_measures.py | the measurement functions of benches/measures.inc and benches/loop_margin.inc, run in ngspice on the known-answer decks of tests/cases, among them the floating outputs of a dead core at −40 and 125 °C |
| tests/test_margin.py | the margin bench's matching of devices to roles by their nets (schematic and extracted netlists), the smallest margin and its device in both orders, garbled netlists |
| tests/test_disabled.py | the disabled bench's leakage, capacitance and charge measurements on a resistor and a capacitor with known answers, garbled input |
| tests/test_rules.py | the rule script on small GDS cases that the test writes: each rule met and missed by a small amount, the worst picked in both orders, missing and garbled files |
| tests/test_generated.py | circuits/trim_string.sp equals what its generator writes, with the right unit and gate counts |

The planted faults are listed below. Each is a patch whose first lines say that it is a deliberate test bug, and the sign-off run applies it to a copy of the project.

| Patch | Fault | Must fail |
|-------|-------|-----------|
| tests/faults/no_startup.patch | the core's start-up branch is removed | function_typical, wakeup, startup, active_current and buffer_offset_sigma (five entries of signoff/tsense.toml) |
| tests/faults/vdd_ties.patch | the layout script wires the buffer's substrate ties to vdd | lvs of signoff/buffer.toml |

## 7 Production Trim

The module tsense/trim.py turns one output reading at a known die temperature into a code. The output is I_PTAT·R_unit·(414 + code), so the code that puts the reading on the nominal line is (414 + k)·V_line(T)/V_measured − 414 for a reading taken at code k, rounded and clamped to 0 to 63. A clamped result is reported as such, and a reading that is not a positive finite voltage, or a temperature outside −40 to 125 °C, raises an error. From the command line: `python3 -m tsense.trim 1.3326 60 --code 32`.

## 8 Simulation Conditions

Every run uses method=gear, reltol=1e-4 and rshunt=1e12 (1 TΩ from each node to ground, at most about 4 nA in all). The npn13G2 units run with self-heating off, which changes their temperature by about 11 mK. Every bench powers the macro up from 0 V in 1 µs with en low and then enables it, because the operating point of the powered, disabled macro does not converge in some mismatch samples. The wakeup bench holds the bus at 0 V through a kit switch until the en edge. Settling times are counted from the en edge, or from the end of the supply ramp in the startup bench. Every bench that enables the macro checks, at its final time, that the voltage across R1 lies within 20 % of ΔVbe and the output within 10 mV of the tap, and a part that fails prints a figure that fails its row (1000 in the figure's unit, 0° of phase margin, −1000 mV of saturation margin, or a seeded draw of 500 to 1500 mV for a sigma row). The trim bench reads the output 7 µs after the en edge, moves the supply to the other ends of its range in 1 µs and reads it 4 µs later, each reading after a 0.5 µs window of at most 0.2 mV max − min. The loop benches take their operating point from a pseudo-transient. The reasons are given in doc/notes/integration.md.

## 9 Limitations

- Gates driven to 3.6 V exceed the 3.3 V maximum of the process specification.
- The Q8 units run at about 0.2 µA each, below the current at which the HBT model's Vbe is characterised above room temperature.
- A supply that slews at 0.6 V/µs moves the output by about 50 mV while it slews (slow_cold, −40 °C, one mismatch sample, from the trim bench's transient rerun by hand on the first cut), and the output settles to 0.1 mV about 3 µs after the supply stops. No row of the specification covers supply transients, so an ADC should not sample during a supply move.
- Only the buffer is drawn. The core, the string and the bias are schematics with estimated wire loads in every run, and the macro's area is not known.
- There is no Verilog-A model yet, so model_agreement is not measured. It stands in signoff/pending with the other parts still to come.
- The loop benches' pseudo-transient from all nodes at 0 V is fragile in the cold, and its step was chosen by runs (integration notes, section 2.17).

## 10 Documents

| Document | Contents |
|----------|----------|
| doc/design_review.rst | findings of the plan reviews and of the first-cut review, with the test or run that covers each |
| doc/crossings.md | the block benches at the corner crossings, with their commands |
| doc/design_runs.md | results of the design runs make dr1 and make dr8 |
| doc/notes/*.md | block notes, the layout notes and the design failures met, with cause and fix |
| doc/buffer_layout.png | the drawn buffer (scripts/plot_layout.py) |
| doc/gmid_tables.md | gm/ID tables (generated by scripts/gmid.py) |
