* comments.spice    Netlist case with comments and no instance
**.subckt tb_rf
**.ends
