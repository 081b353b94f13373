# PTAT Core Design Notes

## 1 Governing Equation

The pair forces ΔVbe of 8 npn13G2 units against 64 across R1, and the mirror copies the resulting current into the string:

    I_PTAT = n(T) · (kT/q) · ln 8 / R1(T)

The emission coefficient n rises with temperature, so ΔVbe/T rises too, and the string-to-R1 ratio is given the opposite coefficient (trim string notes, section 2). The behavioural model (model notes) holds this equation with n and R1 fitted through block runs at −40, 60 and 125 °C. ΔVbe of the model and of the core in the macro is listed below, from the model bench at tt in the sign-off run of .ci/run on a clean clone of commit 0ccd22c (model_compare.csv in build/signoff/tsense/spec/model/tt), code 32.

| T (°C) | ΔVbe, macro (mV) | ΔVbe, model (mV) |
|--------|------------------|------------------|
| −40 | 42.313359 | 42.313359 |
| 60 | 61.483118 | 61.483118 |
| 125 | 74.287210 | 74.287210 |

## 2 Design

The core forces the tops of Q1 (8 npn13G2 units) and of R1 over Q8 (64 units) to the same voltage through the NMOS pair xmna and xmnb, whose gates are tied at node x. The pair runs at gm/ID 20 with 2000 µm² a device. NMOS cascodes xmnca and xmncb share one gate (vbnc), so the pair drains da and db sit at the same voltage. A cascoded PMOS mirror (W = 28 µm, L = 8 µm units at gm/ID 4 with W = 28 µm, L = 2 µm cascodes) closes the loop. Its diode-connected side faces xmncb on the R1 side, and the diode-connected NMOS side on Q1 faces the high-impedance PMOS side. A third mirror unit with its cascode sources I_PTAT out of iout.

The NMOS cascode bias draws 2.5 µA from a copy of the mirror. Node vbnc is one npn13G2 Vbe plus one NMOS diode (xmnd), so it tracks q1 over temperature, and it leaves the pair at least 120 mV of saturation margin at slow_cold and the cascodes 100 mV at fast_hot. The PMOS cascode gate vbpc is taken from the diode branch itself: a resistor xrc (rppd, 39 kΩ) between the drain of the diode-side cascode (vbp) and the drain of the NMOS cascode xmncb (vbpc) drops I·R, 0.35 V at −40 °C and 0.62 V at 125 °C, so the mirror's Vds follows the PTAT current (0.38 V at slow_cold, 0.5 V at tt). Because vbpc needs no bias branch of its own, it follows the mirror at once during the start-up (section 6.15). The NMOS cascodes are 72 µm wide, so their Vdsat (0.10 to 0.18 V) leaves the pair room under x at every corner.

The main sizes and operating currents are listed below (currents at tt, 3.3 V, 27 °C, from a block testbench of the first cut that is not kept in the repository).

| Device          | Size (W/L, µm)      | Current  | Role                       |
|-----------------|---------------------|----------|----------------------------|
| xmna, xmnb      | 400/5, 20 fingers   | 11.75 µA | pair, gm/ID 20             |
| xmnca, xmncb    | 72/2, 6 fingers     | 11.75 µA | NMOS cascodes              |
| mirror units    | 28/8                | 11.75 µA | gm/ID 4                    |
| PMOS cascodes   | 28/2                | 11.75 µA | low-voltage cascode        |
| xmpn, xmnd      | 6/8, 3.6/8          | 2.5 µA   | NMOS cascode bias          |
| xrc             | rppd 1/150          | 11.75 µA | PMOS cascode gate, 39 kΩ   |
| xr1             | rppd 2/36           | 11.75 µA | R1                         |

## 3 Start-up

The start-up is limited in voltage, not in current. Node s, a logic level, is high while en is high and the detector sees no core current. While it is high, three followers act:

- xmsx, an NMOS follower, drives x toward nf, the level of a replica of the Q1 side: three npn13G2 units and a short-channel copy of the pair (xmrp) at 1 µA a unit, below a replica of the follower (xmrf). nf lies 6 to 10 mV below x's operating value at the three sign-off corners.
- xmsp, a PMOS follower in its own well, pulls vbp down to srcg, the gate of a PMOS diode (xmsd) at 4 to 8 % of the mirror's density, where the mirror starts to conduct. The rest of vbp's fall comes from the core's own current, so the copy that the detector reads is the core's.
- xmsc lifts vbnc, so the NMOS cascodes carry the pair's current as soon as x rises.

The replica current is the difference of two resistor branches (xrs and xrt, xru and xrv), one above one NMOS diode and one above two, so it is about a Vgs over R and moves little with vdd, and the resistors' mix of rhigh and rppd (about −1500 ppm/K) keeps it in step with the PTAT core. All replica branches share one source switch (xmsb), so they draw nothing while s is low. The replica branches then draw 30 to 80 µA (slow_cold to fast_hot, probe of the wakeup deck) for the 0.25 to 0.37 µs that s stays high.

A follower stops by itself once the core's own current carries its node past the level, so the start-up never drives the core much above its final current. It still injects current into x near the level, and the core's loop gain of about 0.5 magnifies that, so xmsx is 1.5 times its replica's width (section 6.14). Once the detector releases the branch, xmgr pulls gx to vss and xmsu and xmsv pull the PMOS replica and gp to vdd, and the three followers see a gate-source voltage of zero or below.

### 3.1 Detector

The detector compares currents. A quarter of a mirror unit with its cascode (xmhc and xmhcc, 7/8 and 7/2 µm) copies the core current into the diode xmhd, and xmhm, a 1:1 copy of xmhd, sinks it from node detect. Six PMOS in series (xmhu1 to xmhu6, 0.5/40 µm each, gates at vss) source the pull-up current into detect. The branch stays off while

    I_copy = (7/28) · I_PTAT  >  I_pull

and the design holds the hold ratio I_copy / I_pull at 4 or more at every corner, at −40 and 125 °C and from 3.0 to 3.6 V. The copy follows the PTAT current and is smallest in the cold, while the pull-up current rises with the supply and in the cold, so the worst case is −40 °C and 3.6 V.

A Schmitt trigger (xmht*, L = 2 µm) turns detect into running, which is high while the copy holds detect low. Its hysteresis keeps a step of detect smaller than the threshold gap from toggling it, and the capacitor xcr on running slows its edges (section 6.11). Two NOR gates give s = NOR(running, enb) and run = NOR(s, enb), so run is a full logic level that is low while en is low and while the branch acts, and high once the detector holds the branch off. In power-down xmdd holds detect at vdd and xmdh holds the copy's diode at vss, so the branch fires at the enable edge without waiting for the pull-up. The branch pulls vbp only to where the mirror starts to conduct, so the copy reads the core's own current, and the branch releases once the core carries it, at 92 to 97 % of its final current in a probe of the wakeup deck at the three corners. Below about 2 V of supply, where the core cannot run, it fires again and again.

The detector's currents are listed below. They come from the hold bench (`signoff sim signoff/tsense.toml hold --corner tt,slow_cold,fast_hot --at temp=-40,125 -j 6 --samples 0`, schematics of the core and the bias, on the design with the start-up limited in voltage), read at the end of the first 3.0 V level and of the 3.6 V level.

| Corner | T (°C) | I_copy (µA) | I_pull, 3.0 V (µA) | I_pull, 3.6 V (µA) | Hold ratio | R1 move (%) |
|--------|--------|-------------|--------------------|--------------------|------------|-------------|
| tt | −40 | 2.28 | 0.192 | 0.287 | 7.94 | 1.43 |
| tt | 125 | 3.89 | 0.121 | 0.181 | 21.5 | 0.80 |
| slow_cold | −40 | 2.07 | 0.177 | 0.267 | 7.75 | 1.55 |
| slow_cold | 125 | 3.54 | 0.112 | 0.168 | 21.0 | 0.86 |
| fast_hot | −40 | 2.53 | 0.206 | 0.306 | 8.27 | 1.31 |
| fast_hot | 125 | 4.31 | 0.131 | 0.193 | 22.4 | 0.73 |

The ratio is smallest at 3.6 V everywhere. The R1 move is the largest excursion of the voltage across R1 while the supply moves to 3.6 V and back at 0.6 V/µs, against 0.68 to 0.81 % on the design before the start-up was limited in voltage, whose vbpc came from a replica branch, and the row prints 0 above 2 %. Its DC shift from 3.0 to 3.6 V is 98 to 196 ppm, against 67 to 574 ppm before (same bench with the voltage at 13 µs read as well). The residual current of xmsx, xmsc and xmsp together at the end of the same runs is below 0.001 nA.

## 4 Results

All figures below come from the schematic, started with en through 1 kΩ and 20 ns edges at 1 µs, with iout loaded by 109 kΩ and one mirror unit with cascode on vbp and vbpc standing in for the bias block. The block testbenches of the first cut that made them are not kept in the repository; the macro's figures in the datasheet come from the sign-off benches. Settling times are counted from the enable edge to the last point outside the band around the value at 12 µs.

The currents and offset at tt and 3.3 V are listed below. The offset is (V(ra) − V(q1)) + (kT/q)·ln(I_Q1/I_R1), with I_Q1 and I_R1 taken as the drain currents of xmna and xmnb in the same run.

| T (°C) | I(R1) (µA) | I(iout) (µA) | Offset (µV) | Settle to 10 % (µs) | Settle to 0.1 % (µs) |
|--------|------------|--------------|-------------|---------------------|----------------------|
| −40    | 9.11       | 9.11         | 11          | 1.02                | 2.24                 |
| 27     | 11.75      | 11.75        | 11          | 1.08                | 1.74                 |
| 60     | 13.04      | 13.04        | 12          | 1.10                | 1.85                 |
| 125    | 15.54      | 15.54        | 13          | 1.15                | 2.00                 |

The pair drain voltages at tt are listed below.

| Supply | T (°C) | V(da) (V) | V(db) (V) | V(da) − V(db) (mV) |
|--------|--------|-----------|-----------|--------------------|
| 3.0 V  | −40    | 0.937     | 0.939     | −1.5               |
| 3.0 V  | 60     | 0.868     | 0.870     | −2.4               |
| 3.0 V  | 125    | 0.825     | 0.828     | −3.4               |
| 3.6 V  | −40    | 0.938     | 0.941     | −3.8               |
| 3.6 V  | 60     | 0.868     | 0.873     | −4.7               |
| 3.6 V  | 125    | 0.825     | 0.831     | −5.7               |

The remaining figures are listed below.

| Figure                                         | Corner, run                          | Value             |
|------------------------------------------------|--------------------------------------|-------------------|
| Settle to 10 % and 0.1 %                       | slow_cold, −40 °C                    | 1.20 µs, 2.03 µs  |
| Settle to 0.1 % from the end of a 1 µs ramp    | tt, slow_cold, fast_hot, en high     | 1.30, 1.62, 1.51 µs |
| Start-up residual into x and vbp               | every corner at −40, 27 and 125 °C   | below 0.001 nA    |
| Leakage of the off switches on x and vbp       | fast_hot, 125 °C                     | 0.027, 0.043 nA   |
| Supply current of the core                     | tt, 27 °C, stand-in unit subtracted  | 41.4 µA           |
| Power-down supply current                      | fast_hot, 125 °C, en low             | 2.8 nA            |
| Copy without xmsx, xmsc, xmsp, xmsv and xck    | every corner, en edge and 1 µs ramp  | no start in 40 µs |

At fast_hot the 109 kΩ load puts iout at 1.88 V, above the string's 1.78 V.

### 4.1 Saturation margin in the macro

The margins below come from the margin bench of run V (`signoff run signoff/tsense.toml` in .ci/run on a clean clone of commit 3f7900c, the whole macro with the buffer extracted, 3.0 and 3.6 V at each corner). They are the smallest Vds − Vdsat (the model's vdss) of each group at 3.0 V. At each corner the smallest margin of the macro at 3.6 V lies within 6 mV of that at 3.0 V.

| Devices            | tt       | slow_cold | fast_hot |
|--------------------|----------|-----------|----------|
| NMOS pair          | 137.4 mV | 115.9 mV  | 182.1 mV |
| NMOS cascodes      | 326.3 mV | 421.0 mV  | 101.8 mV |
| PMOS mirror units  | 168.1 mV | 129.3 mV  | 223.7 mV |
| PMOS cascodes      | 449.1 mV | 613.7 mV  | 221.3 mV |

The start-up follower xmsx delivers a peak of 125 to 188 µA into x at 3.0 V and 148 to 207 µA at 3.6 V (slow_cold to fast_hot), and the core's mirror current does not rise above its final value at either supply (same run, figures startup_peak_ua and core_peak_ratio). With s driving xmsx at a full logic level, before the start-up was limited in voltage, the core current peaked at 2.4 to 8.4 times its final value.

## 5 Limits of This Cut

The core approaches its final current with a time constant of about 0.3 µs at tt, measured in a probe of the core and the bias with a current pulse into x after settling (schematics): a kick that took the voltage across R1 to 27 % of its final value left it at 82, 93 and 98.3 % after 0.3, 0.6 and 1.0 µs. Halving neither the pair's nor the mirror's gate area shortened that tail much, so its node was not found. From the follower's level it takes 1.46 to 1.54 µs after the en edge to come within 0.2 % (wakeup probe at the three corners), which sets the wake-up.

The replica level moves against x with the passives' corner and the supply by about ±10 mV, and the wake-up moves by about 20 ns and the start-up peak by about 1 % for each millivolt (Corner Crossings, section 3). A replica current that follows the core's own PTAT current would remove the passives' term.

Mismatch of the replica and the follower, the bias block's real load and the string as a load in a block run were not simulated.

## 6 Design Failures

### 6.1 Cascode gates stuck at zero

The NMOS cascode bias is fed from the mirror, so at zero current vbnc stayed at 0 V and the core could not start. The start-up now lifts vbnc through xmsc.

### 6.2 Slow cascode gate at start-up

Node vbpc was discharged by the 2.5 µA bias alone, so the PMOS cascodes stayed off for about 0.6 µs after x had risen. The start-up of that cut then pulled vbpc and vbp down through xmsv and xmsp. vbpc now comes from xrc in the diode branch and follows vbp (section 6.15).

### 6.3 Late rise of s

Node s rose at about 1 V/0.1 µs from the 1 µA pull-up, and the 200 µm detector loaded x. The detector is now W = 40 µm, L = 1 µm, and a cap_cmim from en kicks s at the enable edge.

### 6.4 Mirror out of saturation

A single diode for vbpc gave the mirror 0.33 V at slow_cold and 0.98 V at fast_hot, so it fell out of saturation at one end and the diode-side cascode at the other. The replica stack xmpv1 and xmpv2 holds the margin at both corners.

### 6.5 Failed operating point at 60 °C

The power-down operating point failed near 60 °C at tt, with the npn13G2 units at zero current. The benches use `.options rshunt=1e12`, which adds about 1 pA a node. The product netlist is unchanged.

### 6.6 Mirror and pair margin at slow_cold

In the macro the mirror units had 88 mV of Vds − Vdsat and the NMOS pair 83 mV at slow_cold, while the NMOS cascode xmnca had 108 mV at fast_hot, so the drains da and db could not move without failing one end. The NMOS cascodes went from 24 to 72 µm, which lowers their Vdsat at fast_hot from 0.22 to 0.18 V, xmnd and xmnv from 3.5 to 4.3 µm, and xmpv2 from 1 to 0.8 µm. The smallest margin is now 109.6 mV (pair, slow_cold).

### 6.7 Replica pushed into saturation

Raising xmnv to 4.5 µm against xmnd at 3.5 µm fed xmpv1 more than its saturation current. The mirror Vds rose from 0.34 to 0.77 V at slow_cold and xmpcb fell to −16 mV of margin at fast_hot. A smaller step (4.3 against 4.0 µm) left xmpv1 close to saturation, and the wakeup bench gave 2.40 µs at fast_hot, against 1.46 µs once xmnv matched xmnd again. xmnv now matches xmnd, and the extra mirror margin comes from the narrower xmpv2.

### 6.8 Start-up branch fired again at −40 °C and 3.6 V

The first detector, xmsd on its own npn unit with its gate at x, held s against two long PMOS. In the cold and at 3.6 V the pull-up won in 3 of 100 mismatch samples (integration notes, section 2.22). The detector now compares a copy of the core current with a pull-up current at least four times smaller (section 3.1).

### 6.9 Timestep too small at the enable edge in the cold

The first hold bench stopped at the enable edge at tt and −40 °C, in the npn unit xq1_1, because en_i swung 0.2 V below vss with only its wire load on it. The bench now carries 1 pF on en_i and enb_i for the buffer's enable gates, as in the macro. With enb on the pull-up gates and on the NOR device next to s, the edge still pulled s 36 mV below vss and stopped the run at tt and slow_cold, so the pull-up gates now sit at vss and enb drives the NOR device at vdd.

### 6.10 Timestep too small when s switched fast

With minimum-length NOR devices s moved by 3 V in 0.3 ns when the branch released, and the hold bench stopped there at slow_cold and −40 °C. The NOR devices are now 2 and 4 µm long.

### 6.11 Timestep too small while the branch cycles below 2 V

During the 100 µs supply ramp of the startup bench the branch fires again and again below about 2 V, where the core cannot run. Each time the trigger switched, the run stopped with a timestep too small (slow_cold at 64.6 µs and tt at 50.3 µs of the ramp). The trigger devices are now 2 µm long and a 5 × 5 µm cap_cmim (xcr) on running slows its edges, and the startup bench finishes at tt, slow_cold and fast_hot.


### 6.12 Replica level spread over the corners

A first replica of x, fed by a long PMOS with its gate at vss, sat from 84 mV above x (fast, −40 °C, 3.6 V) to 65 mV below it (slow, 125 °C, 3.0 V) in a probe deck that reads the replica level against x at −40, 27 and 125 °C and 3.0 and 3.6 V at each sign-off corner (schematic), because its current falls with temperature while the core's rises. A replica above x drives the core past its final current, 2.1 times at fast_hot in the wakeup probe. The replica current now comes from the difference of two resistor branches in rhigh and rppd (about −1500 ppm/K), about a Vgs over R, which halved its supply dependence. The level now lies 6 to 10 mV below x at the three sign-off corners and spans 45 mV over the 18 points, from 35 mV below x (slow, 125 °C, 3.0 V) to 10 mV above it (fast, −40 °C, 3.6 V).

### 6.13 Replica too slow at the pair's length

With the pair replica at L = 5 µm and the pair's current density, gx took 0.5 µs to rise from its 0.5 µA, and the core reached 90 % of its current 1.8 µs after the en edge at tt (wakeup probe, schematic). The replica now has L = 1 µm and 1 µA a unit, and gx rises in about 50 ns.

### 6.14 Follower strength against overshoot

Near its level the follower xmsx still injects current into x, and the core's loop gain of about 0.5 turns a small injection into a large shift of x. With xmsx at twice the width of its replica the voltage across R1 peaked at 1.12 times its final value at fast_hot, and with the replica's own width the wake-up took 2.09 µs at slow_cold (wakeup probe, schematic, before the plate levels followed the bus). At 1.5 times the peak stays below 1.04 at the three corners.

### 6.15 Slow recovery of the PMOS cascode bias

The start-up's lift of vbnc drove xmnv, the vbpc bias branch, hard enough to pull vbpc to 0.7 V, and the 2.5 µA branch then brought it back at about 1.2 V/µs, which held the core 5 to 15 % low for about 1 µs after the branch released (wakeup probe at tt, schematic). Four times the branch current made it worse, because the lift then pulled vbpc down harder. The PMOS cascodes now take their gate from xrc in the diode branch, and the branch xmnv, xmpv1 and xmpv2 is gone. With xqb then carrying 2.5 µA in place of 5 µA, the pair's margin fell to 94.6 mV at slow_cold (margin bench), and xmnd went from 4.3 to 3.6 µm, which leaves 101.5 mV on the NMOS cascodes at fast_hot.
