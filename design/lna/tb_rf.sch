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
T {LNA rf testbench with 50 ohm ports, the board's DC block C1 and EN tied to VDD} -240 -400 0 0 0.4 0.4 {}
T {The noise source is the noiseless z0 of port 1.} -240 -360 0 0 0.3 0.3 {}
N -240 -220 -240 -180 {lab=VDD}
N -120 -220 -120 -180 {lab=VDD}
N -120 -120 -120 -80 {lab=EN}
N 0 -220 0 -180 {lab=VSS}
N 280 -220 280 -180 {lab=p1}
N 280 -220 340 -220 {lab=p1}
N 400 -220 500 -220 {lab=IN}
N 460 -180 500 -180 {lab=EN}
N 600 -320 600 -280 {lab=VDD}
N 600 -120 600 -80 {lab=VSS}
N 700 -200 800 -200 {lab=OUT}
N 800 -200 800 -180 {lab=OUT}
C {lna.sym} 600 -200 0 0 {name=xdut}
C {vsource.sym} -240 -150 0 0 {name=Vvdd value=CACE\{vdd\} savecurrent=false}
C {vsource.sym} -120 -150 0 0 {name=Ven value=0 savecurrent=false}
C {vsource.sym} 0 -150 0 0 {name=Vvss value=0 savecurrent=false}
C {vsource.sym} 280 -150 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {vsource.sym} 800 -150 0 0 {name=V2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
C {capa.sym} 370 -220 3 0 {name=C1 m=1 value=25p footprint=0402 device="ceramic capacitor"}
C {gnd.sym} -240 -120 0 0 {name=l1 lab=0}
C {gnd.sym} 0 -120 0 0 {name=l2 lab=0}
C {gnd.sym} 280 -120 0 0 {name=l3 lab=0}
C {gnd.sym} 800 -120 0 0 {name=l4 lab=0}
C {lab_pin.sym} -240 -220 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -220 1 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -80 3 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 0 -220 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -220 1 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 -220 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -180 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 -320 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -80 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -200 0 1 {name=l13 sig_type=std_logic lab=OUT}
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
