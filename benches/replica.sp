* Kensel replica column: margin of RDONE over the slowest data sense output

VDD VDD 0 {vdd}
VSS VSS 0 0

* read of row 5: precharge off at 5 ns, WLEN from 6 to 14 ns
VPREB PREB_IN 0 PWL(0 0 5n 0 5.2n {vdd} 14.6n {vdd} 14.8n 0)
RPREB PREB_IN PREB 250
VWLEN WLEN_IN 0 PWL(0 0 6n 0 6.2n {vdd} 14n {vdd} 14.2n 0)
RWLEN WLEN_IN WLEN 1k
VHIGH HIGH_IN 0 {vdd}
RA2 HIGH_IN A2 1k
RA4 HIGH_IN A4 1k
RA3 VSS A3 1k
RA5 VSS A5 1k
RRDEN HIGH_IN RDEN 1k

XROWDEC A2 A3 A4 A5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS kensel_rowdec

* the 14 other columns on each WL, 2.9 fF each (1.46 fF of drawn WL wire and an M7 gate),
* and 5 fF of wire from the decoder
.param cwl_row = 14 * 2.9f + 5f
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

* data column reading a 0 in row 5, its column driver idle
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWL WWLB VVSSB PREB RBL SO VDD VSS kensel_column
XCOLDRV VSS VSS VSS WLEN WWL WWLB VVSSB RBL VDD VSS kensel_coldrv

* its read mux with the column selected and the latch closed, as the sense load
XMUX SO VSS VSS VSS HIGH VSS VSS VSS VSS VDD Q VDD VSS kensel_readmux
RCS HIGH_IN HIGH 1k
CQ Q VSS 20f

XREPLICA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD PREB RBLR RDONE VDD VSS kensel_replica
* RLAT gate input and wire to the control
CRDONE RDONE VSS 12f

.ic v(RBL)={vdd} v(SO)=0 v(RBLR)={vdd} v(RDONE)=0
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell0_qb)=0
.ic v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)={vdd} v(xcol.xcell2_qb)=0
.ic v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)={vdd} v(xcol.xcell4_qb)=0
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)={vdd} v(xcol.xcell6_qb)=0
.ic v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)={vdd} v(xcol.xcell8_qb)=0
.ic v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)={vdd} v(xcol.xcell10_qb)=0
.ic v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)={vdd} v(xcol.xcell12_qb)=0
.ic v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)={vdd} v(xcol.xcell14_qb)=0
.ic v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

.options klu bypass=1
.tran 0.01n 16n

.meas tran t_sense when v(SO)='vdd/2' rise=1
.meas tran t_done when v(RDONE)='vdd/2' rise=1
.meas tran t_word when v(WL5)='vdd/2' rise=1
.meas tran margin_ns param='(t_done - t_sense)*1e9'
.meas tran sense_ns param='(t_sense - t_word)*1e9'
.meas tran done_ns param='(t_done - t_word)*1e9'

.end
