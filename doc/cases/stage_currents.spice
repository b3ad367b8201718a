* stage_currents.spice    Drain currents of the LNA stages at fast_cold
* ============================================================================
* Run from the project root after make netlist:
*   mkdir -p build/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
*   cd build/cases && PDK=ihp-sg13g2 ngspice -b ../../doc/cases/stage_currents.spice
* ============================================================================

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.include ../netlist/lna.spice

* ----------------------------------------------------------------------------
* Supply, enable held high, ports at DC
* ----------------------------------------------------------------------------

vvdd  vdd  0    1.2
xdut  in   out  vdd  vdd  0  lna
rs    in   0    1g
rl    out  0    50

.control
set num_threads=1
op

* Drain current of each stage and of the mirror reference
print @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xm4.nsg13_lv_nmos[ids]
print @n.xdut.xm5.nsg13_lv_nmos[ids] @n.xdut.xm6.nsg13_lv_nmos[ids]
print -i(vvdd)
.endc
.end
