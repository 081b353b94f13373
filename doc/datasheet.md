# tsense Datasheet

PTAT temperature sensor macro, IHP SG13G2, 3.0 to 3.6 V, −40 to 125 °C

## 1 Design

tsense is a duty-cycled temperature sensor for a processor's thermal loop. It wakes on an enable pin and drives 4.000 mV/K, referred to absolute zero, onto a shared analog monitor bus that an on-die ADC samples. The bus carries 10 pF of wire and a 2 pF sampling capacitor. While the macro is disabled its output is high impedance, so other drivers can own the bus. One gain trim at 60 °C sets the error to within ±3 °C from −40 to 125 °C.

A 1:8 pair of npn13G2 transistors (8 units against 64, each a separate instance) gives ΔVbe, which an NMOS pair with cascoded drains forces across R1. A cascoded PMOS mirror copies the PTAT current into a string of 477 short rppd units, and a 6-level tree of transmission gates hands one of 64 taps to a unity-gain class-AB buffer. The emission coefficient of npn13G2 rises with temperature, so ΔVbe/T rises 2.8 % from −40 to 125 °C. R1 is one long rppd unit and the string is made of short units, whose heads have a different temperature coefficient, so the string-to-R1 ratio falls by about as much and the output at a fixed code stays on a straight line. This curvature compensation sets the design apart. The buffer's Miller capacitors reach the output through transmission gates that open while the macro is disabled.

The core's start-up is limited in voltage. From the en edge, followers drive the NMOS pair's gates toward the level of a replica of the Q1 side a few millivolts below their operating value and the mirror's gate to the edge of conduction, so the core current never runs far above its final value. A detector holds a copy of the core current against a pull-up current at least four times smaller, and a Schmitt trigger turns the comparison into the run flag, which releases the start-up and is high once the core carries its current. The bias block enables the buffer once a copy of the core current has stayed above a threshold for a set charge after the run flag, 0.15 to 0.4 µs, and latches the enable until en falls. Until then the buffer's output stays high impedance, so a charged bus is not pulled toward a tap that is still low, and a core that cannot hold never drives the bus. From the en edge until the buffer is enabled, two amplifiers in the bias block hold the free plates of the Miller capacitors at the bus voltage (hold_p and hold_n), so closing the plate switches onto a bus at any level leaves the output devices near their working point.

The block diagram is shown below.

```
 en ──► bias ── en_i/enb_i, ibp, ibn, buf_en/buf_enb, hold_p/hold_n ──┐
         ▲ vbp, vbpc, run, vout   latched enable, plate levels        ▼
     ptat_core ── iout ──► trim_string ── vtap ──► buffer (+) ──► vout ── bus: 10 pF wire + 2 pF sampler
     Q1 8 units, Q8 64 units  477 rppd units       PMOS pair, folded   │
     NMOS pair with cascodes  64-tap gate tree     cascode, class-AB   │
     PMOS cascode mirror, R1     ▲ trim[5:0]       (−) ◄───────────────┘
     start-up followers and replicas, current detector, run flag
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
| V | `signoff run signoff/tsense.toml` in .ci/run on a clean clone with an empty HOME (SIGNOFF PASS) | 2026-12-26, commit 3f7900c, run folder build/signoff/tsense |
| W | `signoff run signoff/buffer.toml` in the same run of .ci/run (SIGNOFF PASS) | 2026-12-26, commit 3f7900c, run folder build/signoff/buffer |
| A | `make area` | 2026-12-26, commit 3e335f7, whose circuits and layout script are those of 3f7900c |

The characteristics are listed below. Minimum and maximum are taken over the three corners without mismatch, and typical is the tt figure, unless the Conditions column names mismatch samples, whose extremes are then taken over every sample. The limits are the specification's, and those marked (project) are the project's own rows.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|-----------|------------|-----|-----|-----|------|-------|--------|-----|
| Trimmed error | −40 to 125 °C at 3.0, the corner's and 3.6 V, no mismatch | 0.35 | 0.35 | 0.87 | °C | ±3 | extraction | V |
| Trimmed error | as above, 20 mismatch samples a corner | 0.16 | | 1.46 | °C | ±3 (stretch ±1.5, met on these samples and missed on other mismatch samples) | extraction | V |
| Error before trim | code 32, no mismatch | 0.32 | 0.32 | 5.52 | °C | | extraction | V |
| Error before trim | code 32, 20 mismatch samples a corner | 0.44 | | 22.68 | °C | | extraction | V |
| Trim code chosen at 60 °C | no mismatch / 20 mismatch samples a corner | 25 / 8 | 32 | 38 / 45 | | 0 to 63 | extraction | V |
| Output shift after trim when the supply moves to 3.0 or 3.6 V | no mismatch / 20 mismatch samples a corner | 0.028 / 0.026 | 0.028 | 0.054 / 0.056 | °C | ≤ 0.25 (project) | extraction | V |
| Core offset referred to ΔVbe, sigma | tt, 30 mismatch samples | | 0.197 | | mV | ≤ 0.3 | extraction | V |
| Buffer offset (vout − vtap), sigma | tt, 30 mismatch samples | | 1.77 | | mV | ≤ 2 | extraction | V |
| Wake-up, en to within 0.5 °C | bus of 10 pF and 2 pF from 0 V, no checked net 0.3 V past a rail | 1.85 | 1.85 | 1.97 | µs | ≤ 5 (stretch ≤ 2) | extraction | V |
| Wake-up overshoot of vout | as above | 16.2 | 17.1 | 29.3 | mV | | extraction | V |
| Start-up overshoot, peak over final of the voltage across R1 | as above | 1.029 | 1.039 | 1.039 | | ≤ 1.10 (project) | extraction | V |
| Wake-up onto a charged bus, en to within 0.5 °C | 12 pF bus at 0.93 or 1.59 V | 1.79 | 1.81 | 2.05 | µs | ≤ 5 (project) | extraction | V |
| Model wake-up against the transistors' | tt, bus from 0 V | | 0.076 | | µs | ≤ 0.2 (project) | model | V |
| Start-up, supply ramp to within 0.5 °C | en high, 1 µs and 100 µs ramps | 1.62 | 2.14 | 3.18 | µs | ≤ 5 | extraction | V |
| Start-up detector, copy over pull-up current | supply 3.0, 3.6 and 3.0 V, −40 °C, no mismatch | 7.75 | 7.94 | 8.27 | | ≥ 4 (project) | schematic | V |
| Start-up detector, copy over pull-up current | as above, 125 °C | 21.01 | 21.51 | 22.36 | | ≥ 4 (project) | schematic | V |
| Start-up detector, copy over pull-up current | tt, −40 °C, 20 mismatch samples | 7.73 | | 8.22 | | ≥ 4 (project) | schematic | V |
| Kick recovery to within 1 mV | discharged 2 pF joins the settled bus | 0.183 | 0.221 | 0.256 | µs | ≤ 1 | extraction | V |
| Kick dip | as above | 149.2 | 180.1 | 220.8 | mV | | extraction | V |
| Phase margin | 10 pF bus | 74.0 | 77.2 | 78.6 | ° | ≥ 55 | extraction | V |
| Phase margin | 20 pF bus | 61.7 | 65.5 | 67.6 | ° | ≥ 55 | extraction | V |
| Phase margin, buffer alone | 10 pF bus | 72.2 | 80.4 | 88.1 | ° | | extraction | W |
| Phase margin, buffer alone | 20 pF bus | 60.4 | 68.2 | 75.5 | ° | ≥ 55 (buffer_phase_margin) | extraction | W |
| Unity-gain frequency | 20 pF bus | 1.86 | 2.25 | 2.65 | MHz | | extraction | V |
| Active supply current | tt, 3.3 V, 27 °C | | 152.7 | | µA | ≤ 180 | extraction | V |
| Active supply current | every corner at 3.0 and 3.6 V, end of start-up | 106.8 | 151.7 | 225.1 | µA | | extraction | V |
| Power-down supply current | fast_hot, 3.6 V, 125 °C / tt | | 4.88 | 24.4 | nA | ≤ 200 | extraction | V |
| Disabled output leakage | bus at 0 V, 1.6 V and vdd | 0.48 | 0.48 | 4.89 | nA | ≤ 10 (project) | extraction | V |
| Disabled output capacitance | 1 MHz | 0.401 | 0.404 | 0.407 | pF | ≤ 1 (project) | extraction | V |
| Disabled output charge per volt | bus swung 0 V to vdd or back in 1 µs | 0.414 | 0.420 | 0.429 | pF | ≤ 1 (project) | extraction | V |
| Saturation margin, smallest Vds − Vdsat | every corner at 3.0 and 3.6 V | 101.5 | 137.4 | 137.9 | mV | ≥ 100 (project) | extraction | V |
| Model against transistors | tt, eight temperatures, chosen code | | 0.034 | | °C | ≤ 0.5 | model | V |
| Model's own trimmed error | tt, −40 to 125 °C in 1 °C steps | | 0.320 | | °C | ≤ 3 (project) | model | V |
| Area of the drawn buffer | 171.8 × 322.3 µm | | 55367 | | µm² | | layout | W |
| Area of the macro | drawn buffer and estimated core, string and bias | | 128981 | | µm² | | estimate | A |

The start-up detector rows simulate the core and the bias alone, both as schematics, and the Source column reads "schematic" for them. The noise of the output was not simulated, because ngspice has no periodic noise analysis and its devices are silent in transient.

## 5 Transfer Line and Production Trim

The nominal transfer line is V = 4.000 mV/K · T, with T in kelvin. It gives the values below.

| T (°C) | −40 | 27 | 60 | 125 |
|--------|-----|----|----|-----|
| V (V)  | 0.9326 | 1.2006 | 1.3326 | 1.5926 |

The output at code k is I_PTAT · R_unit · (414 + k). One code step is one string unit, 1/446 of the gain at code 32 (0.224 %, 0.75 °C at 60 °C), and the 64 codes cover about −24 to +23 °C at 60 °C. The production trim (module tsense/trim.py) reads the output once at a known die temperature, normally 60 °C, at code k and sets

    code = round((414 + k) · V_line(T) / V_measured − 414)

clamped to 0 to 63. A clamped result is reported as such. From the command line the trim reads `python3 -m tsense.trim 1.3326 60 --code 32`. The code is set while the macro is disabled and is held from then on. Over the 63 trim runs of run V the chosen code ranged from 8 to 45, and none was clamped (section 6). The nominal die at slow_cold already needs code 38, which leaves 25 codes above it, so at slow_cold a die in the tail of the mismatch spread can need a code above 63. The trim then clamps, and the trimmed error of such a die comes close to the ±3 °C limit. The 20 seeds a corner of run V hold no such die.

## 6 Accuracy

The error is taken against the nominal line, before trim (at code 32) and after the one-point trim at 60 °C, at eight temperatures from −40 to 125 °C and at the corner's supply, 3.0 V and 3.6 V. The plot below shows it for every corner and every one of the 20 mismatch samples at each (run V, trim bench).

![Error against temperature before and after trim](plots/error.png)

The largest errors are listed below for each corner (run V, trim bench).

| Corner | Code, nominal | Codes over 20 seeds | Error before trim, nominal | Error before trim, worst seed | Error after trim, nominal | Error after trim, worst seed | Supply shift, worst |
|--------|---------------|---------------------|----------------------------|-------------------------------|---------------------------|------------------------------|---------------------|
| tt | 32 | 14 to 39 | 0.32 °C | 16.65 °C (seed 6) | 0.35 °C | 1.24 °C (seed 11) | 0.035 °C (seed 17) |
| slow_cold | 38 | 20 to 45 | 5.02 °C | 11.74 °C (seed 6) | 0.50 °C | 1.46 °C (seed 14) | 0.054 °C (seed 6) |
| fast_hot | 25 | 8 to 32 | 5.52 °C | 22.68 °C (seed 6) | 0.87 °C | 1.41 °C (seed 1) | 0.056 °C (seed 18) |

The model's trimmed error in 1 °C steps, its linearity at every code and a 100-seed mismatch run of the trim bench at tt are in the records (Records Outside CI, sections 1 to 3). Those three records were made on the design before the start-up was limited in voltage, and the seeds of run V are other dies than theirs, because the netlist changed. The 100-seed run of the trim bench on that design (Records Outside CI, section 3, commit 4c2f6f0) gave all 100 samples, with a trimmed error of mean 0.526 °C, sigma 0.263 °C and worst 1.484 °C (seed 47). The start-up hold of the present macro over 100 seeds at tt and −40 °C (Records Outside CI, section 4, commit 3be6715) found no sample in which the branch fired again, with a smallest ratio of copy to pull-up current of 7.42 (seed 41).

## 7 Wake-Up, Start-Up and Kick

At the en edge the bias block releases the bias lines, and two amplifiers hold the Miller plates at the bus voltage. The start-up followers bring the core within 10 % of its final current 0.17 to 0.41 µs after the edge, and the detector releases them and raises the run flag. The bias block then counts the core's copy current for 0.15 to 0.4 µs, enables the buffer and latches the enable, and the output slews onto the bus while the core settles to its final current (within 0.2 % 1.46 to 1.54 µs after the edge).

The wake-up waveforms below start with the bus held at 0 V until the en edge (run V, wakeup bench). The output is within 0.5 °C of its final value (2 mV at 4 mV/K) at the times listed in section 4.

![Wake-up from a bus at 0 V](plots/wakeup.png)

The peaks of the wake-up are listed below (run V: wakeup bench for the output and the voltage across R1 at the corner's supply, margin bench for the start-up source, the tap and the supply at 3.0 and 3.6 V). The start-up source is the follower that drives the pair's gates, and the supply peak is drawn when the buffer slews the bus, 0.38 to 0.97 µs after the en edge.

| Corner | Wake-up time | vout peak | Overshoot | Peak over final across R1 | Start-up source peak, 3.0 / 3.6 V | vtap peak, 3.0 / 3.6 V | Supply peak, 3.0 / 3.6 V |
|--------|--------------|-----------|-----------|---------------------------|-----------------------------------|------------------------|--------------------------|
| tt | 1.85 µs | 1.217 V | 17.1 mV | 1.039 | 159 / 183 µA | 1.20 / 1.29 V | 475 / 683 µA |
| slow_cold | 1.97 µs | 0.934 V | 16.2 mV | 1.038 | 125 / 148 µA | 1.02 / 1.13 V | 501 / 719 µA |
| fast_hot | 1.87 µs | 1.644 V | 29.3 mV | 1.029 | 188 / 207 µA | 1.62 / 1.62 V | 440 / 605 µA |

At the crossings of corner and passives, and at −40 °C and 3.6 V, the start-up's replica level moves against the core's, and the peak across R1 reaches 1.125 (slow_cold with best-case passives) and 1.24 (fast MOS, −40 °C, 3.6 V), while the wake-up reaches 2.27 µs at fast_hot with worst-case passives (Corner Crossings, section 3, and section 13).

When one sensor hands the bus to the next, or wakes again before the bus has discharged, the macro is enabled onto a bus that still holds a voltage. The charged_wakeup bench holds the 12 pF bus at either end of the line range through a kit switch that opens at the en edge, and checks every net that the buffer's extraction keeps by name, the bias lines and the enable lines against the rails. A part fails when a buffer node goes 0.3 V past a rail or vout leaves 0.8 to 1.75 V. The wakeup bench applies the same checks from a bus at 0 V, with no floor on vout. The results are listed below (run V, charged_wakeup bench).

| Corner, bus | Above vdd | Below vss | vout lowest | vout highest | Settled to 0.5 °C |
|-------------|-----------|-----------|-------------|--------------|-------------------|
| tt, 0.93 V | 0.202 V | 0.115 V | 0.929 V | 1.200 V | 1.811 µs |
| tt, 1.59 V | 0.202 V | 0.115 V | 1.168 V | 1.626 V | 1.787 µs |
| slow_cold, 0.93 V | 0.196 V | 0.106 V | 0.889 V | 1.011 V | 1.843 µs |
| slow_cold, 1.59 V | 0.196 V | 0.106 V | 0.901 V | 1.617 V | 2.053 µs |
| fast_hot, 0.93 V | 0.207 V | 0.122 V | 0.907 V | 1.615 V | 1.869 µs |
| fast_hot, 1.59 V | 0.207 V | 0.122 V | 1.303 V | 1.632 V | 1.856 µs |

The startup bench holds en high while the supply ramps up in 1 µs or in 100 µs, and counts the settling time from the end of the ramp. The 1 µs ramp gives the longer time at every corner (1.62, 2.14 and 3.18 µs at fast_hot, tt and slow_cold), and the 100 µs ramp 0.07 to 0.09 µs.

The start-up detector must hold the start-up branch off once the core runs, at every supply and temperature. The hold bench enables the core and the bias at 3.0 V, moves the supply to 3.6 V and back to 3.0 V, and reads the copy of the core current and the pull-up current at each level. The smallest ratio of the two is listed below with the largest move of the voltage across R1 after its settled value (run V, hold bench, schematics of the core and the bias).

| Corner | Ratio at −40 °C | Ratio at 125 °C | Move across R1, −40 / 125 °C |
|--------|-----------------|-----------------|------------------------------|
| tt | 7.94 | 21.51 | 1.43 / 0.80 % |
| slow_cold | 7.75 | 21.01 | 1.55 / 0.86 % |
| fast_hot | 8.27 | 22.36 | 1.31 / 0.73 % |

Over the 20 mismatch samples at tt and −40 °C the ratio lies between 7.73 (seed 7) and 8.22 (seed 1), and the voltage across R1 moves by at most 1.48 % (seed 15). The row prints 0 for a move above 2 %.

The kick waveforms below show a discharged 2 pF cap_cmim joining the settled bus through a kit switch (run V, kick bench).

![Recovery after a 2 pF kick](plots/kick.png)

The dip and the recovery to within 1 mV are listed below (run V, kick bench).

| Corner | Dip below the settled bus | Recovery to within 1 mV |
|--------|---------------------------|-------------------------|
| tt | 180.1 mV | 0.221 µs |
| slow_cold | 149.2 mV | 0.256 µs |
| fast_hot | 220.8 mV | 0.183 µs |

The SAR ADC that samples the bus must leave its sampler on the bus until the buffer has recovered from the kick. In the acquisition bench the same discharged 2 pF sampler joins the settled bus at the start of every conversion period for the acquisition time, ten conversions at 250 kS/s, 500 kS/s and 1 MS/s, and is discharged to vss while it is off the bus. The sampled value is read as the switch starts to open, so the charge that the ADC's own switch injects is left out. The shortest acquisition time of those tried (200, 400 and 1000 ns) that keeps the sampled value within 1 mV (0.25 °C) of the settled bus is listed below for each corner (record run of `make record-acquisition` at commit 839b6db with uncommitted changes, Records Outside CI, section 5, extracted buffer, on the design before the start-up was limited in voltage, not rerun since). It is the same at every rate.

| Corner | Shortest acquisition time within 1 mV | Error at that time | Error at 200 ns |
|--------|---------------------------------------|--------------------|-----------------|
| tt | 400 ns | 0.143 mV | 1.857 mV |
| slow_cold | 400 ns | 0.161 mV | 3.568 mV |
| fast_hot | 200 ns | 0.045 mV | 0.045 mV |

An ADC must therefore give the bus at least 400 ns of acquisition, which leaves 600 ns to convert at 1 MS/s. At 1000 ns the error is within the readings' 1 µV at every corner. An acquisition of 1000 ns at 1 MS/s leaves no time to convert and was not run. On that design the output at slow_cold also dipped by 0.72 mV about 6 µs after the en edge, when the former run delay's node neared the supply (first run of the same record at slow_cold, rerun by hand with more nodes saved). The present bias block stops that copy once the buffer is enabled (Bias, section 5.10).

## 8 Loop Gain and Phase

The buffer's loop gain −v(vout)/v(inn) is read in the macro, with the loop broken at the inverting input of tsense_open and the operating point taken from nodesets that ngspice writes at the end of a start-up transient (run V, loop bench). The plot below shows it at 10 and 20 pF.

![Loop gain and phase](plots/loop.png)

The unity-gain frequencies and phase margins are listed below, with the buffer alone beside them (run W, buffer_loop bench, bias lines from 5 µA sources).

| Corner | Unity gain, 10 pF | Phase margin, 10 pF | Unity gain, 20 pF | Phase margin, 20 pF | Buffer alone, phase margin, 10 / 20 pF |
|--------|-------------------|---------------------|-------------------|---------------------|----------------------------------------|
| tt | 2.41 MHz | 77.2° | 2.25 MHz | 65.5° | 80.4° / 68.2° |
| slow_cold | 1.97 MHz | 78.6° | 1.86 MHz | 67.6° | 88.1° / 75.5° |
| fast_hot | 2.88 MHz | 74.0° | 2.65 MHz | 61.7° | 72.2° / 60.4° |

The buffer_loop bench of run W takes its operating point from a pseudo-transient (optran), which finished at every corner, and the macro's loop bench of run V takes it from nodesets written at the end of a start-up transient (README, section 8).

## 9 Supply Current

The supply current follows the PTAT bias. The figures below come from run V: the supply bench (active current averaged 7 to 9 µs after the en edge and power-down current averaged 58 to 68 µs after en falls, with the bus held at 0 V) and the margin bench (at the end of a start-up transient, at 3.0 and 3.6 V).

| Corner | Active, supply bench | Supply, margin bench, 3.0 / 3.6 V | Output quiescent, 3.0 / 3.6 V | Power-down |
|--------|----------------------|-----------------------------------|-------------------------------|------------|
| tt | 152.7 µA | 151.7 / 153.7 µA | 35.6 / 37.3 µA | 4.88 nA |
| slow_cold | not run | 106.8 / 108.6 µA | 25.0 / 26.5 µA | not run |
| fast_hot | 225.1 µA | 222.8 / 225.1 µA | 52.0 / 54.0 µA | 24.4 nA |

## 10 Disabled Output

While en is low the output shows only the junctions of the buffer's output devices and switches and the gates of the plate-level amplifiers' inputs in the bias block. The figures below come from the disabled bench of run V. Leakage is the largest DC current into vout with the bus driven to 0 V, 1.6 V and vdd. Capacitance is read at 1 MHz with a 0.5 V sine around 1.2 V. The charge is the larger charge drawn while another driver swings the bus from 0 V to vdd or back in 1 µs, per volt of vdd. When the enabled macro is disabled with the bus floating on 12 pF, the bus steps by the amount in the last column.

| Corner | Leakage | Capacitance | Charge per volt | Bus step at disable |
|--------|---------|-------------|-----------------|---------------------|
| tt | 0.48 nA | 0.404 pF | 0.420 pF | −27.7 mV |
| slow_cold | 0.87 nA | 0.401 pF | 0.414 pF | −23.3 mV |
| fast_hot | 4.89 nA | 0.407 pF | 0.429 pF | −32.5 mV |

## 11 Area

Only the buffer is drawn. The figures below come from run W (buffer.area_um2) and from run A, which estimates the blocks that are not drawn yet by their device areas scaled with the drawn buffer's packing factor (5.20). These estimates are not layouts, and they leave out the wiring between the blocks.

| Block | Source | Devices | Device area (µm²) | Area (µm²) |
|-------|--------|---------|-------------------|------------|
| buffer | drawn, 171.8 × 322.3 µm | 51 | 10646 | 55367 |
| ptat_core | estimate | 143 | 10498 | 54596 |
| trim_string | estimate | 753 | 2566 | 13348 |
| bias | estimate | 77 | 1090 | 5670 |
| macro | drawn buffer and estimates | 1024 | 24800 | 128981 |

The device area counts a MOS finger as W × (L + 0.68 µm), an rppd or rhigh unit as W × (L + 0.86 µm), a cap_cmim as W × L and an npn13G2 unit as its PCell's box (6.70 × 7.11 µm). The buffer's two 60 × 60 µm capacitors make up 68 % of its device area and every finger is its own PCell with routing channels on both sides, so the factor is a rough one, and the core's figure, with its 74 npn units each in its own box, is likely high.

## 12 Behavioural Model

models/tsense.va describes the macro for OpenVAF in continuous time, with the same pins. Its settled output is

    V_out = n(T) · (kT/q) · ln 8 / R1(T) · R_unit(T) · (N0 + code) + V_os(T)

with n, R1, R_unit and the supply current each a quadratic in T − 60 °C and V_os an added quadratic. The code is read from the six trim pins. The enable sequence is held in continuous-time states: the core's current starts startup_delay after en and rises with core_tau, the run flag follows at run_delay, the buffer is enabled buffer_delay after it, drives the bus first as one pole of wake_gm for wake_time and then as a transconductor with separate source and sink current limits. While the buffer is off the output shows 0.4 pF and 1 pS. The model bench (benches/model.py) fits the parameters through block runs of the transistor netlist at −40, 60 and 125 °C and through an enable and steps at the corner's temperature, then compares the model with the whole macro on transistors at the code that the production trim chooses, and its wake-up with the macro's from the same bench. The defaults in models/tsense.va are placeholders, not fitted values, so a simulation must pass the parameters of the table below, or those in the model bench's model_parameters.json for its corner (build/signoff/tsense/spec/model/CORNER). The parameters at tt are listed below (run V, model bench, model_parameters.json).

| Parameter | Value at 60 °C | tc1 | tc2 |
|-----------|----------------|-----|-----|
| emission_coefficient | 1.02990 | 168.0 ppm/K | 0.019 ppm/K² |
| r1_ohm | 4713.8 Ω | 186.9 ppm/K | 0.393 ppm/K² |
| unit_ohm | 228.909 Ω | 21.6 ppm/K | 0.344 ppm/K² |
| fixed_units | 413.978 | | |
| offset_volts | 1.05 µV | 0.40 nV/K | −0.012 nV/K² |
| active_current | 169.21 µA | 2942 ppm/K | −0.410 ppm/K² |
| startup_delay, run_delay, buffer_delay | 0.207, 0.296, 0.255 µs (at 27 °C) | | |
| core_tau | 0.221 µs (at 27 °C) | | |
| wake_gm, wake_time | 0.074 mS, 1.031 µs (at 27 °C) | | |
| buffer_gm | 0.182 mS (at 27 °C) | | |
| source_current, sink_current | 21.06 µA, 21.22 µA (at 27 °C) | | |
| off_current | 4.81 nA (at 27 °C) | | |

The model agrees with the transistors within 0.034 °C over the trim bench's eight temperatures at tt (model.error_c, limit 0.5 °C), trims itself to the same code, and its own trimmed error from −40 to 125 °C in 1 °C steps is 0.320 °C. Its wake-up from a bus at 0 V is 1.761 µs against 1.836 µs on transistors in the same bench at tt, a difference of 0.076 µs (model_wakeup, at most 0.2 µs). The model holds no supply dependence, mismatch, noise or wake-up overshoot. The equations, the block runs and the comparison are described in the model notes (Behavioural Model, sections 1 to 3).

## 13 Limitations

- Gates driven to 3.6 V exceed the 3.3 V maximum of the process specification.
- The Q8 units run at about 0.2 µA each, below the current at which the HBT model's Vbe is characterised above room temperature.
- A supply that slews at 0.6 V/µs moves the output by about 50 mV while it slews (slow_cold, −40 °C, one mismatch sample, from the trim bench's transient rerun by hand on the first cut), and the output settles to 0.1 mV about 3 µs after the supply stops. No row of the specification covers supply transients, so an ADC should not sample during a supply move.
- Only the buffer is drawn. The core, the string and the bias are schematics with estimated wire loads in every run, and their area is an estimate (section 11). The redraw of the buffer for the layout findings LR1 to LR5 is not done (signoff/pending).
- The wake-up stretch goal of 2 µs is met on the nominal die at the three sign-off corners. It fails at the slow corner (ss, worst-case passives) at 125 °C and 3.0 V and on some mismatch samples at slow_cold, neither of which the wakeup bench or the corner crossings run, and at two crossings of corner and passives (below).
- The start-up's replica level follows the core's operating point at the sign-off corners, where the voltage across R1 peaks at 1.029 to 1.039 times its final value and the wake-up takes 1.85 to 1.97 µs. Its current flows in rhigh and rppd while the core's is set by R1 in rppd alone, so at the crossings with the passives of the other corner the peak reaches 1.125 (slow_cold with best-case passives) and the wake-up 2.27 µs (fast_hot with worst-case passives), and at −40 °C and 3.6 V the peak reaches 1.24 (fast MOS). The tap then stays inside the buffer's input range (Corner Crossings, section 3, signoff/pending).
- With R1 left open the buffer is never enabled, but the charged bus moves by 20.6 mV while the dead core's start-up fires again and again (Integration Notes, section 2.28, signoff/pending).
