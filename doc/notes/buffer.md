# Output Buffer

## 1 Governing Equation

The buffer follows its input at unity gain:

    V_out = V_tap + V_os(T)

with V_os its offset, and it settles into the bus with a small-signal pole of gm/C_bus and a slew rate of its limited current over C_bus. The offset of the model and of the buffer in the macro (vout − vtap, no mismatch) is listed below, from the model bench at tt in the sign-off run of .ci/run on a clean clone of commit 0ccd22c (model_compare.csv in build/signoff/tsense/spec/model/tt). The model takes V_os from the buffer fed by a source in a block run, and gm and the slew currents from steps at the corner's temperature (model notes, section 2).

| T (°C) | V_os, macro (µV) | V_os, model (µV) |
|--------|------------------|------------------|
| −40 | 0.899 | 0.870 |
| 60 | 1.049 | 1.049 |
| 125 | 1.025 | 1.024 |

## 2 Design

The buffer is a two-stage op amp used at unity gain. A PMOS pair (W = 56 µm, L = 0.5 µm, 10 µA each) drives a folded cascode summing circuit. Its NMOS sinks carry 20 µA each, and a low-voltage cascoded PMOS mirror of 10 µA a side closes the fold. The output branch of the summing circuit holds a floating class-AB source (one PMOS and one NMOS in parallel) between the gates of the push-pull output devices. A replica of the floating source sits in the mirror branch, so both branches see the same drain voltages.

Two translinear stacks set the gate voltages of the floating pair. Each stack holds one finger of an output device and a copy of a floating device, fed with 5 µA, so the loop Vsg(output) + Vsg(floating) = Vsg(finger) + Vsg(copy) sets the output quiescent current through W/L ratios. The output devices have 7 fingers. The output NMOS and its stack finger use L = 2.5 µm, which raises the output NMOS gate voltage (gate_n) to 0.82 V at fast_hot. The sink and the NMOS cascode of the output branch stand under that voltage, so their two saturation voltages and both 100 mV margins must fit in it.

The cascode gates follow temperature through replicas. Node vnc is set by a diode-connected replica of the NMOS cascode at 40 times its current density (xnc) over a replica of the sink that runs in triode at 15/16 of the sink density (xnrs, gate on ibp). Node vpc is set in the same way by xpc at 14 times the PMOS cascode density over xprs, a replica of the PMOS mirror at 22/26 of its density with its gate on the mirror node. The sinks are 60 µm wide at L = 8 µm (three times the first cut), which brings their saturation voltage to 0.30 V at fast_hot. The NMOS cascodes are 48 µm wide at L = 0.5 µm and the PMOS cascodes 80 µm wide at L = 1 µm.

Miller compensation is taken around the second stage only. Each output gate has a cap_cmim of 5.4 pF in series with an rppd nulling resistor of 6.2 kΩ (W = 2 µm, L = 48 µm) and a transmission gate on the bus side (NMOS 10 µm and PMOS 20 µm, L = 0.5 µm, 0.2 to 0.5 kΩ). The switch resistance adds to the nulling resistor, and the zero lies below the output pole.

All currents derive from the two 5 µA references. The ibp diode (NMOS, L = 8 µm) feeds the sinks, the sink replica, the PMOS cascode bias and the PMOS stack. The ibn diode (PMOS, L = 2 µm) feeds the tail, the NMOS cascode bias and the NMOS stack. Node ibp carries 1450 µm² of gate (440 µm² in the first cut), and the wake-up figures below include it.

## 3 Ports

The subcircuit ports are listed below.

| Port | Direction | Function |
|------|-----------|----------|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp | input | non-inverting input, gate load only |
| inn | input | inverting input, tied to out at the top level |
| out | output | bus drive, high impedance while en is low |
| en, enb | input | enable, full rail, en high is active |
| ibp | input | 5 µA sunk to vss through the NMOS reference diode |
| ibn | input | 5 µA sourced from vdd through the PMOS reference diode |
| hold_p, hold_n | input | levels of the free Miller plates while en is low, from the bias block, which makes them follow the bus from the macro's en edge until the buffer is enabled |
| bias_en, bias_enb | input | release of ibp and ibn, the macro's enable, ahead of en |

## 4 Power-Down

In the macro, en and enb are the bias block's buf_en and buf_enb, which rise once the core has carried its current for a set charge after its run flag and stay latched until the macro's enable falls, so the buffer is enabled only once the core runs (bias notes, section 2). The bias lines ibp and ibn are released earlier, at the macro's en edge, by bias_en and bias_enb.

While en is low, every internal bias node is pulled to its off rail, gate_p is held at vdd by xoffgp and gate_n at vss by xoffgn. Node stack_n, which has no DC path while xd1n is off and vab_n is clamped, is held at vss by xoffsn (W = 2 µm, L = 1 µm, gate on enb) until enb has fallen to the clamp's threshold. The Miller transmission gates are open, so the bus sees only their junctions and those of the output devices. The free plate of each capacitor (plate_p, plate_n) is held by a small NMOS at hold_p or hold_n. These sit at vss while the macro is disabled and rise to 0.5 and 0.3 of the supply from the en edge until the buffer is enabled (bias notes, section 2). When the switches close onto a bus at Vbus, each gate steps by about Vbus minus its plate's level, so a bus anywhere in the line range leaves gate_p near vdd and gate_n near vss instead of kicking them by the whole bus voltage. Node gate_p carries the 5.4 pF of that capacitor to a fixed plate during the supply ramp, so xoffgp is 8 µm wide to keep the output PMOS off while vdd rises.

The bias lines come up between the en edge and the run flag, while vab_p, vpc, vab_n, vnc and the mirror node are still clamped. When all of them were released together, the 0.7 V rise of ibp on the large gates of the L = 8 µm sinks coupled into vab_p and vpc and lifted them 0.4 to 0.6 V above vdd at every wake-up, with the bus at 0 V as well as charged.

A switch on the gate side would leave the free plate at the bus with its stored voltage, and a bus driven to vdd or 0 V by another driver would push it past the rails. On the bus side, no node of the buffer follows the bus.

## 5 Results

The figures below come from the sign-off benches on the schematic of the whole macro with estimated wire loads, run one bench at a time with `signoff sim signoff/tsense.toml BENCH --corner tt,slow_cold,fast_hot -j 2` (margin at 3.0 and 3.6 V, as its row requires). No mismatch is applied.

The figures of the enabled buffer are listed below.

| Figure | tt | slow_cold | fast_hot | Bench |
|--------|----|-----------|----------|-------|
| Phase margin, 10 pF bus | 82.6° | 83.7° | 79.7° | loop |
| Phase margin, 20 pF bus | 70.7° | 72.5° | 67.0° | loop |
| Unity-gain frequency, 20 pF bus | 2.31 MHz | 1.90 MHz | 2.73 MHz | loop |
| Kick recovery to 1 mV | 0.222 µs | 0.254 µs | 0.192 µs | kick |
| Macro wake-up to 0.5 °C, bus from 0 V | 1.665 µs | 1.868 µs | 1.771 µs | wakeup |
| Macro start-up, worse of 1 µs and 100 µs ramps | 1.344 µs | 1.590 µs | 1.083 µs | startup |
| Macro active current, corner supply | 153.2 µA | 107.3 µA | 225.4 µA | supply |
| Macro power-down current, bus at 0 V | 3.3 nA | 2.9 nA | 22.6 nA | supply |
| Smallest Vds − Vdsat, 3.0 / 3.6 V | 130.0 / 130.3 mV | 109.6 / 109.8 mV | 112.2 / 111.8 mV | margin |
| Output quiescent current, 3.0 / 3.6 V | 35.6 / 37.3 µA | 25.0 / 26.5 µA | 52.0 / 54.0 µA | margin |
| Macro supply current, 3.0 / 3.6 V | 152.0 / 154.4 µA | 107.3 / 109.5 µA | 222.8 / 225.4 µA | margin |

Over mismatch seeds 1 to 30 at tt the offset sigma is 1.80 mV (buffer_offset bench, `--samples 30`), against 1.57 mV in the first cut. The smallest margin of the buffer alone is 110 mV (PMOS mirror, slow_cold, 3.0 V) and 113 mV (PMOS cascode of the output branch, fast_hot, 3.0 V). The smallest of the macro belongs to the core's NMOS pair at slow_cold. The output quiescent current follows the PTAT bias.

The figures of the disabled output are listed below (disabled bench). The bus driver is a source through 1 kΩ and a kit transmission gate, and a 0 V source between the bus and vout reads the current into the macro.

| Figure | tt | slow_cold | fast_hot | Limit |
|--------|----|-----------|----------|-------|
| Largest DC current, bus at 0 V, 1.6 V and vdd | 0.055 nA | 0.18 nA | 5.16 nA | 10 nA |
| Capacitance at 1 MHz, 0.5 V around 1.2 V | 0.228 pF | 0.226 pF | 0.234 pF | 1 pF |
| Charge per volt, bus swung 0 V to vdd and back in 1 µs | 0.239 pF | 0.235 pF | 0.246 pF | 1 pF |
| Bus step at disable, 12 pF floating | −8.9 mV | −7.9 mV | −5.8 mV | record |
| Floating bus after the 1 µs supply ramp | 15.7 mV | 15.9 mV | 18.2 mV | record |

The largest leakage flows at fast_hot, −5.2 nA with the bus at 0 V and +4.7 nA at vdd. The first cut loaded the bus with 10 to 11 pF, coupled the supply ramp onto it (up to 0.99 V) and kicked it by −40 to −56 mV at disable.

### 5.1 Enable onto a charged bus

The charged_wakeup figures with the stack_n clamp and the new channel order are listed below (`signoff sim signoff/tsense.toml charged_wakeup --corner tt,slow_cold,fast_hot -j 2 --out build/clamp/cw`, buffer extracted). The excursions are the worst over every net that the bench checks, and the row allows 0.3 V.

| Corner, bus | Above vdd | Below vss | vout lowest | vout highest | Settled to 0.5 °C |
|-------------|-----------|-----------|-------------|--------------|-------------------|
| tt, 0.93 V | 0.196 V | 0.190 V | 0.929 V | 1.382 V | 2.234 µs |
| tt, 1.59 V | 0.196 V | 0.190 V | 1.138 V | 1.611 V | 2.224 µs |
| slow_cold, 0.93 V | 0.193 V | 0.177 V | 0.917 V | 1.128 V | 3.149 µs |
| slow_cold, 1.59 V | 0.192 V | 0.177 V | 0.882 V | 1.606 V | 3.343 µs |
| fast_hot, 0.93 V | 0.197 V | 0.209 V | 0.929 V | 1.696 V | 1.493 µs |
| fast_hot, 1.59 V | 0.197 V | 0.209 V | 1.523 V | 1.621 V | 1.480 µs |

The same command on the commit before the clamp gave stack_n 0.407 V and 0.313 V below vss at fast_hot, failing the row, and 0.238 V at tt with the bus at 0.93 V. Every other figure moved by less than 3 mV, and every settling time that met the row by less than 0.01 µs. Every worst figure below vss now belongs to en_i, the macro's internal enable, at the en edge 1.2 to 2.7 µs before the buffer is enabled. The copy of the deck that reports every net on its own gave stack_n 0.055 to 0.089 V below vss, vab_n at most 0.053 V and zero_n at most 0.122 V (fast_hot, 0.93 V). The wakeup row gave 2.167, 3.213 and 1.507 µs at tt, slow_cold and fast_hot against 2.172, 3.201 and 1.511 µs before (`signoff sim signoff/tsense.toml wakeup --corner tt,slow_cold,fast_hot -j 2`), and the disabled bench at fast_hot gave 4.50 nA of leakage and 0.387 and 0.399 pF of capacitance and charge per volt, all within 1 pA and 1 fF of the figures before (`signoff sim signoff/tsense.toml disabled --corner fast_hot`).

## 6 Wake-Up

The wake-up records below come from the margin bench, which enables the macro at 2 µs with the bus of 10 pF and 2 pF discharged. The supply peak is drawn about 11 ns after the en edge, while the enable lines and the switch gates charge, and the current stays above 0.5 mA for 1.3 ns (fast_hot, 3.6 V, from the wakeup bench's deck with the supply current saved). The table holds the figures of the schematic before the buffer was held off until the core runs (section 7.9).

| Record, 3.0 / 3.6 V | tt | slow_cold | fast_hot |
|---------------------|----|-----------|----------|
| Supply peak after en | 1.25 / 1.77 mA | 1.34 / 1.91 mA | 1.08 / 1.52 mA |
| Core mirror current, peak over final | 2.83 / 3.77 | 3.92 / 5.78 | 1.83 / 2.21 |
| vtap peak | 2.42 / 2.92 V | 2.48 / 3.01 V | 2.31 / 2.71 V |
| vout peak | 1.227 / 1.218 V | 0.938 / 0.945 V | 1.643 / 1.635 V |

The same records after the change of section 7.9, with the buffer extracted (`signoff sim signoff/tsense.toml margin --corner tt,slow_cold,fast_hot --at vdd=3.0,3.6`), are listed below. The buffer is now enabled by the run flag while the tap still overshoots, and its bias lines are already up, so the output follows the tap further than before.

| Record, 3.0 / 3.6 V | tt | slow_cold | fast_hot |
|---------------------|----|-----------|----------|
| Supply peak after en | 0.85 / 1.18 mA | 0.92 / 1.27 mA | 0.72 / 1.01 mA |
| Core mirror current, peak over final | 2.76 / 3.70 | 3.80 / 5.56 | 1.81 / 2.21 |
| vtap peak | 2.47 / 2.97 V | 2.48 / 3.06 V | 2.37 / 2.80 V |
| vout peak | 1.642 / 1.777 V | 1.388 / 1.513 V | 1.907 / 2.016 V |

With the start-up limited in voltage and the buffer enabled on the core's state (integration notes, section 2.28), the same records from the margin bench of run V (`signoff run signoff/tsense.toml` in .ci/run on a clean clone of commit 3f7900c, buffer extracted) are listed below. The core's mirror current no longer rises above its final value in this bench, the tap overshoots its final value by at most 7 % (tt, 3.6 V), and the supply peak now comes when the buffer slews the bus, 0.38 to 0.97 µs after the en edge.

| Record, 3.0 / 3.6 V | tt | slow_cold | fast_hot |
|---------------------|----|-----------|----------|
| Supply peak after en | 0.48 / 0.68 mA | 0.50 / 0.72 mA | 0.44 / 0.61 mA |
| Core mirror current, peak over final | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| vtap peak | 1.204 / 1.289 V | 1.017 / 1.126 V | 1.622 / 1.615 V |
| vout peak | 1.219 / 1.221 V | 0.934 / 0.936 V | 1.649 / 1.644 V |

The disabled bench records the largest supply current from 50 ns to 2 µs after the en edge, which leaves out the charging of the enable lines. It is 258 µA at tt, 205 µA at slow_cold and 286 µA at fast_hot with the bus at 0 V. With the bus left floating at 1.2 V before power-up (`--at vbus0=1.2`, fast_hot), the bus has fallen to 0.74 V by the end of the supply ramp and the peak is 295 µA. Neither case shows the milliampere current through both output devices that floating Miller plates gave (section 7.4).

The core current is the sum of the drain currents of the core's three PMOS mirror units. The output overshoots its final value by 20 to 28 mV, while the tap overshoots to between 2.3 and 3.0 V.

## 7 Design Failures

### 7.1 Fold cascodes in triode when hot

The first cut's fixed cascode gates left the NMOS cascodes at −0.18 V of Vds − Vdsat and the PMOS cascodes at −0.10 V at ff, 3.0 V and 125 °C. With the sinks at W = 20 µm their Vdsat alone was 0.45 V of the 0.69 V under gate_n. The replica bias, sinks three times wider, NMOS cascodes of W/L = 96 and PMOS cascodes of W/L = 80 fixed it.

### 7.2 Replica bias with too steep a temperature slope

With the cascode replica at four times the density and the sink replica at 6/7, the sinks had −5 mV of margin at slow_cold and the NMOS cascodes 69 mV at fast_hot. The fold voltage rose by 0.19 V from slow_cold to fast_hot while the sink Vdsat rose by 0.115 V, so no replica ratio gave both ends 100 mV under a gate_n of 0.69 V. The output NMOS went from L = 1 µm to 2.5 µm, which adds 0.13 V to gate_n at fast_hot, and the replicas were retuned (xnrs 16 µm, xnc 0.6 µm, xpc 2.9 µm).

### 7.3 Self-biased sink replica

A sink replica with its gate on vnc was tried, so that vnc would not rise to vdd while ibp is still low at enable. Its slope over temperature was steeper still (88 mV at fast_hot for 104 mV at slow_cold) and it was dropped. With the sink replica on ibp, vnc stands near vdd for about 0.2 µs while ibp rises and lets the tail current into gate_n. The wakeup bench meets its row with it.

### 7.4 Enable through a floating Miller plate

With the free plates left floating, the PMOS-side plate sat at vdd, and closing the switches on a bus at 0 V pulled gate_p to 2.06 V and gate_n to 1.86 V at fast_hot. Both output devices conducted about 1 mA until the bias came up, and the bus was driven to 1.94 V. The plates are now held at vss while disabled.

### 7.5 Bus charged during the supply ramp

With the plate held at vss, gate_p carried 5.4 pF to a fixed node, the 2 µm park switch lagged the supply ramp by 0.5 V, and the output PMOS charged a floating bus to 1.67 V at fast_hot. The park switch xoffgp is now 8 µm wide, and the bus moves by 18 mV.

### 7.6 Phase margin after the cascode fix

Once the cascodes left triode at fast_hot, the first stage's transconductance reached the output and the unity-gain frequency rose from 2.0 to 2.7 MHz, which cut the margin to 56.4° at 20 pF. A nulling resistor of 6.2 kΩ, with the switch in series, raised it to 67.0°.

### 7.7 Margin bench stopped at the enable edge

At slow_cold the margin bench stopped with a time step too small in a Q1 unit at the enable edge when the bus started from its disabled operating point. The bench now starts the bus at 0 V (`.ic v(vout) = 0`), as the wakeup bench does.

### 7.8 Names read as constants

The first disabled-bench functions used parameters named c and i, which the ngspice control language reads as the speed of light and the imaginary unit, and the leakage read 3·10⁸ nA. The parameters were renamed, and the known-answer cases of tests/test_disabled.py catch it.

### 7.9 Enable onto a charged bus

With the plates held at vss, closing the Miller switches onto a bus still at 1.2 V kicked gate_p 0.67 V above vdd at tt, and the buffer, enabled with the macro, pulled the bus down to 0.079 V while it followed a tap still near 0 V. The buffer is now enabled by the core's run flag, the plates are held at divider levels from the en edge, and the bias lines come up before the other nodes are released (section 4). The figures at both ends of the line range, and the cases that still fail the charged_wakeup row, are in the integration notes (section 2.23).

### 7.10 stack_n pushed below vss at the enable

With the buffer extracted, stack_n fell 0.41 V below vss at fast_hot with the bus at 0.93 V and 0.31 V at 1.59 V, which failed the charged_wakeup row (`signoff sim signoff/tsense.toml charged_wakeup --corner tt,slow_cold,fast_hot -j 2`). The node carried 11.4 fF to enb and 11.6 fF to plate_p in its routing channels, and had no DC path when enb fell and plate_p stepped from its hold level to the bus. The clamp xoffsn alone was not enough, because enb falls in about 2 ns and its last 0.8 V and the step of plate_p both arrive after the clamp has turned off. Without the clamp, stack_n waited at 0.37 V above vss at tt and 0.19 V at fast_hot before the edge, from earlier coupling. With the clamp alone it started from vss, and the same command gave 0.36 V below vss at tt, 0.34 V at slow_cold and 0.31 V at fast_hot, all with the bus at 0.93 V. The tracks of stack_n and vab_n are now drawn at the outer edge of their channels with quiet neighbours (layout notes, section 4.2), which cuts both couplings below 1 fF. With the clamp and the new tracks, every buffer net stays within 0.13 V of vss at the enable (section 5.1). The waiting levels and per-net figures come from a copy of the charged_wakeup deck that reports every checked net on its own, run on the extraction of each layout and not kept.
