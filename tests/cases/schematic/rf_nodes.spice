* rf_nodes.spice    rf testbench netlist with VSS lost from xdut
**.subckt tb_rf
xdut IN OUT EN VDD lna
Vvdd VDD 0 CACE{vdd}
Ven VDD EN 0
Vvss VSS 0 0
V1 p1 0 dc 0 ac 1 portnum 1 z0 CACE{port_ohm}
V2 OUT 0 dc 0 ac 1 portnum 2 z0 CACE{port_ohm}
C1 p1 IN CACE{dc_block_least} m=1
**** begin user architecture code


* CACE run: corner, temperature and cell
.lib cornerMOSlv.lib CACE{corner}
.include CACE{root}/cace/passives/CACE{corner}.spice
.temp CACE{temperature}
.include CACE{DUT_path}

.control
* ngspice takes two threads unless told, and runs that share cores then stall
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point and supply power
op
let supply_power = -v(VDD) * i(Vvdd)
wrdata rf_op.txt supply_power

* two-port S-parameters, 50 MHz steps
sp lin 399 0.1G 20G
wrdata rf_sp.txt S_1_1 S_2_1 S_1_2 S_2_2

* input-referred noise against the emf of port 1
noise v(OUT) V1 lin 399 0.1G 20G
setplot noise1
wrdata rf_noise.txt inoise_spectrum

* CACE run: figures as one line
shell tclsh CACE{root}/benches/cace_data.tcl rf CACE{simpath}/CACE{filename}_CACE{N}.data power_mw s11_max_db s21_min_db nf_max_db k_min delta_max s12_max_db s21_peak_db fom
.endc


**** end user architecture code
**.ends
.end
