# tsense Design Runs

## 1 Purpose

The design runs below are make targets, not rows of the specification. They record the states of the core that the trimmed error depends on, so that a later change to the core can be compared with them. Both run the bench benches/core_state.sp, which starts the whole macro with en at 2 µs, code 32 and the bus loaded, and reads the core's nodes at 10 µs. Every figure comes from the schematic with estimated wire loads, without mismatch.

## 2 DR1: ΔVbe/T of the npn Pair

Run `make dr1` (`signoff sim signoff/tsense.toml core_state --corner tt --at temp=-40,60,125`). The pair's ΔVbe/T rises with temperature because the emission coefficient of npn13G2 rises, and the string-to-R1 ratio is made to fall by about the same amount. The results are listed below.

| T (°C) | ΔVbe/T (µV/K) | vout at code 32 (V) | Nominal line (V) | Error (°C) |
|--------|---------------|---------------------|------------------|------------|
| −40    | 181.49        | 0.93147             | 0.93260          | −0.28      |
| 60     | 184.55        | 1.33170             | 1.33260          | −0.23      |
| 125    | 186.58        | 1.59170             | 1.59260          | −0.23      |

ΔVbe/T rises 2.8 % from −40 to 125 °C, while the output at code 32 stays within 0.05 °C of a straight line through the nominal slope, which is the curvature compensation at work.

## 3 DR8: Drains and Sources of the NMOS Pair

Run `make dr8` (`signoff sim signoff/tsense.toml core_state --corner tt,slow_cold,fast_hot --at temp=-40,60,125 --at vdd=3.0,3.6`). V(da) is the drain of the Q1-side device xmna, V(db) that of the R1-side device xmnb, and the source difference is V(ra) − V(q1). The results are listed below.

| Corner    | T (°C) | Supply (V) | V(da) (V) | V(db) (V) | V(db) − V(da) (mV) | V(ra) − V(q1) (µV) |
|-----------|--------|------------|-----------|-----------|--------------------|--------------------|
| tt        | −40    | 3.0        | 0.93729   | 0.93875   | 1.46               | 5.8                |
| tt        | −40    | 3.6        | 0.93753   | 0.94137   | 3.83               | 15.0               |
| tt        | 60     | 3.0        | 0.86763   | 0.86999   | 2.36               | 7.5                |
| tt        | 60     | 3.6        | 0.86794   | 0.87260   | 4.66               | 14.7               |
| tt        | 125    | 3.0        | 0.82470   | 0.82811   | 3.41               | 9.6                |
| tt        | 125    | 3.6        | 0.82507   | 0.83077   | 5.70               | 16.1               |
| slow_cold | −40    | 3.0        | 0.93960   | 0.94058   | 0.98               | 3.8                |
| slow_cold | −40    | 3.6        | 0.93985   | 0.94321   | 3.37               | 12.9               |
| slow_cold | 60     | 3.0        | 0.87090   | 0.87275   | 1.85               | 5.8                |
| slow_cold | 60     | 3.6        | 0.87122   | 0.87538   | 4.16               | 12.9               |
| slow_cold | 125    | 3.0        | 0.82850   | 0.83126   | 2.76               | 7.8                |
| slow_cold | 125    | 3.6        | 0.82888   | 0.83393   | 5.05               | 14.2               |
| fast_hot  | −40    | 3.0        | 0.93703   | 0.93898   | 1.96               | 7.8                |
| fast_hot  | −40    | 3.6        | 0.93726   | 0.94158   | 4.32               | 17.2               |
| fast_hot  | 60     | 3.0        | 0.86724   | 0.87013   | 2.90               | 9.3                |
| fast_hot  | 60     | 3.6        | 0.86754   | 0.87274   | 5.20               | 16.6               |
| fast_hot  | 125    | 3.0        | 0.82426   | 0.82847   | 4.22               | 11.9               |
| fast_hot  | 125    | 3.6        | 0.82462   | 0.83113   | 6.51               | 18.4               |

The cascodes hold both drains within 6.5 mV of each other over every corner, temperature and supply, against up to 0.7 V without them. The source difference moves by at most 9.3 µV from 3.0 to 3.6 V, which is 0.20 mV or 0.05 °C at the output after the gain of 21.6, and by at most 4.1 µV from −40 to 125 °C at one supply and corner, which is 0.02 °C referred to ΔVbe/T.
