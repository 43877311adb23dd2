* set-reset latch on a cross-coupled keeper, S and R never both high
.subckt keeper_latch S R VGND VNB VPB VPWR Q Q_N
* cross-coupled pair
* ngspice folds case, so storage nodes named q and q_n would be the ports Q and Q_N
* the storage pair takes the names of the latch state, iq and iq_n
xn1 iq iq_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 iq iq_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 iq_n iq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 iq_n iq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* set and reset pull-downs
xn3 iq_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn4 iq R VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* output inverters
xn5 Q iq_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp5 Q iq_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn6 Q_N iq VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp6 Q_N iq VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
