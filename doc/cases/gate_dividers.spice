* gate_dividers.spice    Loss of the LNA gate dividers at typical
* ============================================================================
* Run from the project root after make netlist:
*   mkdir -p build/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
*   cd build/cases && PDK=ihp-sg13g2 ngspice -b ../../doc/cases/gate_dividers.spice
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../netlist/lna.spice

* ----------------------------------------------------------------------------
* Supply, enable held high, 50 ohm source and load, 25 pF board DC block
* ----------------------------------------------------------------------------

vvdd  vdd  0    1.2
xdut  in   out  vdd  vdd  0  lna
vs    src  0    dc 0 ac 2
rs    src  p1   50
cblk  p1   in   25p
rl    out  0    50

.control
set num_threads=1
ac lin 40 0.7G 4.6G

* Gain from each coupling capacitor's driven plate to its gate, in dB
let gn2_loss = vdb(xdut.gn2) - vdb(xdut.x2)
let gp2_loss = vdb(xdut.gp2) - vdb(xdut.x2)
let g5_loss  = vdb(xdut.g5)  - vdb(xdut.d2)
meas ac gn2_loss_low   find gn2_loss at=0.7G
meas ac gn2_loss_high  find gn2_loss at=4.6G
meas ac gp2_loss_low   find gp2_loss at=0.7G
meas ac gp2_loss_high  find gp2_loss at=4.6G
meas ac g5_loss_low    find g5_loss  at=0.7G
meas ac g5_loss_high   find g5_loss  at=4.6G
.endc
.end
