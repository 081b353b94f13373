# tsense Corner Crossings

## 1 Conditions

The sign-off corners pair slow transistors with cold and fast with hot, each with its own supply and passives. The runs below take each block's shortest bench once, outside CI, at the other crossings that the specification's ranges allow. The configuration crossings/crossings.toml is the macro's sign-off configuration with five more corners, and `make crossings` runs the benches there. Every figure comes from the schematic of the core, the string and the bias with the buffer extracted from its layout, without mismatch, on the design of this change.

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

The figures below were printed by `signoff sim crossings/crossings.toml BENCH --corner slow_cold,fast_hot_3v0,tt_wcs,tt_bcs,slow_cold_bcs,fast_hot_wcs -j 6` (the lines of `make crossings`). The margin bench runs at 3.0 and 3.6 V, as its row requires. The loop figures come from the same command with the bench's pseudo-transient step at 50 ns, and those at slow_cold (20 pF) and slow_cold_bcs from the decks of that run rerun by hand with the step of 40 ns that the bench now uses (integration notes, section 2.17). Every loop run that finished gave the same margin at either step.

| Figure | slow_cold | fast_hot_3v0 | tt_wcs | tt_bcs | slow_cold_bcs | fast_hot_wcs | Limit |
|--------|-----------|--------------|--------|--------|---------------|--------------|-------|
| ΔVbe/T (µV/K) | 181.51 | 186.56 | 183.56 | 183.51 | 181.46 | 186.61 | |
| Drain difference of the NMOS pair (mV) | 0.85 | 3.32 | 2.79 | 2.74 | 0.72 | 5.22 | |
| Source difference of the NMOS pair (µV) | 2.9 | 7.8 | 7.9 | 7.9 | 2.5 | 12.3 | |
| vout at code 32 (V) | 0.91834 | 1.6146 | 1.1839 | 1.2189 | 0.94711 | 1.5729 | |
| Untrimmed error at code 32 (°C) | −3.6 | +5.5 | −4.2 | +4.6 | +3.6 | −4.9 | |
| Wake-up to 0.5 °C (µs) | 1.852 | 1.965 | 1.726 | 1.641 | 1.788 | 2.463 | 5 |
| Kick recovery to 1 mV (µs) | 0.254 | 0.188 | 0.261 | 0.181 | 0.185 | 0.273 | 1 |
| Phase margin, 10 pF (°) | 78.8 | 73.8 | 80.7 | 73.5 | 71.7 | 81.7 | 55 |
| Phase margin, 20 pF (°) | 67.7 | 61.3 | 69.6 | 61.2 | 59.4 | 70.5 | 55 |
| Smallest Vds − Vdsat, 3.0 / 3.6 V (mV) | 109.6 / 109.8 | 112.2 / 111.8 | 123.3 / 123.5 | 137.9 / 138.2 | 119.6 / 122.0 | 121.6 / 117.1 | 100 |
| Output quiescent current, 3.0 / 3.6 V (µA) | 25.0 / 26.5 | 52.0 / 54.0 | 32.5 / 34.2 | 39.3 / 41.1 | 30.2 / 31.9 | 43.1 / 44.8 | |
| Disabled leakage into vout (nA) | 0.85 | 4.16 | 0.25 | 0.28 | 0.85 | 4.51 | 10 |
| Disabled capacitance at 1 MHz (pF) | 0.382 | 0.388 | 0.382 | 0.382 | 0.382 | 0.386 | 1 |
| Disabled swing charge per volt (pF) | 0.392 | 0.397 | 0.394 | 0.394 | 0.392 | 0.398 | 1 |
| Bus step at disable (mV) | −22.8 | −24.9 | −26.6 | −27.0 | −23.3 | −27.8 | |

The untrimmed error is the distance of vout at code 32 from the nominal line, divided by 4 mV/K. It lies within the ±24 °C that the trim covers at every crossing.

## 3 Findings

Every row that these benches print is met at every crossing. The wake-up stretch goal of 2 µs is missed at fast_hot_wcs (2.46 µs). The stretch row gates nothing, and the sign-off run prints it at its own corners. The smallest phase margin, 59.4° at 20 pF, belongs to slow_cold_bcs.

The loop bench first stopped at slow_cold and slow_cold_bcs with a timestep too small in its pseudo-transient. The cause and the change of its step are given in the integration notes (Design Failures, section 2.17). No block stopped working and no row was missed at a crossing, so no crossing is kept as a project row.
