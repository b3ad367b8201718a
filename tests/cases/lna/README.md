# LNA cases

Each targets file is a copy of design/lna/targets.tcl, and each limits file a copy of signoff/lna.limits.toml, with one change and its own banner. cases.tcl writes them all, and the test lna-cases-current fails when they differ from what it writes from the current sources.

| case | change |
|------|--------|
| targets_none.tcl | sets a variable goals, not targets |
| targets_not_dictionary.tcl | targets is a list of three words |
| targets_missing_key.tcl | dc_block_range is missing |
| targets_unknown_key.tcl | a key temperature is added |
| targets_garbled.tcl | supply reads 1.2V |
| targets_zero.tcl | divider reads 0.0 |
| targets_negative.tcl | the stage-1 current reads -4.1e-3 |
| targets_garbled_band.tcl | the upper band edge reads 4.6GHz |
| limits_no_nf.toml | the [[spec]] entry of nf is missing |
| limits_garbled.toml | the nf max reads 5.8.8 |
| limits_looser_nf.toml | the nf max reads 5.89, looser than the locked 5.88 |
