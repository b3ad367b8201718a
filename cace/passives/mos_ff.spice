* ============================================================================
* mos_ff.spice    Resistor and capacitor corners beside mos_ff
* ============================================================================
*
* A CACE run of the LNA includes this file for corner mos_ff, so that the
* passives follow the MOS corner as in the specification's corners.

.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
