# Layout of the wideband LNA

## 1 Organisation

The layout is drawn by KLayout Python scripts from SG13_dev PCells. The only input is the sizes file that `make sizes-json` writes from the design's sizes, so every coordinate follows from the device sizes. `make gds` runs the top script.

The files are listed in the following table.

| file | content |
|------|---------|
| draw.py | drawing procedures: rectangles, cuts and via stacks, PCell instances, tap rings, MOS rows, rppd and cmim, pins |
| lna.py | the top cell `lna`: floorplan, devices, routes, rails and pins |
| probe.py | a probe cell of one NMOS row, one PMOS row, a mirror row, one rppd and one cmim, which matches the netlist in tests/cases/layout_probe |
| lef.py | the LEF abstract of a cell from its GDS (section 3) |
| matched.toml | the matched groups and their centroid tolerance (section 4) |
| check_layout.py | the check of guard rings, dummies and matched groups (section 5) |
| latchup.py | the measure of rule LU.b (section 5) |
| wide_space.py | the measure of the metal space beside wide lines (section 5) |
| picture.py | the picture of the layout in the project's README |

A MOS group is one row of islands inside a closed tap ring, drawn in a cell of its own with the gates up and placed mirrored for PMOS. An island of devices with even finger counts and one finger width is one PCell with a dummy finger at each end. A device with an odd count gets a separate one-finger dummy device at each end, because a dummy finger beside its last drain would be a live transistor. Dummy gates and diffusions are tied to the rail of the row. Sources join the ring, gates leave across the top of the ring and drains across a side, all on Metal2.

The signal rows (M1 to M5 with M6) also have source sheets on Metal2, so that each Metal1 stripe carries only the part of its current that it collects beyond its own vias. Every source and drain stripe of these rows is widened to 0.30 um over the whole diffusion. Rows with one sheet split their diffusion at half of the lowest finger plus 0.3 um. Below the split the source stripes join the sheet through columns of Via1, and the sheet runs over the rail side of the ring into the strap to the rail. Above the split the drain stripes join the drain band. The sheet stops 0.6 um under the split, because it joins the wide strap and M2.f asks that space. The drain band of each signal row is doubled by Metal3 over the same box, joined to it by an array of Via2 over the diffusion, and the exit to the drain column is doubled likewise, because the band carries the whole drain current of its row to the exit. The row of M3 carries the current of M4 in five fingers and has two sheets. Its drain band sits in the middle of the fingers, and a second sheet over the upper part of the row returns over the side of the ring away from the drain exit. Where the outer rail columns of two pieces face each other, the gap between them is filled with Metal1 and takes a column of Via1 to each sheet, because the last source of a device with an odd count would otherwise reach the ring through a lone stripe of 0.16 um. The gates of stages 1 and 2 leave across the whole gate strap, not through a single exit of 1.6 um.

Groups keep to Metal1 and Metal2. Routes between them run on Metal3 along x and on Metal4 along y, and the capacitor plates are Metal5 and TopMetal1, so that a route never meets a shape of another net on its own layer.

## 2 Floorplan

Signal flows from left to right. The VDD rail runs along the top and the VSS rail along the bottom; each is 6 um high and stacks Metal1 to TopMetal1 with full arrays of cuts. A channel above the VSS rail carries VBN and EN along the block on Metal3.

The columns are listed in the following table, from left to right.

| column | content |
|--------|---------|
| A | C2 over C1; IN enters the top plate of C1 from the left edge, and a TopMetal1 bridge joins the two top plates |
| B | stage 1: R1 beside the input, RB1 under the GN1 trunk, M1 over M2, the D1 column, RB2 right of it |
| C | C3, bottom plate on D1, top plate to X2 |
| C' | C5 over C4, X2 on their top plates as in column A |
| D | stage 2, drawn as stage 1 |
| E | C6 with C8 above it, and a Metal5 strip that takes the bottom plate of C8 to VSS |
| F1 | RB5, the M5 row with M6 between its halves, RD over the row, the D3 column |
| F2 | the enable inverter M9 over M10, the switches M7 over M8, RREF standing on the drain of M7 |
| G | the C7 instances side by side, OUT leaving the last top plate at the right edge |

Every stage hangs from one height, y_mid, which is set by the tallest of the lower capacitors, the NMOS groups with their trunks and the bias resistors below the trunks. The gate trunks run 1.5 um under and over y_mid, and the PMOS and NMOS of a stage face each other across them, so each drain column stays short.

Each gate of stages 1 and 2 is fed twice. A Metal5 strip of 1.4 um runs from the bottom plate of its coupling capacitor to the far end of the gate exits, beside the Metal3 trunk that the bias resistor joins. Over each exit, Metal2 to Metal5 stand as one block with full arrays of cuts, so the gate current crosses tens of cuts on each level where a 2 by 2 via stack had four.

The layout keeps the sensitive nodes as follows.

- IN is only the top plates of C1 and C2, a TopMetal1 tab of 2 um at the edge, a band of 2.4 um into R1 and the via array of 2.4 by 2.4 um at the head of R1. The bottom plates of C1 and C2 lie between IN and the substrate. The VDD rail stands 5 um above the top of the core, which halves the coupling of the C2 plate to it.
- D1 is on the bottom plate of C3 and X2 on its top plate, so X2 runs from C3 to C4 and C5 on TopMetal1 alone, with no Metal5 tab and via stack. Its wiring fell from 48.7 fF on the first layout to the figure in the noise budget of the LNA wiring, section 2.
- D2 is on the top plate of C6. The PMOS gate return of each stage stands beside the drain column with its drain head there, so a long RB2 or RB4 adds wire to the gate net, where the coupling capacitor makes it cheap, and not to the drain.
- M6 sits between the halves of M5 whenever M5 has an even finger count. The three share one diffusion when every part is even and of one finger width, and stand as three islands in one ring otherwise. Islands of unequal finger width are centred on the middle of the narrowest, so M6 shares the centroid of M5 in y as well as in x.
- The PMOS and NMOS rings of stages 1 and 2 are centred on one vertical axis.

## 3 Pins and LEF abstract

The pins are labelled in the top cell on the metals of the following table. Each label is placed on the pin purpose and on the text purpose of its metal.

| pin | metal | place |
|-----|-------|-------|
| IN | TopMetal1 | left edge, on the tab into C1 |
| OUT | TopMetal1 | right edge, on the tab out of the last C7 |
| EN | Metal3 | right edge, on the EN track of the channel |
| VDD | TopMetal1 | the whole top rail |
| VSS | TopMetal1 | the whole bottom rail |

`make lef` writes build/lef/lna.lef from the GDS with layout/lef.py, and lef/lna.lef is the committed copy that sign-off compares with it. Each pin of the table above is given on its metal as the pin shapes of the top cell, with the direction INPUT for IN and EN, OUTPUT for OUT, POWER for VDD and GROUND for VSS. The pin shapes that the kit's PCells draw inside their own cells are not pins of the block and are left out. The obstructions cover the whole cell on every metal that the block draws, Metal1 to TopMetal1, less the pin shapes, so a router sees each pin only from outside. TopMetal2 is left free for the supply grid of the tile. The macro is of class BLOCK, 345.530 by 119.400 um.

## 4 Matched groups

Three groups of devices are matched in the layout. layout/matched.toml names each device with the cell that holds it and states the tolerance of 0.1 um once for all groups. A group of axis point asks the gate-area-weighted centroids of its devices to coincide. A group of axis vertical asks them to stand on one vertical line, because its devices stand in two rows, one over the other. The arrangement, dummies, ring and centroid distance of each group are given in the following table. The distances are those that `make check-layout` printed on the GDS of commit cda7a56.

| group | devices | arrangement | dummies | ring | centroid distance |
|-------|---------|-------------|---------|------|-------------------|
| mirror 3 | M5 (8 fingers) and M6 (1 finger) in lna_cc | M5 M6 M5, as three islands of 4, 1 and 4 fingers | a dummy finger at each end of each half of M5, a one-finger dummy device on each side of M6 | the ptap ring of lna_cc | 0.000 um |
| inverter 1 | M1 (20 fingers) in lna_m1 over M2 (21 fingers) in lna_m2 | one row each, centred on one vertical axis | a dummy finger at each end of M1, a one-finger dummy device at each end of M2 | the ntap ring of lna_m1 and the ptap ring of lna_m2 | 0.000 um in x |
| inverter 2 | M3 (5 fingers) in lna_m3 over M4 (8 fingers) in lna_m4 | one row each, centred on one vertical axis | a one-finger dummy device at each end of M3, a dummy finger at each end of M4 | the ntap ring of lna_m3 and the ptap ring of lna_m4 | 0.000 um in x |

M6 also sets M2 and M4, through RB1 and RB3 on VBN. Their centroids lie 192.55 um and 56.46 um from that of M6 on the same GDS, so those two ratios are not common-centroid. A common centroid of one reference with outputs in three stages would put M2, M4, M5 and M6 into one array, against a floorplan in which each stage stands by its coupling capacitors. A reference of its own beside each stage would change the schematic and the sizer. Neither is built. The locked list of open items has no row for it, so it stands here and in section 9 and not in signoff/pending. The Monte Carlo of sign-off and of `make mc` draws local mismatch, not gradients across the die, so it does not measure this distance.

## 5 Own layout checks

`make check-layout` runs three KLayout scripts of the project on build/gds/lna.gds, and `make test` runs them on the LNA and on small GDS cases that committed scripts write. Each script exits 0 when its check holds, 1 on a miss and 2 when its input cannot be read. The checks are given in the following table.

| script | check | fails with |
|--------|-------|------------|
| check_layout.py | every transistor finger stands inside a closed ring of its own tap kind, ptap for NMOS and ntap for PMOS; the first and last finger of each ring are dummies, whose gate is on the ring's net; the centroids of each matched group lie within the tolerance | a line starting guard ring, dummy or matched, with the cell and the place |
| latchup.py | LU.b: every part of an N+ area in PWell lies within 20 um of a substrate tie, with N+ and ties derived as the kit's deck derives them | a line starting LU.b: with the farthest place |
| wide_space.py | M1.e, M2.e to M5.e, M1.f to M5.f and TM2.bR: the space beside a line wider than the rule's width, over a parallel run above its run | a line starting with the rule's name, with the place |

check_layout.py finds the fingers as gate poly over diffusion and their nets with KLayout's netlist extraction over the diffusion, poly and metal stack. Resistor bodies are left out of the poly, so that a resistor does not join its heads. A ring is the hole of a merged tap polygon, so a gap of any width opens it. The faults guard_ring_removed and dummies_removed of signoff/lna.toml plant a missing ring and missing dummies in the row of M4, and sign-off expects this target to fail on each.

The figures of the following table are those that `make check-layout` printed on the GDS of commit cda7a56. The rules without a figure have no line wider than their width on the LNA.

| check | figure on the LNA | limit |
|-------|-------------------|-------|
| rings | 9 rings, 90 fingers, every finger in its ring | closed ring |
| dummies | a dummy at both ends of each of the 9 rows | both ends |
| LU.b | greatest distance 3.595 um, at (259.247, 53.005) um in the row of M5 | at most 20 um |
| M1.e | least space 0.280 um, at (63.330, 54.020) um in the row of M2 | at least 0.22 um |
| M1.f | least space 5.120 um | at least 0.6 um |
| M2.e | least space 0.260 um | at least 0.24 um |
| M2.f | least space 0.600 um, between the source sheet and the drain band of M2 | at least 0.6 um |
| M3.e, M4.e, M5.e | least space 0.400 um | at least 0.24 um |
| M5.f | least space 1.000 um | at least 0.6 um |
| M3.f, M4.f, TM2.bR | no line wider than 10 um on Metal3 and Metal4, no TopMetal2 | |

## 6 Current density

Every Metal1 stripe of a signal row carries at most the DC average of 1 mA/um that the kit's technology LEF gives for Metal1, at fast_cold, where the currents are greatest. The figures below are a hand calculation from the drain currents that doc/cases/stage_currents.spice printed on the schematic of commit cda7a56: M2 4.650 mA, M4 1.650 mA, M5 1.879 mA and M6 0.275 mA. M1 and M3 carry the current of the NMOS below them. An inner stripe carries the current of two fingers, 2 ID / ng. The current is taken as collected evenly along the finger, so a stripe carries at its vias the share of the finger that lies beyond them.

With one sheet and fingers of width W, the split lies at (W + 0.6) / 2. A drain stripe carries what it collects below the split and a source stripe what it collects above the top of the sheet, 0.6 um lower, so both carry (W + 0.6) / 2W. With two sheets, the drain band of M3 runs from 1.415 to 3.345 um and the sheets stop 0.6 um under it and begin 0.3 um over it. A drain stripe carries 1.415 um of 4.76 um, and a source stripe half of the 2.83 um between the sheets. Every stripe is 0.30 um wide. The results are given in the following table.

| row | fingers | finger | current per inner stripe | split | share | peak density |
|-----|---------|--------|--------------------------|-------|-------|--------------|
| M1 | 20 | 4.97 um | 0.465 mA | 2.785 um | 0.560 | 0.87 mA/um |
| M2 | 21 | 5.08 um | 0.443 mA | 2.840 um | 0.559 | 0.83 mA/um |
| M3 | 5 | 4.76 um | 0.660 mA | 1.415 um and 3.345 um | 0.297 | 0.65 mA/um |
| M4 | 8 | 4.93 um | 0.413 mA | 2.765 um | 0.561 | 0.77 mA/um |
| M5 | 8 | 5.09 um | 0.470 mA | 2.845 um | 0.559 | 0.88 mA/um |

The greatest density is 0.88 mA/um, in the row of M5. The drain band carries the whole drain current of its row at its exit. In stage 1 that is 4.650 mA in a band of 2.085 um (M1) and 2.140 um (M2), 2.23 and 2.17 mA/um on Metal2 alone against the 2 mA/um that the kit's technology LEF gives for Metal2 to Metal5. The Metal3 band over it halves that to 1.12 and 1.09 mA/um on each layer, both 0.49 um thick in the kit's 2.5D layer stack. The outer drain stripe of an odd device carries one finger with the same share, half the figure of its row. The first source of M2 and M3 and the source of M6 reach the sheets through the filled gap beside their dummy, 0.67 um wide. Before this change the layout split every row at 0.52 of the finger and left the drain stripe below the split at the PCell's 0.16 um, where the same calculation gives 1.34 to 2.15 mA/um.

## 7 Traps and their handling

The traps that were met while drawing, and the way each is handled, are listed in the following table. The first group comes from the sign-off notes on IHP layouts and was confirmed on the probe cell where stated.

| trap | seen as | handling |
|------|---------|----------|
| ntap1 narrower than 1 um | an ntap1 ring of 0.5 um failed NBL.a and NBL.b on the probe | every tap ring is 1 um wide; a PMOS ring keeps a hole of at least 2 um |
| PCell fingers under 0.3 um that are no multiple of 10 nm draw no contacts | not met; the sizes file is checked upstream too | mos_group stops on such a finger and on any finger off the 5 nm grid |
| an even rppd bend count with a poly space of 0.4 um or more | not met | ps is always 0.18 um; lna.py stops on any bend count but 0 |
| the top plate of a MIM comes first | LVS would swap the plates | PLUS of each capacitor is drawn on the TopMetal1 plate, as the netlist orders it |
| the cmim PCell sets its TopMetal1 plate inside the MIM by up to one via pitch | input bands drawn to the MIM edges missed the plates of C1 and C4, which opened IN and X2 in LVS, and left notches under TM1.b | input tabs follow the plate drawn, and top plates are joined by a bridge that crosses both MIM edges |
| TopMetal1 that runs along a MIM edge | MIM.e at the edge of C1 and C4 | TopMetal1 only crosses MIM edges, never follows one |
| cut centres off the grid | V1.a and V1.b in arrays whose pitch put centres on half steps | each cut is placed by its snapped centre |
| two cut arrays that overlap | V1.b where a strap met a rail, V2.a where a PMOS and an NMOS gate exit met at one trunk | strap cuts stop 0.3 um short of the rail; exits within a via stack of each other share one stack |
| a drain band under a gate exit | M2.b between the band and the Metal2 of the exit | bands end 0.1 um under the top of the lowest diffusion of the row |
| a lone gate finger | M1.d on its strap | the strap of a lone finger is 0.36 um long |
| a diode with an odd finger count | LVS found its last drain column open | every drain column of a diode joins its own gate strap |
| a long RREF hanging under the block | LVS found VBN open | RREF stands upward on the drain of M7 |
| fingers of 0.3 um | no room for a drain band | bands may reach 0.3 um under the diffusion |
| a source sheet joined to the wide strap | M2.f between the sheet and the drain band, which asks 0.6 um beside Metal2 wider than 5 um | the sheet stops 0.6 um under the split |
| Via1 on the 0.16 um stripes of the PCell | V1.c1 on the outer columns of each piece | only the widened inner columns take vias |
| widened outer columns of two pieces side by side | M1.b as a notch between them | the outer columns of each piece keep the PCell's width |
| a ring region made with DBox.to_itype | the ring's Metal1 rounded to whole microns, which left notches under M1.b once the fingers of M4 grew to 6.9 um | the ring's Metal1 is four rectangles |

Magic's handling of IHP resistors drawn in Magic does not arise here: the GDS comes from the kit's PCells, which draw EXTBlock themselves.

## 8 Results

The block is signed off by `signoff run signoff/lna.toml`, which runs DRC, LVS and an RC extraction of the GDS that `make gds` writes, compares the LEF and runs the benches on the extracted netlist. Its run in `.ci/run` on a clean clone of commit cda7a56 gave the results of the following table.

| check | result |
|-------|--------|
| drc | pass, no violation in the kit's full deck (main and extra rules); density and antenna rules are not run by sign-off for this cell |
| lvs | pass, 27 devices and 5 ports match, sizes included |
| pex | 727.6 fF and 1869 resistors of wiring, with wire resistance |
| lef | pass, 5 pins, no metal outside a pin or an obstruction, size as the GDS |
| rebuilt | pass, lef/lna.lef equals the LEF that `make lef` writes |
| cell size | 345.53 by 119.40 um, 41,256 um2 |

The wiring capacitance of each signal node and what it costs in NF and S21 at slow_hot are given in the noise budget of the LNA wiring, section 2, for an earlier layout. The same note gives the cost of the wiring resistance in its section 1.

The probe cell and the three size sets in the test cases of the probe, each with its netlist, passed DRC and LVS on an earlier state of the drawing procedures. They exercise the first sizes of the design, odd finger counts with fingers of 0.3 um and capacitors of 5 um, and capacitors up to the MIM.g limit with a long M5 row. All three still draw with the source sheets of section 1, but DRC and LVS were not run on them again. With KLAYOUT_PATH set as the Makefile sets it, they are drawn by:

    klayout -zz -r layout/probe.py -rd output=build/gds/layout_probe.gds
    klayout -zz -r layout/lna.py -rd sizes=tests/cases/layout_probe/lna_odd.json -rd output=build/gds/lna_odd.gds

## 9 Open items

Bent resistors and repeated capacitors other than C7 are not drawn. lna.py stops with a message when the sizes ask for one.

The gate fingers are contacted at their upper end only. The fix of finding R13 in the plan's review also names a contact at the lower end, which would have to cross the source stripes on their way to the ring. It is not drawn.

M6 sets M2 and M4 from other columns of the floorplan, 192.55 um and 56.46 um from their centroids, as section 4 gives. Those two ratios are not common-centroid.
