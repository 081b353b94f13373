# tsense Datasheet

PTAT temperature sensor macro, IHP SG13G2, 3.0 to 3.6 V, −40 to 125 °C

## 1 Design

tsense is a duty-cycled temperature sensor for a processor's thermal loop. It wakes on an enable pin and drives 4.000 mV/K, referred to absolute zero, onto a shared analog monitor bus that an on-die ADC samples. The bus carries 10 pF of wire and a 2 pF sampling capacitor. While the macro is disabled its output is high impedance, so other drivers can own the bus. One gain trim at 60 °C sets the error to within ±3 °C from −40 to 125 °C.

A 1:8 pair of npn13G2 transistors (8 units against 64, each a separate instance) gives ΔVbe, which an NMOS pair with cascoded drains forces across R1. A cascoded PMOS mirror copies the PTAT current into a string of 477 short rppd units, and a 6-level tree of transmission gates hands one of 64 taps to a unity-gain class-AB buffer. The emission coefficient of npn13G2 rises with temperature, so ΔVbe/T rises 2.8 % from −40 to 125 °C. R1 is one long rppd unit and the string is made of short units, whose heads have a different temperature coefficient, so the string-to-R1 ratio falls by about as much and the output at a fixed code stays on a straight line. This curvature compensation sets the design apart. The buffer's Miller capacitors reach the output through transmission gates that open while the macro is disabled.

The block diagram is shown below.

```
 en ──► bias ─────────────── en_i/enb_i, ibp, ibn ─────────────┐
         ▲ vbp, vbpc                                           ▼
     ptat_core ── iout ──► trim_string ── vtap ──► buffer (+) ──► vout ── bus: 10 pF wire + 2 pF sampler
     Q1 8 units, Q8 64 units  477 rppd units       PMOS pair, folded   │
     NMOS pair with cascodes  64-tap gate tree     cascode, class-AB   │
     PMOS cascode mirror, R1     ▲ trim[5:0]       (−) ◄───────────────┘
     start-up branch
```

## 2 Pins

The macro pins are listed below.

| Pin       | Direction | Level          | Function |
|-----------|-----------|----------------|----------|
| vdd       | supply    | 3.0 to 3.6 V   | analog supply |
| vss       | ground    | 0 V            | ground and substrate |
| en        | input     | 0 V / vdd      | high wakes the macro, low powers it down |
| trim[5:0] | input     | 0 V / vdd      | static gain trim code, trim5 is the MSB, 32 is nominal |
| vout      | output    | 0.93 to 1.59 V | PTAT output onto the bus, high impedance while en is low |

## 3 Operating Conditions

The conditions under which the figures of this datasheet hold are listed below.

| Condition | Range |
|-----------|-------|
| Supply vdd | 3.0 to 3.6 V |
| Die temperature | −40 to 125 °C |
| Bus load | 10 pF wire and a 2 pF sampler (phase margin held from 10 to 20 pF) |
| en, trim[5:0] | static CMOS levels at vdd and 0 V, driven through 1 kΩ with 20 ns edges in every bench |
| Trim code | set while en is low and held while the macro is enabled |
| Process | tt at 3.3 V and 27 °C, ss at 3.0 V and −40 °C with worst-case passives and HBT (slow_cold), ff at 3.6 V and 125 °C with best-case passives and HBT (fast_hot) |

Gates driven to 3.6 V exceed the 3.3 V maximum of the process specification (section 13).

## 4 Electrical Characteristics

Every figure below was made by one of the runs listed here. The macro's runs simulate the buffer as Magic extracts it from its layout (capacitance only) and the core, the string and the bias as schematics with estimated wire loads, and the Source column reads "extraction" for them. A figure of the Verilog-A model reads "model".

| Run | Command | Made |
|-----|---------|------|
| S | `signoff run signoff/tsense.toml` in .ci/run on a clean clone (SIGNOFF PASS) | 2026-12-25, commit 0ccd22c, run folder build/signoff/tsense |
| B | `signoff run signoff/buffer.toml` in the same run of .ci/run (SIGNOFF PASS) | 2026-12-25, commit 0ccd22c, run folder build/signoff/buffer |
| A | `make area` | 2026-12-25, commit 4e72dae |

The characteristics are listed below. Minimum and maximum are taken over the three corners without mismatch, and typical is the tt figure, unless the Conditions column names mismatch samples, whose extremes are then taken over every sample. The limits are the specification's, and those marked (project) are the project's own rows.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|-----------|------------|-----|-----|-----|------|-------|--------|-----|
| Trimmed error | −40 to 125 °C at 3.0, the corner's and 3.6 V, no mismatch | 0.32 | 0.32 | 0.83 | °C | ±3 | extraction | S |
| Trimmed error | as above, 20 mismatch samples a corner | 0.10 | | 1.36 | °C | ±3 (stretch ±1.5) | extraction | S |
| Error before trim | code 32, no mismatch | 0.30 | 0.30 | 5.54 | °C | | extraction | S |
| Error before trim | code 32, 20 mismatch samples a corner | 0.30 | | 18.78 | °C | | extraction | S |
| Trim code chosen at 60 °C | no mismatch / 20 mismatch samples a corner | 25 / 11 | 32 | 38 / 50 | | 0 to 63 | extraction | S |
| Output shift after trim when the supply moves to 3.0 or 3.6 V | no mismatch / 20 mismatch samples a corner | 0.021 | 0.021 | 0.040 / 0.248 | °C | ≤ 0.25 (project) | extraction | S |
| Core offset referred to ΔVbe, sigma | tt, 30 mismatch samples | | 0.217 | | mV | ≤ 0.3 | extraction | S |
| Buffer offset (vout − vtap), sigma | tt, 30 mismatch samples | | 1.52 | | mV | ≤ 2 | extraction | S |
| Wake-up, en to within 0.5 °C | bus of 10 pF and 2 pF from 0 V | 1.65 | 1.65 | 1.85 | µs | ≤ 5 (stretch ≤ 2) | extraction | S |
| Wake-up overshoot of vout | as above | 33.0 | 49.9 | 54.2 | mV | | extraction | S |
| Start-up, supply ramp to within 0.5 °C | en high, 1 µs and 100 µs ramps | 1.08 | 1.34 | 1.57 | µs | ≤ 5 | extraction | S |
| Kick recovery to within 1 mV | discharged 2 pF joins the settled bus | 0.183 | 0.217 | 0.256 | µs | ≤ 1 | extraction | S |
| Kick dip | as above | 149.5 | 180.5 | 221.2 | mV | | extraction | S |
| Phase margin | 10 pF bus | 74.2 | 77.3 | 78.8 | ° | ≥ 55 | extraction | S |
| Phase margin | 20 pF bus | 61.8 | 65.6 | 67.7 | ° | ≥ 55 | extraction | S |
| Phase margin, buffer alone | 10 pF bus | 72.4 | 80.5 | 88.2 | ° | | extraction | B |
| Phase margin, buffer alone | 20 pF bus | 60.5 | 68.3 | 75.6 | ° | ≥ 55 (buffer_phase_margin) | extraction | B |
| Unity-gain frequency | 20 pF bus | 1.86 | 2.25 | 2.65 | MHz | | extraction | S |
| Active supply current | tt, 3.3 V, 27 °C | | 153.2 | | µA | ≤ 180 | extraction | S |
| Active supply current | every corner at 3.0 and 3.6 V, end of start-up | 107.3 | 152.0 | 225.4 | µA | | extraction | S |
| Power-down supply current | fast_hot, 3.6 V, 125 °C / tt | | 4.13 | 19.8 | nA | ≤ 200 | extraction | S |
| Disabled output leakage | bus at 0 V, 1.6 V and vdd | 0.27 | 0.27 | 4.51 | nA | ≤ 10 (project) | extraction | S |
| Disabled output capacitance | 1 MHz | 0.382 | 0.382 | 0.386 | pF | ≤ 1 (project) | extraction | S |
| Disabled output charge per volt | bus swung 0 V to vdd or back in 1 µs | 0.392 | 0.394 | 0.398 | pF | ≤ 1 (project) | extraction | S |
| Saturation margin, smallest Vds − Vdsat | every corner at 3.0 and 3.6 V | 109.6 | 130.0 | 130.3 | mV | ≥ 100 (project) | extraction | S |
| Model against transistors | tt, eight temperatures, chosen code | | 0.033 | | °C | ≤ 0.5 | model | S |
| Model's own trimmed error | tt, −40 to 125 °C in 1 °C steps | | 0.298 | | °C | ≤ 3 (project) | model | S |
| Area of the drawn buffer | 169.4 × 319.9 µm | | 54187 | | µm² | | layout | B |
| Area of the macro | drawn buffer and estimated core, string and bias | | 119610 | | µm² | | estimate | A |

## 5 Transfer Line and Production Trim

The nominal transfer line is V = 4.000 mV/K · T, with T in kelvin. It gives the values below.

| T (°C) | −40 | 27 | 60 | 125 |
|--------|-----|----|----|-----|
| V (V)  | 0.9326 | 1.2006 | 1.3326 | 1.5926 |

The output at code k is I_PTAT · R_unit · (414 + k). One code step is one string unit, 1/446 of the gain at code 32 (0.224 %, 0.75 °C at 60 °C), and the 64 codes cover about −24 to +23 °C at 60 °C. The production trim (module tsense/trim.py) reads the output once at a known die temperature, normally 60 °C, at code k and sets

    code = round((414 + k) · V_line(T) / V_measured − 414)

clamped to 0 to 63. A clamped result is reported as such. From the command line the trim reads `python3 -m tsense.trim 1.3326 60 --code 32`. The code is set while the macro is disabled and is held from then on. Over the 63 trim runs of run S the chosen code ranged from 11 to 50 (section 6).

## 6 Accuracy

The error is taken against the nominal line, before trim (at code 32) and after the one-point trim at 60 °C, at eight temperatures from −40 to 125 °C and at the corner's supply, 3.0 V and 3.6 V. The plot below shows it for every corner and every one of the 20 mismatch samples at each (run S, trim bench).

![Error against temperature before and after trim](plots/error.png)

The largest errors are listed below for each corner (run S, trim bench).

| Corner | Code, nominal | Codes over 20 seeds | Error before trim, nominal | Error before trim, worst seed | Error after trim, nominal | Error after trim, worst seed | Supply shift, worst |
|--------|---------------|---------------------|----------------------------|-------------------------------|---------------------------|------------------------------|---------------------|
| tt | 32 | 18 to 44 | 0.30 °C | 12.88 °C (seed 2) | 0.32 °C | 0.92 °C (seed 9) | 0.043 °C (seed 10) |
| slow_cold | 38 | 23 to 50 | 4.99 °C | 14.50 °C (seed 10) | 0.48 °C | 1.36 °C (seed 9) | 0.248 °C (seed 10) |
| fast_hot | 25 | 11 to 37 | 5.54 °C | 18.78 °C (seed 2) | 0.83 °C | 1.30 °C (seed 19) | 0.054 °C (seed 18) |

The model's trimmed error in 1 °C steps, its linearity at every code and a 100-seed mismatch run of the trim bench at tt are in the records (doc/records.md). In that run 97 of the 100 samples gave a trimmed error with a mean of 0.545 °C, a sigma of 0.280 °C and a worst of 1.625 °C (seed 85), and 3 samples failed at −40 °C and 3.6 V (section 13).

## 7 Wake-Up and Kick

The wake-up waveforms below start with the bus held at 0 V until the en edge (run S, wakeup bench). The output is within 0.5 °C of its final value (2 mV at 4 mV/K) at the times listed in section 4.

![Wake-up from a bus at 0 V](plots/wakeup.png)

The output overshoots its final value during wake-up, because the core's current peaks at several times its final value before it settles and the tap follows it. The peaks are listed below (run S: wakeup bench for the output, margin bench for the core, tap and supply, at the corner's supply for the output and at 3.0 and 3.6 V for the others).

| Corner | Wake-up time | vout peak | Overshoot | Core current peak over final, 3.0 / 3.6 V | vtap peak, 3.0 / 3.6 V | Supply peak, 3.0 / 3.6 V |
|--------|--------------|-----------|-----------|-------------------------------------------|------------------------|--------------------------|
| tt | 1.65 µs | 1.250 V | 49.9 mV | 2.83 / 3.77 | 2.41 / 2.90 V | 459 / 670 µA |
| slow_cold | 1.85 µs | 0.951 V | 33.0 mV | 3.92 / 5.77 | 2.46 / 3.00 V | 521 / 766 µA |
| fast_hot | 1.80 µs | 1.669 V | 54.2 mV | 1.83 / 2.22 | 2.31 / 2.69 V | 386 / 565 µA |

The kick waveforms below show a discharged 2 pF cap_cmim joining the settled bus through a kit switch (run S, kick bench).

![Recovery after a 2 pF kick](plots/kick.png)

The dip and the recovery to within 1 mV are listed below (run S, kick bench).

| Corner | Dip below the settled bus | Recovery to within 1 mV |
|--------|---------------------------|-------------------------|
| tt | 180.5 mV | 0.217 µs |
| slow_cold | 149.5 mV | 0.256 µs |
| fast_hot | 221.2 mV | 0.183 µs |

## 8 Loop Gain and Phase

The buffer's loop gain −v(vout)/v(inn) is read in the macro, with the loop broken at the inverting input of tsense_open and the operating point from a pseudo-transient (run S, loop bench). The plot below shows it at 10 and 20 pF.

![Loop gain and phase](plots/loop.png)

The unity-gain frequencies and phase margins are listed below, with the buffer alone beside them (run B, buffer_loop bench, bias lines from 5 µA sources).

| Corner | Unity gain, 10 pF | Phase margin, 10 pF | Unity gain, 20 pF | Phase margin, 20 pF | Buffer alone, phase margin, 10 / 20 pF |
|--------|-------------------|---------------------|-------------------|---------------------|----------------------------------------|
| tt | 2.41 MHz | 77.3° | 2.25 MHz | 65.6° | 80.5° / 68.3° |
| slow_cold | 1.97 MHz | 78.8° | 1.86 MHz | 67.7° | 88.2° / 75.6° |
| fast_hot | 2.88 MHz | 74.2° | 2.65 MHz | 61.8° | 72.4° / 60.5° |

## 9 Supply Current

The supply current follows the PTAT bias. The figures below come from run S: the supply bench (active current averaged 7 to 9 µs after the en edge and power-down current averaged 58 to 68 µs after en falls, with the bus held at 0 V) and the margin bench (at the end of a start-up transient, at 3.0 and 3.6 V).

| Corner | Active, supply bench | Supply, margin bench, 3.0 / 3.6 V | Output quiescent, 3.0 / 3.6 V | Power-down |
|--------|----------------------|-----------------------------------|-------------------------------|------------|
| tt | 153.2 µA | 152.0 / 154.4 µA | 35.6 / 37.3 µA | 4.13 nA |
| slow_cold | not run | 107.3 / 109.5 µA | 25.0 / 26.5 µA | not run |
| fast_hot | 225.4 µA | 222.8 / 225.4 µA | 52.0 / 54.0 µA | 19.81 nA |

## 10 Disabled Output

While en is low the output shows only the junctions of the buffer's output devices and switches. The figures below come from the disabled bench of run S. Leakage is the largest DC current into vout with the bus driven to 0 V, 1.6 V and vdd. Capacitance is read at 1 MHz with a 0.5 V sine around 1.2 V. The charge is the larger charge drawn while another driver swings the bus from 0 V to vdd or back in 1 µs, per volt of vdd. When the enabled macro is disabled with the bus floating on 12 pF, the bus steps by the amount in the last column.

| Corner | Leakage | Capacitance | Charge per volt | Bus step at disable |
|--------|---------|-------------|-----------------|---------------------|
| tt | 0.27 nA | 0.382 pF | 0.394 pF | −26.8 mV |
| slow_cold | 0.85 nA | 0.382 pF | 0.392 pF | −22.8 mV |
| fast_hot | 4.51 nA | 0.386 pF | 0.398 pF | −27.6 mV |

## 11 Area

Only the buffer is drawn. The figures below come from run B (buffer.area_um2) and from run A, which estimates the blocks that are not drawn yet by their device areas scaled with the drawn buffer's packing factor (5.09). These estimates are not layouts, and they leave out the wiring between the blocks.

| Block | Source | Devices | Device area (µm²) | Area (µm²) |
|-------|--------|---------|-------------------|------------|
| buffer | drawn, 169.4 × 319.9 µm | 50 | 10643 | 54187 |
| ptat_core | estimate | 103 | 9900 | 50409 |
| trim_string | estimate | 753 | 2566 | 13067 |
| bias | estimate | 19 | 382 | 1947 |
| macro | drawn buffer and estimates | 925 | 23492 | 119610 |

The device area counts a MOS finger as W × (L + 0.68 µm), an rppd unit as W × (L + 0.86 µm), a cap_cmim as W × L and an npn13G2 unit as its PCell's box (6.70 × 7.11 µm). The buffer's two 60 × 60 µm capacitors make up 68 % of its device area and every finger is its own PCell with routing channels on both sides, so the factor is a rough one, and the core's figure, with its 74 npn units each in its own box, is likely high.

## 12 Behavioural Model

models/tsense.va describes the macro for OpenVAF in continuous time, with the same pins. Its settled output is

    V_out = n(T) · (kT/q) · ln 8 / R1(T) · R_unit(T) · (N0 + code) + V_os(T)

with n, R1, R_unit and the supply current each a quadratic in T − 60 °C and V_os an added quadratic. The code is read from the six trim pins, the core's start-up is a state that rises with core_tau after en goes high, and the buffer is a transconductor with separate source and sink current limits into the bus. While en is low the output shows 0.4 pF and 1 pS. The model bench (benches/model.py) fits the parameters through block runs of the transistor netlist at −40, 60 and 125 °C and through steps at the corner's temperature, then compares the model with the whole macro on transistors at the code that the production trim chooses. The parameters at tt are listed below (run S, model bench, model_parameters.json).

| Parameter | Value at 60 °C | tc1 | tc2 |
|-----------|----------------|-----|-----|
| emission_coefficient | 1.02990 | 168.0 ppm/K | 0.019 ppm/K² |
| r1_ohm | 4713.5 Ω | 187.1 ppm/K | 0.392 ppm/K² |
| unit_ohm | 228.909 Ω | 21.6 ppm/K | 0.344 ppm/K² |
| fixed_units | 413.978 | | |
| offset_volts | 1.05 µV | 0.48 nV/K | −0.013 nV/K² |
| active_current | 169.58 µA | 2915 ppm/K | −0.383 ppm/K² |
| core_tau | 0.246 µs (at 27 °C) | | |
| buffer_gm | 0.182 mS (at 27 °C) | | |
| source_current, sink_current | 21.08 µA, 21.25 µA (at 27 °C) | | |
| off_current | 4.05 nA (at 27 °C) | | |

The model agrees with the transistors within 0.033 °C over the trim bench's eight temperatures at tt (model.error_c, limit 0.5 °C), trims itself to the same code, and its own trimmed error from −40 to 125 °C in 1 °C steps is 0.298 °C. Its wake-up is 1.647 µs against 1.654 µs on transistors at tt. The model holds no supply dependence, mismatch, noise or wake-up overshoot. The equations, the block runs and the comparison are described in the model notes (doc/notes/model.md).

## 13 Limitations

- Gates driven to 3.6 V exceed the 3.3 V maximum of the process specification.
- The Q8 units run at about 0.2 µA each, below the current at which the HBT model's Vbe is characterised above room temperature.
- Only the buffer is drawn. The core, the string and the bias are schematics with estimated wire loads in every run, and their area is an estimate (section 11).
- A supply that slews at 0.6 V/µs moves the output by about 50 mV while it slews (slow_cold, −40 °C), and the output settles to 0.1 mV about 3 µs after the supply stops. No row covers supply transients, so the ADC should not sample during a supply move.
- The supply current peaks at 386 to 766 µA about 11 ns after the en edge, while the enable lines charge, and the core current overshoots before it settles (section 7). The supply must carry these peaks at each wake-up.
- The output overshoots during wake-up (section 7), so a sample taken before the wake-up time reads high.
- In 3 of 100 mismatch samples at tt (doc/records.md, section 3) the start-up branch fires again at −40 °C once the supply reaches 3.6 V, and the core and the output swing by up to 0.75 V about every 2 µs. The start-up detector does not hold its node down against the pull-up there. This is not yet repaired and stands in signoff/pending. The sign-off rows, with 20 samples a corner, do not meet it.
- The noise of the output was not simulated. ngspice has no periodic noise analysis and its devices are silent in transient.
- The remote-diode input mux for hot-spot sensing is a later step and is not designed (signoff/pending).
