* clock buffer, two inverters
.subckt clock_buffer A VGND VNB VPB VPWR X
xn1 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn2 X y VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xp2 X y VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
.ends
