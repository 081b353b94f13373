# tsense Records Outside CI

The records below hold runs that take too long for CI: the Verilog-A model's line at every trim code, the model's own trim over the corners and a few mismatch samples, and the trim bench on transistors over 100 mismatch seeds at tt. Each record is a Make target that writes a stamp (the commit, whether tracked files differed from it, and the UTC start time), runs `signoff sim` into its own folder under build/records, and prints its section with a summary script. The paragraphs and tables that open sections 1 and 2, and the figures and tables of section 3, are the summary scripts' output for the runs named in them. The findings that close each section were read from the same run folders.

Every transistor figure comes from the schematics of the core, the string and the bias with the buffer extracted from its layout (Magic, capacitance only). Every model figure comes from models/tsense.va with the parameters that the model bench fitted in the same run.

## 1 Model Linearity at Every Code

The model's settled output was read from −40 to 125 °C in 1 °C steps (166 points) at each of the 64 codes, at 3.3 V, with the parameters and the compiled model (tsense.osdi) of the model bench's run at tt in build/records/linearity/spec/model/tt. The command `make record-model-linearity` was started on 2026-12-25 14:22 UTC at commit 385c83d85119, and `signoff sim` ended with exit status 0.

The gain rises from 3.7141 mV/K at code 0 to 4.2793 mV/K at code 63, by 8.972 µV/K a code. The largest deviation of the output from its code's own least-squares line is 0.02421 °C at every code (within 0.00001 °C). The error at 60 °C against the nominal line is smallest at code 32 (−0.236 °C), and the model's own trim in the same run chose code 32, whose largest error over the range is 0.2976 °C. Codes 0 and 63 are −24.12 and +22.90 °C off the line at 60 °C.

The figures of every 4th code, code 63 and the code that the model's trim chose are listed below (all 64 codes are in the record's linearity.csv).

| Code | Gain (mV/K) | Nonlinearity (°C) | Error at 60 °C (°C) | Largest error, −40 to 125 °C (°C) |
|------|-------------|-------------------|---------------------|-----------------------------------|
| 0 | 3.7141 | 0.02421 | −24.124 | 28.802 |
| 4 | 3.7500 | 0.02421 | −21.138 | 25.233 |
| 8 | 3.7859 | 0.02421 | −18.152 | 21.664 |
| 12 | 3.8218 | 0.02421 | −15.166 | 18.096 |
| 16 | 3.8577 | 0.02421 | −12.180 | 14.527 |
| 20 | 3.8935 | 0.02421 | −9.194 | 10.958 |
| 24 | 3.9294 | 0.02421 | −6.208 | 7.389 |
| 28 | 3.9653 | 0.02421 | −3.222 | 3.821 |
| 32 | 4.0012 | 0.02421 | −0.236 | 0.298 |
| 36 | 4.0371 | 0.02421 | +2.750 | 3.317 |
| 40 | 4.0730 | 0.02421 | +5.736 | 6.886 |
| 44 | 4.1089 | 0.02421 | +8.721 | 10.455 |
| 48 | 4.1448 | 0.02421 | +11.707 | 14.023 |
| 52 | 4.1806 | 0.02421 | +14.693 | 17.592 |
| 56 | 4.2165 | 0.02421 | +17.679 | 21.161 |
| 60 | 4.2524 | 0.02421 | +20.665 | 24.730 |
| 63 | 4.2793 | 0.02421 | +22.905 | 27.406 |

Nothing failed in this record. The nonlinearity is the same at every code because the model's output is one temperature curve, n(T)·T·R_unit(T)/R1(T), scaled by the unit count (414 + code), plus a buffer offset of about 1 µV. The record therefore checks the trim's coverage and the model's gain per code, not a code-dependent bending of the line. Codes 0 and 63 move the output at 60 °C by −23.9 and +23.1 °C from code 32, so at the model's gain per code the trim covers errors before trim of about −23 to +24 °C.

## 2 Model Trim Over Corners and Samples

The model bench ran at tt, slow_cold and fast_hot, each without mismatch and with 5 mismatch samples (seeds 1 to 5), 18 runs in all. The command `make record-model-corners` was started on 2026-12-25 14:24 UTC at commit 21af102b4f37, and `signoff sim` ended with exit status 1. In each run the bench fits the model to block runs of the same corner and sample, trims the transistors once at 60 °C (the transistor code), and lets the model trim itself from its own output at 60 °C (the model code). The trimmed error is the model's largest error against the nominal line at the model code, −40 to 125 °C in 1 °C steps, and the agreement is the largest difference between model and transistors at the transistor code over the trim bench's eight temperatures.

At tt the model's trimmed error is at most 0.8431 °C (tt, seed 2) and its agreement with the transistors at most 1.0716 °C (tt, seed 3). The model's trim chose 16, 22, 28, 32, the same code as the transistors in 1 of 5 runs and at most 2 codes apart.
At slow_cold the model's trimmed error is at most 0.9461 °C (slow_cold, seed 3) and its agreement with the transistors at most 1.0424 °C (slow_cold, seed 3). The model's trim chose 22, 28, 34, 38, the same code as the transistors in 3 of 5 runs and at most 1 code apart.
At fast_hot the model's trimmed error is at most 0.7812 °C (fast_hot, no mismatch) and its agreement with the transistors at most 1.1106 °C (fast_hot, seed 3). The model's trim chose 25, the same code as the transistors in 1 of 2 runs and at most 1 code apart.

The figures of every run are listed below.

| Run | Transistor code | Model code | Model trimmed error (°C) | Agreement (°C) |
|-----|-----------------|------------|--------------------------|----------------|
| tt, no mismatch | 32 | 32 | 0.2976 | 0.0343 |
| tt, seed 1 | failed to run | | | |
| tt, seed 2 | 18 | 16 | 0.8431 | 1.0504 |
| tt, seed 3 | 33 | 32 | 0.5585 | 1.0716 |
| tt, seed 4 | 23 | 22 | 0.3577 | 0.3127 |
| tt, seed 5 | 29 | 28 | 0.4459 | 0.3073 |
| slow_cold, no mismatch | 38 | 38 | 0.4767 | 0.0340 |
| slow_cold, seed 1 | failed to run | | | |
| slow_cold, seed 2 | 23 | 22 | 0.5767 | 1.0330 |
| slow_cold, seed 3 | 39 | 38 | 0.9461 | 1.0424 |
| slow_cold, seed 4 | 28 | 28 | 0.3500 | 0.2619 |
| slow_cold, seed 5 | 34 | 34 | 0.5960 | 0.2756 |
| fast_hot, no mismatch | 25 | 25 | 0.7812 | 0.0434 |
| fast_hot, seed 1 | failed to run | | | |
| fast_hot, seed 2 | failed to run | | | |
| fast_hot, seed 3 | 26 | 25 | 0.2861 | 1.1106 |
| fast_hot, seed 4 | failed to run | | | |
| fast_hot, seed 5 | failed to run | | | |

6 of 18 runs failed to run, with these first error lines: tt, seed 1 (doAnalyses: TRAN:  Timestep too small; time = 2.00432e-06, timestep = 1.25e-19: trouble with xcore.xq1_1:npn13g2_nx_vbic-instance q.xcore.xq1_1.qnpn13g2); slow_cold, seed 1 (doAnalyses: TRAN:  Timestep too small; time = 2.00484e-06, timestep = 1.25e-19: trouble with node "xcore.q1"); fast_hot, seed 1 (Error: Transient op failed, timestep too small); fast_hot, seed 2 (Error: Transient op failed, timestep too small); fast_hot, seed 4 (Error: Transient op failed, timestep too small); fast_hot, seed 5 (Error: Transient op failed, timestep too small).

`signoff sim` judged the model rows as follows.

- row model_agreement, met on the schematic: 0.0434 degC (at most 0.5) at fast_hot; 3 values from 0.034 to 0.0434
- row model_trimmed_error, met on the schematic: 0.7812 degC (at most 3) at fast_hot; 3 values from 0.2976 to 0.7812

`signoff sim` accepted slow_cold and fast_hot for the model bench with `--corner`, and drew 5 samples at each corner although no row of the model bench has samples, so no separate records configuration was needed. It ended with exit status 1 because 6 of the 18 runs failed, and the summary script ends with status 1 for the same reason.

The failed runs stopped at two places. At tt and slow_cold, seed 1 stopped in the block run of the core, bias and buffer about 4 ns after the en edge, with a timestep too small in the npn unit xq1_1. At fast_hot, seeds 1, 2, 4 and 5 stopped at the operating point of the first transient of the macro, with the disabled macro at the corner's supply, again in the npn unit xq1_1. Seed 3 at fast_hot and every run without mismatch finished. The trim bench of the same commit starts the macro from the same operating point, so its runs at fast_hot with mismatch may meet the same failure. They were not run here.

Without mismatch the model agrees with the transistors within 0.044 °C and its own trim chooses the transistors' code at every corner. With mismatch the agreement is 0.26 to 1.11 °C, above the 0.5 °C that the model_agreement row allows at tt without mismatch, and the model's code lies up to 2 codes below the transistors' code. The parameters do not hold the sample's own buffer offset. In every finished sample the buffer offset of the block run (offset_mv, 0.36 to 2.05 mV) is positive while vout − vtap of the macro at 60 °C is negative (−0.10 to −2.44 mV), and the two are of similar size in seed 2 (2.05 and −2.44 mV at tt) and seed 4 (0.86 and −0.94 mV). The model's tap also differs from the macro's by up to 1.4 mV. The block runs and the macro run are separate decks of one session, and these figures fit mismatch that is drawn differently in the two, but the cause was not established.

## 3 Trim Bench Over 100 Mismatch Seeds

This record is not complete. The target `make record-mismatch` runs the trim bench on transistors at tt with 100 mismatch samples (`signoff sim signoff/tsense.toml trim --corner tt --samples 100 -j 3`, whose options `signoff sim --help` lists), which takes about 70 minutes on 3 cores. It was started three times on 2026-12-25, and each time make was ended by a terminate signal that this work did not send. The starts are listed below.

| Start (UTC) | Commit | Ended (UTC) | Runs finished |
|-------------|--------|-------------|------------------|
| 14:36 | aec27f8a4690 | 15:08 | the run without mismatch and seeds 1 to 42 (seeds 43 to 45 cut off) |
| 15:18 | efad3bee56ee | 15:22 | the run without mismatch and seeds 1 and 2 |
| 15:29 | efad3bee56ee | 15:30 | none |

The two commits differ only in the summary scripts, their tests and the notes, not in the circuits or the benches. The runs of the second start that finished (without mismatch, seeds 1 and 2) gave the same code, trimmed error and supply shift as the first. No summary of 100 samples exists, since the summary script stops when samples are missing.

The figures below are those of the first start's seeds 1 to 42, which the summary script read with `--samples 42` from a copy of their run folders and of the run without mismatch. They are a partial record and do not stand for 100 samples. The trim bench trims each sample once at 60 °C and reads it from −40 to 125 °C at 3.3 V and at 3.0 and 3.6 V.

Of the 42 samples, 41 gave figures, 0 failed their core or follower check, and 1 failed to run. The trimmed error has a mean of 0.523 °C and a sigma of 0.241 °C, and its worst is 0.998 °C (seed 29). The mean plus three sigma is 1.246 °C. The trimmed error exceeds 3 °C in 0 samples and 1.5 °C in 0 samples. The run without mismatch in the same command gave 0.319 °C at code 32.

The statistics of the samples that gave figures are listed below.

| Figure | Mean | Sigma | Worst | Seed of the worst |
|--------|------|-------|-------|-------------------|
| Trimmed error, −40 to 125 °C, 3.0 to 3.6 V (°C) | 0.523 | 0.241 | 0.998 | 29 |
| Error before trim (°C) | 6.236 | 4.327 | 18.217 | 22 |
| Supply shift after trim (°C) | 0.028 | 0.008 | 0.043 | 10 |

The chosen codes range from 12 to 50, and none was clamped. Their distribution is listed below.

| Codes | Samples |
|-------|---------|
| 0 to 7 | 0 |
| 8 to 15 | 1 |
| 16 to 23 | 9 |
| 24 to 31 | 17 |
| 32 to 39 | 10 |
| 40 to 47 | 3 |
| 48 to 55 | 1 |
| 56 to 63 | 0 |

1 sample failed to run, with these first error lines: seed 28 (doAnalyses: TRAN:  Timestep too small; time = 1.81939e-05, timestep = 1.25e-19: trouble with xdut.xopen.xcore.xq1_1:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.xq1_1.qnpn13g2).

Seed 28 stopped at −40 °C and code 40, 18.2 µs into its transient, with a timestep too small in the npn unit xq1_1 of the core. This is 3.2 µs after the supply had moved to 3.6 V, while the output was read for the supply shift. The worst trimmed error of the 41 samples that finished, 0.998 °C, is a third of the 3 °C limit and below the 1.5 °C stretch goal.

## 4 Targets and Summary Scripts

The targets and the commands that they run are listed below. Each target first runs `make setup` and `make layout`, and writes its files to build/records.

| Target | Simulation | Summary |
|--------|------------|---------|
| make record-model-linearity | `signoff sim signoff/tsense.toml model --corner tt --out build/records/linearity` | `build/venv/bin/python scripts/record_linearity.py build/records/linearity/spec/model/tt --work build/records/linearity_sweeps --stamp build/records/linearity.stamp --command "make record-model-linearity" --status STATUS` |
| make record-model-corners | `signoff sim signoff/tsense.toml model --corner tt,slow_cold,fast_hot --samples 5 -j 3 --out build/records/corners` | `build/venv/bin/python scripts/record_corners.py build/records/corners/spec/model --corners tt,slow_cold,fast_hot --samples 5 --stamp build/records/corners.stamp --sim-log build/records/corners.log --command "make record-model-corners" --status STATUS` |
| make record-mismatch | `signoff sim signoff/tsense.toml trim --corner tt --samples 100 -j 3 --out build/records/mismatch` | `build/venv/bin/python scripts/record_mismatch.py build/records/mismatch/spec/trim --corner tt --samples 100 --stamp build/records/mismatch.stamp --sim-log build/records/mismatch.log --command "make record-mismatch" --status STATUS` |

STATUS is the exit status of `signoff sim`. The simulation's output goes to build/records/NAME.log and the section to build/records/NAME.md, where NAME is linearity, corners or mismatch. The linearity script also writes linearity.csv with the figures of all 64 codes and one deck a code in its work folder.

The scripts read each run's figures from the command.log of its run folder (spec/BENCH/CORNER, or spec/BENCH/CORNER_sample_SEED for a mismatch sample). The file spec/values.csv holds only the figures that a row judges, so it lacks the codes, the error before trim and the samples of the model bench. A run whose log holds an error line is reported as failed to run, with that line. A part that fails its core or follower check prints 1000 °C and is reported as such. A script ends with status 2 and no section when a run folder, its log, a stamp or the simulation's log is missing, when a figure is missing, repeated or not a finite number in a run without an error line, or when fewer or more samples or codes are found than were asked for. It ends with status 1 after printing its section when any run failed to run. The tests of tests/test_records.py cover these cases with the logs in tests/cases/records.
