v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* tb_wake.sch    Sleep power and wake testbench of the LNA
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {LNA wake testbench with the board's largest DC block C1, a 0.7 GHz tone and EN stepped high at 5 ns} -40 -470 0 0 0.4 0.4 {}
T {The transient starts from the sleep operating point, so C1 holds the sleep level of IN.} -40 -435 0 0 0.3 0.3 {}
N -40 -360 600 -360 {lab=VDD}
N 600 -360 600 -300 {lab=VDD}
N -40 -360 -40 -100 {lab=VDD}
N 120 -240 120 -100 {lab=src}
N 120 -240 170 -240 {lab=src}
N 230 -240 300 -240 {lab=p1}
N 360 -240 500 -240 {lab=IN}
N 300 -200 300 -100 {lab=EN}
N 300 -200 500 -200 {lab=EN}
N 700 -220 820 -220 {lab=OUT}
N 820 -220 820 -100 {lab=OUT}
N 600 -140 600 -100 {lab=VSS}
C {lna.sym} 600 -220 0 0 {name=xdut}
C {vsource.sym} -40 -70 0 0 {name=Vvdd value=CACE\{vdd\} savecurrent=false}
C {vsource.sym} 300 -70 0 0 {name=Ven value="pwl(0 0 5n 0 5.1n CACE\{vdd\})" savecurrent=false}
C {vsource.sym} 600 -70 0 0 {name=Vvss value=0 savecurrent=false}
C {vsource.sym} 120 -70 0 0 {name=Vsrc value="sin(0 1m CACE\{band_low_hz\})" savecurrent=false}
C {res.sym} 200 -240 3 0 {name=Rsrc value=CACE\{port_ohm\} footprint=1206 device=resistor m=1}
C {capa.sym} 330 -240 3 0 {name=C1 m=1 value=CACE\{dc_block_largest\} footprint=0402 device="ceramic capacitor"}
C {res.sym} 820 -70 0 0 {name=Rload value=CACE\{port_ohm\} footprint=1206 device=resistor m=1}
C {gnd.sym} -40 -40 0 0 {name=l1 lab=0}
C {gnd.sym} 300 -40 0 0 {name=l2 lab=0}
C {gnd.sym} 600 -40 0 0 {name=l3 lab=0}
C {gnd.sym} 120 -40 0 0 {name=l4 lab=0}
C {gnd.sym} 820 -40 0 0 {name=l5 lab=0}
C {lab_wire.sym} 300 -360 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 160 -240 0 0 {name=l7 sig_type=std_logic lab=src}
C {lab_wire.sym} 290 -240 0 0 {name=l8 sig_type=std_logic lab=p1}
C {lab_wire.sym} 480 -240 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_wire.sym} 480 -200 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_wire.sym} 800 -220 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_wire.sym} 600 -110 1 0 {name=l12 sig_type=std_logic lab=VSS}
C {code_shown.sym} -40 20 0 0 {name=analyses only_toplevel=true value="
* CACE run: corner, temperature and cell
.lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{root\}/cace/passives/CACE\{corner\}.spice
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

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
tran 20p 505n
wrdata wake_tran.txt v(EN) v(src) v(OUT) v(IN)

* CACE run: figures as one line
shell tclsh CACE\{root\}/benches/cace_data.tcl wake CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data sleep_uw wake_ns
.endc
"}
