# tsense Design Runs

## 1 Purpose

The design runs below are make targets, not rows of the specification. They record the states of the core that the trimmed error depends on, so that a later change to the core can be compared with them. Both run the bench benches/core_state.sp, which starts the whole macro with en at 2 µs, code 32 and the bus loaded, and reads the core's nodes at 10 µs. Every figure comes from the schematic with estimated wire loads, without mismatch.

## 2 DR1: ΔVbe/T of the npn Pair

Run `make dr1` (`signoff sim signoff/tsense.toml core_state --corner tt --at temp=-40,60,125`). The pair's ΔVbe/T rises with temperature because the emission coefficient of npn13G2 rises, and the string-to-R1 ratio is made to fall by about the same amount. The results are listed below (run of `make dr1` on the design with the start-up limited in voltage and the PMOS cascode gate taken from the diode branch).

| T (°C) | ΔVbe/T (µV/K) | vout at code 32 (V) | Nominal line (V) | Error (°C) |
|--------|---------------|---------------------|------------------|------------|
| −40    | 181.49        | 0.93132             | 0.93260          | −0.32      |
| 60     | 184.55        | 1.33160             | 1.33260          | −0.25      |
| 125    | 186.58        | 1.59150             | 1.59260          | −0.28      |

ΔVbe/T rises 2.8 % from −40 to 125 °C, while the output at code 32 stays within 0.07 °C of a straight line through the nominal slope, which is the curvature compensation at work. The ΔVbe/T figures are those of the design before the start-up change to the digits shown, and the output moved by at most 0.2 mV.

## 3 DR8: Drains and Sources of the NMOS Pair

Run `make dr8` (`signoff sim signoff/tsense.toml core_state --corner tt,slow_cold,fast_hot --at temp=-40,60,125 --at vdd=3.0,3.6`). V(da) is the drain of the Q1-side device xmna, V(db) that of the R1-side device xmnb, and the source difference is V(ra) − V(q1). The results are listed below (run of `make dr8` on the design with the start-up limited in voltage and the PMOS cascode gate taken from the diode branch).

| Corner    | T (°C) | Supply (V) | V(da) (V) | V(db) (V) | V(db) − V(da) (mV) | V(ra) − V(q1) (µV) |
|-----------|--------|------------|-----------|-----------|--------------------|--------------------|
| tt        | −40    | 3.0        | 0.97219   | 0.97195   | −0.25              | −0.6               |
| tt        | −40    | 3.6        | 0.97237   | 0.97459   | 2.21               | 7.5                |
| tt        | 60     | 3.0        | 0.91264   | 0.91234   | −0.30              | −0.5               |
| tt        | 60     | 3.6        | 0.91287   | 0.91521   | 2.34               | 6.3                |
| tt        | 125    | 3.0        | 0.87789   | 0.87757   | −0.32              | −0.3               |
| tt        | 125    | 3.6        | 0.87815   | 0.88088   | 2.73               | 6.7                |
| slow_cold | −40    | 3.0        | 0.97356   | 0.97287   | −0.69              | −2.0               |
| slow_cold | −40    | 3.6        | 0.97374   | 0.97554   | 1.79               | 6.0                |
| slow_cold | 60     | 3.0        | 0.91472   | 0.91394   | −0.78              | −1.7               |
| slow_cold | 60     | 3.6        | 0.91495   | 0.91686   | 1.91               | 5.1                |
| slow_cold | 125    | 3.0        | 0.88022   | 0.87924   | −0.98              | −1.7               |
| slow_cold | 125    | 3.6        | 0.88049   | 0.88270   | 2.21               | 5.5                |
| fast_hot  | −40    | 3.0        | 0.97304   | 0.97324   | 0.20               | 0.9                |
| fast_hot  | −40    | 3.6        | 0.97321   | 0.97586   | 2.65               | 9.1                |
| fast_hot  | 60     | 3.0        | 0.91366   | 0.91384   | 0.17               | 0.8                |
| fast_hot  | 60     | 3.6        | 0.91389   | 0.91669   | 2.80               | 7.7                |
| fast_hot  | 125    | 3.0        | 0.87921   | 0.87956   | 0.35               | 1.2                |
| fast_hot  | 125    | 3.6        | 0.87947   | 0.88282   | 3.35               | 8.3                |

The cascodes hold both drains within 3.4 mV of each other over every corner, temperature and supply, against up to 6.5 mV in the design whose PMOS cascode gate came from a replica branch, because the R1-side cascode's drain is now vbpc, closer to x. The source difference moves by at most 8.2 µV from 3.0 to 3.6 V, which is 0.18 mV or 0.04 °C at the output after the gain of 21.6, and by at most 1.5 µV from −40 to 125 °C at one supply and corner, which is 0.01 °C referred to ΔVbe/T.
