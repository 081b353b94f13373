=====================================
tsense Design Review Findings
=====================================

1 Findings of the Plan Review
=============================

The findings of the plan review came from concrete cases worked through the
plan at the worst corner, with real loads. Each finding is listed below with the case that
fails, its severity, the fix taken into the design, and the test or run that
covers it. "Row" names a row of signoff/tsense.toml, "run" a make target whose
result is recorded in doc/design_runs.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The npn13G2 emission coefficient rises with temperature, so dVbe/T
       rises 2.6 % from -40 to 125 degC. A constant gain trimmed at 60 degC
       leaves the output 3.6 degC low at -40 degC and 4.2 degC high at
       125 degC.
     - serious
     - The string is built of short rppd units (head fraction near 15 %) and
       R1 of one long unit (near 0.7 %), so the string-to-R1 ratio falls by
       about 160 ppm/K.
     - run ``make dr1`` (dVbe/T at -40, 60 and 125 degC in the macro), rows
       function_typical, function_corners and temperature_error, and the
       planted fault r1_short_units against row model_trimmed_error
       (section 3.2)
   * - DR2
     - One npn unit against eight gives a 5.1 % gain sigma against a code
       range of -7.2 to +7.0 %, so about one sample in five pins the code.
     - serious
     - Q1 is 8 and Q8 is 64 separate instances with Nx = 1.
     - row temperature_error (20 seeds a corner), trim.code printed
   * - DR3
     - A core that never starts passes a settling bench, because an output
       stuck near 0 V is within 2 mV of its own final value.
     - serious
     - The final value must lie within 10 % of the nominal line, otherwise
       the bench prints 1000 us. Startup is timed from the end of a 1 us and
       a 100 us ramp. The line check alone holds only at tt, because an
       unbiased output can float into the window at the temperature ends,
       so the core and follower checks of FC1 were added.
     - rows wakeup and startup, the line check's known answers in
       tests/test_measures.py, and the planted fault no_startup, under
       which the trim bench finds no current in R1 and function_typical
       fails at 1000 degC
   * - DR4
     - The NMOS pair sized for exactly 0.3 mV fails core_offset_sigma about
       half the time, since a sigma from 30 samples spreads by about 13 %.
     - serious
     - About 2000 um\ :sup:`2` per pair device, for 0.2 mV at the sources.
     - row core_offset_sigma
   * - DR5
     - The mirror error times T is constant, so trim does not remove it. A
       10 x 10 um mirror at gm/ID 8 gives 6 mV sigma at the output.
     - serious
     - Mirrors at gm/ID near 4 with large area.
     - row temperature_error
   * - DR6
     - The right-half-plane zero of plain Miller capacitors leaves about 48
       degrees at 20 pF.
     - serious
     - Nulling resistors in series with the Miller capacitors.
     - row phase_margin at 10 and 20 pF, row kick_recovery
   * - DR7
     - The core's positive loop gain doubles its settling, and the Miller
       capacitors must be recharged after power-down. The core alone took
       4.5 us at slow_cold.
     - serious
     - A start-up branch that brings the core to 90 % on its own, a fast
       mirror gate node, and the gate recharge in the wake-up budget.
     - row wakeup at every corner
   * - DR8
     - The NMOS pair drains differ by up to 0.7 V, so drain-induced shifts
       add an offset that changes with T.
     - moderate
     - NMOS cascodes over the pair hold both drains at one voltage.
     - run ``make dr8`` (drains and source difference at -40, 60 and
       125 degC, 3.0 and 3.6 V)
   * - DR9
     - The line value at 27 degC is 1.2006 V, and the gain needed at
       60 degC is 21.63, so code 32 was not nominal.
     - moderate
     - Numbers corrected, the string centred from a simulated dVbe.
     - unit tests of the trim module, trim.code printed at every corner
   * - DR10
     - An AC analysis can start in the core's zero-current state.
     - moderate
     - The loop bench checks the voltage across R1 at its operating point
       and fails the run when it lies more than 20 % from dVbe. The trim
       bench checks every reading the same way and reports a part whose
       core lies outside the window as an error of 1000 degC.
     - rows phase_margin and function_typical, and the window's known
       answers in tests/test_measures.py and tests/test_trim_bench.py. With
       the start-up fault applied by hand, the loop bench at tt stops with
       "the core is not at its PTAT operating point".
   * - DR11
     - A trim run of fourteen transients takes CI far past 30 minutes.
     - moderate
     - One ngspice session a trim run, one start-up transient and eight
       temperature points.
     - CI run time, recorded in the README

2 Findings of the Second Review
===============================

A second reading of the plan gave the cases below. Each is covered by a
simulation of the design as built, named in the last column. R2.1 was not
simulated on the plan's core without cascodes, because the core was built
with NMOS cascodes from its first cut (finding DR8).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - A part trimmed at 3.3 V is used at 3.6 V. The R1-side drain of the
       plan's core follows the supply, and its Vgs shift appears across R1,
       times 21.63 at the output.
     - moderate
     - The NMOS pair is cascoded, so both drains follow the cascode gate,
       not the supply: the source difference moves by at most 9.3 uV from
       3.0 to 3.6 V (``make dr8``). The trim bench keeps the chosen code and
       measures at 3.0 and 3.6 V as well; the term is budgeted at 0.25 degC,
       half the margin left in the accuracy budget.
     - project row supply_shift (trim.supply_shift_c at every corner and
       sample), and rows function_typical, function_corners and
       temperature_error, which take the worst over all supplies
   * - R2.2
     - The core offset read only at the NMOS sources misses the mirror
       error that reaches dVbe through the diodes. The case held: over 30
       samples at tt (``signoff sim signoff/tsense.toml core_offset
       --corner tt``) the sources alone give a sigma of 0.197 mV and the
       full offset 0.217 mV.
     - moderate
     - The bench prints (V(ra) - V(q1)) + (kT/q) ln(I_Q1/I_R1), with both
       branch currents from the same run.
     - row core_offset_sigma, and the formula's known answers in
       tests/test_measures.py
   * - R2.3
     - The power-down current read with the bus at 1.2 V misses the output
       PMOS leakage with 3.6 V across it.
     - moderate
     - The supply bench holds the bus at 0 V through a bench switch while
       it reads the power-down current. The case holds in direction but is
       small here: at fast_hot the bench reads 19.3 nA with the bus at 0 V
       and 17.4 nA with the switch returned to 1.2 V (the bench's deck
       changed by hand for that one run).
     - row powerdown_current

3 Findings of the First-Cut and Changed-Plan Reviews
====================================================

The first cut of the whole macro was reviewed by reading its netlists and
benches and by rerunning its decks, some of them with the start-up fault
applied. The findings on the benches and their measurements are listed
below, with the case that fails, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The wakeup bench passes a core that never starts at slow_cold. The
       supply ramp with en low pulls the floating bus to 0.916 V, inside
       the 10 % line window at -40 degC, and the flat output gives a
       negative settling time that the row accepts.
     - serious
     - A kit switch (sg13_hv_nmos) holds the bus at 0 V until the en edge.
       Every settling bench calls one function, checked_settle_us of
       benches/measures.inc, which prints 1000 us unless the final value
       is on the line, the voltage across R1 lies within 20 % of dVbe and
       the output within 10 mV of the tap at the final time. A negative
       time becomes 0 only after these checks pass. The start-up fault is
       planted against wakeup.
     - row wakeup, fault no_startup_wakeup, and the known answers of
       tests/test_measures.py. Runs with the fault applied are listed in
       section 3.1.
   * - FC2
     - The startup bench passes a core that never starts at fast_hot. The
       unbiased output floats at 1.70 V, inside the 125 degC window, and
       the clamp of a negative time to zero hides the rest.
     - serious
     - The checks of FC1, with the clamp inside checked_settle_us, after
       the checks. The start-up fault is planted against startup.
     - row startup, fault no_startup_startup, section 3.1
   * - FC3
     - The loop bench copies the instances and wire loads of the top level
       by hand, so a change to the top level is not seen.
     - serious
     - circuits/tsense.sp holds tsense_open, the macro with the buffer's
       inn as a pin. tsense instantiates it with inn tied to vout, and the
       loop bench with the injection source between inn and vout.
     - row phase_margin
   * - FC4
     - The measurement tests cannot catch FC1 and FC2. The line cases run
       only at 27 degC, one case tests an if written in the test deck, and
       one test calls a negative settling time correct.
     - serious
     - Known-answer cases call the benches' own functions: the floating
       outputs of a dead core at -40 and 125 degC (0.916 and 1.708 V, with
       almost nothing across R1) give 1000 us, a flat output inside the
       window fails only by the core check, an output 11 mV from its tap
       fails only by the follower check, and a working part's negative
       time gives 0. The line case calls checked_settle_us.
     - tests/test_measures.py with the decks of tests/cases
   * - FC10
     - The buffer_offset bench biases the buffer alone from ideal sources
       and ideal enable lines.
     - minor
     - The bench reads vout - vtap in the whole macro, instantiated through
       the same harness as the other benches, with 30 samples at tt.
     - row buffer_offset_sigma: sigma 1.61 mV over 30 samples at tt
       (``signoff sim signoff/tsense.toml buffer_offset --corner tt
       --samples 30 -j 2``, schematic), against 1.57 mV for the buffer
       alone
   * - FC11
     - The trim bench's settling check compares two points 0.5 us apart,
       so an oscillation whose period divides 0.5 us passes.
     - minor
     - The output's max - min over each 0.5 us window must stay within
       0.2 mV. Every reading also fails the part (1000 degC) when the
       output lies more than 10 mV from the tap.
     - rows function_typical, function_corners and temperature_error, and
       tests/test_trim_bench.py (excursions inside the window in both
       orders, the follower check at 9 and 11 mV on either side)
   * - FC12
     - The integration notes said that the line check alone fails a core
       that never starts, which holds only at tt.
     - minor
     - The integration notes are corrected (Design Failures, sections
       2.11 and 2.13).
     - the core and follower checks of every bench
   * - CP3
     - With the start-up fault the bias lines are zero, and active_current
       reads leakage while buffer_offset_sigma reads the same unbiased
       vout - vtap in every seed.
     - serious
     - Every bench that enables the macro applies the core and follower
       checks before it prints. A failing part prints 1000 uA and 1000 nA
       in the supply bench and 0 deg in the loop bench. In the offset
       benches it prints a draw from 500 to 1500 mV seeded by the sample,
       because a sigma over samples that all print the same number is
       refused as an error, not failed. The start-up fault is planted
       against active_current and buffer_offset_sigma.
     - rows active_current, powerdown_current, buffer_offset_sigma,
       core_offset_sigma and phase_margin, faults no_startup_active_current
       and no_startup_buffer_offset, the known answers of
       tests/test_measures.py, section 3.1

The findings on the circuit are listed below in the same form. The rows
named stand in signoff/tsense.toml as project rows, and every figure comes
from the sign-off run (``signoff run signoff/tsense.toml``) on the
extracted buffer, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC5
     - The buffer's folded cascodes leave saturation when hot: -0.17 V of
       Vds - Vdsat on the NMOS cascodes and -0.10 V on the PMOS cascodes at
       fast_hot, -0.18 V at ff, 3.0 V and 125 degC, because fixed cascode
       gates and PTAT sink overdrive move apart with temperature.
     - serious
     - Cascode gates from replicas that track temperature: a triode sink
       replica under a dense cascode replica for vnc, a triode mirror
       replica under a dense cascode replica for vpc. The operating-point
       bench margin reads Vds - Vdsat of every device that must saturate,
       found by its nets so that it also reads the extracted buffer.
     - project row saturation_margin (at least 100 mV at every corner at
       3.0 and 3.6 V), tests/test_margin.py
   * - FC6
     - The disabled macro loads the shared bus with 10 to 11 pF through its
       Miller capacitors, couples the supply ramp onto a floating bus and
       kicks it by -40 to -56 mV when disabled.
     - serious
     - A full transmission gate between the output and each Miller
       capacitor opens while en is low. The free plates are held at vss,
       the output gates at the rails.
     - project rows disabled_leakage, disabled_capacitance and
       disabled_charge at every corner, the bench disabled with its kick
       record, tests/test_disabled.py
   * - FC7
     - The output quiescent current follows the PTAT bias (25 to 56 uA)
       and the supply draws 227 uA at fast_hot, while the comments state
       35 uA.
     - moderate
     - The quiescent current is left PTAT. The README states it, and the
       supply current, at each corner, from the margin bench's records.
     - the margin bench's records output_pmos_ua and supply_ua
   * - FC8
     - The core's PMOS mirror has 88 mV of margin at slow_cold, and the
       start-up source gives 44.6 uA at slow_cold and 25.3 uA at ff, 3.0 V,
       125 degC against the 50 uA of its comment.
     - moderate
     - Wider NMOS cascodes in the core and a retuned cascode replica give
       the mirror more than 100 mV. The size comments state the measured
       operating points, the start-up source as 22 to 61 uA.
     - project row saturation_margin, the margin bench's startup_peak_ua
       record
   * - FC9
     - The core overshoots at wake-up: its current peaks above its final
       value and the tap and the output rise above their final values
       before they settle.
     - moderate
     - The peaks are stated in the README at each corner. The start-up
       branch is unchanged.
     - the margin bench's records, row wakeup
   * - CP1
     - A Miller switch on the gate side leaves the capacitor's free plate
       following the bus with its stored voltage, so a bus driven to vdd or
       0 V forward-biases the switch's junctions.
     - serious
     - The switch is a full transmission gate on the bus side, and the
       free plate is held at vss while disabled.
     - project rows disabled_charge and disabled_leakage
   * - CP2
     - No cascode bias gives both NMOS fold devices 100 mV under the output
       NMOS's Vgs of about 0.70 V at ff and 125 degC.
     - serious
     - Sinks three times wider at L = 8 um and cascodes of 48 um, with the
       output NMOS at L = 2.5 um, which lifts gate_n by about 0.1 V at
       fast_hot. The larger gate area on ibp is covered by the wake-up row.
     - project row saturation_margin, rows wakeup and phase_margin
   * - CP4
     - A single-device switch stops conducting over part of the gate's
       range, and enabling with both capacitors discharged could turn both
       output devices on before the bias exists.
     - minor
     - Full transmission gates. The plates held at vss keep the output
       PMOS off at the enable edge. The supply current after the en edge is
       recorded by the disabled bench.
     - the disabled bench's records, project row saturation_margin at 3.0
       and 3.6 V

3.1 Runs with the Start-Up Fault
--------------------------------

The runs below were made on a copy of the project with
tests/faults/no_startup.patch applied, each from the copy's root. The four
wakeup and startup runs are of the present design, with the buffer
extracted from its layout (``make layout`` in the copy first). The last
three were made before the buffer repairs, on the schematic. The sign-off
run's faults check plants the same patch against function_typical, wakeup,
startup, active_current and buffer_offset_sigma on the present design, and
each row fails there. Each figure below fails its row.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Command
     - Figure
   * - ``signoff sim signoff/tsense.toml wakeup --corner slow_cold``
     - settle_us = 1000 (output 15.2 mV, -0.5 nV across R1)
   * - ``signoff sim signoff/tsense.toml wakeup --corner fast_hot``
     - settle_us = 1000 (output 20.1 mV, 2.3 uV across R1)
   * - ``signoff sim signoff/tsense.toml startup --corner slow_cold``
     - settle_us = 1000 (output 1.604 V, 1.2 nV across R1)
   * - ``signoff sim signoff/tsense.toml startup --corner fast_hot``
     - settle_us = 1000 (output 1.977 to 1.998 V, 8.9 to 10.7 uV across
       R1)
   * - ``signoff sim signoff/tsense.toml supply --corner tt``
     - active_ua = 1000, off_na = 1000
   * - ``signoff sim signoff/tsense.toml buffer_offset --corner tt
       --samples 30 -j 2``
     - offset_mv from 545 to 1480, sigma 284 mV
   * - ``signoff sim signoff/tsense.toml loop --corner tt -j 2``
     - phase_margin_deg = 0 at 10 and 20 pF (4.9 nV across R1, output
       1.546 V, tap 49 uV)

3.2 Runs with the R1 Geometry Fault
-----------------------------------

The run below is the sign-off run's faults check in .ci/run on a clean
clone of commit 0ccd22c, which applies tests/faults/r1_short_units.patch to
a copy of the project and runs the row model_trimmed_error there. The patch
draws R1 as 21 short rppd units in the string's own geometry, and the
buffer is extracted from its layout. The model bench takes the core's
changed temperature coefficient from its block runs, so the model still
agrees with the transistors, and both are trimmed to code 41 at 60 degC.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Command
     - Figure
   * - ``signoff run signoff/tsense.toml``, fault r1_short_units
     - trimmed_error_c = 4.29 (limit 3), r1_tc1_ppm = 21.42 against
       187.12 without the fault, error_c = 0.033, code = 41


4 Findings of the Start-Up Record and the Later Reviews
=======================================================

The plan's sections on the start-up hold, the remote-diode mode, CI time
and the whole macro drawn were reviewed by reading and arithmetic, the
drawn buffer by reading its script, its GDS and its extracted capacitance,
and the wake-up onto a charged bus by runs of the landed design with the
extracted buffer at tt and fast_hot. The start-up failure itself was found
by the project's own 100-seed record. Each finding is listed below with the
case that fails, its severity, the fix and the row or run that covers it.
A finding whose part is not built yet is marked planned, and its row
stands in signoff/pending until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SU1
     - In 3 of 100 mismatch seeds at tt (``make record-mismatch``), the
       start-up branch fires again at -40 degC once the supply reaches
       3.6 V, and the output swings by up to 0.75 V about every 2 us. The
       detector compared the core's gate voltage with one npn unit, while
       the pull-up of the start-up node grew with the supply and in the
       cold, so it had almost no margin anywhere in the cold.
     - serious
     - The detector compares currents: a copy of the core's current is
       held against a pull-up at least four times smaller, and the start-up
       node is restored by a stage with hysteresis, whose output also tells
       the buffer that the core runs.
     - rows startup_hold (every corner at -40 and 125 degC) and
       startup_hold_samples (20 seeds at tt, -40 degC), the planted fault
       hold_copy_narrow against startup_hold, and the records
       ``make record-startup-hold`` and ``make record-mismatch``
   * - WK1
     - An enable onto a bus still charged to about 1.2 V kicks gate_p
       0.65 V above the supply at tt, because the free plate of the
       PMOS-side Miller capacitor is held at vss and steps by the bus
       voltage when the bus-side switches close. The buffer then follows a
       tap still at 0 V and pulls the bus to 0.09 V before it recovers.
     - serious
     - The free plates are held from the en edge at 0.5 and 0.3 of the
       supply, the buffer stays disabled until about 1.7 us (tt) after the
       core's run flag, once the tap is back from its start-up overshoot,
       and stack_n gets a clamp and a track beside vss (integration notes,
       section 2.23).
     - row charged_wakeup (bus charged to 0.93 and 1.59 V, every corner)
   * - RM1
     - A channel change while enabled reads the new channel with the old
       trim code, about 11 codes (8 degC at 60 degC) apart at one sigma.
     - serious
     - The channel and its code change together while en is low, so every
       channel change passes through a wake-up.
     - planned: row channel_wakeup
   * - RM2
     - Interference of 1 V at 100 MHz through 10 fF into one remote leg is
       rectified into 1 to 2 degC of error at -40 degC on a bare anode.
     - serious
     - A cap_cmim of several pF on each anode of the pair cell, shielded
       routing, and a budget line of 0.2 degC.
     - planned: a recorded design run of the interference case, with the
       wakeup and kick rows rerun with the added capacitance
   * - RM3
     - With leg 1 shorted or leg 8 open the core has no state that carries
       current, the start-up branch cycles, and vout floats inside the line
       window.
     - serious
     - A fault latch, set by a check of the core's state after the enable,
       turns the buffer off and pulls vout to vss. en low clears it.
     - planned: row open_diode, with the wakeup, startup and trim rows
       against false trips
   * - RM4
     - The new rows do not fit CI. A start-up hold row over 100 seeds at six
       conditions, its fault and the remote rows add about 11,700 s of run
       time, and seeds do not carry over to a changed netlist.
     - serious
     - The start-up hold row is a deterministic ratio on a short bench of
       the core and the bias, the 100-seed sweeps are recorded make
       targets, and the trim bench shrinks before rows are added.
     - rows startup_hold and startup_hold_samples, the trim bench's run-time
       comparison (integration notes) and the README's run-time table
   * - RM5
     - The NMOS cascode gate is referred to the local npn, so a 20 mV ground
       lift on a remote pair takes the NMOS pair from 109.6 to about 88 mV
       of saturation margin at slow_cold.
     - moderate
     - The cascode bias follows the selected leg, or the pair gains the
       margin.
     - planned: row saturation_margin on channel A with the lift
   * - RM6
     - An area target of 0.05 mm2 does not fit the devices of the plan.
     - minor
     - The target is about 0.06 mm2.
     - planned: the area of the whole macro drawn
   * - LR1
     - Tracks of the drawn buffer are sorted by net name, so 90 % of the
       signal coupling lies between nets that are neighbours only by name
       (fold_l to fold_r 116 fF, en beside out for 241 um, matched nets
       loaded unequally).
     - serious
     - Local wiring inside each device group, matched nets mirrored about
       the group's axis with a supply line between them, en and enb away
       from out.
     - planned: the redrawn buffer and its extraction in every row
   * - LR2
     - The buffer is 169 x 320 um for 10,643 um2 of devices, a packing
       factor of 5.1.
     - serious
     - Multi-finger devices with shared diffusion, the capacitors side by
       side over one device block, about 15,000 um2.
     - planned: the redrawn buffer's area
   * - LR3
     - The mirrors and cascodes are ABAB rows with centroids 2 to 4 um
       apart, and the replicas sit 25 to 77 um from what they copy.
     - moderate
     - ABBA or two-row arrays for every matched pair, replicas as extra
       fingers.
     - planned: the redrawn buffer, buffer_offset_sigma on its extraction
   * - LR4
     - Supplies and the output are 0.3 um tracks carrying up to 1.9 mA at
       wake-up, the output devices are 300 um apart, and no guard ring
       surrounds the input pair or the output devices.
     - serious
     - Supply rails and a strap grid, an output 2 to 3 um wide between
       adjacent output devices, guard rings.
     - planned: the redrawn buffer
   * - LR5
     - The cell's densities are far below the global minima, so chip-level
       fill lands beside the matched devices, and the extraction holds
       capacitance only.
     - moderate
     - Fill-exclusion markers over the matched devices, density judged on
       the finished cell, wire resistance counted where it matters.
     - planned: the redrawn blocks

5 Findings of the Review of the Repaired Start-Up and Wake-Up
==============================================================

The landed design of the start-up hold and the charged-bus wake-up was read
(core, bias, buffer, integration notes 2.22 to 2.26) and run on a clean
clone with the sign-off runs, and the changed plan sections on wake-up and
CI time were read by a reviewer who had no part in them. Each finding is
listed below with the case that fails, its severity, the fix and the row
or run that covers it. A finding whose part is not built yet is marked
planned, and its part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR1
     - The wake-up stretch goal of 2 us, met before the start-up repair, is
       missed at tt (2.26 us) and slow_cold (3.33 us). The start-up branch
       drives the core to about twice its final current, and the buffer
       waits that out behind a fixed delay of about 1.7 us at tt that
       grows at the slow corner.
     - serious
     - A start-up limited in voltage, so that the core never exceeds its
       final current by more than 10 %, and a buffer enable that is a
       condition on the core's state.
     - the locked row wakeup_stretch at every corner, the project row
       start_overshoot on the voltage across R1 with the planted fault
       replica_narrow, and the rows wakeup and charged_wakeup
   * - WR2
     - From a bus at 0 V the plates step down by their hold levels when the
       bus-side switches close, gate_n goes about 0.5 V below vss at
       slow_cold and the output overshoots its final value by 64 to
       264 mV. charged_wakeup holds only charged buses.
     - moderate
     - The wakeup bench applies the rail and 1.75 V checks of
       charged_wakeup.
     - the rows wakeup and wakeup_stretch, whose bench now applies those
       checks; the plate levels follow the bus, so the wake-up from 0 V
       keeps every checked net within 0.3 V of the rails
   * - WR3
     - The Verilog-A model's enable-to-settle no longer follows the macro
       (1.32 us against 2.26 us at tt).
     - serious
     - The model gains the enable sequence in continuous time, its timing
       from block runs of the core and the bias.
     - the project row model_wakeup at tt
   * - WR4
     - The trim bench's transient readings take about two thirds of CI's
       summed run time, and three attempts to carry its transients reached
       50.7 % of the old bench.
     - serious
     - Static readings continued in temperature and supply were built and
       run on the macro, and dropped: the start of every DC sweep and every
       operating point from nodesets costs more than the transient it
       would replace (integration notes, section 2.27). The nodesets of the
       carried points leave out the string's unit chain, which cut a run
       by about a quarter with the same figures.
     - the trim bench's run-time comparison in integration notes, section
       2.27, and the README's run-time table (signoff/pending, ci_time)
   * - R1
     - A start-up limited in current must stay below the detector's release
       threshold, about a quarter of the final current, and would take
       about 3 us to charge the pair's gates at slow_cold.
     - serious
     - The start-up is limited in voltage, driving x through a follower
       toward a replica level a few tens of millivolts below its operating
       value.
     - row start_overshoot and the locked row wakeup_stretch
   * - R2
     - A release of the start-up at a fixed fraction of the final current
       conflicts with the hold rows and has no reference that follows the
       PTAT current's factor of 1.7 over temperature.
     - serious
     - The detector stays as it is, with no second threshold.
     - rows startup_hold and startup_hold_samples
   * - R3
     - A buffer enable on the run flag and a window on the copy current is
       met after every release of a core that fires again, so a cycling or
       dead core drives plausible values onto the shared bus.
     - serious
     - The condition holds only while the branch stays released, lasts
       longer than a dead core's copy takes to fall, is reset by a re-fire,
       is latched until en falls and is overridden by the fault state.
     - the recorded run with R1 open onto a bus charged to 1.2 V (make
       r1-open, integration notes, section 2.28); no fault state is built
       yet (remote-diode mode)
   * - R4
     - A window of 20 % for the buffer's start lies outside the
       charged_wakeup row's output window at both ends and outside the
       input pair's range at 125 degC and 3.0 V.
     - serious
     - The window follows the row: at least 86 % of final at -40 degC, at
       most 110 % at 125 degC, no overshoot at high codes at 125 degC and
       3.0 V.
     - row charged_wakeup on the new enable; the tap does not overshoot at
       code 63 at 125 degC and 3.0 V, but the output's slew from 0 V peaks
       above 1.75 V there (integration notes, section 2.28,
       signoff/pending, high_code_ceiling)
   * - R5
     - A static reading on a wrong state passes a core-current check of
       20 %, since a start-up branch left on by 1 % of the core current
       shifts dVbe by about 0.2 mV, and a DC solution need not be stable.
     - serious
     - No static reading is used. Had it been, every reading would have
       checked the start-up node, the trigger, the start-up devices, the
       hold ratio, R1 against the started reading and the follower. The DC
       sweeps that were run did land on other states (integration notes,
       section 2.27).
     - the transient readings of the trim bench with their core and
       follower checks
   * - OS1
     - Every logic gate, transmission gate, power-down switch and the
       detector's pull-up stack sees the full supply of up to 3.6 V across
       its gate oxide, against 3.3 V in the process specification
       (sections HV-NMOS and HV-PMOS).
     - moderate
     - A design run that lists every device over 3.3 V, enabled and
       disabled, and either gate drives from a rail limited to 3.3 V or a
       stated derating of the oxide's lifetime.
     - planned (README, limitations)
   * - DOC1
     - The documents claimed both stretch goals beyond the samples and
       corners that were run, and did not say that the model's defaults
       are placeholders.
     - minor
     - The claims are narrowed.
     - none (documents only)
