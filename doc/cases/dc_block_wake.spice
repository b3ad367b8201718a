* dc_block_wake.spice    Wake of the LNA with a charged board DC block
* ============================================================================
* Run from the project root after make netlist:
*   mkdir -p build/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
*   cd build/cases && PDK=ihp-sg13g2 ngspice -b ../../doc/cases/dc_block_wake.spice
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/lna.spice

* ----------------------------------------------------------------------------
* Supply, enable and a 1 mV tone at 2 GHz
* ----------------------------------------------------------------------------

vvdd  vdd  0    1.2
ven   en   0    pwl(0 0 100n 0 101n 1.2)
xdut  in   out  en  vdd  0  lna
vs    src  0    sin(0 1m 2e9)
rs    src  p1   50
cblk  p1   in   1n
rl    out  0    50

.control
set num_threads=1
tran 0.02n 2000n

* IN and D1 before and after the EN edge at 100 ns
meas tran in_sleep     find v(in)        at=90n
meas tran d1_sleep     find v(xdut.d1)   at=90n
meas tran in_300n      find v(in)        at=300n
meas tran in_1100n     find v(in)        at=1100n
meas tran in_1990n     find v(in)        at=1990n
meas tran d1_1990n     find v(xdut.d1)   at=1990n

* Output tone, peak to peak
meas tran tone_250n    pp v(out) from=250n  to=260n
meas tran tone_1980n   pp v(out) from=1980n to=1990n
.endc
.end
