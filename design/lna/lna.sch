v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna.sch    Wideband current-reuse LNA, schematic
* ============================================================================
*
* Every device value comes from design/lna/sizes.tcl through device_size.
}
G {}
K {}
V {}
S {}
E {}
T {Stage 1: current-reuse inverter M1 M2 with shunt feedback R1} -160 -800 0 0 0.35 0.35 {}
T {Stage 2: current-reuse inverter M3 M4 with shunt feedback R2} 660 -800 0 0 0.35 0.35 {}
T {Stage 3: common source M5 with load RD} 1460 -800 0 0 0.35 0.35 {}
T {Mirror, reference switch and enable inverter} -160 -230 0 0 0.35 0.35 {}
T {IN is DC-coupled; the board holds the DC block.} -420 -460 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -300 0 0 {name=p2 lab=EN}
C {devices/opin.sym} 2300 -500 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -700 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -100 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C2
model=cap_cmim
w="tcleval([device_size C2 w]u)"
l="tcleval([device_size C2 l]u)"
m=1
spiceprefix=X
}
N 0 -630 0 -650 {lab=IN}
C {devices/lab_pin.sym} 0 -650 0 0 {name=l1 sig_type=std_logic lab=IN}
N 0 -570 0 -550 {lab=GP1}
C {devices/lab_pin.sym} 0 -550 0 0 {name=l2 sig_type=std_logic lab=GP1}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1
model=cap_cmim
w="tcleval([device_size C1 w]u)"
l="tcleval([device_size C1 l]u)"
m=1
spiceprefix=X
}
N 0 -430 0 -450 {lab=IN}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l3 sig_type=std_logic lab=IN}
N 0 -370 0 -350 {lab=GN1}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l4 sig_type=std_logic lab=GN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M1
l="tcleval([device_size M1 l]u)"
w="tcleval([device_size M1 w]u)"
ng="tcleval([device_size M1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -630 220 -650 {lab=VDD}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 180 -600 160 -600 {lab=GP1}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l6 sig_type=std_logic lab=GP1}
N 220 -570 220 -550 {lab=D1}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l7 sig_type=std_logic lab=D1}
N 220 -600 240 -600 {lab=VDD}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2
l="tcleval([device_size M2 l]u)"
w="tcleval([device_size M2 w]u)"
ng="tcleval([device_size M2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -430 220 -450 {lab=D1}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l9 sig_type=std_logic lab=D1}
N 180 -400 160 -400 {lab=GN1}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l10 sig_type=std_logic lab=GN1}
N 220 -370 220 -350 {lab=VSS}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 220 -400 240 -400 {lab=VSS}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=R1
w="tcleval([device_size R1 w]u)"
l="tcleval([device_size R1 l]u)"
b="tcleval([device_size R1 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 400 -530 400 -550 {lab=IN}
C {devices/lab_pin.sym} 400 -550 0 0 {name=l13 sig_type=std_logic lab=IN}
N 400 -470 400 -450 {lab=D1}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l14 sig_type=std_logic lab=D1}
C {sg13g2_pr/rppd.sym} 520 -650 0 0 {name=RB2
w="tcleval([device_size RB2 w]u)"
l="tcleval([device_size RB2 l]u)"
b="tcleval([device_size RB2 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 520 -680 520 -700 {lab=GP1}
C {devices/lab_pin.sym} 520 -700 0 0 {name=l15 sig_type=std_logic lab=GP1}
N 520 -620 520 -600 {lab=D1}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l16 sig_type=std_logic lab=D1}
C {sg13g2_pr/rppd.sym} 520 -350 0 0 {name=RB1
w="tcleval([device_size RB1 w]u)"
l="tcleval([device_size RB1 l]u)"
b="tcleval([device_size RB1 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 520 -380 520 -400 {lab=GN1}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l17 sig_type=std_logic lab=GN1}
N 520 -320 520 -300 {lab=VBN}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 680 -500 0 0 {name=C3
model=cap_cmim
w="tcleval([device_size C3 w]u)"
l="tcleval([device_size C3 l]u)"
m=1
spiceprefix=X
}
N 680 -530 680 -550 {lab=X2}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l19 sig_type=std_logic lab=X2}
N 680 -470 680 -450 {lab=D1}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l20 sig_type=std_logic lab=D1}
C {sg13g2_pr/cap_cmim.sym} 820 -600 0 0 {name=C5
model=cap_cmim
w="tcleval([device_size C5 w]u)"
l="tcleval([device_size C5 l]u)"
m=1
spiceprefix=X
}
N 820 -630 820 -650 {lab=X2}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l21 sig_type=std_logic lab=X2}
N 820 -570 820 -550 {lab=GP2}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l22 sig_type=std_logic lab=GP2}
C {sg13g2_pr/cap_cmim.sym} 820 -400 0 0 {name=C4
model=cap_cmim
w="tcleval([device_size C4 w]u)"
l="tcleval([device_size C4 l]u)"
m=1
spiceprefix=X
}
N 820 -430 820 -450 {lab=X2}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l23 sig_type=std_logic lab=X2}
N 820 -370 820 -350 {lab=GN2}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l24 sig_type=std_logic lab=GN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M3
l="tcleval([device_size M3 l]u)"
w="tcleval([device_size M3 w]u)"
ng="tcleval([device_size M3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -630 1020 -650 {lab=VDD}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 980 -600 960 -600 {lab=GP2}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l26 sig_type=std_logic lab=GP2}
N 1020 -570 1020 -550 {lab=D2}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l27 sig_type=std_logic lab=D2}
N 1020 -600 1040 -600 {lab=VDD}
C {devices/lab_pin.sym} 1040 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M4
l="tcleval([device_size M4 l]u)"
w="tcleval([device_size M4 w]u)"
ng="tcleval([device_size M4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -430 1020 -450 {lab=D2}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l29 sig_type=std_logic lab=D2}
N 980 -400 960 -400 {lab=GN2}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l30 sig_type=std_logic lab=GN2}
N 1020 -370 1020 -350 {lab=VSS}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1020 -400 1040 -400 {lab=VSS}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=R2
w="tcleval([device_size R2 w]u)"
l="tcleval([device_size R2 l]u)"
b="tcleval([device_size R2 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 1200 -530 1200 -550 {lab=X2}
C {devices/lab_pin.sym} 1200 -550 0 0 {name=l33 sig_type=std_logic lab=X2}
N 1200 -470 1200 -450 {lab=D2}
C {devices/lab_pin.sym} 1200 -450 0 0 {name=l34 sig_type=std_logic lab=D2}
C {sg13g2_pr/rppd.sym} 1320 -650 0 0 {name=RB4
w="tcleval([device_size RB4 w]u)"
l="tcleval([device_size RB4 l]u)"
b="tcleval([device_size RB4 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 1320 -680 1320 -700 {lab=GP2}
C {devices/lab_pin.sym} 1320 -700 0 0 {name=l35 sig_type=std_logic lab=GP2}
N 1320 -620 1320 -600 {lab=D2}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l36 sig_type=std_logic lab=D2}
C {sg13g2_pr/rppd.sym} 1320 -350 0 0 {name=RB3
w="tcleval([device_size RB3 w]u)"
l="tcleval([device_size RB3 l]u)"
b="tcleval([device_size RB3 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 1320 -380 1320 -400 {lab=GN2}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l37 sig_type=std_logic lab=GN2}
N 1320 -320 1320 -300 {lab=VBN}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 1480 -500 0 0 {name=C6
model=cap_cmim
w="tcleval([device_size C6 w]u)"
l="tcleval([device_size C6 l]u)"
m=1
spiceprefix=X
}
N 1480 -530 1480 -550 {lab=D2}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l39 sig_type=std_logic lab=D2}
N 1480 -470 1480 -450 {lab=G5}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l40 sig_type=std_logic lab=G5}
C {sg13g2_pr/rppd.sym} 1600 -350 0 0 {name=RB5
w="tcleval([device_size RB5 w]u)"
l="tcleval([device_size RB5 l]u)"
b="tcleval([device_size RB5 b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 1600 -380 1600 -400 {lab=G5}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l41 sig_type=std_logic lab=G5}
N 1600 -320 1600 -300 {lab=VBN}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -400 0 0 {name=M5
l="tcleval([device_size M5 l]u)"
w="tcleval([device_size M5 w]u)"
ng="tcleval([device_size M5 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 -430 1780 -450 {lab=D3}
C {devices/lab_pin.sym} 1780 -450 0 1 {name=l43 sig_type=std_logic lab=D3}
N 1740 -400 1720 -400 {lab=G5}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l44 sig_type=std_logic lab=G5}
N 1780 -370 1780 -350 {lab=VSS}
C {devices/lab_pin.sym} 1780 -350 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1780 -400 1800 -400 {lab=VSS}
C {devices/lab_pin.sym} 1800 -400 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1780 -620 0 0 {name=RD
w="tcleval([device_size RD w]u)"
l="tcleval([device_size RD l]u)"
b="tcleval([device_size RD b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 1780 -650 1780 -670 {lab=VDD}
C {devices/lab_pin.sym} 1780 -670 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1780 -590 1780 -570 {lab=D3}
C {devices/lab_pin.sym} 1780 -570 0 0 {name=l48 sig_type=std_logic lab=D3}
C {sg13g2_pr/cap_cmim.sym} 1960 -500 0 0 {name=C7
model=cap_cmim
w="tcleval([device_size C7 w]u)"
l="tcleval([device_size C7 l]u)"
m=1
spiceprefix=X
}
N 1960 -530 1960 -550 {lab=OUT}
C {devices/lab_pin.sym} 1960 -550 0 0 {name=l49 sig_type=std_logic lab=OUT}
N 1960 -470 1960 -450 {lab=D3}
C {devices/lab_pin.sym} 1960 -450 0 0 {name=l50 sig_type=std_logic lab=D3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7
l="tcleval([device_size M7 l]u)"
w="tcleval([device_size M7 w]u)"
ng="tcleval([device_size M7 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -130 20 -150 {lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l53 sig_type=std_logic lab=VDD}
N -20 -100 -40 -100 {lab=ENB}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l54 sig_type=std_logic lab=ENB}
N 20 -70 20 -50 {lab=NREF}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l55 sig_type=std_logic lab=NREF}
N 20 -100 40 -100 {lab=VDD}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RREF
w="tcleval([device_size RREF w]u)"
l="tcleval([device_size RREF l]u)"
b="tcleval([device_size RREF b])"
model=rppd
body=VSS
m=1
spiceprefix=X
}
N 200 -130 200 -150 {lab=NREF}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l57 sig_type=std_logic lab=NREF}
N 200 -70 200 -50 {lab=VBN}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M6
l="tcleval([device_size M6 l]u)"
w="tcleval([device_size M6 w]u)"
ng="tcleval([device_size M6 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -130 420 -150 {lab=VBN}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l59 sig_type=std_logic lab=VBN}
N 380 -100 360 -100 {lab=VBN}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l60 sig_type=std_logic lab=VBN}
N 420 -70 420 -50 {lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 420 -100 440 -100 {lab=VSS}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M8
l="tcleval([device_size M8 l]u)"
w="tcleval([device_size M8 w]u)"
ng="tcleval([device_size M8 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -130 620 -150 {lab=VBN}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l63 sig_type=std_logic lab=VBN}
N 580 -100 560 -100 {lab=ENB}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l64 sig_type=std_logic lab=ENB}
N 620 -70 620 -50 {lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 620 -100 640 -100 {lab=VSS}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C8
model=cap_cmim
w="tcleval([device_size C8 w]u)"
l="tcleval([device_size C8 l]u)"
m=1
spiceprefix=X
}
N 800 -130 800 -150 {lab=VBN}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l67 sig_type=std_logic lab=VBN}
N 800 -70 800 -50 {lab=VSS}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=M9
l="tcleval([device_size M9 l]u)"
w="tcleval([device_size M9 w]u)"
ng="tcleval([device_size M9 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -180 1020 -200 {lab=VDD}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l69 sig_type=std_logic lab=VDD}
N 980 -150 960 -150 {lab=EN}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l70 sig_type=std_logic lab=EN}
N 1020 -120 1020 -100 {lab=ENB}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l71 sig_type=std_logic lab=ENB}
N 1020 -150 1040 -150 {lab=VDD}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -30 0 0 {name=M10
l="tcleval([device_size M10 l]u)"
w="tcleval([device_size M10 w]u)"
ng="tcleval([device_size M10 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -60 1020 -80 {lab=ENB}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l73 sig_type=std_logic lab=ENB}
N 980 -30 960 -30 {lab=EN}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l74 sig_type=std_logic lab=EN}
N 1020 0 1020 20 {lab=VSS}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1020 -30 1040 -30 {lab=VSS}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l76 sig_type=std_logic lab=VSS}
