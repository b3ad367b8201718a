# Passive cases

Each file is a small hand-written copy of the parts of the kit's Magic extraction rules, ihp-sg13g2-extract.tech, that the Metal5 plate is read from. The values 7.136 and 27.527 are those of the kit's nominal variant (), and 7.782 and 30.269 those of its variant (hrhc).

| case | change |
|------|--------|
| nominal_first.tech | the block of variant () comes before that of (hrhc) |
| nominal_last.tech | the block of variant () comes after that of (hrhc) |
| no_perimeter.tech | the block of () lacks its defaultperimeter line, which only (hrhc) has |
| garbled_area.tech | the area value reads 7.1x6 |
| extra_field.tech | the perimeter line carries a fifth field |
| no_units.tech | the line 'units microns' is missing |
| twice.tech | a block of (),(hrhc) and a block of () both give the area of () |
| empty.tech | the file is empty |
