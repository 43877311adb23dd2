* output held at half the supply by a divider, so no edge ever settles at a rail
.subckt stuck_cell A VGND VNB VPB VPWR X
cin A VGND 10f
rup VPWR X 10k
rdown X VGND 10k
.ends
