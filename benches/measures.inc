* ---------------------------------------------------------------------------
* measures.inc: measurement functions shared by the benches
* ---------------------------------------------------------------------------
* Included ahead of a bench's own control block, which calls these functions.
.control
* Time in us from t0 to the last point at which x lies outside final +- band.
* Negative when x stays inside the band from before t0.
define settle_time_us(t, x, final, band, t0) (vecmax(t * (abs(x - final) gt band)) - t0) * 1e6

* The larger of two figures, for a bench that reports the worse of two runs.
define worse_of(a, b) a * (a ge b) + b * (b gt a)

* 1 when a final output lies more than 10 % from the nominal 4 mV/K line at
* the die temperature tdie in degC, so a core stuck at zero current never
* passes as settled.
define off_line(final, tdie) abs(final - 4m * (tdie + 273.15)) gt 0.4m * (tdie + 273.15)

* The settling time of an output from t0, or 1000 us when its final value is
* off the line.
define line_settle_us(t, x, final, band, t0, tdie) settle_time_us(t, x, final, band, t0) * (1 - off_line(final, tdie)) + 1000 * off_line(final, tdie)

* dVbe of the 1:8 npn pair at tdie degC, with the emission coefficient's rise
* over temperature, and 1 when the voltage across R1 lies more than 20 % from
* it, which means that the core is not at its PTAT operating point.
define dvbe_volts(tdie) 1.018 * (1 + 1.5e-4 * (tdie - 27)) * 8.617333e-5 * (tdie + 273.15) * ln(8)
define off_ptat(across, tdie) abs(across / dvbe_volts(tdie) - 1) gt 0.2

* 1 when the output lies more than 10 mV from the tap that the buffer follows.
define off_follow(out, tap) abs(out - tap) gt 10m

* 1 when a part does not work at a reading: its core is off its PTAT point or
* its buffer does not follow the tap.
define part_fails(across, tdie, out, tap) (off_ptat(across, tdie) + off_follow(out, tap)) gt 0

* Core offset referred to dVbe in mV: the NMOS source difference V(ra) - V(q1)
* plus kT/q ln(I_Q1 / I_R1), the mirror error that reaches dVbe through the
* diodes.
define core_offset_mv(sources, iq1, ir1, tdie) (sources + 8.617333e-5 * (tdie + 273.15) * ln(iq1 / ir1)) * 1e3

* Input offset of a unity-gain buffer in mV, output minus input.
define buffer_offset_mv(out, inp) (out - inp) * 1e3

* Current drawn from a supply source in uA and nA: ngspice counts a source's
* current positive into its plus terminal, so a load reads negative.
define drawn_ua(current) -current * 1e6
define drawn_na(current) -current * 1e9
.endc
