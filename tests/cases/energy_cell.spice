* ideal switch driver on a known input capacitance and leakage resistor
* ron of 1k gives the load a 20 ps time constant, which the 1 ps step resolves
.subckt energy_cell A VGND VNB VPB VPWR X
cin A VGND 10f
rleak VPWR VGND 1meg
sup VPWR X A VGND pull_up
sdown X VGND VGND A pull_down
.model pull_up sw vt=0.9 vh=0.01 ron=1k roff=1e12
.model pull_down sw vt=-0.9 vh=0.01 ron=1k roff=1e12
.ends
