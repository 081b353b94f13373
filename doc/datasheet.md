# tsense Datasheet

PTAT temperature sensor macro, IHP SG13G2, 3.0 to 3.6 V, −40 to 125 °C

## 1 Design

tsense is a duty-cycled temperature sensor for a processor's thermal loop. It wakes on an enable pin and drives 4.000 mV/K, referred to absolute zero, onto a shared analog monitor bus that an on-die ADC samples. The bus carries 10 pF of wire and a 2 pF sampling capacitor. While the macro is disabled its output is high impedance, so other drivers can own the bus. One gain trim at 60 °C sets the error to within ±3 °C from −40 to 125 °C.

A 1:8 pair of npn13G2 transistors (8 units against 64, each a separate instance) gives ΔVbe, which an NMOS pair with cascoded drains forces across R1. A cascoded PMOS mirror copies the PTAT current into a string of 477 short rppd units, and a 6-level tree of transmission gates hands one of 64 taps to a unity-gain class-AB buffer. The emission coefficient of npn13G2 rises with temperature, so ΔVbe/T rises 2.8 % from −40 to 125 °C. R1 is one long rppd unit and the string is made of short units, whose heads have a different temperature coefficient, so the string-to-R1 ratio falls by about as much and the output at a fixed code stays on a straight line. This curvature compensation sets the design apart. The buffer's Miller capacitors reach the output through transmission gates that open while the macro is disabled.

The core's start-up branch is controlled by a detector that compares currents. A copy of the core current is held against a pull-up current at least four times smaller, and a Schmitt trigger turns the comparison into the run flag, which is high once the core carries its current. The bias block enables the buffer only after a delay that follows the run flag, about 1.7 µs at tt, which a PTAT copy of the core current sets by charging a 0.6 pF capacitor. Until then the buffer's output stays high impedance, so a charged bus is not pulled toward the tap while the core starts. From the en edge until the buffer is enabled, a resistor divider in the bias block holds the free plates of the Miller capacitors at 0.5 and 0.3 of the supply (hold_p and hold_n), so closing the plate switches onto the bus leaves the output devices near off.

The block diagram is shown below.

```
 en ──► bias ── en_i/enb_i, ibp, ibn, buf_en/buf_enb, hold_p/hold_n ──┐
         ▲ vbp, vbpc, run      run delay, plate divider                ▼
     ptat_core ── iout ──► trim_string ── vtap ──► buffer (+) ──► vout ── bus: 10 pF wire + 2 pF sampler
     Q1 8 units, Q8 64 units  477 rppd units       PMOS pair, folded   │
     NMOS pair with cascodes  64-tap gate tree     cascode, class-AB   │
     PMOS cascode mirror, R1     ▲ trim[5:0]       (−) ◄───────────────┘
     start-up branch, current detector, run flag
```

## 2 Pins

The macro pins are listed below.

| Pin       | Direction | Level          | Function |
|-----------|-----------|----------------|----------|
| vdd       | supply    | 3.0 to 3.6 V   | analog supply |
| vss       | ground    | 0 V            | ground and substrate |
| en        | input     | 0 V / vdd      | high wakes the macro, low powers it down |
| trim[5:0] | input     | 0 V / vdd      | static gain trim code, trim5 is the MSB, 32 is nominal |
| vout      | output    | 0.93 to 1.59 V | PTAT output onto the bus, high impedance while en is low and until the buffer is enabled |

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
| T | `signoff run signoff/tsense.toml` in .ci/run on a clean clone with an empty HOME (SIGNOFF PASS) | 2026-12-26, commit 65c5f47, run folder build/signoff/tsense |
| U | `signoff run signoff/buffer.toml` in the same run of .ci/run (SIGNOFF PASS) | 2026-12-26, commit 65c5f47, run folder build/signoff/buffer |
| A | `make area` | 2026-12-26, commit 045761a, whose circuits and layout script are those of 65c5f47 |

The characteristics are listed below. Minimum and maximum are taken over the three corners without mismatch, and typical is the tt figure, unless the Conditions column names mismatch samples, whose extremes are then taken over every sample. The limits are the specification's, and those marked (project) are the project's own rows.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|-----------|------------|-----|-----|-----|------|-------|--------|-----|
| Trimmed error | −40 to 125 °C at 3.0, the corner's and 3.6 V, no mismatch | 0.32 | 0.32 | 0.83 | °C | ±3 | extraction | T |
| Trimmed error | as above, 20 mismatch samples a corner | 0.09 | | 1.13 | °C | ±3 (stretch ±1.5) | extraction | T |
| Error before trim | code 32, no mismatch | 0.30 | 0.30 | 5.54 | °C | | extraction | T |
| Error before trim | code 32, 20 mismatch samples a corner | 0.72 | | 22.23 | °C | | extraction | T |
| Trim code chosen at 60 °C | no mismatch / 20 mismatch samples a corner | 25 / 13 | 32 | 38 / 59 | | 0 to 63 | extraction | T |
| Output shift after trim when the supply moves to 3.0 or 3.6 V | no mismatch / 20 mismatch samples a corner | 0.021 / 0.019 | 0.021 | 0.042 / 0.054 | °C | ≤ 0.25 (project) | extraction | T |
| Core offset referred to ΔVbe, sigma | tt, 30 mismatch samples | | 0.160 | | mV | ≤ 0.3 | extraction | T |
| Buffer offset (vout − vtap), sigma | tt, 30 mismatch samples | | 1.46 | | mV | ≤ 2 | extraction | T |
| Wake-up, en to within 0.5 °C | bus of 10 pF and 2 pF from 0 V | 1.59 | 2.26 | 3.33 | µs | ≤ 5 (stretch ≤ 2, missed) | extraction | T |
| Wake-up overshoot of vout | as above | 64.4 | 162.2 | 263.9 | mV | | extraction | T |
| Wake-up onto a charged bus, en to within 0.5 °C | 12 pF bus at 0.93 or 1.59 V | 1.57 | 2.33 | 3.47 | µs | ≤ 5 (project) | extraction | T |
| Start-up, supply ramp to within 0.5 °C | en high, 1 µs and 100 µs ramps | 1.57 | 2.41 | 3.66 | µs | ≤ 5 | extraction | T |
| Start-up detector, copy over pull-up current | supply 3.0, 3.6 and 3.0 V, −40 °C, no mismatch | 7.75 | 7.94 | 8.28 | | ≥ 4 (project) | schematic | T |
| Start-up detector, copy over pull-up current | as above, 125 °C | 21.01 | 21.51 | 22.36 | | ≥ 4 (project) | schematic | T |
| Start-up detector, copy over pull-up current | tt, −40 °C, 20 mismatch samples | 7.48 | | 8.17 | | ≥ 4 (project) | schematic | T |
| Kick recovery to within 1 mV | discharged 2 pF joins the settled bus | 0.183 | 0.221 | 0.256 | µs | ≤ 1 | extraction | T |
| Kick dip | as above | 149.4 | 180.4 | 221.2 | mV | | extraction | T |
| Phase margin | 10 pF bus | 74.1 | 77.2 | 78.6 | ° | ≥ 55 | extraction | T |
| Phase margin | 20 pF bus | 61.7 | 65.5 | 67.6 | ° | ≥ 55 | extraction | T |
| Phase margin, buffer alone | 10 pF bus | 72.2 | 80.4 | 88.1 | ° | | extraction | U |
| Phase margin, buffer alone | 20 pF bus | 60.4 | 68.2 | 75.5 | ° | ≥ 55 (buffer_phase_margin) | extraction | U |
| Unity-gain frequency | 20 pF bus | 1.86 | 2.25 | 2.65 | MHz | | extraction | T |
| Active supply current | tt, 3.3 V, 27 °C | | 155.2 | | µA | ≤ 180 | extraction | T |
| Active supply current | every corner at 3.0 and 3.6 V, end of start-up | 108.6 | 154.2 | 228.8 | µA | | extraction | T |
| Power-down supply current | fast_hot, 3.6 V, 125 °C / tt | | 4.58 | 22.0 | nA | ≤ 200 | extraction | T |
| Disabled output leakage | bus at 0 V, 1.6 V and vdd | 0.12 | 0.12 | 4.50 | nA | ≤ 10 (project) | extraction | T |
| Disabled output capacitance | 1 MHz | 0.381 | 0.383 | 0.387 | pF | ≤ 1 (project) | extraction | T |
| Disabled output charge per volt | bus swung 0 V to vdd or back in 1 µs | 0.393 | 0.394 | 0.399 | pF | ≤ 1 (project) | extraction | T |
| Saturation margin, smallest Vds − Vdsat | every corner at 3.0 and 3.6 V | 109.6 | 130.0 | 130.3 | mV | ≥ 100 (project) | extraction | T |
| Model against transistors | tt, eight temperatures, chosen code | | 0.033 | | °C | ≤ 0.5 | model | T |
| Model's own trimmed error | tt, −40 to 125 °C in 1 °C steps | | 0.299 | | °C | ≤ 3 (project) | model | T |
| Area of the drawn buffer | 171.8 × 322.3 µm | | 55367 | | µm² | | layout | U |
| Area of the macro | drawn buffer and estimated core, string and bias | | 126596 | | µm² | | estimate | A |

The start-up detector rows simulate the core and the bias alone, both as schematics, and the Source column reads "schematic" for them. The noise of the output was not simulated, because ngspice has no periodic noise analysis and its devices are silent in transient.

## 5 Transfer Line and Production Trim

The nominal transfer line is V = 4.000 mV/K · T, with T in kelvin. It gives the values below.

| T (°C) | −40 | 27 | 60 | 125 |
|--------|-----|----|----|-----|
| V (V)  | 0.9326 | 1.2006 | 1.3326 | 1.5926 |

The output at code k is I_PTAT · R_unit · (414 + k). One code step is one string unit, 1/446 of the gain at code 32 (0.224 %, 0.75 °C at 60 °C), and the 64 codes cover about −24 to +23 °C at 60 °C. The production trim (module tsense/trim.py) reads the output once at a known die temperature, normally 60 °C, at code k and sets

    code = round((414 + k) · V_line(T) / V_measured − 414)

clamped to 0 to 63. A clamped result is reported as such. From the command line the trim reads `python3 -m tsense.trim 1.3326 60 --code 32`. The code is set while the macro is disabled and is held from then on. Over the 63 trim runs of run T the chosen code ranged from 13 to 59, and none was clamped (section 6).

## 6 Accuracy

The error is taken against the nominal line, before trim (at code 32) and after the one-point trim at 60 °C, at eight temperatures from −40 to 125 °C and at the corner's supply, 3.0 V and 3.6 V. The plot below shows it for every corner and every one of the 20 mismatch samples at each (run T, trim bench).

![Error against temperature before and after trim](plots/error.png)

The largest errors are listed below for each corner (run T, trim bench).

| Corner | Code, nominal | Codes over 20 seeds | Error before trim, nominal | Error before trim, worst seed | Error after trim, nominal | Error after trim, worst seed | Supply shift, worst |
|--------|---------------|---------------------|----------------------------|-------------------------------|---------------------------|------------------------------|---------------------|
| tt | 32 | 19 to 53 | 0.30 °C | 17.72 °C (seed 19) | 0.32 °C | 0.88 °C (seed 5) | 0.026 °C (seed 11) |
| slow_cold | 38 | 25 to 59 | 4.99 °C | 22.23 °C (seed 19) | 0.48 °C | 1.13 °C (seed 5) | 0.046 °C (seed 8) |
| fast_hot | 25 | 13 to 46 | 5.54 °C | 17.47 °C (seed 3) | 0.83 °C | 0.97 °C (seed 6) | 0.054 °C (seed 11) |

The model's trimmed error in 1 °C steps, its linearity at every code and a 100-seed mismatch run of the trim bench at tt are in the records (Records Outside CI, sections 1 to 3). The 100-seed run of the trim bench on the present circuit (Records Outside CI, section 3, commit 4c2f6f0, whose circuits are those of run T) gave all 100 samples, with a trimmed error of mean 0.526 °C, sigma 0.263 °C and worst 1.484 °C (seed 47), codes from 2 to 53, and no part that fired the start-up branch again, where the same record on the first detector had 3 samples fail at −40 °C and 3.6 V. The start-up hold of the present macro over 100 seeds at tt and −40 °C (Records Outside CI, section 4, commit 6c0314b) found no sample in which the branch fired again, with a smallest ratio of copy to pull-up current of 7.48 (seed 19).

## 7 Wake-Up, Start-Up and Kick

At the en edge the bias block releases the bias lines and the plate divider holds the Miller plates at hold_p and hold_n. The start-up branch drives the core, and the run flag rises about 0.1 µs after the edge, at the branch's first release, while the core current and the tap still overshoot. The buffer is enabled about 1.7 µs after the run flag at tt and later in the cold, because the delay's charging current is PTAT. Its plate switches then close onto the bus, the divider stops, and the output settles.

The wake-up waveforms below start with the bus held at 0 V until the en edge (run T, wakeup bench). The output is within 0.5 °C of its final value (2 mV at 4 mV/K) at the times listed in section 4, which hold the run flag and the delay.

![Wake-up from a bus at 0 V](plots/wakeup.png)

From a bus at 0 V the plate levels turn the output PMOS on hard when the buffer is enabled, so the output overshoots its final value before it settles. The core's current peaks at several times its final value during start-up, because the start-up branch drives the core with a full logic level. The peaks are listed below (run T: wakeup bench for the output, margin bench for the core, the start-up source, the tap and the supply, at the corner's supply for the output and at 3.0 and 3.6 V for the others).

| Corner | Wake-up time | vout peak | Overshoot | Core current peak over final, 3.0 / 3.6 V | Start-up source peak, 3.0 / 3.6 V | vtap peak, 3.0 / 3.6 V | Supply peak, 3.0 / 3.6 V |
|--------|--------------|-----------|-----------|-------------------------------------------|-----------------------------------|------------------------|--------------------------|
| tt | 2.26 µs | 1.362 V | 162.2 mV | 3.17 / 5.87 | 205 / 296 µA | 2.26 / 2.99 V | 668 / 949 µA |
| slow_cold | 3.33 µs | 1.182 V | 263.9 mV | 4.17 / 8.41 | 239 / 347 µA | 2.16 / 3.01 V | 717 / 985 µA |
| fast_hot | 1.59 µs | 1.679 V | 64.4 mV | 2.44 / 3.91 | 163 / 234 µA | 2.35 / 2.93 V | 584 / 836 µA |

The supply peak comes about 11 ns after the en edge, while the enable lines charge, in five of the six cases, and 1.22 µs after it at fast_hot and 3.0 V. The supply must carry these peaks at each wake-up.

When one sensor hands the bus to the next, or wakes again before the bus has discharged, the macro is enabled onto a bus that still holds a voltage. The charged_wakeup bench holds the 12 pF bus at either end of the line range through a kit switch that opens at the en edge, and checks every net that the buffer's extraction keeps by name, the bias lines and the enable lines against the rails. A part fails when a buffer node goes 0.3 V past a rail or vout leaves 0.8 to 1.75 V. The results are listed below (run T, charged_wakeup bench).

| Corner, bus | Above vdd | Below vss | vout lowest | vout highest | Settled to 0.5 °C |
|-------------|-----------|-----------|-------------|--------------|-------------------|
| tt, 0.93 V | 0.175 V | 0.190 V | 0.929 V | 1.384 V | 2.325 µs |
| tt, 1.59 V | 0.177 V | 0.190 V | 1.135 V | 1.611 V | 2.318 µs |
| slow_cold, 0.93 V | 0.170 V | 0.177 V | 0.916 V | 1.129 V | 3.270 µs |
| slow_cold, 1.59 V | 0.171 V | 0.177 V | 0.882 V | 1.606 V | 3.465 µs |
| fast_hot, 0.93 V | 0.179 V | 0.209 V | 0.929 V | 1.699 V | 1.576 µs |
| fast_hot, 1.59 V | 0.179 V | 0.209 V | 1.528 V | 1.621 V | 1.568 µs |

The startup bench holds en high while the supply ramps up in 1 µs or in 100 µs, and counts the settling time from the end of the ramp. The 1 µs ramp gives the longer time at every corner (1.57, 2.41 and 3.66 µs at fast_hot, tt and slow_cold), and the 100 µs ramp 0.035 µs at each.

The start-up detector must hold the start-up branch off once the core runs, at every supply and temperature. The hold bench enables the core and the bias at 3.0 V, moves the supply to 3.6 V and back to 3.0 V, and reads the copy of the core current and the pull-up current at each level. The smallest ratio of the two is listed below with the largest move of the voltage across R1 after its settled value (run T, hold bench, schematics of the core and the bias).

| Corner | Ratio at −40 °C | Ratio at 125 °C | Move across R1, −40 / 125 °C |
|--------|-----------------|-----------------|------------------------------|
| tt | 7.94 | 21.51 | 0.76 / 0.42 % |
| slow_cold | 7.75 | 21.01 | 0.85 / 0.46 % |
| fast_hot | 8.28 | 22.36 | 0.68 / 0.38 % |

Over the 20 mismatch samples at tt and −40 °C the ratio lies between 7.48 (seed 19) and 8.17 (seed 3), and the voltage across R1 moves by at most 0.84 % (seed 19).

The kick waveforms below show a discharged 2 pF cap_cmim joining the settled bus through a kit switch (run T, kick bench).

![Recovery after a 2 pF kick](plots/kick.png)

The dip and the recovery to within 1 mV are listed below (run T, kick bench).

| Corner | Dip below the settled bus | Recovery to within 1 mV |
|--------|---------------------------|-------------------------|
| tt | 180.4 mV | 0.221 µs |
| slow_cold | 149.4 mV | 0.256 µs |
| fast_hot | 221.2 mV | 0.183 µs |

The SAR ADC that samples the bus must leave its sampler on the bus until the buffer has recovered from the kick. In the acquisition bench the same discharged 2 pF sampler joins the settled bus at the start of every conversion period for the acquisition time, ten conversions at 250 kS/s, 500 kS/s and 1 MS/s, and is discharged to vss while it is off the bus. The sampled value is read as the switch starts to open, so the charge that the ADC's own switch injects is left out. The shortest acquisition time of those tried (200, 400 and 1000 ns) that keeps the sampled value within 1 mV (0.25 °C) of the settled bus is listed below for each corner (record run of `make record-acquisition` at commit 839b6db with uncommitted changes, Records Outside CI, section 5, extracted buffer). It is the same at every rate.

| Corner | Shortest acquisition time within 1 mV | Error at that time | Error at 200 ns |
|--------|---------------------------------------|--------------------|-----------------|
| tt | 400 ns | 0.143 mV | 1.857 mV |
| slow_cold | 400 ns | 0.161 mV | 3.568 mV |
| fast_hot | 200 ns | 0.045 mV | 0.045 mV |

An ADC must therefore give the bus at least 400 ns of acquisition, which leaves 600 ns to convert at 1 MS/s. At 1000 ns the error is within the readings' 1 µV at every corner. An acquisition of 1000 ns at 1 MS/s leaves no time to convert and was not run. At slow_cold the output also dips by 0.72 mV about 6 µs after the en edge, when the run delay's node nears the supply, and it is back within 0.01 mV about 8 µs after the edge, so a conversion earlier than that can carry this error as well (first run of the same record at slow_cold, rerun by hand with more nodes saved).

## 8 Loop Gain and Phase

The buffer's loop gain −v(vout)/v(inn) is read in the macro, with the loop broken at the inverting input of tsense_open and the operating point taken from nodesets that ngspice writes at the end of a start-up transient (run T, loop bench). The plot below shows it at 10 and 20 pF.

![Loop gain and phase](plots/loop.png)

The unity-gain frequencies and phase margins are listed below, with the buffer alone beside them (run U, buffer_loop bench, bias lines from 5 µA sources).

| Corner | Unity gain, 10 pF | Phase margin, 10 pF | Unity gain, 20 pF | Phase margin, 20 pF | Buffer alone, phase margin, 10 / 20 pF |
|--------|-------------------|---------------------|-------------------|---------------------|----------------------------------------|
| tt | 2.41 MHz | 77.2° | 2.25 MHz | 65.5° | 80.4° / 68.2° |
| slow_cold | 1.97 MHz | 78.6° | 1.86 MHz | 67.6° | 88.1° / 75.5° |
| fast_hot | 2.88 MHz | 74.1° | 2.65 MHz | 61.7° | 72.2° / 60.4° |

The buffer_loop bench of run U takes its operating point from a pseudo-transient (optran), which finished at every corner, and the macro's loop bench of run T takes it from nodesets written at the end of a start-up transient (README, section 8).

## 9 Supply Current

The supply current follows the PTAT bias. The figures below come from run T: the supply bench (active current averaged 7 to 9 µs after the en edge and power-down current averaged 58 to 68 µs after en falls, with the bus held at 0 V) and the margin bench (at the end of a start-up transient, at 3.0 and 3.6 V).

| Corner | Active, supply bench | Supply, margin bench, 3.0 / 3.6 V | Output quiescent, 3.0 / 3.6 V | Power-down |
|--------|----------------------|-----------------------------------|-------------------------------|------------|
| tt | 155.2 µA | 154.2 / 156.3 µA | 35.6 / 37.3 µA | 4.58 nA |
| slow_cold | not run | 108.6 / 110.4 µA | 25.0 / 26.5 µA | not run |
| fast_hot | 228.8 µA | 226.5 / 228.8 µA | 52.0 / 54.0 µA | 22.05 nA |

## 10 Disabled Output

While en is low the output shows only the junctions of the buffer's output devices and switches. The figures below come from the disabled bench of run T. Leakage is the largest DC current into vout with the bus driven to 0 V, 1.6 V and vdd. Capacitance is read at 1 MHz with a 0.5 V sine around 1.2 V. The charge is the larger charge drawn while another driver swings the bus from 0 V to vdd or back in 1 µs, per volt of vdd. When the enabled macro is disabled with the bus floating on 12 pF, the bus steps by the amount in the last column.

| Corner | Leakage | Capacitance | Charge per volt | Bus step at disable |
|--------|---------|-------------|-----------------|---------------------|
| tt | 0.12 nA | 0.383 pF | 0.394 pF | −27.6 mV |
| slow_cold | 0.81 nA | 0.381 pF | 0.393 pF | −22.9 mV |
| fast_hot | 4.50 nA | 0.387 pF | 0.399 pF | −32.7 mV |

## 11 Area

Only the buffer is drawn. The figures below come from run U (buffer.area_um2) and from run A, which estimates the blocks that are not drawn yet by their device areas scaled with the drawn buffer's packing factor (5.20). These estimates are not layouts, and they leave out the wiring between the blocks.

| Block | Source | Devices | Device area (µm²) | Area (µm²) |
|-------|--------|---------|-------------------|------------|
| buffer | drawn, 171.8 × 322.3 µm | 51 | 10646 | 55367 |
| ptat_core | estimate | 125 | 9977 | 51890 |
| trim_string | estimate | 753 | 2566 | 13348 |
| bias | estimate | 48 | 1152 | 5991 |
| macro | drawn buffer and estimates | 977 | 24342 | 126596 |

The device area counts a MOS finger as W × (L + 0.68 µm), an rppd unit as W × (L + 0.86 µm), a cap_cmim as W × L and an npn13G2 unit as its PCell's box (6.70 × 7.11 µm). The buffer's two 60 × 60 µm capacitors make up 68 % of its device area and every finger is its own PCell with routing channels on both sides, so the factor is a rough one, and the core's figure, with its 74 npn units each in its own box, is likely high.

## 12 Behavioural Model

models/tsense.va describes the macro for OpenVAF in continuous time, with the same pins. Its settled output is

    V_out = n(T) · (kT/q) · ln 8 / R1(T) · R_unit(T) · (N0 + code) + V_os(T)

with n, R1, R_unit and the supply current each a quadratic in T − 60 °C and V_os an added quadratic. The code is read from the six trim pins, the core's start-up is a state that rises with core_tau after en goes high, and the buffer is a transconductor with separate source and sink current limits into the bus. While en is low the output shows 0.4 pF and 1 pS. The model bench (benches/model.py) fits the parameters through block runs of the transistor netlist at −40, 60 and 125 °C and through steps at the corner's temperature, then compares the model with the whole macro on transistors at the code that the production trim chooses. The parameters at tt are listed below (run T, model bench, model_parameters.json).

| Parameter | Value at 60 °C | tc1 | tc2 |
|-----------|----------------|-----|-----|
| emission_coefficient | 1.02990 | 168.0 ppm/K | 0.019 ppm/K² |
| r1_ohm | 4713.5 Ω | 187.1 ppm/K | 0.393 ppm/K² |
| unit_ohm | 228.909 Ω | 21.6 ppm/K | 0.344 ppm/K² |
| fixed_units | 413.978 | | |
| offset_volts | 1.05 µV | −0.049 nV/K | −0.0052 nV/K² |
| active_current | 172.02 µA | 2942 ppm/K | −0.411 ppm/K² |
| core_tau | 0.193 µs (at 27 °C) | | |
| buffer_gm | 0.182 mS (at 27 °C) | | |
| source_current, sink_current | 21.04 µA, 21.22 µA (at 27 °C) | | |
| off_current | 4.50 nA (at 27 °C) | | |

The model agrees with the transistors within 0.033 °C over the trim bench's eight temperatures at tt (model.error_c, limit 0.5 °C), trims itself to the same code, and its own trimmed error from −40 to 125 °C in 1 °C steps is 0.299 °C. Its wake-up is 1.317 µs against 2.260 µs on transistors at tt, because the model holds no state for the buffer's delayed enable. The model holds no supply dependence, mismatch, noise or wake-up overshoot. The equations, the block runs and the comparison are described in the model notes (Behavioural Model, sections 1 to 3).

## 13 Limitations

- Gates driven to 3.6 V exceed the 3.3 V maximum of the process specification.
- The Q8 units run at about 0.2 µA each, below the current at which the HBT model's Vbe is characterised above room temperature.
- A supply that slews at 0.6 V/µs moves the output by about 50 mV while it slews (slow_cold, −40 °C, one mismatch sample, from the trim bench's transient rerun by hand on the first cut), and the output settles to 0.1 mV about 3 µs after the supply stops. No row of the specification covers supply transients, so an ADC should not sample during a supply move.
- Only the buffer is drawn. The core, the string and the bias are schematics with estimated wire loads in every run, and their area is an estimate (section 11). The redraw of the buffer for the layout findings LR1 to LR5 is not done (signoff/pending).
- The buffer waits about 1.7 µs at tt (up to about 2.4 µs at slow_cold) after the core's run flag before it drives the bus, so the wake-up stretch goal of 2 µs is missed at tt and slow_cold (section 4, signoff/pending). From a bus at 0 V the plate levels turn the output PMOS on hard at the enable, and the output overshoots its final value by up to 263.9 mV (slow_cold, section 7) before it settles, while gate_n goes about 0.5 V below vss for a moment (Integration Notes, section 2.23). No row holds that node for a bus at 0 V.
- The start-up branch drives the core with a full logic level, so the core current peaks at up to 8.41 times its final value during start-up (slow_cold, 3.6 V, section 7).
- The Verilog-A model has no state for the buffer-enable delay, so its wake-up is shorter than the transistors' (section 12, signoff/pending).
