# Buffer Layout

## 1 Design

The output buffer is drawn by scripts/draw_buffer.py (`make layout`) as build/gds/buffer.gds. The script reads every device size (w, l, ng) from circuits/buffer.sp by instance name, so a size change there reaches the layout on the next run. Each MOS finger is one nmosHV or pmosHV PCell of the kit with ng = 1, made one at a time in $PYTHON_EXE and kept in build/gds/cells. netgen merges the fingers of an instance as parallel devices. The rppd resistors and cmim capacitors are PCells as well, and the substrate and NWell ties are drawn by the script.

The devices stand in rows, and each row has a routing channel below it for the gates and one above it for sources and drains. A terminal is brought up on Metal1, through Via1 to a vertical Metal2 stub, and down to one horizontal Metal3 track of its net in the channel. The capacitor plates reach their channels by Metal4 stubs (the top plate through a TopMetal1 tab and TopVia1). The tracks of a channel are placed in alphabetical order of their nets from the row outward, except the nets of the EDGE_TRACKS table, which are moved to the outer edge (section 4.2). Every track runs right to a vertical Metal4 trunk of its net, and the trunks of all nets stand side by side at the right edge of the cell. Every port is labelled on its trunk in Metal4, in the top cell.

The placement styles are listed below.

| Style | Placement |
|-------|-----------|
| plain | the fingers of each instance in turn |
| interdigit | fingers of the instances alternated (A B A B), with one dummy at each end |
| interdigit2 | the same in two lines, half of each instance's fingers a line, the second line in the other order |
| centroid | two rows, A B B A and B A A B, with one dummy at each end of each row |

A dummy has the width and length of its neighbour, and its gate, source and drain are tied to the group's bulk net, so LVS drops it. Every group in a PMOS row gets its own NWell, 0.9 µm beyond its devices, and NWell ties on its bulk net (the input pair sits in a well on tail). Ties stand at both ends of each group and after every 24 µm of devices, which keeps every N+ area within LU.b and every P+ area within LU.a. Each MOS row is covered by one ThickGateOx rectangle.

## 2 Placement

The rows are listed below from the bottom of the cell up.

| Row | Groups |
|-----|--------|
| output_n | xoutn, interdigitated with dummies |
| sinks, sinks_1 | xsinkl and xsinkr in two lines, interdigitated with dummies, the second line in the other order |
| cascode_n | xcasnl and xcasnr interdigitated with dummies; the NMOS halves of the Miller switches |
| bias_n | NMOS reference diode, cascode bias sources and the sink replica |
| stack_n | class-AB NMOS stack and floating NMOS; NMOS power-down switches and plate clamps |
| passives | xccp, xrzp, xrzn, xccn, mirrored about the centre |
| floating | xd2p, xabp, xrabp, each in its own NWell; the PMOS halves of the Miller switches |
| cascode_p | xcaspl and xcaspr, interdigitated with dummies |
| mirror | xtopl and xtopr, interdigitated with dummies |
| pair, pair_1 | xinp and xinn in a common-centroid array with dummies |
| tail | xtail with dummies |
| bias_p | PMOS bias diodes, mirrors and the mirror replica; PMOS power-down switches |
| output_p | xoutp, interdigitated with dummies |

A new device is drawn by adding its instance name to a group of the ROWS table at the head of the script, or a new group or row. The script stops with an error when an instance of the subcircuit is placed twice or not at all, when a group mixes bulk nets, and when a common-centroid pair does not have a multiple of four fingers each. New nets need no entry, since channels, tracks and trunks follow from the netlist. A model other than sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim needs a branch in units_of and its own terminal and drawing functions.

## 3 Rule Measurement

scripts/check_rules.py (`make rules`) measures two rules of the kit's DRC deck on the drawn cell, with its own geometry code on the flattened polygons. It exits with 1 when a rule is missed and with 2 when the file is missing, unreadable, has no single top cell or lacks Activ, pSD or Metal1.

The figures it prints are listed below.

| Figure | Rule |
|--------|------|
| lu_b_worst_um | LU.b: largest Euclidean distance from any point of N+ Activ outside NWell to the nearest pSD tie outside NWell, at most 20 µm |
| wide_spacing_margin_um | smallest spacing minus the rule's value, over M1.e (0.22 µm beside Metal1 wider than 0.3 µm, run above 1 µm), M2.e to M5.e (0.24 µm beside metal wider than 0.39 µm, run above 1 µm), M1.f to M5.f (0.6 µm where width and run pass 10 µm) and TM2.bR (5 µm beside TopMetal2 wider than 5 µm, run above 50 µm) |

The worst LU.b point is found by branch and bound over rectangles, to 0.5 nm. The wide parts of a metal are found as in the deck, by shrinking the metal by half the width and growing it back. Only horizontal and vertical edges are handled, and a layout with other edges is refused.

## 4 Results

The figures below come from the sign-off run of signoff/buffer.toml in the CI run of this change, on the extracted layout (Magic, capacitance only), and from `make rules` in the same run. The run ends SIGNOFF PASS.

| Check | Result |
|-------|--------|
| KLayout DRC | 0 violations |
| LVS | match |
| Extracted wiring capacitance | 2404 fF |
| Cell size | 169.4 × 319.9 µm (54187 µm²) |
| lu_b_worst_um | 11.27 µm |
| wide_spacing_margin_um | 6.40 µm (M5.f, between the two capacitor plates) |

The phase margin of the extracted buffer in the buffer_loop testbench is listed below (inp at 1.2 V, 5 µA bias sources with 10 MΩ in parallel).

| Corner | 10 pF bus | 20 pF bus | Unity-gain frequency, 20 pF |
|--------|-----------|-----------|-----------------------------|
| tt | 80.5° | 68.3° | 2.40 MHz |
| slow_cold | 88.2° | 75.6° | 2.61 MHz |
| fast_hot | 72.4° | 60.5° | 2.11 MHz |

The planted fault tests/faults/vdd_ties.patch wires the substrate ties to vdd. The sign-off run's faults check catches it by LVS, which reports 22 NMOS bodies on vdd instead of vss.

### 4.1 Plate levels and bias release

The buffer gained four ports for the wake-up onto a charged bus (buffer notes, section 4): hold_p and hold_n on the sources of the plate clamps xoffpp and xoffpn, and bias_en and bias_enb on the gates of the bias-line clamps xoffbp and xoffbn. No device was added or resized, so the placement table is unchanged, and the script gives the new nets their tracks and trunks from the netlist. The four ports are labelled on their Metal4 trunks. The figures of the changed cell are listed below, from `signoff run signoff/buffer.toml` and `make rules` on this change. The run ends SIGNOFF PASS, and its faults check catches tests/faults/vdd_ties.patch by LVS.

| Check | Result |
|-------|--------|
| KLayout DRC | 0 violations |
| LVS | match |
| Extracted wiring capacitance | 2473 fF (2404 fF before) |
| Cell size | 171.8 × 322.3 µm (55367 µm²) |
| lu_b_worst_um | 11.27 µm |
| wide_spacing_margin_um | 6.40 µm |

The phase margin of the extracted buffer in the same run is 80.5° and 68.3° at tt, 88.2° and 75.6° at slow_cold and 72.3° and 60.4° at fast_hot, with a 10 pF and a 20 pF bus.

### 4.2 stack_n clamp and edge tracks

The power-down clamp xoffsn (stack_n to vss, gate on enb) was added to the second group of the stack_n row, between xoffan and xoffpp, and is drawn like the other clamps. In the same change, stack_n and vab_n are drawn as the outermost tracks of every channel that holds them. In the gate channel of the stack_n row the order from the row outward is enb, bias_enb, vab_n, stack_n, and in its source and drain channel it ends with vab_n, vss, stack_n. Of the extracted couplings, stack_n to enb fell from 11.4 fF to below 1 fF and stack_n to plate_p from 11.6 fF to 0.67 fF, while stack_n to vss rose from 5.5 fF to 22.4 fF. The effect on the charged_wakeup row is given in the buffer notes (sections 5.1 and 7.10). The figures of the changed cell are listed below, from `signoff run signoff/buffer.toml` and `make rules` on this change. The run ends SIGNOFF PASS, and its faults check catches tests/faults/vdd_ties.patch by LVS (23 NMOS bodies on vdd).

| Check | Result |
|-------|--------|
| KLayout DRC | 0 violations |
| LVS | match, 51 devices and 13 ports |
| Extracted wiring capacitance | 2477 fF (2473 fF before) |
| Cell size | 171.8 × 322.3 µm (55367 µm²) |
| lu_b_worst_um | 11.27 µm |
| wide_spacing_margin_um | 6.40 µm |

The phase margin of the extracted buffer in the same run is 80.4° and 68.2° at tt, 88.1° and 75.5° at slow_cold and 72.2° and 60.4° at fast_hot, with a 10 pF and a 20 pF bus.

## 5 Limitations

- Every finger is its own PCell, so no diffusion is shared. The cell is larger, and the drain junctions larger, than a drawing with shared diffusion.
- The two 60 × 60 µm capacitors take about half of the area.
- Density and antenna rules are not run.
- The trunks and tracks are 0.3 µm wide on every net, supplies included.

## 6 Design Failures

### 6.1 Gate extension short of the gate

The gate contact's poly extension ended 0.02 µm below the PCell's poly, so every gate floated. KLayout reported Gat.b, and Magic did not finish its extraction within the sign-off time-out of 3 minutes. The extension now starts at the edge of the Activ, inside the PCell's poly.

### 6.2 Capacitor top-plate via drawn at the row's origin

The Via4 of the top-plate tab was placed relative to the row instead of the cell, so it sat inside the capacitor and the top plate was left open. LVS reported an unmatched top plate and DRC a Metal4 area violation (M4.d). The via is now placed in the cell's coordinates.

### 6.3 NWell ties only at the ends of a group

With one NWell tie at each end of a group, P+ Activ in the middle of long PMOS rows lay more than 20 µm from a tie, and DRC reported 20 LU.a violations. NWell ties are now spaced like the substrate ties, every 24 µm of devices.

### 6.4 stack_n beside swinging tracks

In alphabetical order, the stack_n track of the stack_n row's gate channel lay beside enb, and its track in the source and drain channel beside plate_p, each over the whole run to the trunk. Both nets swing when the buffer is enabled, and stack_n has no DC path at that moment, so it was pushed 0.31 to 0.41 V below vss at fast_hot. A clamp on enb alone did not cure it (buffer notes, section 7.10). With stack_n moved to the outer edge, the gate channel put vab_n beside enb, and vab_n fell 0.22 V below vss at tt, so vab_n was moved out as well, with bias_enb, which is static at the enable, as its inner neighbour.
