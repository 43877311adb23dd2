* 6t storage cell of ideal switches whose storage nodes are the ports Q and Q_N
* WL closes 10k pass switches from BL into Q and from BL_N into Q_N; cpair couples Q to Q_N as the gates of the
* cross-coupled pair do, so with both nodes driven apart tau = 10k times (2f plus twice 4f plus the bench load)
* the cross-coupled keeper acts only while WL is low, and every open switch leaks through 1e9 ohm
* BL sees 2f to VGND and BL_N 1f to VPWR, so a falling BL_N draws 1f times VDD from VPWR
.subckt switch_6t WL BL BL_N VGND VNB VPB VPWR Q Q_N
emid mid VGND VPWR VGND 0.5
cstore Q VGND 2f
cstore_n Q_N VGND 2f
cpair Q Q_N 4f
cbit BL VGND 2f
cbit_n BL_N VPWR 1f

* pass switches
spass BL Q WL mid pass
spass_n BL_N Q_N WL mid pass

* keeper, Q_N to Q
skeep_up VPWR up mid WL keep
sup up Q mid Q_N keep
skeep_down VGND down mid WL keep
sdown down Q Q_N mid keep

* keeper, Q to Q_N
skeep_up_n VPWR up_n mid WL keep
sup_n up_n Q_N mid Q keep
skeep_down_n VGND down_n mid WL keep
sdown_n down_n Q_N Q mid keep

.model pass sw vt=0 vh=1m ron=10k roff=1e9
.model keep sw vt=0 vh=1m ron=500 roff=1e9
.ends
