# Enable cases

Each netlist is a copy of the subcircuit lna of build/netlist/lna.spice with one change and its own banner line. The test enable-case-real fails when real.spice holds other devices than the built netlist.

| case | change |
|------|--------|
| real.spice | none |
| switch_on_gate.spice | the drain of the pull-down M8 sits on GN1, above RB1 |
| bias_on_drain.spice | RB3 runs from VBN to the drain D1 |
| stack_switch.spice | an NMOS M11 with its gate on EN sits in the source of M2 |
| no_enable.spice | the gates of the inverter M9 and M10 sit on VSS, so no device has EN on a terminal |
| garbled.spice | the line of M8 lacks its bulk net |
| no_subcircuit.spice | the subcircuit is named lna_core |
| no_ends.spice | the subcircuit has no .ends line |
