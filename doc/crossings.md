# tsense Corner Crossings

## 1 Conditions

The sign-off corners pair slow transistors with cold and fast with hot, each with its own supply and passives. The runs below take each block's shortest bench once, outside CI, at the other crossings that the specification's ranges allow. The configuration crossings/crossings.toml is the macro's sign-off configuration with five more corners, and `make crossings` runs the benches there. Every figure comes from the schematic of the core, the string and the bias with the buffer extracted from its layout, without mismatch.

The corners are listed below.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |
|--------|-----|--------|-------------|----------------------------|
| slow_cold | ss | 3.0 V | −40 °C | wcs (a sign-off corner, slow and cold) |
| fast_hot_3v0 | ff | 3.0 V | 125 °C | bcs |
| tt_wcs | tt | 3.3 V | 27 °C | wcs |
| tt_bcs | tt | 3.3 V | 27 °C | bcs |
| slow_cold_bcs | ss | 3.0 V | −40 °C | bcs |
| fast_hot_wcs | ff | 3.6 V | 125 °C | wcs |

The benches stand for the blocks as follows: core_state for the core and the string (ΔVbe/T, the pair's drains and sources, vout at code 32), wakeup and margin for the bias and the core's start-up, kick and loop for the buffer, and disabled for the buffer's power-down.

## 2 Results

The figures below were printed by `signoff sim crossings/crossings.toml BENCH --corner slow_cold,fast_hot_3v0,tt_wcs,tt_bcs,slow_cold_bcs,fast_hot_wcs -j 6` (the lines of `make crossings`), on the design with the start-up limited in voltage, the buffer enabled on the core's state and the plate levels following the bus. `make crossings` then stopped at its first bench that missed a row, the wakeup bench, so kick, loop, margin and disabled were run by hand with the same command lines, and the target now runs every bench and fails at the end. The margin bench runs at 3.0 and 3.6 V, as its row requires, and the wakeup bench now checks every net of the charged_wakeup bench against the rails and prints the peak of the voltage across R1 over its final value.

| Figure | slow_cold | fast_hot_3v0 | tt_wcs | tt_bcs | slow_cold_bcs | fast_hot_wcs | Limit |
|--------|-----------|--------------|--------|--------|---------------|--------------|-------|
| ΔVbe/T (µV/K) | 181.51 | 186.56 | 183.56 | 183.51 | 181.46 | 186.61 | |
| Drain difference of the NMOS pair (mV) | −0.69 | 0.35 | 1.16 | 1.02 | −0.94 | 3.30 | |
| Source difference of the NMOS pair (µV) | −2.0 | 1.2 | 3.4 | 3.1 | −2.9 | 8.1 | |
| vout at code 32 (V) | 0.91823 | 1.6145 | 1.1839 | 1.2188 | 0.94699 | 1.5728 | |
| Untrimmed error at code 32 (°C) | −3.6 | +5.5 | −4.2 | +4.6 | +3.6 | −5.0 | |
| Wake-up to 0.5 °C, bus from 0 V (µs) | 1.966 | 1.954 | 2.012 | 1.617 | 1.661 | 2.268 | 5 (stretch 2) |
| Peak over final of the voltage across R1 | 1.038 | 1.000 | 1.007 | 1.088 | 1.125 | 1.000 | 1.10 |
| Worst excursion above vdd / below vss, bus from 0 V (V) | 0.196 / 0.106 | 0.266 / 0.107 | 0.201 / 0.114 | 0.203 / 0.115 | 0.295 / 0.106 | 0.203 / 0.126 | 0.3 |
| Kick recovery to 1 mV (µs) | 0.256 | 0.186 | 0.261 | 0.181 | 0.182 | 0.273 | 1 |
| Phase margin, 10 pF (°) | 78.6 | 73.6 | 80.5 | 73.3 | 71.5 | 81.6 | 55 |
| Phase margin, 20 pF (°) | 67.6 | 61.2 | 69.5 | 61.0 | 59.3 | 70.4 | 55 |
| Smallest Vds − Vdsat, 3.0 / 3.6 V (mV) | 109.8 / 115.1 | 101.8 / 101.5 | 129.7 / 130.1 | 144.9 / 146.9 | 119.6 / 119.9 | 121.6 / 117.1 | 100 |
| Output quiescent current, 3.0 / 3.6 V (µA) | 25.0 / 26.5 | 52.0 / 54.0 | 32.5 / 34.1 | 39.2 / 41.1 | 30.2 / 31.9 | 43.1 / 44.8 | |
| Disabled leakage into vout (nA) | 0.87 | 4.54 | 0.49 | 0.48 | 0.98 | 4.89 | 10 |
| Disabled capacitance at 1 MHz (pF) | 0.401 | 0.409 | 0.404 | 0.404 | 0.401 | 0.407 | 1 |
| Disabled swing charge per volt (pF) | 0.414 | 0.427 | 0.420 | 0.420 | 0.414 | 0.429 | 1 |
| Bus step at disable (mV) | −23.3 | −29.5 | −27.4 | −28.1 | −23.9 | −31.3 | |

The untrimmed error is the distance of vout at code 32 from the nominal line, divided by 4 mV/K. It lies within the ±24 °C that the trim covers at every crossing.

## 3 Findings

The wakeup, kick, loop, margin and disabled rows are met at every crossing. Two rows are missed at crossings with passives of the other corner.

- The start-up overshoot is 1.125 at slow_cold_bcs, against 1.10, and 1.088 at tt_bcs. The wake-up stretch goal of 2 µs is missed at tt_wcs (2.012 µs) and fast_hot_wcs (2.268 µs, 2.463 µs before this change). The replica current of the start-up flows in rhigh and rppd, while the core's own current is set by R1 in rppd alone, so the resistors' corner moves the replica level against x by about ±8 mV. The overshoot moves by about 1 % and the wake-up by about 20 ns for each millivolt of level, so one fixed level cannot hold both at every crossing. A replica current that follows the core's own PTAT current would remove that term. Both cases stand in signoff/pending.
- The worst excursion from a bus at 0 V is 0.295 V above vdd at slow_cold_bcs, within the 0.3 V of the row.

The smallest phase margin, 59.3° at 20 pF, belongs to slow_cold_bcs, and the smallest saturation margin, 101.5 mV, to the NMOS cascode at fast_hot_3v0.
