# Behavioural Model

## 1 Equations

models/tsense.va describes the macro in continuous time for OpenVAF, with the same pins as the transistor netlist. Its settled output is

    V_out = n(T) · (kT/q) · ln 8 / R1(T) · R_unit(T) · (N0 + code) + V_os(T)

where n is the emission coefficient of the 1:8 pair, R1 the resistance that the string current sees in the core (ΔVbe over the string current, so it also holds the mirror ratio and the core offset), R_unit one string unit, N0 the units below tap 0 and V_os the buffer offset. Each of n, R1, R_unit and the supply current is written as x(T) = x₀·(1 + tc1·ΔT + tc2·ΔT²) with ΔT = T − 60 °C, and V_os as an added quadratic, since it crosses zero. The code is read from the six trim pins, each taken as 0 or 1 through a tanh of 50 mV width about vdd/2, so the model has no events.

The model follows the macro's enable sequence with three internal states, the timers wake and ready and the core state C. A timer charges from 0 towards 1 while its input e (0 to 1) is high and returns to 0 within timer_reset while it is low, so that its charge W follows

    timer_tau · dW/dt = e · (1 − W) − (1 − e) · W · timer_tau / timer_reset

A timer has run for a delay d once W passes 1 − exp(−d / timer_tau), and the model takes this threshold through a tanh that is timer_width wide in time,

    after(W, d) = ½ · (1 + tanh((W − 1 + exp(−d / timer_tau)) · timer_tau · exp(d / timer_tau) / timer_width))

The wake timer's input is en. The core's start-up branch fires at startup_delay, and C then rises from 0 to 1 and scales the string current. The tap follows C at once. The core raises its run flag at run_delay, and run is the ready timer's input. The buffer is enabled (B) buffer_delay after run. For wake_time from its enable the buffer drives the bus as a transconductor of wake_gm without a limit, and after that as a transconductor of buffer_gm whose current is limited by tanh to source_current when it pulls the output up and to sink_current when it pulls it down. The states and the drive are

    core_tau · dC/dt = after(W_wake, startup_delay) − C
    run              = after(W_wake, run_delay)
    B                = after(W_ready, buffer_delay)
    F                = B − after(W_ready, buffer_delay + wake_time)
    I_drive          = F · wake_gm · ε + (B − F) · I_lim · tanh(buffer_gm · ε / I_lim)

with ε = V_tap + V_os − V_out and I_lim the source or sink current by the sign of ε. The drive flows into the buffer's own 0.4 pF and the bus. Until the buffer is enabled its drive is zero and the output shows 0.4 pF and 1 pS to vss, so the output is high impedance. The unlimited first drive stands for the transistors' buffer at its enable, whose Miller switches close onto the bus, so that the output moves faster than its small-signal pole allows and overshoots (section 5.6). The supply draws off_current plus the en state times the active current. The model contains no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles and then evaluates wrongly.

## 2 Parameters

The command bench benches/model.py takes the parameters from block runs of the transistor netlist at the corner that it runs at, then compiles the model in its own run folder. The block runs are listed below.

| Block run | Circuit | Parameters |
|-----------|---------|------------|
| blocks | bias, ptat_core, trim_string and buffer in the order of tsense_open; the core's output into a source at the string top (the line at code 63), the string fed by 10 µA of its own, the buffer input fed by a source through 1 kΩ at the line, bus of 10 pF and 2 pF, read 7 µs after en at −40, 60 and 125 °C | n, R1, V_os and the supply current with their coefficients, and R_unit and N0 from the string's top and its tap 0 |
| dynamics | the same circuit at the corner's temperature, en edge, then a 10 mV and a −0.3 V input step and back | the enable sequence (startup_delay, core_tau, run_delay, buffer_delay, wake_time and wake_gm), buffer_gm (12 pF over the 63 % time of the small step), source_current and sink_current (12 pF times the steepest rise and fall) |
| disabled | the same circuit with en low, supply current averaged over 50 to 60 µs | off_current |

The enable sequence is read from the dynamics run on the simulator's own points up to the small step at 10 µs. Each time is counted from the en edge, where en crosses vdd/2. A flag is timed at its last rise through vdd/2, because run pulses for a few nanoseconds at the en edge and the start-up branch can fire again before the core holds. The timing parameters are measured as listed below.

| Parameter | Measured in the dynamics run |
|-----------|------------------------------|
| startup_delay | en edge to the first time the string current reaches half its final value |
| core_tau | the pole that, started at startup_delay, reaches the 0.5 °C band when the string current does |
| run_delay | en edge to the last rise of the core's run flag |
| buffer_delay | last rise of run to the last rise of the bias block's buf_en |
| wake_time | rise of buf_en to the output's last point outside 2 mV (0.5 °C) of its final value |
| wake_gm | 12 pF · ln(step / 2 mV) / wake_time, with step the output's distance from its final value at the rise of buf_en, so that one pole reaches the band when the output does |

The run stops with an error when an event is not found: a flag that is not high at 10 µs or that is high from the en edge on, buf_en rising before run, a string current that is not positive, or an output that never leaves its band after buf_en. The buffer's input in this run is a source at the line, so wake_time and wake_gm belong to the buffer alone, while in the macro its input is the tap.

ngspice draws each device's mismatch in the order in which the devices stand in the deck, so the block deck holds the four blocks in the order of tsense_open, and under mismatch its blocks are the same die as the macro of the same sample. Each quadratic passes exactly through the three block readings. The output capacitance (0.4 pF), the disabled conductance (1 pS) and the timers' time constant (10 µs), reset time (10 ns) and threshold width (5 ns) are fixed values of the model and are not taken from a run.

The parameters at tt are listed below (model bench of the sign-off run of .ci/run on a clean clone of commit 3f7900c, run V of the datasheet, on the schematics of the core, bias and string and the extraction of the buffer, run folder build/signoff/tsense/spec/model/tt, file model_parameters.json).

| Parameter | Value at 60 °C | tc1 | tc2 |
|-----------|----------------|-----|-----|
| emission_coefficient | 1.02990 | 168.0 ppm/K | 0.019 ppm/K² |
| r1_ohm | 4713.8 Ω | 186.9 ppm/K | 0.393 ppm/K² |
| unit_ohm | 228.909 Ω | 21.6 ppm/K | 0.344 ppm/K² |
| fixed_units | 413.978 | | |
| offset_volts | 1.05 µV | 0.40 nV/K | −0.012 nV/K² |
| active_current | 169.21 µA | 2942 ppm/K | −0.410 ppm/K² |
| startup_delay | 0.207 µs (at 27 °C) | | |
| core_tau | 0.221 µs (at 27 °C) | | |
| run_delay | 0.296 µs (at 27 °C) | | |
| buffer_delay | 0.255 µs (at 27 °C) | | |
| wake_gm | 0.074 mS (at 27 °C) | | |
| wake_time | 1.031 µs (at 27 °C) | | |
| buffer_gm | 0.182 mS (at 27 °C) | | |
| source_current, sink_current | 21.06 µA, 21.22 µA (at 27 °C) | | |
| off_current | 4.81 nA (at 27 °C) | | |

The string-to-R1 ratio therefore falls by 165 ppm/K at 60 °C, while the emission coefficient rises by 168 ppm/K, which is the curvature compensation of the design.

## 3 Agreement

After the block runs the bench starts the whole macro on transistors at 60 °C with code 32, lets the production trim module choose the code, and reads the output at the trim bench's eight temperatures at that code. The model is read at the same code and temperatures. The largest difference is the figure model.error_c, which the row model_agreement holds at tt. The model is also trimmed on its own (its reading at 60 °C and code 32 gives its code), and its error against the nominal line from −40 to 125 °C in 1 °C steps is the figure model.trimmed_error_c of the project row model_trimmed_error. The bench checks that the compiled model and the Python form of its equations give the same output within 1 µV at every temperature, so a parameter that does not reach the compiled model fails the run.

The output of the model and of the transistors at tt, code 32, is listed below (model_compare.csv of the same run).

| T (°C) | Transistors (V) | Model (V) | Difference (°C) |
|--------|-----------------|-----------|-----------------|
| −40    | 0.931318 | 0.931319 | +0.000 |
| −15    | 1.031438 | 1.031405 | −0.008 |
| 10     | 1.131529 | 1.131478 | −0.013 |
| 35     | 1.231572 | 1.231530 | −0.010 |
| 60     | 1.331555 | 1.331556 | +0.000 |
| 85     | 1.431472 | 1.431553 | +0.020 |
| 110    | 1.531385 | 1.531519 | +0.034 |
| 125    | 1.591491 | 1.591485 | −0.001 |

The model agrees within 0.0335 °C (model.error_c), at 110 °C, where the quadratics through −40, 60 and 125 °C depart most from the transistors. The model trims itself to code 32, as the transistors do. The model's trimmed error is 0.3202 °C (model.trimmed_error_c).

The wake-up is compared in the same bench. Before the trim the bench wakes the macro on transistors at the corner's temperature and code 32 for 12 µs, on the bus of 10 pF and 2 pF, which the wakeup bench's switch holds at 0 V until the en edge. The settling time runs from the en edge to the last point outside 2 mV (0.5 °C) of the output at 12 µs, as in the wakeup bench. A part whose final output lies more than 10 % from the line, whose core is off its PTAT point or whose output does not follow the tap prints 1000 µs. The switch then stays open for the trim and the sweep. The model wakes on the same bus from 0 V at the same code and temperature. The difference between the two is the figure model.wakeup_difference_us, which the row model_wakeup holds within 0.2 µs at tt. The bench also checks that the compiled model's output leaves 0 V within 25 ns of run_delay plus buffer_delay after the en edge, so that a timing parameter that does not reach the compiled model fails the run.

The wake-up figures at tt are listed below (same run).

| Figure | Value | Source |
|--------|-------|--------|
| model.wakeup_us | 1.761 µs | model |
| model.transistor_wakeup_us | 1.836 µs | extraction of the buffer, schematics of the core, bias and string |
| model.wakeup_difference_us | 0.076 µs | |

The model enables its buffer 0.551 µs after the en edge (run_delay plus buffer_delay), and its first drive reaches the band 1.031 µs after that (wake_time), while in the macro the buffer slews the bus with the tap still rising. The wakeup bench of the same run gives 1.846 µs at tt. The model bench took 402 s a run in run V, with the macro's wake-up and the r1_short_units fault's run (README, section 3). Before the buffer was enabled on the core's state, the same bench at tt (`signoff sim signoff/tsense.toml model --corner tt` on the circuits of commit dc9470a with this model) gave 2.262 µs for the model against 2.251 µs for the transistors.

## 4 Limits of the Model

The model holds no supply dependence of the output, no mismatch and no noise. Its wake-up has no overshoot, while the voltage across R1 peaks at 1.03 to 1.04 times its final value and the output overshoots its final value by 16 to 29 mV (tsense Datasheet, section 7). The buffer's first drive is one pole that reaches the band when the buffer of the block run does, but it does not follow the transistors' path there. The delays are read at the corner's temperature and do not move with the model's temperature or supply. The slew after the first drive is symmetric within 1 %, as the transistors give it. The parameters hold for one corner and one die, and the quadratics are fitted only between −40 and 125 °C.

## 5 Design Failures

The failures met while the model and its bench were built are listed below, each with its cause and fix.

### 5.1 Model and its equations differed by 1 ppm

The first bench compared the compiled model with its Python equations within 1 µV and failed at −15 °C by 2 µV. OpenVAF's constants give k/q as 8.617342·10⁻⁵ V/K, while the Python side used the 2019 value 8.617333·10⁻⁵ V/K. The Python side now uses OpenVAF's constants.

### 5.2 Temperature sweep assumed even steps

The model's sweep ran `dc temp` from the first to the last temperature in the step between the first two, so the trim bench's last step (110 to 125 °C, not 25 °C) was missed and the bench stopped. The model is now read with one DC point per temperature.

### 5.3 Wake-up time constant from the 63 % point

With core_tau taken from the time at which the string current reaches 63 % of its final value (0.38 µs), the model's wake-up was 2.52 µs against 1.65 µs on transistors, because one pole needs ln(600) time constants to reach the 0.5 °C band, while the core overshoots and then settles fast. The time constant is now the one that reaches the band when the string current does, and the model's wake-up agrees within 0.01 µs at tt.

### 5.4 Block runs and macro were different dies under mismatch

The first bench read the string in a deck of its own and the core, bias and buffer in a second one. Without mismatch the model agreed within 0.044 °C at every corner, but with 5 mismatch samples a corner it agreed only within 0.26 to 1.11 °C, and the buffer offset of the block run had the opposite sign to vout − vtap of the macro (`make record-model-corners`). A check deck loaded twice with one seed gave every device the same draw, and a device put in front of the others took the first device's draw, so ngspice draws mismatch in the order of the devices in a deck. The block deck lacked the string's 753 devices ahead of the buffer, and the string deck began where the macro's bias does. The block deck now holds all four blocks in the order of tsense_open, and the string is read from its own nodes in the same transient. With mismatch at tt (seeds 1 to 3, `signoff sim signoff/tsense.toml model --corner tt --samples 3`) the model then agreed within 0.031 to 0.085 °C and chose the transistors' code in each sample, and the block run's buffer offset in seed 2 (−2.443 mV) matched the macro's vout − vtap (−2.44 mV).

### 5.5 Model woke with en

The bias block enables the buffer about 1.83 µs after the core's run flag, while the model enabled its buffer with en. The model bench at tt (`signoff sim signoff/tsense.toml model --corner tt`, before the enable sequence was added) gave a model wake-up of 1.317 µs, while the transistors' wake-up on the same circuits is 2.251 µs (section 3). The model now holds the enable sequence of section 1, with its delays read from the block run.

### 5.6 Buffer's limited drive at its enable

With the limited drive of buffer_gm from the buffer's enable on (wake_time set to 1 ps in the model's wake-up deck of the run in section 2), the model woke in 2.852 µs against 2.251 µs on transistors. The limited drive slews the bus at about 21 µA, while the transistors' buffer, whose Miller switches close onto the bus at its enable, reaches the band 0.329 µs after buf_en rises and overshoots on the way. The model's buffer now drives the bus as one pole of wake_gm for wake_time from its enable, both read from the buffer's enable in the block run.

### 5.7 Core current still moving at slow_cold

The model bench at slow_cold (`signoff sim signoff/tsense.toml model --corner slow_cold,fast_hot`) stopped in the block run at −40 °C, because the string current moved by 3.15 nA in the 0.5 µs before its reading at 9 µs, against a bound of 1 nA. The bench before the enable sequence was added stopped in the same way. A block run at the same corner and temperature with the bias block's delay node (late) and vbp saved showed the cause. The bias block enables the buffer about 3 µs after the en edge there, and its delay node keeps charging, from 2.7 V at 7.5 µs to vdd at 9.5 µs. Its copy of the core current then leaves saturation, vbp moves by 0.16 mV and the string current dips by 7 nA and recovers at about 9.6 µs. The bench keeps its bound, because a reading must not be taken while the core current moves. At fast_hot the same run finished, with a model wake-up of 1.5588 µs against 1.5815 µs on transistors. The bias block now stops that copy once the buffer's enable is latched (Bias, section 5.10), and the model bench then finished at slow_cold (`signoff sim signoff/tsense.toml model --corner tt,slow_cold,fast_hot -j 3` on a working tree before commit 2aba485, with the latch but before the plate levels followed the bus: model wake-up differences of 0.103, 0.120 and 0.073 µs). It was not run at slow_cold on the final circuits.
