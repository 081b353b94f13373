# Output Buffer

## 1 Design

The buffer is a two-stage op amp used at unity gain. A PMOS pair (W = 56 µm, L = 0.5 µm, 10 µA each) drives a folded cascode summing circuit. Its NMOS sinks carry 20 µA each, and a low-voltage cascoded PMOS mirror of 10 µA a side closes the fold. The output branch of the summing circuit holds a floating class-AB source (one PMOS and one NMOS in parallel) between the gates of the push-pull output devices. A replica of the floating source sits in the mirror branch, so both branches see the same drain voltages.

Two translinear stacks set the gate voltages of the floating pair. Each stack holds one finger of an output device and a copy of a floating device, fed with 5 µA, so the loop Vsg(output) + Vsg(floating) = Vsg(finger) + Vsg(copy) sets the output quiescent current through W/L ratios. The output devices have 7 fingers. The PMOS copy is 5:4 wider than the floating PMOS, which trims the quiescent current from 38.8 µA to 35.5 µA.

Miller compensation is taken around the second stage only. One cap_cmim of 5.4 pF runs from the output to each output gate, in series with an rppd of 4.2 kΩ (about 1.5/gm of one output device). The resistor places the compensation zero in the left half-plane, where it offsets part of the output pole.

All currents derive from the two 5 µA references. The ibp diode (NMOS, L = 8 µm) feeds the sinks, the PMOS cascode bias and the PMOS stack. The ibn diode (PMOS, L = 2 µm) feeds the tail, the NMOS cascode bias and the NMOS stack.

## 2 Ports

The subcircuit ports are listed below.

| Port | Direction | Function |
|------|-----------|----------|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp | input | non-inverting input, gate load only |
| inn | input | inverting input, tied to out at the top level |
| out | output | bus drive, high impedance while en is low |
| en, enb | input | enable, full rail, en high is active |
| ibp | input | 5 µA sunk to vss through the NMOS reference diode |
| ibn | input | 5 µA sourced from vdd through the PMOS reference diode |

## 3 Operating Point

The branch currents below come from the operating point of the loop testbench at tt, 3.3 V, 27 °C, with inp at 1.2 V (schematic).

| Branch | Current | Note |
|--------|---------|------|
| Input tail | 20.1 µA | gm of each input device 170 µS |
| NMOS sink, each side | 19.9 µA | |
| PMOS mirror, each side | 9.8 µA | |
| Floating PMOS and NMOS | 4.1 and 5.7 µA | |
| Translinear stacks | 2 × 5.0 µA | |
| Cascode bias | 2 × 5.0 µA | |
| Output quiescent | 35.5 µA | gm_p + gm_n = 0.74 mS |
| Total from vdd, reference diode included | 100.3 µA | |

## 4 Results

The figures below are from schematic runs of block testbenches of the first cut, not kept in the repository, with ideal 5 µA references, inp from an ideal source and a bus of 10 pF plus 2 pF unless stated. The loop is broken by a 0 V source between out and inn (voltage injection).

| Figure | tt | slow_cold | fast_hot | ff, 3.0 V, 125 °C |
|--------|----|-----------|----------|-------------------|
| Phase margin, 10 pF | 80.7° | 85.7° | 74.9° | 74.1° (inp 0.86 V) |
| Phase margin, 20 pF | 70.5° | 75.6° | 64.7° | 63.8° (inp 0.86 V) |
| Unity-gain frequency, 20 pF | 2.29 MHz | 2.44 MHz | 2.03 MHz | 2.01 MHz |
| DC loop gain | 67.8 dB | 68.2 dB | 66.9 dB | 66.9 dB |
| Tail voltage at inp 1.78 V, vdd 3.0 V | 0.59 V | 0.46 V | 0.77 V | 0.77 V |
| Kick recovery to 1 mV, inp 1.59 V, 12 pF | 0.24 µs | 0.23 µs | 0.26 µs | |
| Kick recovery to 1 mV, inp 1.59 V, 20 pF | 0.24 µs | 0.22 µs (inp 0.93 V) | | 0.36 µs |
| Enable to 2 mV, out from 0 V, 12 pF | 1.18 µs (1.2 V) | 0.69 µs (0.93 V) | 1.32 µs (1.59 V) | 1.31 µs (1.59 V) |
| Power-down, out at 0 V, output PMOS | | | 3.8 nA | |
| Power-down, out at 0 V, rest | | | 2.6 nA | |

Phase margin and loop gain were also run at inp 0.86 and 1.78 V at each corner, with a spread of under 1.5°. The systematic offset is below 0.04 mV at every corner. A run of 30 mismatch seeds at tt (mos_tt_mismatch, seeds 1 to 30) gave an offset sigma of 1.57 mV and a mean of 0.83 mV, with the output quiescent current between 31.5 and 39.2 µA.

The kick response is a single overshoot of 17 to 28 mV after the dip, followed by a monotonic decay. The 20 pF case at ff, 3.0 V and 125 °C undershoots by 1.1 mV once.

## 5 Limitations

Enable-to-settle with a 1.59 V output takes 1.39 µs at tt and 1.32 µs at fast_hot, above the 1.2 µs line of the wake-up budget. The output slews at I_tail/Cc, about 1.9 V/µs, because a pair at gm/ID of 17 needs 10.8 pF for 2.3 MHz. Degeneration of the input pair would raise the slew rate, at the cost of headroom and a larger input-referred share of the summing circuit's mismatch. The offset sigma of 1.57 mV leaves little room for a 30-sample estimate against the specification's 2 mV.

Not run: temperature sweeps within a corner, mismatch at other corners, PTAT references in place of the ideal ones, and the buffer within the full macro.

## 6 Design Notes

### 6.1 Enable bench charged the bus before enable

A transient started with initial conditions at zero put the output PMOS gate at 0 V, so the bus charged to 1.58 V before en rose. The bench now starts from an operating point with en low and the bus held at 0 V.

### 6.2 Slow bias node at enable

The ibp node carried about 970 µm² of gate and needed 0.35 µs to charge from 5 µA, which made enable-to-settle 1.31 µs at tt. The sinks went from W = 44 µm at gm/ID 7 to W = 20 µm at gm/ID 5 (L = 8 µm), with the same offset share, and the figure fell to 1.14 µs.

### 6.3 Output quiescent current high

With matched translinear copies the output drew 38.8 µA, because the floating PMOS took only 4.7 of the 9.8 µA in its branch. The floating PMOS and its replica were narrowed from 10 to 8 µm, which gives 35.5 µA.

### 6.4 Phase margin at the fast corner

With a nulling resistor of 2.6 kΩ (about 1/gm) the margin at ff, 3.0 V, 125 °C and 20 pF was 57.4°, because gm of the output devices falls when hot. A resistor of 4.2 kΩ moves the zero into the left half-plane and raises the margin to 63.8°. The unity-gain frequency at slow_cold then reached 2.58 MHz, so each Miller capacitor went from 5.05 to 5.4 pF.

### 6.5 Gain-margin measure failed

With the zero in the left half-plane the phase no longer reaches −180° at some corners, and a measure of the −180° point stopped the run. Gain margin is now taken from the written loop-gain table and reported as absent when the phase never crosses.
