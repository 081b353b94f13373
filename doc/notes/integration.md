# Integration Notes

## 1 Simulation Conditions

Every simulation of the macro runs with the options method=gear, reltol=1e-4 and rshunt=1e12, set once in signoff/tsense.toml. The shunt puts 1 TΩ from every node to ground, which is at most 3.6 pA a node. The macro has about 1000 nodes, so the shunts can add at most about 4 nA to the power-down current, and this is included in every power-down figure. The npn13G2 units of the core run with self-heating off (selft=0).

## 2 Design Failures

The failures met while the four blocks were put together are listed below, each with its cause and fix.

### 2.1 Power-down operating point diverged

The operating point with en low ended in NaN on every node, reported at the first Q1 unit. The npns carry no current in power-down, and the model's self-heating node returned NaN there (the log read "The temperature limiting function received NaN"). The fix is selft=0 on every npn of the core, since about 1 µW a unit heats it by about 11 mK, together with rshunt=1e12 so that nodes held only by off devices have a path to ground.

### 2.2 Transients stalled at start-up

With the default relative tolerance, the startup and supply benches stopped with a timestep too small on the Q1 units during start-up. reltol=1e-4, as the kit's notes advise for sg13_hv, removed it.

### 2.3 KLU solver failed at the fast and slow corners

With the KLU solver the fast_hot power-down operating point failed, and the trim bench reported a singular matrix on nodes of the trim tree. The default sparse solver converges at every corner, so KLU is not used.

### 2.4 No operating point for the enabled macro

Newton iteration, gmin stepping and source stepping all fail for the enabled macro, because the core has a zero-current state and a positive loop. The loop bench therefore takes its operating point from ngspice's pseudo-transient (optran with no Newton, gmin or source stepping, 15 µs), which starts every node at 0 V as a supply step does. It checks the voltage across R1 against dVbe and the output against the tap before the AC analysis, and prints a phase margin of 0° when the voltage lies more than 20 % from dVbe or the output more than 10 mV from the tap. The trim bench takes every temperature point from a transient that starts the macro with en, for the same reason.

### 2.5 Stepping the trim code inside a run stalled the simulator

The first trim bench switched the trim pins from code 32 to the chosen code inside each temperature's transient. At slow_cold and fast_hot, where several bits change together, the run stopped with a timestep too small just after the step. The code is now set while the macro is off, as production programs it, and the untrimmed error away from 60 °C is taken from the trimmed output scaled by the string's unit ratio.

### 2.6 Shared-library session loaded no MOS models

The trim bench drives ngspice as a shared library, which reads no .spiceinit from SPICE_USERINIT_DIR, so the OSDI models were missing and the circuit did not load. The session now runs the start-up file's commands itself before it loads the circuit.

### 2.7 Loop bench wired the buffer's output to its input pin

The first loop bench passed inn and out to the buffer in the wrong order, so the injection source saw no gain. The bench instance now follows the buffer's port order (inp, inn, out).

### 2.8 Timestep too small at supply and enable steps

With the trim bench's supply stepping 0.3 V in 0.2 µs, one mismatch sample at tt (seed 13) stopped at −15 °C with a timestep too small on the first Q1 unit, 0.09 µs after the step. The supply bench stopped the same way at tt 9 ns after en fell, with the time step limited to 100 ns. Both are numerical: the same sample passes with a 1 µs supply edge or a 10 ns step limit, and gives the same output within 3 µV. The supply now moves in 1 µs in the trim bench, as a regulator's output would, and the supply bench limits the step to 20 ns as the other benches do. The supply bench then reads 154.0 µA and 3.20 nA at tt, with a 200 ns en fall and with a 10 ns limit alike.

### 2.9 Output not settled after a supply move at slow_cold

With the 1 µs supply move, 6 of the 20 mismatch samples at slow_cold failed the trim bench's settling check at −40 °C after the move from 3.0 to 3.6 V: the output still moved 0.21 to 0.55 mV in the last 0.5 µs of a 2.5 µs window. Sample 10 of that corner, rerun by hand with the bench's own functions and a longer transient, shows why: while the supply slews at 0.6 V/µs the output rises by 49 mV, then it undershoots by 0.18 mV 2 µs after the move and settles to within 0.1 mV of its final value about 3 µs after it. Each supply window is now 5 µs, so every reading is taken 4 µs after the move, and the settling check is kept at 0.2 mV. The macro's transient response to a supply slew is not a row of the specification; it is listed among the README's limitations.

### 2.10 Supply current read as an imaginary number

When the benches' measurements were moved into functions of benches/measures.inc, the first current function named its argument i. In ngspice's control language i is the imaginary unit, so the known-answer case of 100 µA read 0 + j·(−10⁶). The argument is now named current, and tests/test_measures.py holds the case.

### 2.11 Planted start-up fault reported as a void run

With the start-up branch removed, the trim bench found no voltage across R1 at 60 °C and exited with an error, so the sign-off run counted function_typical as not measured rather than failed, and the planted fault was not caught. A core that does not start is a part that fails, not a failed simulation. The bench now reports such a part, and any reading with the core outside its window or with an output that is not positive, as an error of 1000 °C, as the settling benches report 1000 µs for an output off the line. Only a simulator failure, an output still moving at a reading by less than the follower check allows (a larger swing fails the part, section 2.22), or a reading that is not a finite number ends the run with an error. Under the fault at tt and 60 °C the output rests at 1.01 V, 81 °C below the line (run `signoff sim signoff/tsense.toml trim --corner tt --samples 0` on a copy of the circuits with the fault's patch applied). A transient of the same netlist, run by hand, shows vbp at the supply and vtap at 8 µV. The bias block mirrors vbp, so the buffer has no current and its output floats near 1 V, a reading that an ADC can't tell from a cold die. At tt this output lies 24 % below the line, but an unbiased output is not held to any value, and at the temperature ends it can float into the 10 % line window, so the line check alone does not catch a dead core (section 2.13).

### 2.12 Loop bench's pseudo-transient with a source ramp did not finish

With a 1 µs source ramp in its pseudo-transient (optran), the loop bench at tt was still in the pseudo-transient after more than 10 minutes and was stopped. The cause was not looked into. The bench keeps the pseudo-transient without a ramp, which gives the operating point and both margins at tt in a few minutes.

### 2.13 Dead core passed the settling benches at the temperature ends

With the start-up branch removed, the wakeup bench at slow_cold and the startup bench at fast_hot printed passing times (−0.87 µs and 0.75 µs, as reported in the Design Review of the tsense Plan, section 3), because the unbiased output floats into the 10 % line window at the temperature ends and a flat output gives a negative settling time. Every bench that enables the macro now checks, at its final time, the voltage across R1 against dVbe (20 %) and the output against the tap (10 mV), and prints a failing figure otherwise. The settling benches share one function for this, checked_settle_us in benches/measures.inc, which turns a negative time into 0 only after the checks. The wakeup bench also holds the bus at 0 V through a kit switch until the en edge. With the fault applied, the startup bench at fast_hot still finds the output at 1.703 to 1.708 V, inside the window, with 7.7 to 9.3 µV across R1, and now prints 1000 µs (run `signoff sim signoff/tsense.toml startup --corner fast_hot` on a copy with the fault's patch applied).

### 2.14 Control-language pitfalls in the checked measurements

Four behaviours of ngspice's control language were met while the checks were written, each in a known-answer deck of tests/cases. A comparison passed bare as an argument of a user function (`checked(5, one gt 0, 1000)`) makes ngspice miscount the arguments, so such arguments stand in parentheses. A `meas ac ... find ... at=` a frequency of 1e99 crashed ngspice (exit 139), so the loop margin looks up a missed crossing at 0 Hz, where the measure fails cleanly. A `meas tran ... avg` over a window past the end of the run returned 0 with no error, so the supply bench replaces such an average by the unmeasured value. A vector set after the operating point is not visible after the ac analysis, which opens a plot of its own, so the loop bench passes part_failed to the margin as a variable.

### 2.15 Timestep too small at the enable edge at fast_hot and −40 °C

After the buffer gained its Miller switches and replica cascode bias, the trim bench stopped with a timestep too small on the first Q1 unit or on vdd, 10 ns into the en edge, at −40 °C at the fast_hot corner, in the nominal run and 16 of its 20 mismatch samples (sign-off run on the extracted buffer). The other corners and temperatures ran. The failing transient of sample 5, rerun by hand, passed with reltol=5e-5, with trapezoidal integration or with a 100 ns en edge, and each gave the same output within 0.1 µV (0.93290 V), so the circuit settles where it should. A dump of the failed run showed the bias block's enable chain switching at that instant, its inner nodes moving 0.8 V in 60 ps at ff and −40 °C, as the drivers charged the enable lines. Halving reltol in the trim bench alone still left 8 of the 20 samples failing. The four drivers of en_i and enb_i now have L = 2 µm instead of 0.6 µm, which slows the edges on the enable lines and the current that charges them, and sample 5 and the whole fast_hot trim run then pass at the project's reltol.

### 2.16 Output not settled at the first reading at fast_hot and cold

Once the trim bench ran at fast_hot through −40 °C, 6 of its 20 mismatch samples failed the max − min check of the first reading at −40, −15 or 10 °C: the output moved 0.20 to 0.25 mV in the 0.5 µs before the reading, 5 µs after the en edge. Sample 15, rerun by hand at −40 °C to 20 µs, lay within 0.13 mV of its final value from 4.5 µs after the edge, moved by about 0.17 mV between 4.5 and 5 µs after it, and stayed within 2 µV from 6 µs on. The wake-up row's band of 2 mV is met well before. The first reading now waits 7 µs after the en edge, and the settling bound of 0.2 mV is kept.

### 2.17 Loop bench's pseudo-transient at −40 °C

With the slower enable drivers of section 2.15, the loop bench's pseudo-transient (optran) stopped with a timestep too small on the first Q1 unit at slow_cold, and at the crossing corner with ss transistors and bcs passives, at both bus loads. Its step of 20 ns, then 50 ns, 100 ns and 200 ns each failed at one or more of the sixteen cases of the three sign-off corners and five crossing corners at 10 and 20 pF, while 30 ns passed the case that was tried and 40 ns passed all sixteen (runs of the loop decks by hand, with only the optran line changed). Every run that finished gave the same margin to 0.01°, so the step changes only the path to the operating point. The loop bench now uses 40 ns. The failure lies in ngspice's pseudo-transient from all nodes at 0 V, whose path the VBIC model of the npn units makes fragile in the cold, and a later change to the circuit can bring it back.

### 2.18 Trim bench too slow for the CI budget

The 63 trim runs took 11526 s in the CI run of the drawn buffer, about 180 s a run, and set a CI time of 35 minutes. A count of the time points of one run at tt (the bench's transients rerun by hand with a counter) gave about 12700 points: 150 to 175 in each 1 µs supply ramp, 350 to 390 in the microsecond after each en edge, and 50 a microsecond in the settled stretches, where the 20 ns step limit held the step. With the limit raised to 100 ns, 4 of the first 8 mismatch samples at tt stopped with a timestep too small on the first Q1 unit, 0.16 µs into the supply ramp. Starting each transient at the full supply instead, from the disabled macro's operating point, passed those samples, but the operating point itself then failed to converge at fast_hot (sample 1, 35 °C), as the README's simulation conditions (section 8) warn. The supply ramp is now given as ten straight pieces of 100 ns, whose corners are breakpoints where ngspice cuts its step, and the step limit is 100 ns. Samples 3, 4 and 6 at tt, which had stopped, then pass, and a run takes about 7500 points, 41 % fewer. A ramp of 50 pieces of 20 ns (about 9000 points) gave the same code in all 63 runs of the sign-off run as the 20 ns bench, with the trimmed error within 0.1 mdegC and the supply shift within 0.7 mdegC. The whole trim bench at the three corners with 20 samples each (`signoff sim signoff/tsense.toml trim --corner tt,slow_cold,fast_hot -j 8`, with other simulations on the machine for part of its first five minutes) took 1263 s on 8 cores and 9775 s of run time in all. It chose the same code in all 63 runs as the CI run of the 20 ns bench, with the trimmed error within 0.1 mdegC and the supply shift within 0.7 mdegC (0.2483 against 0.2476 °C in seed 10 at slow_cold). The plain decks of the core and buffer offsets now ramp the supply in the same ten pieces (benches/harness.inc) and step up to 100 ns, and their 30 samples each give the same offsets within 0.04 µV, in 54 s each on 8 cores. The other benches keep their step limits, and the breakpoints of the ramp moved their settling figures by at most 1.1 % (the start-up time at fast_hot, 1.093 to 1.082 µs).

### 2.19 Model bench runs with mismatch stopped with a timestep too small

The first run of the model bench at tt, slow_cold and fast_hot with 5 mismatch samples each (`make record-model-corners`) lost 6 of its 15 mismatch runs. Seed 1 at tt and at slow_cold stopped in the block run of the core, bias and buffer about 4 ns after the en edge, on the npn unit xq1_1 or its node q1. Seeds 1, 2, 4 and 5 at fast_hot stopped at the operating point of the macro's first transient, with the macro disabled at the corner's supply, also on xq1_1. That version of the bench started the macro's transients at the full supply, from the disabled macro's operating point. With the supply ramp of section 2.18 a second run lost only seed 1 at fast_hot, in its block run at the en edge, and with the block runs in one deck in the order of tsense_open (model notes, section 5.4) every run of the record finished (tsense Records Outside CI, section 2).

### 2.20 Model parameters with mismatch missed the macro's buffer offset

In the same record the model agreed with the transistors within 0.044 °C without mismatch but only within 0.26 to 1.11 °C in the mismatch samples, because its block runs and the macro drew different mismatch. The cause and the fix are in the model notes (section 5.4).

### 2.21 Trim bench sample stopped after the supply move at −40 °C

In the first 42 seeds of the trim bench at tt with mismatch, seed 28 stopped at −40 °C and code 40 with a timestep too small in the npn unit xq1_1, 18.2 µs into the transient and 3.2 µs after the supply had moved to 3.6 V. The same seed stopped again with the final bench of the 100-seed record (tsense Records Outside CI, section 3), 1.2 µs after the supply reached 3.6 V. A rerun of that transient by hand with the bench's own functions shows the start-up node s rising from 0.79 V to 1.62 V before the stop, the start of the failure of section 2.22.

### 2.22 Start-up branch fires again at −40 °C and 3.6 V

In the 100-seed record of the trim bench at tt (`make record-mismatch`), seeds 63 and 71 failed their reading at −40 °C after the supply moved from 3.0 to 3.6 V: the output moved 754 and 539 mV in the 0.5 µs before the reading. The transient of each, rerun by hand with the bench's own functions and the start-up nodes saved, shows why. At 3.3 V and 3.0 V node s rests at 0.78 to 0.87 V, 20 to 100 mV above ns, held down by the detector xmsd. Once the supply reaches 3.6 V the two long PMOS of the pull-up carry more current than xmsd sinks at −40 °C with its gate at x (0.82 V above ns), so s rises to 1.5 to 2.3 V. Then xmsx and xmsc turn on, the core current surges (the voltage across R1 rises from 40 mV to 70 mV and the tap to 2.2 V), x rises, xmsd pulls s down again, and the cycle repeats about every 2.1 µs. Seed 28 (section 2.21) starts the same way. The trim bench now reports such a part as failing (1000 °C), not as a failed run. None of the 20 seeds of the sign-off rows at tt, slow_cold or fast_hot meets it. The start-up branch has not been changed: its detector must win against the pull-up with margin at −40 °C and 3.6 V, at every corner and sample, and the case must be kept as a row. It stands in signoff/pending.

The fix replaced the detector (core notes, section 3.1). A copy of the core current, a quarter of a mirror unit taken from vbp and vbpc, is held against a pull-up current of six long PMOS in series, and a Schmitt trigger turns the comparison into the logic levels s and run. The hold bench of the core and the bias (`signoff sim signoff/tsense.toml hold --corner tt,slow_cold,fast_hot -j 2 --samples 0`, schematics) enables them at 3.0 V, moves the supply to 3.6 V and back, and gives a smallest ratio of copy to pull-up current of 7.75 (slow_cold, −40 °C, 3.6 V) and at least 21.0 at 125 °C, with the voltage across R1 moving by at most 0.81 % after its settled value. The rows startup_hold and startup_hold_samples hold the ratio at 4 or more. The 100-seed record of the whole macro at tt and −40 °C (`make record-startup-hold`, records, section 4) found no sample in which the branch fired again, with a smallest ratio of 7.48 (seed 19), and the 100-seed record of the trim bench at tt (records, section 3) gave all 100 samples, worst 1.484 °C, with no part firing again.

### 2.23 Wake-up onto a charged bus

An enable onto a bus that still held its last output drove the output gates past the rails and pulled the bus toward ground. A copy of the charged_wakeup deck with every buffer node reported, run on the design before this change with the bus at 1.2 V (`--at vbus=1.2`, tt and fast_hot), gave gate_p 0.67 V above vdd at tt and the bus down to 0.079 V at tt and 0.018 V at fast_hot. Two causes acted together. The free Miller plates sat at vss, so closing the bus-side switches stepped each plate, and with it its gate, by the whole bus voltage. The buffer was enabled with the macro and followed a tap still near 0 V while the core started. The same deck at a bus of 0 V also showed vab_p and vpc 0.42 to 0.63 V above vdd at every wake-up, because the rise of ibp on the sinks' large gates coupled into those nodes as soon as they were released.

The fix took four steps, each run with `signoff sim signoff/tsense.toml charged_wakeup --corner tt,slow_cold,fast_hot` on the extracted buffer.

1. The buffer is enabled only once the core's run flag is high, the plates are held from the en edge at fixed fractions of the supply by a divider in the bias block, and the bias lines come up while the buffer's other nodes are still clamped (bias notes, section 2, and buffer notes, section 4). With a stand-in run flag the row failed in three of six cases, and with the restored detector in all six: run rises about 0.1 µs after the en edge, at the start-up branch's first release, while the tap overshoots to about 2.6 V at tt. The buffer, with its input above its common-mode range, then pulled the bus to 0.22 to 0.42 V, and gate_p rose 0.6 to 1.3 V above vdd because the plates had not yet reached their levels.
2. A delay in the bias block now holds the buffer off until a copy of the core current (1/28 of a mirror unit) has charged 0.6 pF to an inverter's threshold, about 1.7 µs after run at tt. The divider moved to 0.5 and 0.3 of the supply at twice the resistance. Tt and slow_cold then met the row, and fast_hot failed with stack_n 0.31 to 0.41 V below vss at the buffer enable.
3. stack_n had no DC path at the enable and coupled 11.4 fF to enb and 11.6 fF to plate_p in the extraction, because the tracks of each routing channel were in alphabetical order. A clamp xoffsn alone made the node start from vss, but the last part of the enb edge still took it 0.32 to 0.36 V below vss at every corner.
4. The layout script now puts stack_n and vab_n at the edge of their channels beside vss (layout notes, section 4.2). stack_n then couples 0.11 fF to enb and 0.67 fF to plate_p, and the row is met in all six cases.

The figures of the final step are listed below (run `signoff sim signoff/tsense.toml charged_wakeup --corner tt,slow_cold,fast_hot -j 2`, buffer extracted). The excursions are the worst over every net that the buffer's extraction keeps by name and the bias lines, and en_i, the macro's driven enable line, gives the below-vss figure at the macro's en edge.

| Corner, bus | Above vdd | Below vss | vout lowest | vout highest | Settled to 0.5 °C |
|-------------|-----------|-----------|-------------|--------------|-------------------|
| tt, 0.93 V | 0.196 V | 0.190 V | 0.929 V | 1.382 V | 2.234 µs |
| tt, 1.59 V | 0.197 V | 0.191 V | 1.138 V | 1.611 V | 2.224 µs |
| slow_cold, 0.93 V | 0.193 V | 0.177 V | 0.917 V | 1.128 V | 3.149 µs |
| slow_cold, 1.59 V | 0.192 V | 0.177 V | 0.882 V | 1.606 V | 3.343 µs |
| fast_hot, 0.93 V | 0.197 V | 0.209 V | 0.929 V | 1.696 V | 1.493 µs |
| fast_hot, 1.59 V | 0.197 V | 0.209 V | 1.523 V | 1.621 V | 1.480 µs |

With the 55 fF on the delay's inverters (section 2.25), the sign-off run of the clean clone of commit 65c5f47 gives the row 1.57 to 3.47 µs (slow_cold with the bus at 1.59 V worst), at most 0.18 V above vdd and 0.21 V below vss, and an output within 0.88 to 1.70 V. The delay costs wake-up time. In the same run the wakeup row is met at 2.26, 3.33 and 1.59 µs at tt, slow_cold and fast_hot (5 µs limit), against 1.65, 1.85 and 1.80 µs before, and its stretch goal of 2 µs is now missed at tt and slow_cold (signoff/pending). From a bus at 0 V the plates step down by their levels when the switches close, so gate_p turns the output PMOS hard on and the output overshoots its final value by 64 to 264 mV before it settles (same run), and gate_n goes up to about 0.5 V below vss for a moment at slow_cold. No row holds that case, and the datasheet shows the waveform.

### 2.24 Loop bench's pseudo-transient with the restored detector

With the restored detector the loop bench's pseudo-transient (optran from all nodes at 0 V) stopped with a timestep too small in xq1_1 at every corner and every step tried from 10 to 80 ns, and with a 1 µs source ramp it passed at tt and fast_hot and failed at slow_cold. The operating point is now taken as every other bench takes its start: benches/loop.py runs a transient that ramps the supply and enables the macro, writes its final node voltages with wrnodev, loads the circuit again with those voltages as nodesets, and runs the operating point and the ac analysis there. The core and follower checks apply to that point. The phase margin is 61.7° at fast_hot with 20 pF, against 61.8° from the pseudo-transient of run S.

### 2.25 Timestep too small at the delayed buffer enable

The buffer now enables 1 to 2 µs after the core runs, in a stretch where the benches with a 100 ns step limit take long steps. core_offset, buffer_offset and the model bench's transients stopped there with a timestep too small in xq1_1 at tt and fast_hot, and with a 20 ns limit 4 of 100 samples of the start-up hold record at tt and −40 °C still stopped in the same way, 4.2 µs into the run, as the delay's inverters switched. A rerun of one of them (seed 27) passed with 50 fF on the two inverter outputs, and with a 10 ns limit. The edges there had been well under a nanosecond in an otherwise settled circuit. The bias block now carries about 55 fF of cap_cmim on each of the two outputs (bias notes, section 2). With them, core_offset passes with a 100 ns limit at tt, slow_cold and fast_hot and over 12 samples at tt. The transients that cross the buffer enable step at most 50 ns (core_offset, buffer_offset, the trim bench's power-ups and the model bench's block and macro runs) or 20 ns (the loop bench's start-up), and a run at tt takes 16 to 17 s with 50 ns, against 20 s with 20 ns.

### 2.26 Trim bench carried from one temperature to the next

The trim bench still took most of the CI simulation time, about 110 to 145 s a run on this machine. One run of that bench at tt and one at slow_cold, rerun by hand in a copy of the project with each transient timed and its time points counted (`signoff sim signoff/tsense.toml trim --corner tt --samples 0`, and the same at slow_cold), showed where the time went. Each temperature's transient took 12 to 15 s and 720 to 860 points. At slow_cold 650 to 710 of them fell before the first reading: 150 to 180 in the supply ramp, about 40 before the en edge, 300 to 375 in the microsecond after it and about 125 in the 6 µs after that. The supply move and the reading after it took about 70.

The bench now powers the macro up once, at 60 °C and the nominal code as before, and carries the trimmed points from one temperature to the next, outwards from 60 °C (60, 35, 10, −15 and −40 °C, then 85, 110 and 125 °C). Each point is a transient with en high and the supply at the corner's level from the start, from the operating point at its temperature. ngspice finds that operating point from nodesets on the macro's nodes, which are the state of the nearest point already read (written by ngspice's wrnodev 0.5 µs into its transient) moved along the line through the two nearest points. The first reading is taken 1 µs after the start, and the supply moves, the 4 µs waits after them and the 0.5 µs window at every reading are those of the old bench. The core and follower checks hold at every reading, because a carried operating point could land on the zero-current state. A point whose operating point fails, or whose reading fails a check, is taken again from a power-up with the chosen code, read as the start-up is, and its readings stand.

The following was met on the way. Nodesets on all 1236 nodes of the macro made each iteration of the operating point take about 115 ms instead of about 4 ms, so that one operating point took 1.5 s. Nodes within 1 mV of ground, which are mostly the thermal nodes of the resistors and npn units, now get no nodeset, which leaves about 600 and 0.8 s. From the state of the previous point alone, 25 °C away, the operating point at −40 °C failed at tt, and the line through two points mended it. At tt the operating point at 110 and 125 °C did not converge by Newton iteration even from the point's own transient state, while gmin stepping found it in 15 to 25 s with the output within 4 µV of that state. Node damping (option nodedamping) together with copynodesets, which gives the npn units' internal nodes the nodesets of their terminals, made both converge in about 15 iterations, and node damping alone took 26 at 125 °C. At slow_cold 110 °C node damping alone failed and the two together converged. At slow_cold 125 °C the operating point converged with neither, and that point is taken from a power-up. The two options made the first point fail at fast_hot, whose nodesets are the start-up's at the nominal code, so that point is tried without options first. Gmin and source stepping and the transient operating point are switched off for a carried point, since they start again from 0 V and took longer than a power-up. Three other starts were tried and dropped, and their causes were not looked into: a transient from .ic values with uic stopped at 0.1 ns with a timestep too small in an npn unit, .ic values without uic made the output jump from 0.93 to 0.45 V within 1 ns, and nodesets from a DC sweep of the temperature (`dc temp` in 5 °C steps) led the operating point at −40 °C to the zero-current state.

The old and new benches were each run over the rows' 63 runs on this machine in one sitting, with 4 runs at a time (`signoff sim signoff/tsense.toml trim --corner tt,slow_cold,fast_hot --samples 20 -j 4`, into build/timing/old and then build/timing/new), and their run times and figures were compared by `python3 scripts/run_times.py build/timing/old --compare build/timing/new`. A run's time is taken from its log, from the write of command.log.cmd to the last write of command.log. The sums are given below for each corner.

| Corner    | Old bench (s) | New bench (s) | New/old |
|-----------|---------------|---------------|---------|
| tt        | 2315.0        | 1305.6        | 0.564   |
| slow_cold | 2673.4        | 1590.8        | 0.595   |
| fast_hot  | 2751.4        | 1026.3        | 0.373   |
| all       | 7739.8        | 3922.7        | 0.507   |

The new bench took 3922.7 s of run time against 7739.8 s for the old, 50.7 % of it, and chose the same code in 63 of 63 runs. Its points were carried at every temperature except 61 of the 504 trimmed points (38 at 125 °C, 17 at 110 °C, 3 at 85 °C and 3 at 60 °C), which were taken from a power-up. A first version that tried node damping alone before adding copynodesets, with 40 iterations, took 4124.5 s (53.3 %, build/timing/new_first of the same sitting). The largest difference of a printed error was 0.024 °C (fast_hot seed 1, the reading at −40 °C and 3.6 V), and 25 of the 63 runs differ by more than 0.01 °C, each in a reading at the corner's supply or a figure taken from one. Those readings of the old bench were not settled. Two such points, fast_hot seed 1 and tt seed 10 at −40 °C, rerun by hand as the old bench's power-up from the same netlists with a 40 µs transient, read 0.932486 V and 0.928945 V 7 µs after the en edge, as the old bench printed, and settle to 0.932579 V and 0.929032 V within about 16 µs. The new bench read 0.93258 V and 0.92903 V. The output creeps by about 90 µV (0.023 °C) after the old reading, too slowly for the 0.2 mV window to see, so the 7 µs wait after the en edge of a power-up, which the start-up and the points taken from a power-up keep, can leave up to about 0.025 °C in a reading. The run time is thus 0.7 % above half of the old bench's, because the points taken from a power-up, about 13 to 15 s each after a failed try, remain, and 25 runs differ from the old by more than 0.01 °C, because the old readings were not settled. A single run at the corner without mismatch now takes 38 to 52 s against 105 to 110 s. Other simulations ran on the machine during the last 6 minutes of the new run.

A third attempt tried to take the failing points without a power-up, by continuation in temperature. A point whose carried operating point failed was walked from the nearest point already read by one DC sweep of the temperature (`dc temp`, in 5 °C steps, and in 1 °C steps where that failed), with the chosen code, the corner's supply and en high, from nodesets on that point's state. Each step of such a sweep starts Newton iteration from the step before it. At slow_cold 125 °C the sweep from 110 °C converged in about 2.9 s, the reload of the deck included, but the operating point of the transient still failed from nodesets on the walked state, both without options and with node damping and copynodesets (`signoff sim signoff/tsense.toml trim --corner tt,slow_cold,fast_hot --samples 0 -j 3`). Rerun by hand with the bench's own functions on the netlist of that run, the operating point at 125 °C also failed within 100 iterations with the nodesets given to 10 digits, so Newton iteration from nodesets fails there even from the solution itself. A transient from .ic values on every node of the walked state, which ngspice holds through the operating point and releases at the first time step, did start. Its output rose from 1.59374 V to 1.5938055 V within about 1.4 µs and then held, against 1.5938055 V read after a power-up. The walked state lay about 65 µV below the settled transient, and the cause of that difference was not looked into.

The bench was then run with the walk and the .ic start as a second try of a failed point, before the power-up, over the 63 runs in one sitting with 4 runs at a time (`signoff sim signoff/tsense.toml trim --corner tt,slow_cold,fast_hot --samples 20 -j 4` into build/timing/new3, compared by `python3 scripts/run_times.py build/timing/old --compare build/timing/new3`). The sums of each corner are given below beside those of the bench above.

| Corner    | Old bench (s) | Carried (s) | Carried and walked (s) | Walked/old |
|-----------|---------------|-------------|------------------------|------------|
| tt        | 2315.0        | 1305.6      | 1379.0                 | 0.596      |
| slow_cold | 2673.4        | 1590.8      | 2425.9                 | 0.907      |
| fast_hot  | 2751.4        | 1026.3      | 959.6                  | 0.349      |
| all       | 7739.8        | 3922.7      | 4764.5                 | 0.616      |

The walked bench took 4764.5 s, 61.6 % of the old bench, and chose the same code in 63 of 63 runs, with the same largest difference of 0.024 °C (fast_hot seed 1, −40 °C and 3.6 V). The carried operating point failed at 60 points. The 3 at 60 °C have no earlier point and went to a power-up. Of the other 57, 9 were walked and read (7 at 125 °C, 6 of them at tt, and one each at 85 and 110 °C), and their readings lie within 33 µV (0.008 °C) of the carried bench's readings of the same points from a power-up. The other 48 were taken from a power-up: at 17 the sweep failed, each from the state of a point that had itself been taken from a power-up, at 30 the operating point of the .ic start failed, and at one the .ic start stopped with a timestep too small after its operating point. A failed .ic start took 8 to 15 s when rerun by hand, so a failed walk added about the time of a power-up to a point that was then powered up anyway. In that rerun, of slow_cold seed 1 at 125 °C, the .ic start also failed with 100 iterations, with pivrel=1e-2, with dynamic gmin stepping, and with .ic values only on the nodes above 1 mV. In the last of these the node voltages of the last two iterations differed by at most 35 pV, at the npn units' s1 nodes, which points at a device's own convergence test rather than the node voltages. This was not followed further. The walk was dropped, and the bench is the carried bench above, at 50.7 % of the old one. A point at 110 or 125 °C at slow_cold can be carried only if the transient starts without an operating point of its own at that temperature, or with one that converges, and neither was found.

### 2.27 Static trim readings

The trim rows judge settled outputs, so static readings continued in temperature and supply from the power-up's state were built and run at tt on the nominal die with the buffer extracted, in scratch command benches of the same configuration that loaded the trim bench's deck and functions. Three ways were tried, and all three were dropped.

1. DC sweeps of the temperature (`dc temp`, 2.5 and 5 °C steps) from nodesets on the power-up's state at 60 °C (output 1.331654 V). The first point of the sweep left the running state, either for the zero-current state (0.0796 V out, 2 µV across R1) or for 1.4394 V with 66.5 mV across R1 instead of 61.5 mV, after up to 10,800 Newton iterations. With nodesets taken from the operating point itself, a 50 ns transient at constant supply run first, and gmin and source stepping off (itl2=500), the sweep converged to 1.331654 V at 60 °C and then took 40 steps of 2.5 °C down to −40 °C in about 120 iterations in all. Its first point alone took 1896 iterations and 71 s, and every sweep, and every restart of a nested sweep's inner variable, begins with such a point. With 204 nodesets instead of 617 the first point took 38 s, and the continuation then lay 14 mV above the operating point at 57.5 °C. Straight after the power-up in the same circuit and without nodesets, the first point did not converge within 500 iterations.
2. Operating points (`op` with option nodedamping) from nodesets on the power-up's state. They converged in 36 iterations at 60, 57.5, 55, 35 and 10 °C, but each took 2.0 to 3.4 s, because an iteration costs 55 to 100 ms while the nodesets are held, against about 9 ms without them. The 24 readings of a tt run would then take 50 to 80 s besides the power-up, more than the whole carried bench. A supply move to 3.6 V from the nodesets at 3.3 V fell to the zero-current state.
3. Fewer nodesets for the operating point (73, on the core, the bias and the block pins only) made it take 2022 iterations and 11.6 s.

The cause was read in ngspice's source. Every DC sweep starts its first point from a new junction initialisation with the nodesets held until no device limits its step, and ngspice damps Newton's steps only in the operating points of op and tran, so the first point leaves the nodesets by steps of many volts on nodes that carry almost no DC current. The start-up emitter node ns is one of them: it sits at 0.23 V 7 µs after the en edge and at 0.011 V at DC. In a circuit loaded anew the sweep's second point also fails, because the devices' predictor divides by the time steps of a transient that has not been run, and a transient before the sweep mends that. At 57.5 °C the sweep (reltol 1e-4) read 1.322244 V and the operating point 1.321650 V, with ns at 0.141 V and 0.011 V. The sweep at reltol 1e-7 read 1.322167 V, and the operating point was not rerun at that tolerance, so which of the two is off was not settled. The comparison with long transients at reltol 1e-7 was therefore not made.

The trim bench stays the carried transient of section 2.26. Its nodesets now leave out the string's unit chain (413 of 617), which the string current sets in one solve, because each nodeset is a pass over every node of the matrix in every iteration while it is held. A tt run took 77 s against 102 s, both with three other runs on the machine, with the same code and the same figures to the fourth decimal. The old and new benches were then run over the rows' 63 runs in one sitting, side by side with 4 runs at a time each (`signoff sim signoff/tsense.toml trim --corner tt,slow_cold,fast_hot --samples 20 -j 4` from a checkout of commit 839b6db and from the changed tree, into build/cmp/old_mc and build/cmp/new_mc), and compared by `python3 scripts/run_times.py build/cmp/old_mc --compare build/cmp/new_mc`. The new bench chose the same code in 63 of 63 runs, every printed error was the same to 0.0001 °C, and the run time summed to 7795.4 s against 9055.2 s (86.1 %): 3003.7 s against 3457.0 s at tt, 1793.9 against 2060.6 s at slow_cold and 2997.9 against 3537.7 s at fast_hot. Both benches took the same 126 of the 504 trimmed points from a power-up after the carried operating point failed, 37 at 60 °C, 3 at 85 °C, 34 at 110 °C and 52 at 125 °C, or 44 over the 21 runs at tt, 21 at slow_cold (all at 125 °C) and 61 at fast_hot, about twice as many as on the circuit of section 2.26. The first carried point, at 60 °C, starts from the power-up's nodesets at the nominal code with the chosen code on the pins, and its operating point failed in 25 of the 30 runs whose chosen code lies below 30 and in 12 of the 33 others. Those power-ups, about 20 s each with the failed tries before them, are now the largest part of the bench after its own power-up. Two tries to keep them carried were run on the three runs without mismatch (`signoff sim` of a scratch copy of the bench, `--corner tt,slow_cold,fast_hot`) and dropped. With 100 iterations in place of 30 and node damping alone as a second try, the same points failed (60 and 110 °C at fast_hot, where the run was stopped before 125 °C, and 125 °C at slow_cold). With the first point's nodesets left off the tap, the output, the tree and the buffer, which follow the code, the 60 °C point failed at all three corners, tt included.

### 2.28 Wake-up within 2 µs again

The repaired start-up of section 2.22 drove the core to about twice its final current, and the buffer waited that out behind a fixed delay, so the wake-up took 2.26 µs at tt and 3.33 µs at slow_cold (run of commit 65c5f47). The start-up is now limited in voltage (core notes, section 3), and the buffer is enabled on a latched count of the core's current (bias notes, section 2). Step by step, each run with a probe copy of the wakeup deck at tt, slow_cold and fast_hot (schematics of the core, the string and the bias, buffer extracted):

1. With x driven to a replica level and vbp left to the core's own current, vbp took 0.3 µs to fall at 55 % of the final current, so a PMOS follower now takes vbp to the edge of the mirror's conduction, below the detector's threshold.
2. The core then approached its final current from 85 % with a time constant of about 0.3 µs, and a separate slow tail came from the PMOS cascode bias branch, which the start-up had pulled to 0.7 V (core notes, section 6.15). With vbpc taken from the diode branch and the replica current made nearly independent of the supply, the core current was within 10 % 0.17 to 0.41 µs after the en edge and within 0.2 % after 1.46 to 1.54 µs.
3. From a bus at 0 V the fixed plate levels took gate_n 0.46 to 0.56 V below vss when the buffer was enabled (design review finding WR2). The plates now follow the bus through two amplifiers in the bias block, which draw about 50 µA from the en edge until the buffer is enabled. gate_n then stays within 0.09 V of vss, and the worst excursion over every checked net is 0.21 V above vdd (buf_enb) and 0.12 V below vss (en_i). Without the plate step the output no longer overshoots, and it slews at about 1 V/µs at slow_cold after the enable.

The figures of the final design are listed below (`signoff sim signoff/tsense.toml wakeup --corner tt,slow_cold,fast_hot -j 3` and `signoff sim signoff/tsense.toml charged_wakeup --corner tt,slow_cold,fast_hot --at vbus=0.93,1.59 -j 6` on commit 2aba485).

| Corner | Wake-up from 0 V | Peak across R1 over final | vout overshoot from 0 V | Charged bus 0.93 / 1.59 V | Worst excursion above vdd / below vss, from 0 V |
|--------|------------------|---------------------------|-------------------------|---------------------------|-------------------------------------------------|
| tt | 1.846 µs | 1.039 | 17.1 mV | 1.811 / 1.787 µs | 0.202 / 0.115 V |
| slow_cold | 1.966 µs | 1.038 | 16.2 mV | 1.843 / 2.053 µs | 0.196 / 0.106 V |
| fast_hot | 1.867 µs | 1.029 | 29.3 mV | 1.869 / 1.856 µs | 0.206 / 0.122 V |

At slow_cold the wake-up meets the stretch goal by 34 ns, and the crossings with the passives of the other corner miss it and the overshoot row (doc/crossings.md, section 3, and signoff/pending). At −40 °C and 3.6 V, outside the sign-off corners, the voltage across R1 peaks at 1.13 (tt) and 1.24 (fast MOS) times its final value (wakeup bench with `--corner tt,fast_hot --at temp=-40`), which stays inside the buffer's input range at that temperature.

The startup bench's 100 µs ramp then stopped at slow_cold with a timestep too small at 55.4 µs (vdd 1.66 V), where the start-up branch fires again and again below the core's operating range and the trigger was about to switch. The same abort appeared on the former bias block when a wire estimate moved by a few femtofarads, so the slow ramp now steps at most 20 ns, and the bench finishes at every corner.

The design run with R1 left open (`make r1-open`: the undriven bench at tt on a copy of the circuits with tests/faults/r1_open.patch applied, an enable onto a bus charged to 1.2 V, 20 µs) shows the condition at work. buf_en never rises (0.017 V at most), while the start-up branch fires again and again, because the copy of a core that cannot hold never exceeds the threshold sink long enough. The bus is left undriven but moves from 1.1985 to 1.2206 V, 20.6 mV above its level against the 20 mV aimed at, because the buffer's tail node follows the bias lines of the cycling core between 0.56 and 3.3 V and couples into the bus through the input pair's gate (signoff/pending, r1_open_bus). On the design before the plate levels followed the bus the same run gave 17.8 mV.

At high codes and 125 °C with 3.0 V, where the top of the string nears the input pair's range, the tap does not overshoot: with code 63 on the nominal die at the crossing fast_hot_3v0 (`signoff sim crossings/crossings.toml wakeup --corner fast_hot_3v0 --at code=63`) the voltage across R1 peaks at its final value. The output, whose final value there is 1.727 V, 34 °C above the line, overshoots by 35 mV while it slews up from 0 V and peaks at 1.762 V, above the 1.75 V ceiling of the bench's checks, so the bench prints 1000 µs for that case (signoff/pending, high_code_ceiling). A trimmed part at 125 °C sits near 1.59 V whatever its code.
