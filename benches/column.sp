* Kensel bit column, extracted: RBL droop of a read of a stored 1

VDD VDD 0 {vdd}
VSS VSS 0 0

* write 1 into row 5 in the cycle at 20 ns, read it in the cycle at 40 ns
VPREB PREB_IN 0 PWL(0 0 20n 0 20.2n {vdd} 30.6n {vdd} 30.8n 0 40n 0 40.2n {vdd} 50.6n {vdd} 50.8n 0)
RPREB PREB_IN PREB 250
VVVSSB VVSSB_IN 0 PWL(0 {vdd} 20.6n {vdd} 20.8n 0 40.6n 0 40.8n {vdd})
RVVSSB VVSSB_IN VVSSB 1k
VWWL WWL_IN 0 PWL(0 0 22.4n 0 22.6n {vdd} 30n {vdd} 30.2n 0)
RWWL WWL_IN WWL 1k
VWWLB WWLB_IN 0 PWL(0 0)
RWWLB WWLB_IN WWLB 1k
VPULL PULL_IN 0 PWL(0 0 21.6n 0 21.8n {vdd} 30n {vdd} 30.2n 0)
RPULL PULL_IN PULL 1k
VWL5 WL5_IN 0 PWL(0 0 21.9n 0 22.1n {vdd} 30.3n {vdd} 30.5n 0 41.9n 0 42.1n {vdd} 50.3n {vdd} 50.5n 0)
RWL5 WL5_IN WL5 1k
VWLOFF WLOFF 0 PWL(0 0)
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

* RBL write pull-down of the column driver
XMPULL RBL PULL VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* the other 15 columns on each WL: per column, 1.46 fF of WL wire from the extraction
* (its third-metal line crosses the column) and about 1.4 fF of M7 gate
.param cwl_row = 15 * 2.9f
CWL0 WL0 VSS {cwl_row}
CWL1 WL1 VSS {cwl_row}
CWL2 WL2 VSS {cwl_row}
CWL3 WL3 VSS {cwl_row}
CWL4 WL4 VSS {cwl_row}
CWL5 WL5 VSS {cwl_row}
CWL6 WL6 VSS {cwl_row}
CWL7 WL7 VSS {cwl_row}
CWL8 WL8 VSS {cwl_row}
CWL9 WL9 VSS {cwl_row}
CWL10 WL10 VSS {cwl_row}
CWL11 WL11 VSS {cwl_row}
CWL12 WL12 VSS {cwl_row}
CWL13 WL13 VSS {cwl_row}
CWL14 WL14 VSS {cwl_row}
CWL15 WL15 VSS {cwl_row}

XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWL WWLB VVSSB PREB RBL SO VDD VSS kensel_column

* every cell holds QB high; row 5 is written to 1
.ic v(RBL)={vdd} v(SO)=0 v(xcol.vvss)=0
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell0_x)=0
.ic v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd} v(xcol.xcell1_x)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell2_x)=0
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd} v(xcol.xcell3_x)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell4_x)=0
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd} v(xcol.xcell5_x)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell6_x)=0
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd} v(xcol.xcell7_x)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell8_x)=0
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd} v(xcol.xcell9_x)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell10_x)=0
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd} v(xcol.xcell11_x)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell12_x)=0
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd} v(xcol.xcell13_x)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell14_x)=0
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd} v(xcol.xcell15_x)=0

.options klu bypass=1
.tran 0.1n 52n

* droop from the read's WL rising to its falling
.save v(rbl)
.meas tran rbl_low MIN v(rbl) FROM=41.9n TO=50.5n
.meas tran droop_mv param='1000 * (vdd - rbl_low)'

.end
