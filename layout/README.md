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

Groups keep to Metal1 and Metal2. Routes between them run on Metal3 along x and on Metal4 along y, and the capacitor plates are Metal5 and TopMetal1, so that a route never meets a shape of another net on its own layer.

## 2 Floorplan

Signal flows from left to right. The VDD rail runs along the top and the VSS rail along the bottom; each is 6 um high and stacks Metal1 to TopMetal1 with full arrays of cuts. A channel above the VSS rail carries VBN and EN along the block on Metal3.

The columns are listed in the following table, from left to right.

| column | content |
|--------|---------|
| A | C2 over C1; IN enters the top plate of C1 from the left edge, and a TopMetal1 bridge joins the two top plates |
| B | stage 1: R1 beside the input, RB1 under the GN1 trunk, M1 over M2, the D1 column, RB2 right of it |
| C | C3, top plate on D1, bottom plate to X2 |
| C' | C5 over C4, X2 on their top plates as in column A |
| D | stage 2, drawn as stage 1 |
| E | C6 with C8 above it, and a Metal5 strip that takes the bottom plate of C8 to VSS |
| F1 | RB5, the M5 row with M6 between its halves, RD over the row, the D3 column |
| F2 | the enable inverter M9 over M10, the switches M7 over M8, RREF standing on the drain of M7 |
| G | the C7 instances side by side, OUT leaving the last top plate at the right edge |

Every stage hangs from one height, y_mid, which is set by the tallest of the lower capacitors, the NMOS groups with their trunks and the bias resistors below the trunks. The gate trunks run 1.5 um under and over y_mid, and the PMOS and NMOS of a stage face each other across them, so each drain column stays short.

The layout keeps the sensitive nodes as follows.

- IN is only the top plates of C1 and C2, two TopMetal1 tabs of 2 um and the via stack at R1. The bottom plates of C1 and C2 lie between IN and the substrate. The VDD rail stands 5 um above the top of the core, which halves the coupling of the C2 plate to it.
- D1 and D2 are on the top plates of C3 and C6. The PMOS gate return of each stage stands beside the drain column with its drain head there, so a long RB2 or RB4 adds wire to the gate net, where the coupling capacitor makes it cheap, and not to the drain.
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

Magic's handling of IHP resistors drawn in Magic does not arise here: the GDS comes from the kit's PCells, which draw EXTBlock themselves.

## 5 Results

DRC, LVS and extraction were run with a throwaway configuration of kind `analog`, kit `ihp-sg13g2`, one cell `lna`, layout `build/gds/lna.gds` and the schematic netlist `build/netlist/lna.spice`, written by `make netlist` from the lead's schematic:

    make sizes-json gds
    signoff run CONFIG --only drc,lvs,pex -v

The results for the present sizes of the design, with M1 of 104 um in 20 fingers and C7 as two of 50 by 50 um, are listed in the following table.

| check | result |
|-------|--------|
| drc | pass, no violation in the kit's full deck (main and extra rules); density and antenna rules are not run by sign-off for this cell |
| lvs | pass, 28 devices and 5 ports match, sizes included |
| pex | 733 fF of wiring in all |
| cell size | 390.40 by 116.30 um, 45,404 um2 |

Extraction by Magic gives the wiring capacitance of the nodes of the following table, each summed over all its coupling capacitances.

| node | wiring | of which |
|------|--------|----------|
| IN | 20.3 fF | 11.1 fF to VSS, 4.5 fF to GN1 and 3.5 fF to GP1, which add to C1 and C2, 1.1 fF to VDD |
| D1 | 57.5 fF | 29.4 fF to VSS, 16.9 fF to VDD |
| D2 | 22.0 fF | 13.5 fF to VSS, 4.3 fF to VDD |
| X2 | 48.7 fF | 38.2 fF to VSS, which includes the Metal5 plate of C3 |
| D3 | 67.7 fF | 57.1 fF to VSS, which includes the Metal5 plates of C7 |

Drain bands as high as the fingers cost D1 about 6 fF and D2 about 3 fF against bands of 2.6 um, measured on a scratch copy. They are kept, because they place vias along the whole drain stripe, so that no drain current runs far in the 0.16 um Metal1 of the PCell.

The same commands were also run on the three size sets in the test cases of the probe, each with its netlist. They exercise the first sizes of the design, odd finger counts with fingers of 0.3 um and capacitors of 5 um, and capacitors up to the MIM.g limit with a long M5 row. All three pass DRC and LVS, and the probe cell passes both against its own netlist. With KLAYOUT_PATH set as the Makefile sets it, they are drawn by:

    klayout -zz -r layout/probe.py -rd output=build/gds/layout_probe.gds
    klayout -zz -r layout/lna.py -rd sizes=tests/cases/layout_probe/lna_odd.json -rd output=build/gds/lna_odd.gds

## 6 Open items

- Bent resistors and repeated capacitors other than C7 are not drawn; lna.py stops with a message when the sizes ask for one.
- The 0.16 um Metal1 source stripes of the kit's MOS PCell carry 0.35 mA each in stage 1 at the budget current of 3.5 mA, which is 2.2 mA/um against the DC average of 1 mA/um in the kit's technology LEF. The block is duty-cycled, so its average current is far lower. More fingers of less width would lower the figure in proportion.
