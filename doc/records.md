# tsense Records Outside CI

The records below hold runs that take too long for CI: the Verilog-A model's line at every trim code, the model's own trim over the corners and a few mismatch samples, the trim bench on transistors over 100 mismatch seeds at tt, the macro's start-up hold over 100 mismatch seeds at tt and −40 °C, and the acquisition time that the SAR ADC on the bus needs. Each record is a Make target that writes a stamp (the commit, whether tracked files differed from it, and the UTC start time), runs `signoff sim` into its own folder under build/records, and prints its section with a summary script. The paragraphs and tables that open sections 1 and 2, and the figures and tables of section 3, are the summary scripts' output for the runs named in them. Section 5 has no summary script, and its table was read from the run's spec/values.csv. The findings that close each section were read from the same run folders.

Every transistor figure comes from the schematics of the core, the string and the bias with the buffer extracted from its layout (Magic, capacitance only). Every model figure comes from models/tsense.va with the parameters that the model bench fitted in the same run.

## 1 Model Linearity at Every Code

The model's settled output was read from −40 to 125 °C in 1 °C steps (166 points) at each of the 64 codes, at 3.3 V, with the parameters and the compiled model (tsense.osdi) of the model bench's run at tt in build/records/linearity/spec/model/tt. The command `make record-model-linearity` was started on 2026-12-25 17:37 UTC at commit 0ccd22c5483e with uncommitted changes (documents only), and `signoff sim` ended with exit status 0.

The gain rises from 3.7141 mV/K at code 0 to 4.2793 mV/K at code 63, by 8.972 µV/K a code. The largest deviation of the output from its code's own least-squares line is 0.02508 °C at every code (within 0.00001 °C). The error at 60 °C against the nominal line is smallest at code 32 (−0.236 °C), and the model's own trim in the same run chose code 32, whose largest error over the range is 0.2976 °C. Codes 0 and 63 are −24.12 and +22.90 °C off the line at 60 °C.

The figures of every 4th code, code 63 and the code that the model's trim chose are listed below (all 64 codes are in the record's linearity.csv).

| Code | Gain (mV/K) | Nonlinearity (°C) | Error at 60 °C (°C) | Largest error, −40 to 125 °C (°C) |
|------|-------------|-------------------|---------------------|-----------------------------------|
| 0 | 3.7141 | 0.02508 | −24.124 | 28.804 |
| 4 | 3.7500 | 0.02508 | −21.138 | 25.235 |
| 8 | 3.7858 | 0.02508 | −18.152 | 21.666 |
| 12 | 3.8217 | 0.02508 | −15.166 | 18.097 |
| 16 | 3.8576 | 0.02508 | −12.180 | 14.529 |
| 20 | 3.8935 | 0.02508 | −9.194 | 10.960 |
| 24 | 3.9294 | 0.02508 | −6.208 | 7.391 |
| 28 | 3.9653 | 0.02508 | −3.222 | 3.822 |
| 32 | 4.0012 | 0.02508 | −0.236 | 0.298 |
| 36 | 4.0371 | 0.02508 | +2.750 | 3.315 |
| 40 | 4.0729 | 0.02508 | +5.736 | 6.884 |
| 44 | 4.1088 | 0.02508 | +8.721 | 10.453 |
| 48 | 4.1447 | 0.02508 | +11.707 | 14.021 |
| 52 | 4.1806 | 0.02508 | +14.693 | 17.590 |
| 56 | 4.2165 | 0.02508 | +17.679 | 21.159 |
| 60 | 4.2524 | 0.02508 | +20.665 | 24.728 |
| 63 | 4.2793 | 0.02508 | +22.905 | 27.404 |

Every code shows the same nonlinearity, because the model scales one temperature curve by N0 + code. The 0.025 °C is what is left of the pair's curvature after the string-to-R1 ratio compensates it, taken over 1 °C steps rather than the trim bench's eight temperatures.

## 2 Model Trim Over Corners and Samples

The model bench ran at tt, slow_cold and fast_hot, each without mismatch and with 5 mismatch samples (seeds 1 to 5), 18 runs in all. The command `make record-model-corners` was started on 2026-12-25 16:57 UTC at commit 7713f991d6c8 with uncommitted changes (the trim bench's report of a failing part and the documents, neither of which the model bench uses), and `signoff sim` ended with exit status 0. In each run the bench fits the model to block runs of the same corner and sample, trims the transistors once at 60 °C (the transistor code), and lets the model trim itself from its own output at 60 °C (the model code). The trimmed error is the model's largest error against the nominal line at the model code, −40 to 125 °C in 1 °C steps, and the agreement is the largest difference between model and transistors at the transistor code over the trim bench's eight temperatures.

At tt the model's trimmed error is at most 0.8999 °C (tt, seed 3) and its agreement with the transistors at most 0.0854 °C (tt, seed 2). The model's trim chose 18, 23, 25, 29, 32, 33, the same code as the transistors in 6 of 6 runs.
At slow_cold the model's trimmed error is at most 1.0436 °C (slow_cold, seed 3) and its agreement with the transistors at most 0.0929 °C (slow_cold, seed 2). The model's trim chose 23, 28, 31, 34, 38, 39, the same code as the transistors in 6 of 6 runs.
At fast_hot the model's trimmed error is at most 0.7940 °C (fast_hot, seed 2) and its agreement with the transistors at most 0.1098 °C (fast_hot, seed 2). The model's trim chose 11, 16, 18, 22, 25, 26, the same code as the transistors in 6 of 6 runs.

The figures of every run are listed below.

| Run | Transistor code | Model code | Model trimmed error (°C) | Agreement (°C) |
|-----|-----------------|------------|--------------------------|----------------|
| tt, no mismatch | 32 | 32 | 0.2976 | 0.0331 |
| tt, seed 1 | 25 | 25 | 0.2212 | 0.0305 |
| tt, seed 2 | 18 | 18 | 0.6911 | 0.0854 |
| tt, seed 3 | 33 | 33 | 0.8999 | 0.0412 |
| tt, seed 4 | 23 | 23 | 0.3553 | 0.0746 |
| tt, seed 5 | 29 | 29 | 0.3279 | 0.0324 |
| slow_cold, no mismatch | 38 | 38 | 0.4766 | 0.0331 |
| slow_cold, seed 1 | 31 | 31 | 0.8853 | 0.0317 |
| slow_cold, seed 2 | 23 | 23 | 0.1199 | 0.0929 |
| slow_cold, seed 3 | 39 | 39 | 1.0436 | 0.0419 |
| slow_cold, seed 4 | 28 | 28 | 0.2992 | 0.0582 |
| slow_cold, seed 5 | 34 | 34 | 0.8264 | 0.0428 |
| fast_hot, no mismatch | 25 | 25 | 0.7835 | 0.0419 |
| fast_hot, seed 1 | 18 | 18 | 0.4410 | 0.0453 |
| fast_hot, seed 2 | 11 | 11 | 0.7940 | 0.1098 |
| fast_hot, seed 3 | 26 | 26 | 0.6509 | 0.0488 |
| fast_hot, seed 4 | 16 | 16 | 0.4041 | 0.0782 |
| fast_hot, seed 5 | 22 | 22 | 0.2811 | 0.0284 |

Every one of the 18 runs finished.

`signoff sim` judged the model rows as follows.

- row model_agreement, met on the schematic: 0.0419 degC (at most 0.5) at fast_hot; 3 values from 0.0331 to 0.0419
- row model_trimmed_error, met on the schematic: 0.7835 degC (at most 3) at fast_hot; 3 values from 0.2976 to 0.7835

The block runs of this bench hold the four blocks in the order of tsense_open, so under mismatch they are the same die as the macro (model notes, section 5.4). With mismatch the model agrees with the transistors within 0.028 to 0.110 °C and chooses the transistors' code in every sample. A first run of this record, with the block runs in two decks of their own, agreed only within 0.23 to 1.11 °C under mismatch and lost one run at fast_hot (seed 1) to a timestep too small in its block run. Every run of this record finished.


## 3 Trim Bench Over 100 Mismatch Seeds

The trim bench ran on transistors at tt with 100 mismatch samples (seeds 1 to 100), with the buffer extracted from its layout. The command `make record-mismatch` was started on 2026-12-26 01:16 UTC at commit 4c2f6f028c4d, and `signoff sim` ended with exit status 0. Each sample is trimmed once at 60 °C and read from −40 to 125 °C at its corner's supply and at 3.0 and 3.6 V.

Of the 100 samples, 100 gave figures, 0 failed their core or follower check, and 0 failed to run. The trimmed error has a mean of 0.526 °C and a sigma of 0.263 °C, and its worst is 1.484 °C (seed 47). The mean plus three sigma is 1.316 °C. The trimmed error exceeds 3 °C in 0 samples and 1.5 °C in 0 samples. The run without mismatch in the same command gave 0.319 °C at code 32.

The statistics of the samples that gave figures are listed below.

| Figure | Mean | Sigma | Worst | Seed of the worst |
|--------|------|-------|-------|-------------------|
| Trimmed error, −40 to 125 °C, 3.0 to 3.6 V (°C) | 0.526 | 0.263 | 1.484 | 47 |
| Error before trim (°C) | 5.780 | 4.910 | 28.409 | 32 |
| Supply shift after trim (°C) | 0.021 | 0.001 | 0.025 | 11 |

The chosen codes range from 2 to 53, and none was clamped. Their distribution is listed below.

| Codes | Samples |
|-------|---------|
| 0 to 7 | 1 |
| 8 to 15 | 3 |
| 16 to 23 | 20 |
| 24 to 31 | 41 |
| 32 to 39 | 27 |
| 40 to 47 | 6 |
| 48 to 55 | 2 |
| 56 to 63 | 0 |

Every one of the 100 samples finished.

`signoff sim` judged the rows of the trim bench as follows.

- row function_typical, met on the schematic: 0.3188 degC (at most 3) at tt
- row function_corners, met on the schematic: 0.3188 degC (at most 3) at tt
- row temperature_error, met on the schematic: 1.4841 degC (at most 3) at tt sample 47; 100 values from 0.0919 to 1.4841
- row temperature_error_stretch, met on the schematic: 1.4841 degC (at most 1.5) at tt sample 47; 100 values from 0.0919 to 1.4841
- row supply_shift, met on the schematic: 0.0255 degC (at most 0.25) at tt sample 11; 100 values from 0.018 to 0.0255

No sample fired the start-up branch again: each of the 100 finished, and every reading passed the bench's core, follower and window checks, including the readings at −40 °C after the supply moves to 3.6 V. The run took 34 minutes with 7 runs at once.

### 3.1 The Same Record on the First Detector

The same target on the circuit with the first start-up detector (started on 2026-12-25 16:26 UTC at commit a34651a66140 with uncommitted changes, documents only) gave 97 samples with figures and 3 that failed to run (seeds 28, 63 and 71), with a trimmed error of mean 0.545 °C, sigma 0.280 °C and worst 1.625 °C (seed 85). The three samples that failed stopped at −40 °C after the supply had moved from 3.0 to 3.6 V, where the start-up node s rose to 1.5 to 2.3 V and the start-up branch fired again about every 2.1 µs (integration notes, sections 2.21 and 2.22). That failure led to the detector that compares currents. The two runs hold different netlists, so their seeds are different dies.

## 4 Start-Up Hold of the Macro Over 100 Mismatch Seeds

The hold_macro bench ran on transistors at tt and −40 °C with 100 mismatch samples (seeds 1 to 100), with the buffer extracted from its layout. The command `make record-startup-hold` was started on 2026-12-26 10:05 UTC at commit 3be671512943, and `signoff sim` ended with exit status 0. Each sample is enabled at 3.0 V, and the supply moves to 3.6 V and back in 1 µs each.

Of the 100 samples, 100 finished and 0 failed to run. The start-up branch fired again in 0 samples, and the detector's ratio lay below 4 in 0 samples.

The extremes of the samples that finished are listed below.

| Figure | Extreme | Seed |
|--------|---------|------|
| Smallest ratio of copy to pull-up current | 7.421 | 41 |
| Largest move of the voltage across R1 (%) | 1.606 | 41 |
| Highest start-up node after the first reading (V) | 0.000 | 27 |

Every one of the 100 samples finished.

`signoff sim` judged the rows of the bench as follows.

- row macro_hold, met on the schematic: 7.420626 (at least 4) at tt temp=-40.0 sample 41; 100 values from 7.4206 to 8.3542
- row macro_hold_fired, met on the schematic: 0 (at most 0) at tt temp=-40.0 sample 1; 100 values from 0 to 0

The sample with the smallest ratio (seed 41, 7.42) is also the one whose voltage across R1 moved most after its first reading, 1.61 % when the supply stepped to 3.6 V, against the 2 % at which the bench counts the branch as fired. The move is about twice that of the design before the start-up was limited in voltage, whose PMOS cascode gate came from a separate replica branch (core notes, section 3.1). The start-up node stayed at 0 V after the first reading in every sample.

The record before this design (started on 2026-12-26 00:25 UTC at commit 6c0314baaec0) gave the same result of no part firing again, with a smallest ratio of 7.479 (seed 19) and a largest move of 0.838 %. That run's netlist differs from this one's, so its seeds are other dies.

## 5 ADC Acquisition Time

The SAR ADC that samples the bus is the macro's one client, and the time it must give the bus to charge its sampler is set by the buffer's recovery from each kick. The acquisition bench places the kick bench's sampler (2 pF cap_cmim behind a kit transmission gate, 2 ns gate edges) on the bus with its 10 pF wire. The gate closes for the acquisition time at the start of every conversion period, and a kit NMOS switch holds the capacitor at vss from 10 ns after the gate opens until 10 ns before it closes again, so every acquisition starts from a discharged sampler. Ten conversions follow, the first 12 µs after the en edge. The sampled value is v(samp) as the gate starts to fall. The figure is the worst distance of the ten sampled values from the bus at the first conversion, in mV, where 1 mV is 0.25 °C.

Before the first conversion the bench checks that the voltage across R1 lies within 20 % of ΔVbe, that the output lies within 10 mV of the tap and within 10 % of the line, and that the bus moved by at most 0.1 mV max − min in the microsecond before. A part that fails any check, or a missing reading, prints 1000 mV. The readings are taken with ngspice's measure, whose results carry 1 µV of resolution.

The combinations run are 250 kS/s, 500 kS/s and 1 MS/s with acquisition times of 200, 400 and 1000 ns, at tt, slow_cold and fast_hot. An acquisition of 1000 ns at 1 MS/s fills the whole period and leaves no time to convert, so it cannot exist in a SAR and was not run. The rows of records/acquisition.toml leave it out, and the bench stops with an error for a period less than 100 ns longer than the acquisition time. The rows are stretch rows with a limit of 1 mV and are not part of CI.

The command `make record-acquisition` was started on 2026-12-26 04:37 UTC at commit 839b6db with uncommitted changes (the acquisition bench, its configuration, the target, the sampling functions and their tests), and `signoff sim` ended with exit status 0. Every one of the 24 runs finished and every part passed its checks. The sources are the schematics of the core, the string and the bias with the buffer extracted from its layout.

The worst error of the sampled value in mV is listed below.

| Rate | Acquisition time | tt | slow_cold | fast_hot |
|------|------------------|----|-----------|----------|
| 250 kS/s | 200 ns | 1.857 | 3.568 | 0.045 |
| 250 kS/s | 400 ns | 0.143 | 0.161 | 0.062 |
| 250 kS/s | 1000 ns | 0.000 | 0.000 | 0.000 |
| 500 kS/s | 200 ns | 1.857 | 3.566 | 0.045 |
| 500 kS/s | 400 ns | 0.143 | 0.161 | 0.062 |
| 500 kS/s | 1000 ns | 0.000 | 0.000 | 0.000 |
| 1 MS/s | 200 ns | 1.857 | 3.568 | 0.045 |
| 1 MS/s | 400 ns | 0.143 | 0.161 | 0.062 |
| 1 MS/s | 1000 ns | not run | not run | not run |

The shortest acquisition time tried that keeps the sampled value within 1 mV is 400 ns at tt and slow_cold and 200 ns at fast_hot, at every rate. At 200 ns the sample lies 1.86 mV (tt) and 3.57 mV (slow_cold) above the settled bus, on the overshoot of the buffer's recovery, and the ten samples of a run agree within 5 µV. The error does not depend on the rate, because the bus recovers within each conversion at 1 MS/s as at 250 kS/s.

The charge that the gate injects as it opens is the ADC's own. The value held 10 ns after the gate starts to fall lies 6.6 to 8.6 mV (tt), 3.7 to 7.4 mV (slow_cold) and 4.2 to 4.3 mV (fast_hot) below the settled bus, and the reset switch leaves the sampler 3.7 to 6.1 mV below vss before the next acquisition. Both are printed as held_mv and residue_mv in each run's log.

The 24 runs took 2047 s in all (68 to 101 s each, 91 s on average at 250 kS/s, 83 s at 500 kS/s and 79 s at 1 MS/s), and the target 17.2 minutes with 2 runs at once. In a trial at tt, 1 MS/s and 400 ns, a step limit of 5 ns in place of the bench's 20 ns moved the figure by 0.016 mV, inside what reltol resolves on the bus, and took 25 % longer.

The first run of the target (started at 04:17 UTC on the same commit with uncommitted changes, the bench then placing the first conversion 8 µs after the en edge) printed 1000 mV for all 8 runs at slow_cold, because the bus moved by 0.185 mV max − min in the microsecond before the first conversion. The same transient, rerun by hand with more nodes saved, shows the run delay's node late (bias block) leaving its ramp as it nears vdd, about 6 µs after the en edge. The line vbp then rises by 0.16 mV and the output dips by 0.72 mV, and it is back within 0.01 mV about 8 µs after the en edge. The first conversion was moved to 12 µs after the en edge. The figures of that run at tt and fast_hot were the same as those above within 0.001 mV.

## 6 Targets and Summary Scripts

The targets and the commands that they run are listed below. Each target first runs `make setup` and `make layout`, and writes its files to build/records.

| Target | Simulation | Summary |
|--------|------------|---------|
| make record-model-linearity | `signoff sim signoff/tsense.toml model --corner tt --out build/records/linearity` | `build/venv/bin/python scripts/record_linearity.py build/records/linearity/spec/model/tt --work build/records/linearity_sweeps --stamp build/records/linearity.stamp --command "make record-model-linearity" --status STATUS` |
| make record-model-corners | `signoff sim signoff/tsense.toml model --corner tt,slow_cold,fast_hot --samples 5 -j JOBS --out build/records/corners` | `build/venv/bin/python scripts/record_corners.py build/records/corners/spec/model --corners tt,slow_cold,fast_hot --samples 5 --stamp build/records/corners.stamp --sim-log build/records/corners.log --command "make record-model-corners" --status STATUS` |
| make record-mismatch | `signoff sim signoff/tsense.toml trim --corner tt --samples 100 -j JOBS --out build/records/mismatch` | `build/venv/bin/python scripts/record_mismatch.py build/records/mismatch/spec/trim --corner tt --samples 100 --stamp build/records/mismatch.stamp --sim-log build/records/mismatch.log --command "make record-mismatch" --status STATUS` |
| make record-startup-hold | `signoff sim records/startup_hold.toml hold_macro --corner tt --at temp=-40 --samples 100 -j JOBS --out build/records/startup_hold` | `build/venv/bin/python scripts/record_startup_hold.py build/records/startup_hold/spec/hold_macro --corner tt_temp_-40.0 --samples 100 --stamp build/records/startup_hold.stamp --sim-log build/records/startup_hold.log --command "make record-startup-hold" --status STATUS` |
| make record-acquisition | `signoff sim records/acquisition.toml acquisition --corner tt,slow_cold,fast_hot -j 2 --out build/records/acquisition` | none, the target prints build/records/acquisition/spec/table.md |

STATUS is the exit status of `signoff sim`, and JOBS the make variable of that name (3 unless given, 8 in the runs of sections 2 and 3). The simulation's output goes to build/records/NAME.log and the section to build/records/NAME.md, where NAME is linearity, corners, mismatch or startup_hold. The acquisition target runs 2 at a time, writes its simulation's output to build/records/acquisition.log, and ends with the exit status of `signoff sim`, which is 0 when a combination misses 1 mV and not 0 when a run fails. The linearity script also writes linearity.csv with the figures of all 64 codes and one deck a code in its work folder.

The scripts read each run's figures from the command.log of its run folder (run.log for the deck bench hold_macro) (spec/BENCH/CORNER, or spec/BENCH/CORNER_sample_SEED for a mismatch sample). The file spec/values.csv holds only the figures that a row judges, so it lacks the codes, the error before trim and the samples of the model bench. A run whose log holds an error line is reported as failed to run, with that line. A part that fails its core or follower check prints 1000 °C and is reported as such. A script ends with status 2 and no section when a run folder, its log, a stamp or the simulation's log is missing, when a figure is missing, repeated or not a finite number in a run without an error line, or when fewer or more samples or codes are found than were asked for. It ends with status 1 after printing its section when any run failed to run. The tests of tests/test_records.py cover these cases with the logs in tests/cases/records.
