* positive latch of ideal switches whose storage node is Q itself
* tau = 5k times (20f plus the bench load); the keeper acts only while GATE is low
* sense and sense_n copy Q and its complement through ideal buffers, as the storage pair that the bench reads
.subckt switch_latch D GATE VGND VNB VPB VPWR Q
emid mid VGND VPWR VGND 0.5
cstore Q VGND 20f
spass D Q GATE mid pass
skeep_up VPWR up mid GATE keep
sup up Q Q mid keep
skeep_down VGND down mid GATE keep
sdown down Q mid Q keep
esense sense VGND Q VGND 1
esense_n sense_n VGND VPWR Q 1
.model pass sw vt=0 vh=1m ron=5k roff=1e12
.model keep sw vt=0 vh=1m ron=500 roff=1e12
.ends
