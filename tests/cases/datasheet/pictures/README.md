# Stand-in pictures

The tests of tests/datasheet.test copy this folder beside each document that they write, as doc/pictures lies beside doc/lna_datasheet.md, and pass it to the generator with `--pictures`. The files stand in for the schematic and the layout that `make pictures` writes, as the following table gives.

| file | contents |
|------|----------|
| lna.svg | an SVG of one rectangle, 40 by 20 |
| lna_layout.png | a grey-scale PNG of a black frame, 40 by 20 pixels |
