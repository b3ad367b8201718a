* rf_stray_end.spice    rf testbench netlist with a code block end alone
**.subckt tb_rf
xdut IN OUT EN VDD VSS lna
Vvdd VDD 0 CACE{vdd}
Ven VDD EN 0
Vvss VSS 0 0
V1 p1 0 dc 0 ac 1 portnum 1 z0 CACE{port_ohm}
V2 OUT 0 dc 0 ac 1 portnum 2 z0 CACE{port_ohm}
C1 p1 IN CACE{dc_block_least} m=1
**** end user architecture code
**.ends
.end
