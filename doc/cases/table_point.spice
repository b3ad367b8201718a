* table_point.spice    Direct operating point and capacitances of one table bias
* ============================================================================
* Run from the project root:
*   mkdir -p build/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
*   cd build/cases && PDK=ihp-sg13g2 ngspice -b ../../doc/cases/table_point.spice
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27

* ----------------------------------------------------------------------------
* One device as the tables draw it, at VGS = VDS = 0.6 V
* ----------------------------------------------------------------------------

vg  g  0  dc 0.6  ac 0
vd  d  0  dc 0.6  ac 0
xm  d  g  0  0  sg13_lv_nmos  w=10u  l=0.13u  ng=2

.control
set num_threads=1
op

* Drain current, gm/ID and the model's fT
let id    = -i(vd)
let gm_id = @n.xm.nsg13_lv_nmos[gm] / id
let ft    = @n.xm.nsg13_lv_nmos[fug]
print id gm_id ft

* Cgg from the gate current with the gate driven
alter vg ac = 1
ac lin 1 1e6 1e6
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
print cgg

* Cgd from the gate current with the drain driven
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let cgd = imag(i(vg)) / (2 * pi * 1e6)
print cgd
.endc
.end
