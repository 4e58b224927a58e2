* Kensel replica column, extracted: trip time of a read under row 5

VDD VDD 0 {vdd}
VSS VSS 0 0

* precharge off at 5 ns, WL5 from 6 to 14 ns
VPREB PREB_IN 0 PWL(0 0 5n 0 5.2n {vdd} 14.6n {vdd} 14.8n 0)
RPREB PREB_IN PREB 250
VWL5 WL5_IN 0 PWL(0 0 6n 0 6.2n {vdd} 14n {vdd} 14.2n 0)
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

* the 16 data columns on each WL, 2.9 fF each (1.46 fF of drawn WL wire and an M7 gate),
* and 5 fF of wire from the decoder
.param cwl_row = 16 * 2.9f + 5f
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

* VVSSB tied high as in the macro, so VVSS stays low
XREP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD PREB RBL RDONE VDD VSS kensel_replica
* RLAT gate input and wire to the control
CRDONE RDONE VSS 12f

.options klu bypass=1
.tran 0.02n 12n

.save v(wl5) v(rbl) v(rdone) v(xrep.vvss)
.meas tran t_word when v(WL5)='vdd/2' rise=1
.meas tran t_rbl when v(RBL)='vdd/2' fall=1
.meas tran t_done when v(RDONE)='vdd/2' rise=1
.meas tran trip_ns param='(t_done - t_word)*1e9'
.meas tran rbl_fall_ns param='(t_rbl - t_word)*1e9'
.meas tran vvss_peak MAX v(xrep.vvss) FROM=6n TO=12n
.meas tran vvss_peak_mv param='1000 * vvss_peak'

.end
