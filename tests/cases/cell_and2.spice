* two-input and gate, a nand and an inverter
.subckt cell_and2 A B VGND VNB
+ VPB VPWR X wn=0.42
xn1 y A m VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
xn2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
xp1 y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2 y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp3 X y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
