* set-reset latch of ideal switches whose storage node is Q itself
* S and R close 5k switches to VPWR and VGND, so tau = 5k times (20f plus the bench load); the keeper acts only
* while S and R are both low, through three switches in series each way
* Q_N and the sense pair copy Q and its complement through ideal buffers
* S sees 1f to VGND and 1f to VPWR, and R 1f to VGND, so a rising S hands 1f times VDD back to VPWR
.subckt switch_set_reset S R VGND VNB VPB VPWR Q Q_N
emid mid VGND VPWR VGND 0.5
cstore Q VGND 20f
cset_ground S VGND 1f
cset_supply S VPWR 1f
creset_ground R VGND 1f
sset VPWR Q S mid pass
sreset Q VGND R mid pass
skeep_up_s VPWR up_s mid S keep
skeep_up_r up_s up_r mid R keep
skeep_up up_r Q Q mid keep
skeep_down_s VGND down_s mid S keep
skeep_down_r down_s down_r mid R keep
skeep_down down_r Q mid Q keep
eout_n Q_N VGND VPWR Q 1
esense sense VGND Q VGND 1
esense_n sense_n VGND VPWR Q 1
.model pass sw vt=0 vh=1m ron=5k roff=1e12
.model keep sw vt=0 vh=1m ron=500 roff=1e12
.ends
