* Kensel column driver, drawn and extracted with its column: VVSS settled before WWL or WWLB rises

VDD VDD 0 {vdd}
VSS VSS 0 0

* row 5 written 1, 0, 1 in the cycles at 20, 40 and 60 ns; controls as in the block bench,
* 0.2 ns edges through 1 kOhm
VWSEL WSEL_IN 0 PWL(0 0 20.6n 0 20.8n {vdd})
RWSEL WSEL_IN WSEL 1k
VD D_IN 0 PWL(0 0 20.6n 0 20.8n {vdd} 40.6n {vdd} 40.8n 0 60.6n 0 60.8n {vdd})
RD D_IN D 1k
VWLEN WLEN_IN 0 PWL(0 0 21.6n 0 21.8n {vdd} 30n {vdd} 30.2n 0 41.6n 0 41.8n {vdd} 50n {vdd} 50.2n 0 61.6n 0 61.8n {vdd} 70n {vdd} 70.2n 0)
RWLEN WLEN_IN WLEN 1k
VWWLEN WWLEN_IN 0 PWL(0 0 22.2n 0 22.4n {vdd} 30n {vdd} 30.2n 0 42.2n 0 42.4n {vdd} 50n {vdd} 50.2n 0 62.2n 0 62.4n {vdd} 70n {vdd} 70.2n 0)
RWWLEN WWLEN_IN WWLEN 1k
VPREB PREB_IN 0 PWL(0 0 20n 0 20.2n {vdd} 30.6n {vdd} 30.8n 0 40n 0 40.2n {vdd} 50.6n {vdd} 50.8n 0 60n 0 60.2n {vdd} 70.6n {vdd} 70.8n 0)
RPREB PREB_IN PREB 1k
VWL5 WL5_IN 0 PWL(0 0 21.9n 0 22.1n {vdd} 30.3n {vdd} 30.5n 0 41.9n 0 42.1n {vdd} 50.3n {vdd} 50.5n 0 61.9n 0 62.1n {vdd} 70.3n {vdd} 70.5n 0)
RWL5 WL5_IN WL5 1k
VWLOFF WLOFF 0 0
RWL0 WLOFF WL0 1k
RWL1 WLOFF WL1 1k
RWL2 WLOFF WL2 1k
RWL3 WLOFF WL3 1k
RWL4 WLOFF WL4 1k
RWL6 WLOFF WL6 1k
RWL7 WLOFF WL7 1k
RWL8 WLOFF WL8 1k
RWL9 WLOFF WL9 1k
RWL10 WLOFF WL10 1k
RWL11 WLOFF WL11 1k
RWL12 WLOFF WL12 1k
RWL13 WLOFF WL13 1k
RWL14 WLOFF WL14 1k
RWL15 WLOFF WL15 1k

XPAIR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WSEL D WWLEN WLEN PREB WWL WWLB VVSSB RBL SO VDD VSS kensel_coldrv_pair

* every cell starts with Q low, RBL precharged
.ic v(RBL)={vdd} v(SO)=0 v(xpair.xcol_vvss)=0 v(WWL)=0 v(WWLB)=0
.ic v(xpair.xcol_xcell0_q)=0 v(xpair.xcol_xcell1_q)=0 v(xpair.xcol_xcell2_q)=0 v(xpair.xcol_xcell3_q)=0
.ic v(xpair.xcol_xcell4_q)=0 v(xpair.xcol_xcell5_q)=0 v(xpair.xcol_xcell6_q)=0 v(xpair.xcol_xcell7_q)=0
.ic v(xpair.xcol_xcell8_q)=0 v(xpair.xcol_xcell9_q)=0 v(xpair.xcol_xcell10_q)=0 v(xpair.xcol_xcell11_q)=0
.ic v(xpair.xcol_xcell12_q)=0 v(xpair.xcol_xcell13_q)=0 v(xpair.xcol_xcell14_q)=0 v(xpair.xcol_xcell15_q)=0
.ic v(xpair.xcol_xcell0_qb)={vdd} v(xpair.xcol_xcell1_qb)={vdd} v(xpair.xcol_xcell2_qb)={vdd} v(xpair.xcol_xcell3_qb)={vdd}
.ic v(xpair.xcol_xcell4_qb)={vdd} v(xpair.xcol_xcell5_qb)={vdd} v(xpair.xcol_xcell6_qb)={vdd} v(xpair.xcol_xcell7_qb)={vdd}
.ic v(xpair.xcol_xcell8_qb)={vdd} v(xpair.xcol_xcell9_qb)={vdd} v(xpair.xcol_xcell10_qb)={vdd} v(xpair.xcol_xcell11_qb)={vdd}
.ic v(xpair.xcol_xcell12_qb)={vdd} v(xpair.xcol_xcell13_qb)={vdd} v(xpair.xcol_xcell14_qb)={vdd} v(xpair.xcol_xcell15_qb)={vdd}

.options klu bypass=1
.tran 0.05n 80n

* the post reads the write lines, VVSS and the written cell
.control
save v(wwl) v(wwlb) v(xpair.xcol_vvss) v(xpair.xcol_xcell5_q)
run
set wr_singlescale
set wr_vecnames
wrdata coldrv.txt v(wwl) v(wwlb) v(xpair.xcol_vvss) v(xpair.xcol_xcell5_q)
.endc

.end
