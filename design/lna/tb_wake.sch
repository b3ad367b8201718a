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
T {LNA wake testbench with the board's largest DC block C1, a 0.7 GHz tone and EN stepped high at 5 ns} -240 -400 0 0 0.4 0.4 {}
T {The transient starts from the sleep operating point, so C1 holds the sleep level of IN.} -240 -360 0 0 0.3 0.3 {}
N -240 -220 -240 -180 {lab=VDD}
N -120 -220 -120 -180 {lab=EN}
N 0 -220 0 -180 {lab=VSS}
N 160 -220 160 -180 {lab=src}
N 160 -220 200 -220 {lab=src}
N 260 -220 300 -220 {lab=p1}
N 360 -220 500 -220 {lab=IN}
N 460 -180 500 -180 {lab=EN}
N 600 -320 600 -280 {lab=VDD}
N 600 -120 600 -80 {lab=VSS}
N 700 -200 800 -200 {lab=OUT}
N 800 -200 800 -180 {lab=OUT}
C {lna.sym} 600 -200 0 0 {name=xdut}
C {vsource.sym} -240 -150 0 0 {name=Vvdd value=CACE\{vdd\} savecurrent=false}
C {vsource.sym} -120 -150 0 0 {name=Ven value="pwl(0 0 5n 0 5.1n CACE\{vdd\})" savecurrent=false}
C {vsource.sym} 0 -150 0 0 {name=Vvss value=0 savecurrent=false}
C {vsource.sym} 160 -150 0 0 {name=Vsrc value="sin(0 1m 0.7G)" savecurrent=false}
C {res.sym} 230 -220 3 0 {name=Rsrc value=50 footprint=1206 device=resistor m=1}
C {capa.sym} 330 -220 3 0 {name=C1 m=1 value=100p footprint=0402 device="ceramic capacitor"}
C {res.sym} 800 -150 0 0 {name=Rload value=50 footprint=1206 device=resistor m=1}
C {gnd.sym} -240 -120 0 0 {name=l1 lab=0}
C {gnd.sym} -120 -120 0 0 {name=l2 lab=0}
C {gnd.sym} 0 -120 0 0 {name=l3 lab=0}
C {gnd.sym} 160 -120 0 0 {name=l4 lab=0}
C {gnd.sym} 800 -120 0 0 {name=l5 lab=0}
C {lab_pin.sym} -240 -220 1 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -220 1 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 0 -220 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -220 1 0 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} 280 -220 1 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 -220 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -180 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 -320 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -80 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -200 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {code_shown.sym} -240 0 0 0 {name=analyses only_toplevel=true value="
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
