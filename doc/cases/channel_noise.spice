* channel_noise.spice    Channel noise of the stage-1 devices against 4 k T gm
* ============================================================================
* Run from the project root:
*   mkdir -p build/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
*   cd build/cases && PDK=ihp-sg13g2 ngspice -b ../../doc/cases/channel_noise.spice
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27

* ----------------------------------------------------------------------------
* One 5 um finger of each device at the stage-1 bias of the first sizes
* ----------------------------------------------------------------------------

* The drain currents pass through 0 V sources, and noiseless CCVS turn
* them into voltages for .noise.
vgn   gn    0     dc 0.657 ac 1
vdn   dn    0     dc 0.45
xmn   dn    gn    0     0     sg13_lv_nmos  w=5u l=0.13u ng=1
hn    on    0     vdn   1

vsp   sp    0     1.2
vgp   gp    0     dc 0.453 ac 1
vdp   dp    0     dc 0.453
xmp   dp    gp    sp    sp    sg13_lv_pmos  w=5u l=0.13u ng=1
hp    op    0     vdp   1

.control
set num_threads=1
op
let gm_n = @n.xmn.nsg13_lv_nmos[gm]
let gm_p = @n.xmp.nsg13_lv_pmos[gm]

* gamma = Sid / (4 k T gm) at 1 to 3 GHz, above the flicker corner
noise v(on) vgn lin 3 1e9 3e9
let gamma_n = noise1.onoise_spectrum ^ 2 / (4 * 1.380649e-23 * 300.15 * op1.gm_n)
print gamma_n
noise v(op) vgp lin 3 1e9 3e9
let gamma_p = noise3.onoise_spectrum ^ 2 / (4 * 1.380649e-23 * 300.15 * op1.gm_p)
print gamma_p
.endc
.end
