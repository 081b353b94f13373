# Behavioural Model

## 1 Equations

models/tsense.va describes the macro in continuous time for OpenVAF, with the same pins as the transistor netlist. Its settled output is

    V_out = n(T) · (kT/q) · ln 8 / R1(T) · R_unit(T) · (N0 + code) + V_os(T)

where n is the emission coefficient of the 1:8 pair, R1 the resistance that the string current sees in the core (ΔVbe over the string current, so it also holds the mirror ratio and the core offset), R_unit one string unit, N0 the units below tap 0 and V_os the buffer offset. Each of n, R1, R_unit and the supply current is written as x(T) = x₀·(1 + tc1·ΔT + tc2·ΔT²) with ΔT = T − 60 °C, and V_os as an added quadratic, since it crosses zero. The code is read from the six trim pins, each taken as 0 or 1 through a tanh of 50 mV width about vdd/2, so the model has no events.

Enable-to-settle is held in two internal states. The core state rises from 0 to 1 with the time constant core_tau after en goes high and scales the string current. The tap follows it at once. The buffer is a transconductor (buffer_gm) whose current is limited by tanh to source_current when it pulls the output up and to sink_current when it pulls it down, into its own 0.4 pF and the bus. While en is low the drive is zero and the output shows 0.4 pF and 1 pS to vss. The supply draws off_current plus the enabled state times the active current. The model contains no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles and then evaluates wrongly.

## 2 Parameters

The command bench benches/model.py takes the parameters from block runs of the transistor netlist at the corner that it runs at, then compiles the model in its own run folder. The block runs are listed below.

| Block run | Circuit | Parameters |
|-----------|---------|------------|
| blocks | bias, ptat_core, trim_string and buffer in the order of tsense_open; the core's output into a source at the string top (the line at code 63), the string fed by 10 µA of its own, the buffer input fed by a source through 1 kΩ at the line, bus of 10 pF and 2 pF, read 7 µs after en at −40, 60 and 125 °C | n, R1, V_os and the supply current with their coefficients, and R_unit and N0 from the string's top and its tap 0 |
| dynamics | the same circuit at the corner's temperature, en edge, then a 10 mV and a −0.3 V input step and back | core_tau (the pole that reaches the 0.5 °C band when the string current does), buffer_gm (12 pF over the 63 % time of the small step), source_current and sink_current (12 pF times the steepest rise and fall) |
| disabled | the same circuit with en low, supply current averaged over 50 to 60 µs | off_current |

ngspice draws each device's mismatch in the order in which the devices stand in the deck, so the block deck holds the four blocks in the order of tsense_open, and under mismatch its blocks are the same die as the macro of the same sample. Each quadratic passes exactly through the three block readings. The output capacitance (0.4 pF) and the disabled conductance (1 pS) are fixed values of the model and are not taken from a run.

The parameters at tt are listed below (model bench of the sign-off run of .ci/run on a clean clone of commit 0ccd22c, run folder build/signoff/tsense/spec/model/tt, file model_parameters.json).

| Parameter | Value at 60 °C | tc1 | tc2 |
|-----------|----------------|-----|-----|
| emission_coefficient | 1.02990 | 168.0 ppm/K | 0.019 ppm/K² |
| r1_ohm | 4713.5 Ω | 187.1 ppm/K | 0.392 ppm/K² |
| unit_ohm | 228.909 Ω | 21.6 ppm/K | 0.344 ppm/K² |
| fixed_units | 413.978 | | |
| offset_volts | 1.05 µV | 0.48 nV/K | −0.013 nV/K² |
| active_current | 169.58 µA | 2915 ppm/K | −0.383 ppm/K² |
| core_tau | 0.246 µs (at 27 °C) | | |
| buffer_gm | 0.182 mS (at 27 °C) | | |
| source_current, sink_current | 21.08 µA, 21.25 µA (at 27 °C) | | |
| off_current | 4.05 nA (at 27 °C) | | |

The string-to-R1 ratio therefore falls by 165 ppm/K at 60 °C, while the emission coefficient rises by 168 ppm/K, which is the curvature compensation of the design.

## 3 Agreement

After the block runs the bench starts the whole macro on transistors at 60 °C with code 32, lets the production trim module choose the code, and reads the output at the trim bench's eight temperatures at that code. The model is read at the same code and temperatures. The largest difference is the figure model.error_c, which the row model_agreement holds at tt. The model is also trimmed on its own (its reading at 60 °C and code 32 gives its code), and its error against the nominal line from −40 to 125 °C in 1 °C steps is the figure model.trimmed_error_c of the project row model_trimmed_error. The bench checks that the compiled model and the Python form of its equations give the same output within 1 µV at every temperature, so a parameter that does not reach the compiled model fails the run.

The output of the model and of the transistors at tt, code 32, is listed below (model_compare.csv of the same run).

| T (°C) | Transistors (V) | Model (V) | Difference (°C) |
|--------|-----------------|-----------|-----------------|
| −40    | 0.931408 | 0.931410 | +0.000 |
| −15    | 1.031530 | 1.031498 | −0.008 |
| 10     | 1.131623 | 1.131574 | −0.012 |
| 35     | 1.231668 | 1.231628 | −0.010 |
| 60     | 1.331653 | 1.331655 | +0.000 |
| 85     | 1.431573 | 1.431652 | +0.020 |
| 110    | 1.531487 | 1.531619 | +0.033 |
| 125    | 1.591591 | 1.591585 | −0.001 |

The model agrees within 0.033 °C (model.error_c), at 110 °C, where the quadratics through −40, 60 and 125 °C depart most from the transistors. At the three fit temperatures the block runs and the macro give the same ΔVbe within 3 pV, so the core, bias and buffer behave in the block run as in the macro. The model trims itself to code 32, as the transistors do, and its trimmed error is 0.298 °C (model.trimmed_error_c). Its wake-up from a bus at 0 V to within 0.5 °C is 1.647 µs (model.wakeup_us), against 1.654 µs of the wakeup bench on transistors at tt.

## 4 Limits of the Model

The model holds no supply dependence of the output, no mismatch and no noise. Its wake-up has no overshoot, while the core's current peaks at 1.8 to 5.8 times its final value and the tap reaches 2.3 to 3.0 V before it settles (README, section 3). The slew is symmetric within 1 %, as the transistors give it. The parameters hold for one corner and one die, and the quadratics are fitted only between −40 and 125 °C.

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

