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
       function_typical, function_corners and temperature_error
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
       a 100 us ramp.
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
