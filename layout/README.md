# Layout of the wideband LNA

## 1 Organisation

The layout is drawn by KLayout Python scripts from SG13_dev PCells. The only input is the sizes file that `make sizes-json` writes from the design's sizes, so every coordinate follows from the device sizes. `make gds` runs the top script.

The files are listed in the following table.

| file | content |
|------|---------|
| draw.py | drawing procedures: rectangles, cuts and via stacks, PCell instances, tap rings, MOS rows, rppd and cmim, pins |
| lna.py | the top cell `lna`: floorplan, devices, routes, rails and pins |
| probe.py | a probe cell of one NMOS row, one PMOS row, a mirror row, one rppd and one cmim, which matches the netlist in tests/cases/layout_probe |

A MOS group is one row of islands inside a closed tap ring, drawn in a cell of its own with the gates up and placed mirrored for PMOS. An island of devices with even finger counts and one finger width is one PCell with a dummy finger at each end. A device with an odd count gets a separate one-finger dummy device at each end, because a dummy finger beside its last drain would be a live transistor. Dummy gates and diffusions are tied to the rail of the row. Sources join the ring, gates leave across the top of the ring and drains across a side, all on Metal2.

The signal rows (M1 to M5 with M6) also have a source band. Their diffusion is split at 0.52 of the lowest finger. Below the split the source stripes, widened to 0.30 um, join a Metal2 sheet through columns of Via1, and the sheet runs over the rail side of the ring into the strap to the rail. Above the split the drain stripes, widened to 0.26 um, join the drain band. Each Metal1 stripe then carries only the part of its current that it collects on its own side of the split. The gates of stages 1 and 2 leave across the whole gate strap, not through a single exit of 1.6 um.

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
- M6 sits between the halves of M5 whenever M5 has an even finger count. The three share one diffusion when every part is even and of one finger width, and stand as three islands in one ring otherwise.

## 3 Pins

The pins are labelled in the top cell on the metals of the following table. Each label is placed on the pin purpose and on the text purpose of its metal.

| pin | metal | place |
|-----|-------|-------|
| IN | TopMetal1 | left edge, on the tab into C1 |
| OUT | TopMetal1 | right edge, on the tab out of the last C7 |
| EN | Metal3 | right edge, on the EN track of the channel |
| VDD | TopMetal1 | the whole top rail |
| VSS | TopMetal1 | the whole bottom rail |

## 4 Traps and their handling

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

## 5 Results

DRC, LVS and extraction were run with a throwaway configuration of kind `analog`, kit `ihp-sg13g2`, one cell `lna`, layout `build/gds/lna.gds` and the schematic netlist `build/netlist/lna.spice`, written by `make netlist` from the lead's schematic:

    make sizes-json gds
    signoff run CONFIG --only drc,lvs,pex -v

The block itself is now signed off by `signoff run signoff/lna.toml`, which runs the same checks with wire resistance in the extraction. Its run on the design of commit ffb2ef3 gave the results of the following table, for M1 of 104 um in 20 fingers and C7 as two of 50 by 50 um.

| check | result |
|-------|--------|
| drc | pass, no violation in the kit's full deck (main and extra rules); density and antenna rules are not run by sign-off for this cell |
| lvs | pass, 28 devices and 5 ports match, sizes included |
| pex | 759.5 fF of wiring in all, with wire resistance |
| cell size | 395.30 by 116.30 um, 45,973 um2 |

The wiring capacitance of each signal node and what it costs in NF and S21 at slow_hot are given in the noise budget of the LNA wiring, section 2. The same note gives the cost of the wiring resistance in its section 1.

The same commands were also run on the three size sets in the test cases of the probe, each with its netlist. They exercise the first sizes of the design, odd finger counts with fingers of 0.3 um and capacitors of 5 um, and capacitors up to the MIM.g limit with a long M5 row. All three pass DRC and LVS, and the probe cell passes both against its own netlist. With KLAYOUT_PATH set as the Makefile sets it, they are drawn by:

    klayout -zz -r layout/probe.py -rd output=build/gds/layout_probe.gds
    klayout -zz -r layout/lna.py -rd sizes=tests/cases/layout_probe/lna_odd.json -rd output=build/gds/lna_odd.gds

## 6 Open items

Bent resistors and repeated capacitors other than C7 are not drawn. lna.py stops with a message when the sizes ask for one.

The gate fingers are contacted at their upper end only. The fix of finding R13 in the plan's review also names a contact at the lower end, which would have to cross the source stripes on their way to the ring. It is not drawn.

The source bands bring the Metal1 stripes of stage 1 just under the DC average of 1 mA/um in the kit's technology LEF, but not those of stages 2 and 3. The following table gives the peak current density in each row at fast_cold, where the currents are greatest. It is a hand calculation from the drain currents that doc/cases/stage_currents.spice printed on the schematic of commit ffb2ef3 (M2 4.82 mA, M4 1.66 mA, M5 1.84 mA, and M1 and M3 carry the current of the NMOS below them). An inner stripe carries the current of two fingers, and the share that reaches its far end is the part of the finger beyond the last Via1 of its own band.

| row | current per inner stripe | source stripe, 0.30 um | drain stripe, 0.26 um |
|-----|--------------------------|------------------------|-----------------------|
| M1, M2 | 0.482 mA | 0.61 of it, 0.97 mA/um | 0.53 of it, 0.98 mA/um |
| M3 | 0.830 mA | 0.59 of it, 1.63 mA/um | 0.53 of it, 1.69 mA/um |
| M4 | 0.664 mA | 0.57 of it, 1.27 mA/um | 0.53 of it, 1.35 mA/um |
| M5 | 0.613 mA | 0.85 of it, 1.73 mA/um | 0.27 of it, 0.63 mA/um |

Stages 2 and 3 stay above the figure. More fingers of less width would lower it in proportion, and M5 shares its split with the shorter fingers of M6. The block is duty-cycled, so its average current is far lower than these figures.
