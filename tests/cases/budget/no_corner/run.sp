* rf bench at the slow corner
.include cells.spice
xdut IN OUT EN VDD VSS lna
.end
