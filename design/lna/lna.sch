v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna.sch    Wideband current-reuse LNA, schematic
* ============================================================================
*
* Every device value comes from design/lna/sizes.tcl through device_size.
* design/lna/lna_schematic.py writes this file. Change the drawing there,
* not in xschem, and write the file again with it.
}
G {}
K {}
V {}
S {}
E {}
T {Stage 1: current-reuse inverter M1 M2 with shunt feedback R1} 320 -80 0 0 0.35 0.35 {}
T {Stage 2: current-reuse inverter M3 M4 with shunt feedback R2} 1240 -80 0 0 0.35 0.35 {}
T {Stage 3: common source M5 with load RD} 1900 -80 0 0 0.35 0.35 {}
T {IN is DC-coupled, and the board holds the DC block.} -260 330 0 0 0.25 0.25 {}
T {Enable inverter M9 M10} 0 720 0 0 0.35 0.35 {}
T {Bias mirror M6 with reference RREF, switches M7 M8 and decoupling C8} 500 720 0 0 0.35 0.35 {}
N -100 300 100 300 {lab=IN}
N 100 160 100 300 {lab=IN}
N 100 300 100 440 {lab=IN}
N 100 440 160 440 {lab=IN}
N 100 300 240 300 {lab=IN}
N 160 160 340 160 {lab=GP1}
N 340 160 480 160 {lab=GP1}
N 220 440 340 440 {lab=GN1}
N 340 440 480 440 {lab=GN1}
N 340 160 340 180 {lab=GP1}
N 340 240 340 300 {lab=D1}
N 340 440 340 500 {lab=GN1}
N 340 560 340 580 {lab=VBN}
N 300 300 340 300 {lab=D1}
N 340 300 520 300 {lab=D1}
N 520 190 520 300 {lab=D1}
N 520 300 520 410 {lab=D1}
N 520 130 520 0 {lab=VDD}
N 520 160 530 160 {lab=VDD}
N 530 160 530 0 {lab=VDD}
N 520 470 520 640 {lab=VSS}
N 520 440 530 440 {lab=VSS}
N 530 440 530 640 {lab=VSS}
N 520 300 710 300 {lab=D1}
N 770 300 1020 300 {lab=X2}
N 1020 160 1020 300 {lab=X2}
N 1020 300 1020 440 {lab=X2}
N 1020 440 1080 440 {lab=X2}
N 1020 300 1160 300 {lab=X2}
N 1080 160 1260 160 {lab=GP2}
N 1260 160 1400 160 {lab=GP2}
N 1140 440 1260 440 {lab=GN2}
N 1260 440 1400 440 {lab=GN2}
N 1260 160 1260 180 {lab=GP2}
N 1260 240 1260 300 {lab=D2}
N 1260 440 1260 500 {lab=GN2}
N 1260 560 1260 580 {lab=VBN}
N 1220 300 1260 300 {lab=D2}
N 1260 300 1440 300 {lab=D2}
N 1440 190 1440 300 {lab=D2}
N 1440 300 1440 410 {lab=D2}
N 1440 130 1440 0 {lab=VDD}
N 1440 160 1450 160 {lab=VDD}
N 1450 160 1450 0 {lab=VDD}
N 1440 470 1440 640 {lab=VSS}
N 1440 440 1450 440 {lab=VSS}
N 1450 440 1450 640 {lab=VSS}
N 1440 300 1530 300 {lab=D2}
N 1590 300 1640 300 {lab=G5}
N 1640 300 1640 440 {lab=G5}
N 1640 440 1780 440 {lab=G5}
N 1640 440 1640 460 {lab=G5}
N 1640 520 1640 540 {lab=VBN}
N 1820 0 1820 100 {lab=VDD}
N 1820 160 1820 300 {lab=D3}
N 1820 300 1820 410 {lab=D3}
N 1820 470 1820 640 {lab=VSS}
N 1820 440 1830 440 {lab=VSS}
N 1830 440 1830 640 {lab=VSS}
N 1820 300 1950 300 {lab=D3}
N 2010 300 2140 300 {lab=OUT}
N -300 0 520 0 {lab=VDD}
N 520 0 530 0 {lab=VDD}
N 530 0 1440 0 {lab=VDD}
N 1440 0 1450 0 {lab=VDD}
N 1450 0 1820 0 {lab=VDD}
N -100 640 520 640 {lab=VSS}
N 520 640 530 640 {lab=VSS}
N 530 640 1440 640 {lab=VSS}
N 1440 640 1450 640 {lab=VSS}
N 1450 640 1820 640 {lab=VSS}
N 1820 640 1830 640 {lab=VSS}
N 1830 640 1880 640 {lab=VSS}
N -300 0 -300 800 {lab=VDD}
N -100 990 100 990 {lab=EN}
N 100 900 100 990 {lab=EN}
N 100 990 100 1080 {lab=EN}
N 100 900 180 900 {lab=EN}
N 100 1080 180 1080 {lab=EN}
N 220 930 220 990 {lab=ENB}
N 220 990 220 1050 {lab=ENB}
N 220 870 220 800 {lab=VDD}
N 220 900 230 900 {lab=VDD}
N 230 900 230 800 {lab=VDD}
N 220 1110 220 1220 {lab=VSS}
N 220 1080 230 1080 {lab=VSS}
N 230 1080 230 1220 {lab=VSS}
N 220 990 480 990 {lab=ENB}
N 480 900 480 990 {lab=ENB}
N 480 990 480 1140 {lab=ENB}
N 480 900 680 900 {lab=ENB}
N 480 1140 520 1140 {lab=ENB}
N 720 870 720 800 {lab=VDD}
N 720 900 730 900 {lab=VDD}
N 730 900 730 800 {lab=VDD}
N 720 930 720 1000 {lab=NREF}
N 720 1060 720 1090 {lab=VBN}
N 720 1090 720 1110 {lab=VBN}
N 560 1110 560 1090 {lab=VBN}
N 560 1090 660 1090 {lab=VBN}
N 660 1090 720 1090 {lab=VBN}
N 720 1090 960 1090 {lab=VBN}
N 960 1090 960 1110 {lab=VBN}
N 680 1140 660 1140 {lab=VBN}
N 660 1140 660 1090 {lab=VBN}
N 560 1170 560 1220 {lab=VSS}
N 560 1140 570 1140 {lab=VSS}
N 570 1140 570 1220 {lab=VSS}
N 720 1170 720 1220 {lab=VSS}
N 720 1140 730 1140 {lab=VSS}
N 730 1140 730 1220 {lab=VSS}
N 960 1170 960 1220 {lab=VSS}
N -300 800 220 800 {lab=VDD}
N 220 800 230 800 {lab=VDD}
N 230 800 720 800 {lab=VDD}
N 720 800 730 800 {lab=VDD}
N 220 1220 230 1220 {lab=VSS}
N 230 1220 560 1220 {lab=VSS}
N 560 1220 570 1220 {lab=VSS}
N 570 1220 720 1220 {lab=VSS}
N 720 1220 730 1220 {lab=VSS}
N 730 1220 960 1220 {lab=VSS}
N 960 1220 1880 1220 {lab=VSS}
N 1880 640 1880 1220 {lab=VSS}
C {devices/ipin.sym} -100 300 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -100 990 0 0 {name=p2 lab=EN}
C {devices/opin.sym} 2140 300 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 0 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -100 640 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 130 160 3 1 {name=C2
model=cap_cmim
w="tcleval([device_size C2 w]u)"
l="tcleval([device_size C2 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 190 440 3 1 {name=C1
model=cap_cmim
w="tcleval([device_size C1 w]u)"
l="tcleval([device_size C1 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M1
l="tcleval([device_size M1 l]u)"
w="tcleval([device_size M1 w]u)"
ng="tcleval([device_size M1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M2
l="tcleval([device_size M2 l]u)"
w="tcleval([device_size M2 w]u)"
ng="tcleval([device_size M2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 270 300 3 0 {name=R1
w="tcleval([device_size R1 w]u)"
l="tcleval([device_size R1 l]u)"
b="tcleval([device_size R1 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 340 210 0 0 {name=RB2
w="tcleval([device_size RB2 w]u)"
l="tcleval([device_size RB2 l]u)"
b="tcleval([device_size RB2 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 340 530 0 0 {name=RB1
w="tcleval([device_size RB1 w]u)"
l="tcleval([device_size RB1 l]u)"
b="tcleval([device_size RB1 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 740 300 1 0 {name=C3
model=cap_cmim
w="tcleval([device_size C3 w]u)"
l="tcleval([device_size C3 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1050 160 3 1 {name=C5
model=cap_cmim
w="tcleval([device_size C5 w]u)"
l="tcleval([device_size C5 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1110 440 3 1 {name=C4
model=cap_cmim
w="tcleval([device_size C4 w]u)"
l="tcleval([device_size C4 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 160 0 0 {name=M3
l="tcleval([device_size M3 l]u)"
w="tcleval([device_size M3 w]u)"
ng="tcleval([device_size M3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 440 0 0 {name=M4
l="tcleval([device_size M4 l]u)"
w="tcleval([device_size M4 w]u)"
ng="tcleval([device_size M4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1190 300 3 0 {name=R2
w="tcleval([device_size R2 w]u)"
l="tcleval([device_size R2 l]u)"
b="tcleval([device_size R2 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1260 210 0 0 {name=RB4
w="tcleval([device_size RB4 w]u)"
l="tcleval([device_size RB4 l]u)"
b="tcleval([device_size RB4 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1260 530 0 0 {name=RB3
w="tcleval([device_size RB3 w]u)"
l="tcleval([device_size RB3 l]u)"
b="tcleval([device_size RB3 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1560 300 3 1 {name=C6
model=cap_cmim
w="tcleval([device_size C6 w]u)"
l="tcleval([device_size C6 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1640 490 0 0 {name=RB5
w="tcleval([device_size RB5 w]u)"
l="tcleval([device_size RB5 l]u)"
b="tcleval([device_size RB5 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M5
l="tcleval([device_size M5 l]u)"
w="tcleval([device_size M5 w]u)"
ng="tcleval([device_size M5 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1820 130 0 0 {name=RD
w="tcleval([device_size RD w]u)"
l="tcleval([device_size RD l]u)"
b="tcleval([device_size RD b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1980 300 1 0 {name=C7
model=cap_cmim
w="tcleval([device_size C7 w]u)"
l="tcleval([device_size C7 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M7
l="tcleval([device_size M7 l]u)"
w="tcleval([device_size M7 w]u)"
ng="tcleval([device_size M7 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 1030 0 0 {name=RREF
w="tcleval([device_size RREF w]u)"
l="tcleval([device_size RREF l]u)"
b="tcleval([device_size RREF b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=M6
l="tcleval([device_size M6 l]u)"
w="tcleval([device_size M6 w]u)"
ng="tcleval([device_size M6 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1140 0 0 {name=M8
l="tcleval([device_size M8 l]u)"
w="tcleval([device_size M8 w]u)"
ng="tcleval([device_size M8 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 960 1140 0 1 {name=C8
model=cap_cmim
w="tcleval([device_size C8 w]u)"
l="tcleval([device_size C8 l]u)"
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M9
l="tcleval([device_size M9 l]u)"
w="tcleval([device_size M9 w]u)"
ng="tcleval([device_size M9 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1080 0 0 {name=M10
l="tcleval([device_size M10 l]u)"
w="tcleval([device_size M10 w]u)"
ng="tcleval([device_size M10 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 580 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 280 160 0 0 {name=l2 sig_type=std_logic lab=GP1}
C {devices/lab_wire.sym} 460 440 0 0 {name=l3 sig_type=std_logic lab=GN1}
C {devices/lab_wire.sym} 640 300 0 0 {name=l4 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 940 300 0 0 {name=l5 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 1200 160 0 0 {name=l7 sig_type=std_logic lab=GP2}
C {devices/lab_wire.sym} 1380 440 0 0 {name=l8 sig_type=std_logic lab=GN2}
C {devices/lab_wire.sym} 1500 300 0 0 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1640 540 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 1640 380 3 0 {name=l11 sig_type=std_logic lab=G5}
C {devices/lab_wire.sym} 1920 300 0 0 {name=l12 sig_type=std_logic lab=D3}
C {devices/lab_wire.sym} 400 990 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 720 950 3 0 {name=l14 sig_type=std_logic lab=NREF}
C {devices/lab_wire.sym} 840 1090 0 0 {name=l15 sig_type=std_logic lab=VBN}
