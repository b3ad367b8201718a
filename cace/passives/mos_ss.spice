* ============================================================================
* mos_ss.spice    Resistor and capacitor corners beside mos_ss
* ============================================================================
*
* A CACE run of the LNA includes this file for corner mos_ss, so that the
* passives follow the MOS corner as in the specification's corners.

.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
