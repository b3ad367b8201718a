* ============================================================================
* mos_tt.spice    Resistor and capacitor corners beside mos_tt
* ============================================================================
*
* A CACE run of the LNA includes this file for corner mos_tt, so that the
* passives follow the MOS corner as in the specification's corners.

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
