* 6t storage cell, written through its pass gates while WL is high
.subckt storage_6t WL BL BL_N VGND VNB VPB VPWR Q Q_N
* the storage nodes are the ports Q and Q_N, which ngspice knows inside the cell as q and q_n
.param pull_down_length=0.15

* pull-downs, cell ratio 0.64 / 0.42
xn1 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l={pull_down_length}
xn2 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l={pull_down_length}

* pull-ups
xp1 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* pass gates
xn3 BL WL Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4 BL_N WL Q_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
