v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* tb_rf.sch    S-parameter and noise testbench of the LNA
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {LNA rf testbench with 50 ohm ports, the board's DC block C1 and EN tied to VDD} -160 -470 0 0 0.4 0.4 {}
T {The noise source is the noiseless z0 of port 1.} -160 -435 0 0 0.3 0.3 {}
N -160 -360 -40 -360 {lab=VDD}
N -40 -360 600 -360 {lab=VDD}
N 600 -360 600 -300 {lab=VDD}
N -160 -360 -160 -100 {lab=VDD}
N -40 -360 -40 -320 {lab=VDD}
N -40 -260 -40 -220 {lab=EN}
N 460 -200 500 -200 {lab=EN}
N 200 -240 200 -100 {lab=p1}
N 200 -240 340 -240 {lab=p1}
N 400 -240 500 -240 {lab=IN}
N 700 -220 820 -220 {lab=OUT}
N 820 -220 820 -100 {lab=OUT}
N 600 -140 600 -100 {lab=VSS}
C {lna.sym} 600 -220 0 0 {name=xdut}
C {vsource.sym} -160 -70 0 0 {name=Vvdd value=CACE\{vdd\} savecurrent=false}
C {vsource.sym} -40 -290 0 0 {name=Ven value=0 savecurrent=false}
C {vsource.sym} 600 -70 0 0 {name=Vvss value=0 savecurrent=false}
C {vsource.sym} 200 -70 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 CACE\{port_ohm\}" savecurrent=false}
C {vsource.sym} 820 -70 0 0 {name=V2 value="dc 0 ac 1 portnum 2 z0 CACE\{port_ohm\}" savecurrent=false}
C {capa.sym} 370 -240 3 0 {name=C1 m=1 value=CACE\{dc_block_least\} footprint=0402 device="ceramic capacitor"}
C {gnd.sym} -160 -40 0 0 {name=l1 lab=0}
C {gnd.sym} 600 -40 0 0 {name=l2 lab=0}
C {gnd.sym} 200 -40 0 0 {name=l3 lab=0}
C {gnd.sym} 820 -40 0 0 {name=l4 lab=0}
C {lab_wire.sym} 300 -360 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -220 3 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 -200 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_wire.sym} 300 -240 0 0 {name=l8 sig_type=std_logic lab=p1}
C {lab_wire.sym} 480 -240 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_wire.sym} 800 -220 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_wire.sym} 600 -110 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {code_shown.sym} -160 20 0 0 {name=analyses only_toplevel=true value="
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
shell tclsh CACE\{root\}/benches/cace_data.tcl rf CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data power_mw s11_max_db s21_min_db nf_max_db k_min delta_max s12_max_db s21_peak_db fom
.endc
"}
