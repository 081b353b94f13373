# Bias

## 1 Governing Equation

Each bias line carries a scaled copy of the core's current:

    I_bias = (12/28) · I_PTAT

so the buffer's currents, and with them the macro's supply current, follow temperature. The model holds the enabled supply current as a quadratic in temperature through block runs at −40, 60 and 125 °C. The supply current of the model and of the enabled macro is listed below, from the model bench at tt in the sign-off run of .ci/run on a clean clone of commit 0ccd22c (model_compare.csv in build/signoff/tsense/spec/model/tt).

| T (°C) | Supply, macro (µA) | Supply, model (µA) |
|--------|--------------------|--------------------|
| −40 | 119.49 | 119.50 |
| 60 | 169.58 | 169.58 |
| 125 | 201.43 | 201.44 |

## 2 Design

The bias block buffers the enable pin and copies the core's PTAT current into the two bias lines of the buffer.

The enable buffer is a chain of five static inverters. The input stage presents 1.7 µm of gate to the host pin. Two taper stages drive two output inverters (3 µm / 0.6 µm NMOS, 7 µm / 0.6 µm PMOS), which give enb_i after three stages and en_i after four. The longer channel of the output stages cuts their leakage at 125 °C, and they still switch 1 pF in under 5 ns.

Each bias line starts from a copy of the core's cascoded mirror unit, with both lengths kept (8 µm and 2 µm) and the width scaled from 28 µm to 12 µm, so each copy carries 12/28 of I_PTAT (5.0 µA at 27 °C). The copy for ibp sources its current straight into the buffer's diode-connected NMOS. The copy for ibn feeds a 1:1 NMOS mirror (4 µm / 4 µm, gm/ID about 6), whose output sinks ibn out of the buffer's diode-connected PMOS.

The buffer's own enable lines (buf_en, buf_enb) are the NAND of the enable and a latched condition on the core's state, driven through the same long-channel output stages as en_i and enb_i. Until they rise the buffer's output stays high impedance, so a charged shared bus is not pulled toward a tap that is still low. The condition is a count of charge. A PMOS copy of the core's mirror unit (4 µm / 8 µm, 1/7 of a unit, 1.7 µA at 27 °C) charges the node late, while six long NMOS in series (0.5 µm / 40 µm, gates on en_i) sink a threshold current of 0.3 to 0.5 times the copy at its final value (about 0.6 µA), so late rises only while the core carries more than half its current. An NMOS holds late at vss while run is low, so the count runs only while the start-up branch stays released and starts again at any re-fire. A dead or cycling core, whose copy stays below the threshold or whose run flag falls, never brings late to the inverter. When late crosses the threshold of a long-channel inverter (15 fF on late, 0.15 to 0.4 µs after run at the three corners), a latch of two NAND gates sets and holds the buffer enabled until en falls, and a PMOS switch in the copy's drain opens so that vbp sees no slow drift (section 5.10). The tap is then at least 95 % of its final value at −40 °C and has no overshoot at 125 °C, inside the window of the charged_wakeup row. A pulse of a few nanoseconds on run at the en edge, before the start-up node rises, charges late by a few millivolts and is ignored. The inverter's output and the latch's output carry about 55 fF each, which keeps their edges at a few nanoseconds (integration notes, section 2.25). The bias lines are released at the en edge as before, and the buffer holds its other nodes clamped until buf_en rises (buffer notes, section 4).

From the en edge until buf_enb falls, two unity-gain amplifiers copy the bus (the bias block's vout port) onto hold_p and hold_n, at which the buffer holds the free plates of its Miller capacitors, so the plates already sit near the bus when the bus-side switches close. Each is a five-transistor stage with a PMOS input pair (10 µm / 0.5 µm, 5 µm² of gate on the bus) and an NMOS mirror, and its tail of about 22 µA, three copies of a reference set by a long NMOS with its gate at vdd, is the whole charging current of its plate. That current flows through the buffer's 6.2 kΩ nulling resistor and lifts zero_p by less than 0.2 V above vdd. hold_n follows the bus. hold_p sits 0.1 to 0.3 V above a bus at 0.93 V and within 0.1 V of a bus at 1.59 V, through the body effect of its input device (body at vdd) less the drop on an 18 kΩ resistor (xoffsetp) in its feedback side, so its small step down turns the output PMOS on early and keeps the output NMOS from pulling a 0.93 V bus below 0.8 V at fast_hot. The window's stop comes from buf_enb itself, so the buffer's plate switches open first. Outside the window the tails are off and each hold node is pulled to vss through about 100 kΩ and a small switch. The amplifiers draw about 50 µA while the window is open and under 2 nA once the buffer is enabled (supply bench with the section's supply through a 0 V source, schematic).

In power-down a PMOS power switch (2 µm / 1 µm) in the drain of each copy is held off with its gate at vdd by enb_i, and an NMOS clamp pulls the sink gate to vss. Every path from vdd is then cut by an off device with its gate at a rail. The switches sit in the drain rather than the source, so the copies see the same source voltage as the core's unit.

## 3 Ports

The ports are listed below.

| Port      | Direction | Function                                                  |
|-----------|-----------|-----------------------------------------------------------|
| vdd, vss  | supply    | supply                                                    |
| en        | input     | enable from the host, 0 / vdd                             |
| en_i      | output    | buffered enable, high when active                         |
| enb_i     | output    | buffered enable, low when active                          |
| vbp, vbpc | input     | gate and cascode-gate voltages of the core's PMOS mirror  |
| ibp       | output    | about 5 µA PTAT sourced into the buffer                   |
| ibn       | output    | about 5 µA PTAT sunk out of the buffer                    |
| run       | input     | high once the core runs, low while en is low              |
| buf_en, buf_enb | output | buffer enable, latched once the core has carried its current for 0.15 to 0.4 µs after run, cleared while en is low, and its inverse |
| hold_p, hold_n  | output | levels of the buffer's free Miller plates, following the bus from the en edge to the buffer enable, vss while off |
| vout      | input     | the bus, read by the plate-level amplifiers only              |

## 4 Results

The figures below come from schematic block testbenches of the first cut, which are not kept in the repository. The core is stood in for by a diode-connected 28 µm / 8 µm unit under its 28 µm / 2 µm cascode, fed by an ideal 11.7 µA scaled with absolute temperature, and by a diode-connected PMOS on an ideal 5 µA for vbpc. The loads are diode-connected devices like the buffer's (NMOS 2 µm / 2 µm on ibp, PMOS 7 µm / 2 µm on ibn), 1 pF on each enable output and a 1 kΩ host source with 20 ns edges.

| Figure                                   | tt, 3.3 V, 27 °C | slow_cold, 3.0 V, −40 °C | fast_hot, 3.6 V, 125 °C |
|------------------------------------------|------------------|--------------------------|-------------------------|
| en to en_i delay, rise / fall            | 2.4 / 3.2 ns     | 2.5 / 3.5 ns             | 2.6 / 3.2 ns            |
| en to enb_i delay, fall / rise           | 1.9 / 3.5 ns     | 1.8 / 3.9 ns             | 2.2 / 3.3 ns            |
| en_i rise, 10 to 90 %                    | 3.56 ns          | 3.99 ns                  | 3.51 ns                 |
| enb_i fall, 90 to 10 %                   | 2.60 ns          | 2.48 ns                  | 2.95 ns                 |
| ibp into the diode load                  | 5.034 µA at 0.920 V | 3.913 µA at 0.953 V   | 6.673 µA at 0.895 V     |
| ibn out of the diode load                | 5.135 µA at vdd − 0.966 V | 3.983 µA at vdd − 1.019 V | 6.808 µA at vdd − 0.904 V |
| ibp and ibn to 90 % after en             | 1.9 / 3.8 ns     | 2.0 / 3.9 ns             | 2.0 / 4.1 ns            |
| Bias block supply, enabled               | 10.07 µA         | 7.83 µA                  | 13.35 µA                |
| Bias block supply, en low                | 0.003 nA         | 0.008 nA (transient)     | 1.18 nA (core off), 1.23 nA (core on) |
| Buffer load current through ibn, en low  | 0.000 nA         | not run                  | 0.041 nA                |

The enabled supply does not include ibn itself, which flows from vdd through the buffer's PMOS. Counting it, the bias distribution draws 15.2 µA at typical.

The run was repeated with the diode sizes of the buffer netlist (NMOS 5 µm / 8 µm, PMOS 22 µm / 2 µm in two fingers) in the same kind of block testbench, with the results below.

| Corner    | ibp                  | ibn                        | Bias block supply, en low |
|-----------|----------------------|----------------------------|---------------------------|
| tt        | 5.034 µA at 1.002 V  | 5.145 µA at vdd − 0.814 V  | 0.013 nA                  |
| slow_cold | 3.913 µA at 1.028 V  | 3.989 µA at vdd − 0.899 V  | 0.008 nA                  |
| fast_hot  | 6.673 µA at 0.996 V  | 6.827 µA at vdd − 0.699 V  | 1.24 nA                   |

The currents held at the limits of the buffer's diode voltages are given below for each corner over temperature, at 0.7 and 1.2 V above vss for ibp and below vdd for ibn.

| Corner    | T (°C) | ibp at 0.7 / 1.2 V (µA) | ibn at 0.7 / 1.2 V (µA) |
|-----------|--------|-------------------------|-------------------------|
| tt        | −40    | 3.913 / 3.913           | 4.026 / 3.996           |
| tt        | 27     | 5.034 / 5.034           | 5.152 / 5.121           |
| tt        | 125    | 6.672 / 6.672           | 6.791 / 6.760           |
| slow_cold | −40    | 3.913 / 3.913           | 4.000 / 3.972           |
| slow_cold | 125    | 6.672 / 6.672           | 6.764 / 6.734           |
| fast_hot  | −40    | 3.914 / 3.914           | 4.060 / 4.022           |
| fast_hot  | 125    | 6.673 / 6.673           | 6.827 / 6.787           |

The smallest source-drain voltage of the ibp cascode is 0.553 V (slow_cold, 125 °C, ibp at 1.2 V), so it stays in saturation.

## 5 Notes

### 5.1 Parameterised inverter cell

A first netlist used one inverter subcircuit with a channel-length parameter named ln. ngspice reads ln as its logarithm function, and every instance failed to elaborate. The inverters are now written out as plain instances.

### 5.2 Power switch of ibp runs saturated

The ibp switch has its gate at vss and its drain at the buffer's diode voltage, so it is not in triode and takes about 0.5 V as a second cascode. The stack still leaves the cascode at least 0.55 V, because the core's cascode sets the current.

### 5.3 ibn runs 2 % above ibp

The sink's drain sits 1.6 V above its diode, and channel-length modulation of the 4 µm devices adds about 2.3 % to ibn at typical. A cascode on the sink would remove it if the buffer needs closer matching.

### 5.4 Load on the core's gate lines

The copies add 192 µm² of gate to vbp and 48 µm² to vbpc, about 30 % of the core's own mirror gate area on vbp. The core's gate node time constant must count it.

### 5.5 Not yet run

The block has not been run with the real core and buffer, with mismatch samples, at the crossings of corner and supply, or with the core powered down at slow_cold.

### 5.6 Load on ibp

The buffer's sinks are three times wider than in the first cut, so ibp now carries about 1450 µm² of gate, against 440 µm². Run in the macro at fast_hot (the wakeup bench's deck with ibp saved), ibp rises from 0.13 V to 0.78 V between 0.4 and 0.6 µs after the en edge, once the core current has risen, and the wakeup row is met (1.77 µs at fast_hot). The bias block is unchanged.

### 5.7 Enable drivers too fast at ff and −40 °C

At the fast corner and −40 °C the enable drivers (L = 0.6 µm) switched the enable lines fast enough that ngspice stopped with a timestep too small at the en edge in most mismatch samples of the trim bench. The drivers now have L = 2 µm, which slows the edges on en_i and enb_i and the current that charges them (integration notes, section 2.15).

### 5.8 Enable gating and plate divider run in the macro only

The run-flag gating and the plate divider were run only in the whole macro (the charged_wakeup, wakeup, kick, loop, supply, disabled and margin benches), not in a block testbench. The divider draws about 33 µA at 3.3 V while it runs, between the en edge and the run flag, and nothing in power-down or once the buffer is enabled: the active current at tt is 153.35 µA and the power-down current at fast_hot 21.37 nA (supply bench, `signoff sim signoff/tsense.toml supply --corner tt,slow_cold,fast_hot`).

### 5.9 Threshold sink on the enable node

With the gates of the threshold sink (six 0.5 µm / 40 µm NMOS, about 120 µm² of gate) on the internal node enable, a probe deck of the macro stopped with a timestep too small at the en edge at tt and fast_hot, with the trouble reported at enable. The sink's gates now hang on en_i, the driven enable line.

### 5.10 Drift of vbp after the buffer enable

The delay node of the first cut kept charging towards vdd after the buffer was enabled, its copy of the core current left saturation, and vbp moved by 0.16 mV about 7 µs after the en edge at slow_cold, which stopped the model bench's −40 °C block run on its stability check (model notes, section 5.7). Once the latch is set, xdelays now opens and the copy stops, and the model bench finishes at slow_cold.

### 5.11 Plate levels from a bus at 0 V

A divider held the plates at 0.5 and 0.3 of the supply from the en edge, chosen for a bus charged to 0.93 to 1.59 V. From a bus at 0 V the plates then stepped down by 0.9 and 1.5 V when the switches closed, and gate_n went 0.46 to 0.56 V below vss (probe of the wakeup deck at tt, slow_cold and fast_hot). With the plates following the bus exactly, a bus charged to 0.93 V dipped to 0.797 V at fast_hot, because the divider's step had turned the output PMOS on early and nothing did so any more, so hold_p now sits a little above a low bus. A first version of the pull-down outside the window, one long switch, kicked zero_n 0.17 V below vss at the en edge through its gate, and a small switch behind a 100 kΩ resistor replaced it.
