# Trim String

## 1 Governing Equation

The tap of code k is the string current times the units below it:

    V_tap = I_PTAT · R_unit(T) · (N0 + k),  N0 = 414

The tap of the model and of the string in the macro is listed below, from the model bench at tt in the sign-off run of .ci/run on a clean clone of commit 0ccd22c (model_compare.csv in build/signoff/tsense/spec/model/tt), code 32. The model takes R_unit and N0 from the string alone at codes 0 and 63, and I_PTAT from the core with the string replaced by a source.

| T (°C) | V_tap, macro (V) | V_tap, model (V) | Model − macro (µV) |
|--------|------------------|------------------|--------------------|
| −40 | 0.931407 | 0.931409 | +1.7 |
| 60 | 1.331652 | 1.331654 | +1.7 |
| 125 | 1.591590 | 1.591584 | −5.7 |

## 2 Design

The trim string is a series chain of identical rppd units (w = 2 µm, l = 1.5 µm, about 229 Ω at 60 °C). Its bottom is at vss and the core output current I_PTAT enters its top at iin. The head resistance makes up about 15 % of a unit, so the string-to-R1 ratio falls by about 160 ppm/K and compensates the curvature of the npn13G2 ΔVbe. Code k selects the tap N0 + k units above vss, with N0 = 414 and 477 units in all, so tap 63 is the string top (the pin iin). One code step is one unit, 1/446 of the gain at code 32.

A 6-level tree of sg13_hv transmission gates (64 + 32 + 16 + 8 + 4 + 2 gates) connects the selected tap to vtap. Level 1 is switched by trim0 and level 6 by trim5. The buffer input is a gate, so the tree carries no DC current and every gate uses the smallest practical devices (1 µm / 0.45 µm for both halves). Each trim input drives two inverters that give the complement (bit*_n) and the true level (bit*) at full rail.

The netlist is typed out by scripts/gen_trim_string.py (make strings), which takes N0 from FIXED_UNITS of the production trim module, so the string and the trim procedure share one value. Running the script reproduces circuits/trim_string.sp exactly, and a unit test checks that it does.

## 3 Ports

The ports are listed below.

| Port      | Direction | Function                                          |
|-----------|-----------|---------------------------------------------------|
| vdd, vss  | supply    | supply of the trim inverters and the gate wells   |
| iin       | input     | I_PTAT from the core, also tap 63 (string top)    |
| trim[5:0] | input     | static code, trim5 is the MSB, vdd is a 1         |
| vtap      | output    | selected tap, a gate load only                    |

## 4 Results

The figures below come from schematic simulations with ideal currents into iin and 0.3 pF on vtap, in block testbenches of the first cut that are not kept in the repository. The ideal tap voltage is I · R_unit · (N0 + k), with R_unit taken from one separate unit in the same run.

| Figure                                          | Condition                       | Result              |
|-------------------------------------------------|---------------------------------|---------------------|
| R_unit                                          | tt, 60 °C                       | 228.91 Ω            |
| V(vtap), codes 0, 31, 32, 33, 63                | tt, 3.3 V, 60 °C, 13 µA         | 1.232005, 1.324256, 1.327232, 1.330208, 1.419484 V |
| Error against I · R_unit · (N0 + k)             | tt, 60 °C, all five codes       | 2.3 to 3.1 µV       |
| Code step                                       | tt, 60 °C, code 31 to 33        | 2.976 mV            |
| String top                                      | tt, 3.3 V, 125 °C, 15.6 µA      | 1.7083 V            |
| Leakage error at vtap, codes 0 to 63            | fast_hot, 3.6 V, 125 °C, 15.6 µA | +135 to +145 µV (0.04 °C) |
| Leakage error at vtap                           | slow_cold, 3.0 V, −40 °C, 9.1 µA | 0.6 to 1.2 µV      |
| vdd current (inverters and well junctions)      | fast_hot, 3.6 V, 125 °C         | 1.90 nA             |
| Tap settling, 63 % after a current step         | tt 60 °C, slow_cold, fast_hot   | 86 to 101 ns        |
| Tap settling, 0.1 % after a current step        | tt 60 °C, slow_cold, fast_hot   | 593 to 662 ns       |
| Gate resistance, 0.8 to 1.8 V                   | slow_cold and fast_hot at 3.0 V, −40 and 125 °C, tt at 27 °C | 9.4 kΩ at most |

The NMOS half conducts over the whole tap span (17 kΩ at 1.78 V, slow_cold, 125 °C) and the PMOS half carries the upper taps (10 to 20 kΩ at 1.78 V). At 0.86 V the PMOS half is off, because its source sits below its threshold with the body at vdd.

## 5 Notes

### 5.1 String top below 1.78 V

The string top at 125 °C with 15.6 µA is 1.708 V. The estimate of about 1.78 V holds only when a low gain pulls the trim towards code 63. Every check of the tree covers 0.8 to 1.9 V.

### 5.2 Settling is set by the tap resistance

The tap sees about 100 kΩ of string below it, and this resistance, not the gates, sets the time constant with the 0.3 pF load and the string's own capacitance. The simulated time constant (about 93 ns at typical) is twice the first hand estimate, which left out the distributed capacitance of the 477 units and of the level-1 gates. Smaller gates would not make it faster.

### 5.3 Leakage at 125 °C

The PMOS well junctions inject current into the taps from vdd and the NMOS junctions draw current to vss, with the PMOS side larger. The net error at the fast corner is +0.14 mV at every code, about 0.04 °C, and does not scale with T.

### 5.4 Not yet run

The string has not been run with the core's real output branch, with mismatch samples, or at the crossings of corner and supply.
