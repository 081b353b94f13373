* ---------------------------------------------------------------------------
* disabled.inc: disabled-output measurements on a uniform time grid
* ---------------------------------------------------------------------------
* Every function expects vectors that linearize has put on a uniform grid.
* A window that holds no sample divides by zero, so ngspice stops the run.
.control
* The parameter names avoid the constants of the control language (c, e, i, pi).

* mean of a waveform over ta <= time < tb
define window_mean(wave, ts, ta, tb) mean(wave * (ts ge ta) * (ts lt tb)) / mean((ts ge ta) * (ts lt tb))

* largest value over the window of a waveform that is positive there
define window_peak(wave, ts, ta, tb) vecmax(wave * (ts ge ta) * (ts lt tb))

* charge that a current delivers over the window, in pC
define window_charge_pc(cur, ts, ta, tb) window_mean(cur, ts, ta, tb) * (tb - ta) * 1e12

* sine and cosine parts of a waveform at frequency freq over whole periods
define sine_part(wave, ts, freq, ta, tb) 2 * window_mean(wave * sin(2 * pi * freq * ts), ts, ta, tb)
define cosine_part(wave, ts, freq, ta, tb) 2 * window_mean(wave * cos(2 * pi * freq * ts), ts, ta, tb)

* capacitance in pF from the current into a node and its voltage: the
* imaginary part of I/V divided by 2 pi freq
define admittance_im(cur, volt, ts, freq, ta, tb) (cosine_part(cur, ts, freq, ta, tb) * sine_part(volt, ts, freq, ta, tb) - sine_part(cur, ts, freq, ta, tb) * cosine_part(volt, ts, freq, ta, tb)) / (sine_part(volt, ts, freq, ta, tb)^2 + cosine_part(volt, ts, freq, ta, tb)^2)
define capacitance_pf(cur, volt, ts, freq, ta, tb) admittance_im(cur, volt, ts, freq, ta, tb) / (2 * pi * freq) * 1e12

* the largest magnitude of three figures
define largest_of(first, second, third) abs(first) * (abs(first) ge abs(second)) * (abs(first) ge abs(third)) + abs(second) * (abs(second) gt abs(first)) * (abs(second) ge abs(third)) + abs(third) * (abs(third) gt abs(first)) * (abs(third) gt abs(second))
.endc
