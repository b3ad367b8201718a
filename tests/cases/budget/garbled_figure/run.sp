* run at ss, 1.2 V, 85 C, res wcs, cap wcs
.include cells.spice
xdut IN OUT EN VDD VSS lna
.end
