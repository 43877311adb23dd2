* inverter whose bulk ports are swapped against its description
.subckt cell_ports_swapped A VGND VPB VNB VPWR Y
xn1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
