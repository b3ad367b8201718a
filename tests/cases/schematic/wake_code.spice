* wake_code.spice    wake testbench netlist with a 510 ns transient
**.subckt tb_wake
xdut IN OUT EN VDD VSS lna
Vvdd VDD 0 CACE{vdd}
Ven EN 0 pwl(0 0 5n 0 5.1n CACE{vdd})
Vvss VSS 0 0
Vsrc src 0 sin(0 1m CACE{band_low_hz})
Rsrc src p1 CACE{port_ohm} m=1
C1 p1 IN CACE{dc_block_largest} m=1
Rload OUT 0 CACE{port_ohm} m=1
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

* sleep operating point, EN low
op
let sleep_power = -v(VDD) * i(Vvdd)
wrdata wake_op.txt sleep_power

* wake transient, at most 20 ps a step for 505 ns
tran 20p 510n
wrdata wake_tran.txt v(EN) v(src) v(OUT) v(IN)

* CACE run: figures as one line
shell tclsh CACE{root}/benches/cace_data.tcl wake CACE{simpath}/CACE{filename}_CACE{N}.data sleep_uw wake_ns
.endc


**** end user architecture code
**.ends
.end
