* ideal switch driver of energy_cell with a slow rc branch on the same input
* the branch charges 20f through 50k from the supply, a 1 ns time constant against a 20 ps output
.subckt tail_cell A VGND VNB VPB VPWR X
cin A VGND 10f
rleak VPWR VGND 1meg
sup VPWR X A VGND pull_up
sdown X VGND VGND A pull_down
stail VPWR tail A VGND pull_up
sdrain tail VGND VGND A pull_down
rtail tail slow 49k
cslow slow VGND 20f
.model pull_up sw vt=0.9 vh=0.01 ron=1k roff=1e12
.model pull_down sw vt=-0.9 vh=0.01 ron=1k roff=1e12
.ends
