* transmission-gate d latch, transparent while GATE is high
.subckt tg_latch D GATE VGND VNB VPB VPWR Q
* local gate inverter
xn1 gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* input inverter
xn2 d_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 d_n D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* transmission gate
xn3 iq_n GATE d_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3 iq_n gate_n d_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* storage inverter
* ngspice folds case, so a storage node named q would be the port Q
* the storage pair takes the names of the latch state, iq and iq_n
xn4 iq iq_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4 iq iq_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* clocked feedback, off while GATE is high
xp5 fb_p iq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp6 iq_n GATE fb_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn6 iq_n gate_n fb_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn5 fb_n iq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output inverter
xn7 Q iq_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp7 Q iq_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
