* X follows B through an ideal switch driver, while A only charges and drains 30f through switches
.subckt input_power_cell A B VGND VNB VPB VPWR X
cina A VGND 10f
cinb B VGND 10f
rleak VPWR VGND 1meg
sup VPWR X B VGND pull_up
sdown X VGND VGND B pull_down
scharge VPWR inner A VGND pull_up
sdrain inner VGND VGND A pull_down
cinner inner VGND 30f
.model pull_up sw vt=0.9 vh=0.01 ron=1k roff=1e12
.model pull_down sw vt=-0.9 vh=0.01 ron=1k roff=1e12
.ends
