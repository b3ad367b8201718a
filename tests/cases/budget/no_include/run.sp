* run at ss, 1.2 V, 85 C, res wcs, cap wcs
xdut IN OUT EN VDD VSS lna
.end
