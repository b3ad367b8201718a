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
xm  d  g  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=20

.control
set num_threads=1
op

* Drain current, gm/ID and the model's fT
let id    = -i(vd)
let gm_id = @n.xm.nsg13_lv_nmos[gm] / id
let ft    = @n.xm.nsg13_lv_nmos[fug]
print id gm_id ft

* Cgg and Cdg from the gate and drain currents with the gate driven
alter vg ac = 1
ac lin 1 1e6 1e6
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
let cdg = imag(i(vd)) / (2 * pi * 1e6)
print cgg cdg

* Cgd and Cdd from the gate and drain currents with the drain driven
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let cgd = imag(i(vg)) / (2 * pi * 1e6)
let cdd = -imag(i(vd)) / (2 * pi * 1e6)
print cgd cdd

* Cdg and Cdd again without the gate contact resistance
* Set rint to zero so that the .ac run reads the drain charge alone. The
* 1 ohm that rint puts in series with the gate adds gm Rg Cgg to the drain
* current in quadrature, and the bias does not depend on it.
altermod @xm:sg13g2_lv_nmos_psp[rint] = 0
alter vd ac = 0
alter vg ac = 1
ac lin 1 1e6 1e6
let cdg_without_rint = imag(i(vd)) / (2 * pi * 1e6)
print cdg_without_rint

alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let cdd_without_rint = -imag(i(vd)) / (2 * pi * 1e6)
print cdd_without_rint
.endc
.end
