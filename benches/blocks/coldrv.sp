* Kensel column driver and VVSS driver on a column stand-in

.include spice/kensel_bitcell.spice
.include spice/kensel_vvss_driver.spice

VDD VDD 0 {vdd}
VSS VSS 0 0

* controls, 0.2 ns edges through 1 kOhm
VWSEL WSEL_IN 0 PWL(0 0 40.6n 0 40.8n {vdd} 140.6n {vdd} 140.8n 0)
RWSEL WSEL_IN WSEL 1k
VD D_IN 0 PWL(0 0 40.6n 0 40.8n {vdd} 60.6n {vdd} 60.8n 0 80.6n 0 80.8n {vdd} 100.6n {vdd} 100.8n 0 120.6n 0 120.8n {vdd})
RD D_IN D 1k
VWLEN WLEN_IN 0 PWL(0 0 21.6n 0 21.8n {vdd} 30n {vdd} 30.2n 0 41.6n 0 41.8n {vdd} 50n {vdd} 50.2n 0 61.6n 0 61.8n {vdd} 70n {vdd} 70.2n 0 81.6n 0 81.8n {vdd} 90n {vdd} 90.2n 0 101.6n 0 101.8n {vdd} 110n {vdd} 110.2n 0 121.6n 0 121.8n {vdd} 130n {vdd} 130.2n 0 141.6n 0 141.8n {vdd} 150n {vdd} 150.2n 0)
RWLEN WLEN_IN WLEN 1k
VWWLEN WWLEN_IN 0 PWL(0 0 22.2n 0 22.4n {vdd} 30n {vdd} 30.2n 0 42.2n 0 42.4n {vdd} 50n {vdd} 50.2n 0 62.2n 0 62.4n {vdd} 70n {vdd} 70.2n 0 82.2n 0 82.4n {vdd} 90n {vdd} 90.2n 0 102.2n 0 102.4n {vdd} 110n {vdd} 110.2n 0 122.2n 0 122.4n {vdd} 130n {vdd} 130.2n 0 142.2n 0 142.4n {vdd} 150n {vdd} 150.2n 0)
RWWLEN WWLEN_IN WWLEN 1k
VPREB PREB_IN 0 PWL(0 0 20n 0 20.2n {vdd} 30.6n {vdd} 30.8n 0 40n 0 40.2n {vdd} 50.6n {vdd} 50.8n 0 60n 0 60.2n {vdd} 70.6n {vdd} 70.8n 0 80n 0 80.2n {vdd} 90.6n {vdd} 90.8n 0 100n 0 100.2n {vdd} 110.6n {vdd} 110.8n 0 120n 0 120.2n {vdd} 130.6n {vdd} 130.8n 0 140n 0 140.2n {vdd} 150.6n {vdd} 150.8n 0)
RPREB PREB_IN PREB 1k
VWL0 WL0_IN 0 PWL(0 0 21.9n 0 22.1n {vdd} 30.3n {vdd} 30.5n 0 41.9n 0 42.1n {vdd} 50.3n {vdd} 50.5n 0 61.9n 0 62.1n {vdd} 70.3n {vdd} 70.5n 0 81.9n 0 82.1n {vdd} 90.3n {vdd} 90.5n 0)
RWL0 WL0_IN WL0 1k
VWL1 WL1_IN 0 PWL(0 0 101.9n 0 102.1n {vdd} 110.3n {vdd} 110.5n 0 121.9n 0 122.1n {vdd} 130.3n {vdd} 130.5n 0 141.9n 0 142.1n {vdd} 150.3n {vdd} 150.5n 0)
RWL1 WL1_IN WL1 1k
VWL2 WL2_IN 0 PWL(0 0)
RWL2 WL2_IN WL2 1k
VWL3 WL3_IN 0 PWL(0 0)
RWL3 WL3_IN WL3 1k
VWL4 WL4_IN 0 PWL(0 0)
RWL4 WL4_IN WL4 1k
VWL5 WL5_IN 0 PWL(0 0)
RWL5 WL5_IN WL5 1k
VWL6 WL6_IN 0 PWL(0 0)
RWL6 WL6_IN WL6 1k
VWL7 WL7_IN 0 PWL(0 0)
RWL7 WL7_IN WL7 1k
VWL8 WL8_IN 0 PWL(0 0)
RWL8 WL8_IN WL8 1k
VWL9 WL9_IN 0 PWL(0 0)
RWL9 WL9_IN WL9 1k
VWL10 WL10_IN 0 PWL(0 0)
RWL10 WL10_IN WL10 1k
VWL11 WL11_IN 0 PWL(0 0)
RWL11 WL11_IN WL11 1k
VWL12 WL12_IN 0 PWL(0 0)
RWL12 WL12_IN WL12 1k
VWL13 WL13_IN 0 PWL(0 0)
RWL13 WL13_IN WL13 1k
VWL14 WL14_IN 0 PWL(0 0)
RWL14 WL14_IN WL14 1k
VWL15 WL15_IN 0 PWL(0 0)
RWL15 WL15_IN WL15 1k

* blocks under test
XDRV WSEL D WWLEN WLEN WWL WWLB VVSSB RBL VDD VSS kensel_coldrv
XVVSS VVSSB VVSS VDD VSS kensel_vvss_driver

* column: cells, wire loads, precharge, half keeper, sense inverter
XC0 WL0 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC1 WL1 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC2 WL2 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC3 WL3 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC4 WL4 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC5 WL5 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC6 WL6 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC7 WL7 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC8 WL8 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC9 WL9 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC10 WL10 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC11 WL11 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC12 WL12 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC13 WL13 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC14 WL14 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
XC15 WL15 WWL WWLB VVSS RBL VDD VSS kensel_bitcell
CWWL WWL VSS 12f
CWWLB WWLB VSS 12f
CVVSS VVSS VSS 12f
CRBL RBL VSS 15f
XMPRE RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKEEP RBL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMSN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start: cells as listed, RBL precharged
.ic v(RBL)={vdd} v(SO)=0 v(VVSS)=0 v(WWL)=0 v(WWLB)=0
.ic v(xc0.Q)=0 v(xc0.QB)={vdd} v(xc0.X)=0
.ic v(xc1.Q)={vdd} v(xc1.QB)=0 v(xc1.X)={vdd-0.5}
.ic v(xc2.Q)={vdd} v(xc2.QB)=0 v(xc2.X)=0
.ic v(xc3.Q)=0 v(xc3.QB)={vdd} v(xc3.X)=0
.ic v(xc4.Q)={vdd} v(xc4.QB)=0 v(xc4.X)={vdd-0.5}
.ic v(xc5.Q)=0 v(xc5.QB)={vdd} v(xc5.X)=0
.ic v(xc6.Q)={vdd} v(xc6.QB)=0 v(xc6.X)=0
.ic v(xc7.Q)=0 v(xc7.QB)={vdd} v(xc7.X)=0
.ic v(xc8.Q)={vdd} v(xc8.QB)=0 v(xc8.X)={vdd-0.5}
.ic v(xc9.Q)=0 v(xc9.QB)={vdd} v(xc9.X)=0
.ic v(xc10.Q)={vdd} v(xc10.QB)=0 v(xc10.X)=0
.ic v(xc11.Q)=0 v(xc11.QB)={vdd} v(xc11.X)=0
.ic v(xc12.Q)={vdd} v(xc12.QB)=0 v(xc12.X)={vdd-0.5}
.ic v(xc13.Q)=0 v(xc13.QB)={vdd} v(xc13.X)=0
.ic v(xc14.Q)={vdd} v(xc14.QB)=0 v(xc14.X)=0
.ic v(xc15.Q)=0 v(xc15.QB)={vdd} v(xc15.X)=0

.save v(WWL) v(WWLB) v(VVSS) v(RBL) v(WLEN) v(xc0.Q) v(xc1.Q) v(xc2.Q) v(xc3.Q) v(xc4.Q) v(xc5.Q) v(xc6.Q) v(xc7.Q) v(xc8.Q) v(xc9.Q) v(xc10.Q) v(xc11.Q) v(xc12.Q) v(xc13.Q) v(xc14.Q) v(xc15.Q) v(xc0.QB) v(xc1.QB) v(xc2.QB) v(xc3.QB) v(xc4.QB) v(xc5.QB) v(xc6.QB) v(xc7.QB) v(xc8.QB) v(xc9.QB) v(xc10.QB) v(xc11.QB) v(xc12.QB) v(xc13.QB) v(xc14.QB) v(xc15.QB)
.options method=gear
.tran 0.01n 160n

* figures
* cycle 1: read row 0, column not written
.meas tran vbase1 FIND v(VVSS) AT=21.8n
.meas tran vpk1 MAX v(VVSS) FROM=21.8n TO=30.6n
.meas tran idle1 MAX par('max(v(WWL),v(WWLB))') FROM=20.5n TO=31n
.meas tran q1_0 FIND v(xc0.Q) AT=39.5n
.meas tran q1_1 FIND v(xc1.Q) AT=39.5n
.meas tran q1_2 FIND v(xc2.Q) AT=39.5n
.meas tran q1_3 FIND v(xc3.Q) AT=39.5n
.meas tran q1_4 FIND v(xc4.Q) AT=39.5n
.meas tran q1_5 FIND v(xc5.Q) AT=39.5n
.meas tran q1_6 FIND v(xc6.Q) AT=39.5n
.meas tran q1_7 FIND v(xc7.Q) AT=39.5n
.meas tran q1_8 FIND v(xc8.Q) AT=39.5n
.meas tran q1_9 FIND v(xc9.Q) AT=39.5n
.meas tran q1_10 FIND v(xc10.Q) AT=39.5n
.meas tran q1_11 FIND v(xc11.Q) AT=39.5n
.meas tran q1_12 FIND v(xc12.Q) AT=39.5n
.meas tran q1_13 FIND v(xc13.Q) AT=39.5n
.meas tran q1_14 FIND v(xc14.Q) AT=39.5n
.meas tran q1_15 FIND v(xc15.Q) AT=39.5n
* cycle 2: write 1 into row 0
.meas tran tv2 WHEN v(VVSS)={0.9*vdd} RISE=1 TD=40n
.meas tran rise2 TRIG v(WWL) VAL={0.1*vdd} TD=40n RISE=1 TARG v(WWL) VAL={0.9*vdd} TD=40n RISE=1
.meas tran tw2 WHEN v(WWL)={0.1*vdd} RISE=1 TD=40n
.meas tran rblat2 FIND v(RBL) AT=42n
.meas tran rblfall2 TRIG v(WLEN) VAL={0.5*vdd} TD=40n RISE=1 TARG v(RBL) VAL=0.1 TD=40n FALL=1
.meas tran rblpk2 MAX v(RBL) FROM=42n TO=50n
.meas tran qbmax2_1 MAX v(xc1.QB) FROM=42n TO=51n
.meas tran qbmax2_2 MAX v(xc2.QB) FROM=42n TO=51n
.meas tran qbmax2_4 MAX v(xc4.QB) FROM=42n TO=51n
.meas tran qbmax2_6 MAX v(xc6.QB) FROM=42n TO=51n
.meas tran qbmax2_8 MAX v(xc8.QB) FROM=42n TO=51n
.meas tran qbmax2_10 MAX v(xc10.QB) FROM=42n TO=51n
.meas tran qbmax2_12 MAX v(xc12.QB) FROM=42n TO=51n
.meas tran qbmax2_14 MAX v(xc14.QB) FROM=42n TO=51n
.meas tran vmin2 MIN v(VVSS) FROM=41.2n TO=50n
.meas tran q2_0 FIND v(xc0.Q) AT=59.5n
.meas tran q2_1 FIND v(xc1.Q) AT=59.5n
.meas tran q2_2 FIND v(xc2.Q) AT=59.5n
.meas tran q2_3 FIND v(xc3.Q) AT=59.5n
.meas tran q2_4 FIND v(xc4.Q) AT=59.5n
.meas tran q2_5 FIND v(xc5.Q) AT=59.5n
.meas tran q2_6 FIND v(xc6.Q) AT=59.5n
.meas tran q2_7 FIND v(xc7.Q) AT=59.5n
.meas tran q2_8 FIND v(xc8.Q) AT=59.5n
.meas tran q2_9 FIND v(xc9.Q) AT=59.5n
.meas tran q2_10 FIND v(xc10.Q) AT=59.5n
.meas tran q2_11 FIND v(xc11.Q) AT=59.5n
.meas tran q2_12 FIND v(xc12.Q) AT=59.5n
.meas tran q2_13 FIND v(xc13.Q) AT=59.5n
.meas tran q2_14 FIND v(xc14.Q) AT=59.5n
.meas tran q2_15 FIND v(xc15.Q) AT=59.5n
* cycle 3: write 0 into row 0
.meas tran tv3 WHEN v(VVSS)={0.1*vdd} FALL=1 TD=60n
.meas tran rise3 TRIG v(WWLB) VAL={0.1*vdd} TD=60n RISE=1 TARG v(WWLB) VAL={0.9*vdd} TD=60n RISE=1
.meas tran tw3 WHEN v(WWLB)={0.1*vdd} RISE=1 TD=60n
.meas tran rblat3 FIND v(RBL) AT=62n
.meas tran rblfall3 TRIG v(WLEN) VAL={0.5*vdd} TD=60n RISE=1 TARG v(RBL) VAL=0.1 TD=60n FALL=1
.meas tran rblpk3 MAX v(RBL) FROM=62n TO=70n
.meas tran qmin3_1 MIN v(xc1.Q) FROM=62n TO=71n
.meas tran qmin3_2 MIN v(xc2.Q) FROM=62n TO=71n
.meas tran qmin3_4 MIN v(xc4.Q) FROM=62n TO=71n
.meas tran qmin3_6 MIN v(xc6.Q) FROM=62n TO=71n
.meas tran qmin3_8 MIN v(xc8.Q) FROM=62n TO=71n
.meas tran qmin3_10 MIN v(xc10.Q) FROM=62n TO=71n
.meas tran qmin3_12 MIN v(xc12.Q) FROM=62n TO=71n
.meas tran qmin3_14 MIN v(xc14.Q) FROM=62n TO=71n
.meas tran q3_0 FIND v(xc0.Q) AT=79.5n
.meas tran q3_1 FIND v(xc1.Q) AT=79.5n
.meas tran q3_2 FIND v(xc2.Q) AT=79.5n
.meas tran q3_3 FIND v(xc3.Q) AT=79.5n
.meas tran q3_4 FIND v(xc4.Q) AT=79.5n
.meas tran q3_5 FIND v(xc5.Q) AT=79.5n
.meas tran q3_6 FIND v(xc6.Q) AT=79.5n
.meas tran q3_7 FIND v(xc7.Q) AT=79.5n
.meas tran q3_8 FIND v(xc8.Q) AT=79.5n
.meas tran q3_9 FIND v(xc9.Q) AT=79.5n
.meas tran q3_10 FIND v(xc10.Q) AT=79.5n
.meas tran q3_11 FIND v(xc11.Q) AT=79.5n
.meas tran q3_12 FIND v(xc12.Q) AT=79.5n
.meas tran q3_13 FIND v(xc13.Q) AT=79.5n
.meas tran q3_14 FIND v(xc14.Q) AT=79.5n
.meas tran q3_15 FIND v(xc15.Q) AT=79.5n
* cycle 4: write 1 into row 0
.meas tran tv4 WHEN v(VVSS)={0.9*vdd} RISE=1 TD=80n
.meas tran rise4 TRIG v(WWL) VAL={0.1*vdd} TD=80n RISE=1 TARG v(WWL) VAL={0.9*vdd} TD=80n RISE=1
.meas tran tw4 WHEN v(WWL)={0.1*vdd} RISE=1 TD=80n
.meas tran rblat4 FIND v(RBL) AT=82n
.meas tran rblfall4 TRIG v(WLEN) VAL={0.5*vdd} TD=80n RISE=1 TARG v(RBL) VAL=0.1 TD=80n FALL=1
.meas tran rblpk4 MAX v(RBL) FROM=82n TO=90n
.meas tran qbmax4_1 MAX v(xc1.QB) FROM=82n TO=91n
.meas tran qbmax4_2 MAX v(xc2.QB) FROM=82n TO=91n
.meas tran qbmax4_4 MAX v(xc4.QB) FROM=82n TO=91n
.meas tran qbmax4_6 MAX v(xc6.QB) FROM=82n TO=91n
.meas tran qbmax4_8 MAX v(xc8.QB) FROM=82n TO=91n
.meas tran qbmax4_10 MAX v(xc10.QB) FROM=82n TO=91n
.meas tran qbmax4_12 MAX v(xc12.QB) FROM=82n TO=91n
.meas tran qbmax4_14 MAX v(xc14.QB) FROM=82n TO=91n
.meas tran vmin4 MIN v(VVSS) FROM=81.2n TO=90n
.meas tran q4_0 FIND v(xc0.Q) AT=99.5n
.meas tran q4_1 FIND v(xc1.Q) AT=99.5n
.meas tran q4_2 FIND v(xc2.Q) AT=99.5n
.meas tran q4_3 FIND v(xc3.Q) AT=99.5n
.meas tran q4_4 FIND v(xc4.Q) AT=99.5n
.meas tran q4_5 FIND v(xc5.Q) AT=99.5n
.meas tran q4_6 FIND v(xc6.Q) AT=99.5n
.meas tran q4_7 FIND v(xc7.Q) AT=99.5n
.meas tran q4_8 FIND v(xc8.Q) AT=99.5n
.meas tran q4_9 FIND v(xc9.Q) AT=99.5n
.meas tran q4_10 FIND v(xc10.Q) AT=99.5n
.meas tran q4_11 FIND v(xc11.Q) AT=99.5n
.meas tran q4_12 FIND v(xc12.Q) AT=99.5n
.meas tran q4_13 FIND v(xc13.Q) AT=99.5n
.meas tran q4_14 FIND v(xc14.Q) AT=99.5n
.meas tran q4_15 FIND v(xc15.Q) AT=99.5n
* cycle 5: write 0 into row 1
.meas tran tv5 WHEN v(VVSS)={0.1*vdd} FALL=1 TD=100n
.meas tran rise5 TRIG v(WWLB) VAL={0.1*vdd} TD=100n RISE=1 TARG v(WWLB) VAL={0.9*vdd} TD=100n RISE=1
.meas tran tw5 WHEN v(WWLB)={0.1*vdd} RISE=1 TD=100n
.meas tran rblat5 FIND v(RBL) AT=102n
.meas tran rblfall5 TRIG v(WLEN) VAL={0.5*vdd} TD=100n RISE=1 TARG v(RBL) VAL=0.1 TD=100n FALL=1
.meas tran rblpk5 MAX v(RBL) FROM=102n TO=110n
.meas tran qmin5_0 MIN v(xc0.Q) FROM=102n TO=111n
.meas tran qmin5_2 MIN v(xc2.Q) FROM=102n TO=111n
.meas tran qmin5_4 MIN v(xc4.Q) FROM=102n TO=111n
.meas tran qmin5_6 MIN v(xc6.Q) FROM=102n TO=111n
.meas tran qmin5_8 MIN v(xc8.Q) FROM=102n TO=111n
.meas tran qmin5_10 MIN v(xc10.Q) FROM=102n TO=111n
.meas tran qmin5_12 MIN v(xc12.Q) FROM=102n TO=111n
.meas tran qmin5_14 MIN v(xc14.Q) FROM=102n TO=111n
.meas tran q5_0 FIND v(xc0.Q) AT=119.5n
.meas tran q5_1 FIND v(xc1.Q) AT=119.5n
.meas tran q5_2 FIND v(xc2.Q) AT=119.5n
.meas tran q5_3 FIND v(xc3.Q) AT=119.5n
.meas tran q5_4 FIND v(xc4.Q) AT=119.5n
.meas tran q5_5 FIND v(xc5.Q) AT=119.5n
.meas tran q5_6 FIND v(xc6.Q) AT=119.5n
.meas tran q5_7 FIND v(xc7.Q) AT=119.5n
.meas tran q5_8 FIND v(xc8.Q) AT=119.5n
.meas tran q5_9 FIND v(xc9.Q) AT=119.5n
.meas tran q5_10 FIND v(xc10.Q) AT=119.5n
.meas tran q5_11 FIND v(xc11.Q) AT=119.5n
.meas tran q5_12 FIND v(xc12.Q) AT=119.5n
.meas tran q5_13 FIND v(xc13.Q) AT=119.5n
.meas tran q5_14 FIND v(xc14.Q) AT=119.5n
.meas tran q5_15 FIND v(xc15.Q) AT=119.5n
* cycle 6: write 1 into row 1
.meas tran tv6 WHEN v(VVSS)={0.9*vdd} RISE=1 TD=120n
.meas tran rise6 TRIG v(WWL) VAL={0.1*vdd} TD=120n RISE=1 TARG v(WWL) VAL={0.9*vdd} TD=120n RISE=1
.meas tran tw6 WHEN v(WWL)={0.1*vdd} RISE=1 TD=120n
.meas tran rblat6 FIND v(RBL) AT=122n
.meas tran rblfall6 TRIG v(WLEN) VAL={0.5*vdd} TD=120n RISE=1 TARG v(RBL) VAL=0.1 TD=120n FALL=1
.meas tran rblpk6 MAX v(RBL) FROM=122n TO=130n
.meas tran qbmax6_0 MAX v(xc0.QB) FROM=122n TO=131n
.meas tran qbmax6_2 MAX v(xc2.QB) FROM=122n TO=131n
.meas tran qbmax6_4 MAX v(xc4.QB) FROM=122n TO=131n
.meas tran qbmax6_6 MAX v(xc6.QB) FROM=122n TO=131n
.meas tran qbmax6_8 MAX v(xc8.QB) FROM=122n TO=131n
.meas tran qbmax6_10 MAX v(xc10.QB) FROM=122n TO=131n
.meas tran qbmax6_12 MAX v(xc12.QB) FROM=122n TO=131n
.meas tran qbmax6_14 MAX v(xc14.QB) FROM=122n TO=131n
.meas tran vmin6 MIN v(VVSS) FROM=121.2n TO=130n
.meas tran q6_0 FIND v(xc0.Q) AT=139.5n
.meas tran q6_1 FIND v(xc1.Q) AT=139.5n
.meas tran q6_2 FIND v(xc2.Q) AT=139.5n
.meas tran q6_3 FIND v(xc3.Q) AT=139.5n
.meas tran q6_4 FIND v(xc4.Q) AT=139.5n
.meas tran q6_5 FIND v(xc5.Q) AT=139.5n
.meas tran q6_6 FIND v(xc6.Q) AT=139.5n
.meas tran q6_7 FIND v(xc7.Q) AT=139.5n
.meas tran q6_8 FIND v(xc8.Q) AT=139.5n
.meas tran q6_9 FIND v(xc9.Q) AT=139.5n
.meas tran q6_10 FIND v(xc10.Q) AT=139.5n
.meas tran q6_11 FIND v(xc11.Q) AT=139.5n
.meas tran q6_12 FIND v(xc12.Q) AT=139.5n
.meas tran q6_13 FIND v(xc13.Q) AT=139.5n
.meas tran q6_14 FIND v(xc14.Q) AT=139.5n
.meas tran q6_15 FIND v(xc15.Q) AT=139.5n
* cycle 7: read row 1, column not written
.meas tran tv7 WHEN v(VVSS)={0.1*vdd} FALL=1 TD=140n
.meas tran idle7 MAX par('max(v(WWL),v(WWLB))') FROM=140.5n TO=151n
.meas tran q7_0 FIND v(xc0.Q) AT=159.5n
.meas tran q7_1 FIND v(xc1.Q) AT=159.5n
.meas tran q7_2 FIND v(xc2.Q) AT=159.5n
.meas tran q7_3 FIND v(xc3.Q) AT=159.5n
.meas tran q7_4 FIND v(xc4.Q) AT=159.5n
.meas tran q7_5 FIND v(xc5.Q) AT=159.5n
.meas tran q7_6 FIND v(xc6.Q) AT=159.5n
.meas tran q7_7 FIND v(xc7.Q) AT=159.5n
.meas tran q7_8 FIND v(xc8.Q) AT=159.5n
.meas tran q7_9 FIND v(xc9.Q) AT=159.5n
.meas tran q7_10 FIND v(xc10.Q) AT=159.5n
.meas tran q7_11 FIND v(xc11.Q) AT=159.5n
.meas tran q7_12 FIND v(xc12.Q) AT=159.5n
.meas tran q7_13 FIND v(xc13.Q) AT=159.5n
.meas tran q7_14 FIND v(xc14.Q) AT=159.5n
.meas tran q7_15 FIND v(xc15.Q) AT=159.5n

.meas tran write_errors param='(q1_0 > 0.5*vdd) + (q1_1 < 0.5*vdd) + (q1_2 < 0.5*vdd) + (q1_3 > 0.5*vdd) + (q1_4 < 0.5*vdd) + (q1_5 > 0.5*vdd) + (q1_6 < 0.5*vdd) + (q1_7 > 0.5*vdd) + (q1_8 < 0.5*vdd) + (q1_9 > 0.5*vdd) + (q1_10 < 0.5*vdd) + (q1_11 > 0.5*vdd) + (q1_12 < 0.5*vdd) + (q1_13 > 0.5*vdd) + (q1_14 < 0.5*vdd) + (q1_15 > 0.5*vdd) + (q2_0 < 0.5*vdd) + (q2_1 < 0.5*vdd) + (q2_2 < 0.5*vdd) + (q2_3 > 0.5*vdd) + (q2_4 < 0.5*vdd) + (q2_5 > 0.5*vdd) + (q2_6 < 0.5*vdd) + (q2_7 > 0.5*vdd) + (q2_8 < 0.5*vdd) + (q2_9 > 0.5*vdd) + (q2_10 < 0.5*vdd) + (q2_11 > 0.5*vdd) + (q2_12 < 0.5*vdd) + (q2_13 > 0.5*vdd) + (q2_14 < 0.5*vdd) + (q2_15 > 0.5*vdd) + (q3_0 > 0.5*vdd) + (q3_1 < 0.5*vdd) + (q3_2 < 0.5*vdd) + (q3_3 > 0.5*vdd) + (q3_4 < 0.5*vdd) + (q3_5 > 0.5*vdd) + (q3_6 < 0.5*vdd) + (q3_7 > 0.5*vdd) + (q3_8 < 0.5*vdd) + (q3_9 > 0.5*vdd) + (q3_10 < 0.5*vdd) + (q3_11 > 0.5*vdd) + (q3_12 < 0.5*vdd) + (q3_13 > 0.5*vdd) + (q3_14 < 0.5*vdd) + (q3_15 > 0.5*vdd) + (q4_0 < 0.5*vdd) + (q4_1 < 0.5*vdd) + (q4_2 < 0.5*vdd) + (q4_3 > 0.5*vdd) + (q4_4 < 0.5*vdd) + (q4_5 > 0.5*vdd) + (q4_6 < 0.5*vdd) + (q4_7 > 0.5*vdd) + (q4_8 < 0.5*vdd) + (q4_9 > 0.5*vdd) + (q4_10 < 0.5*vdd) + (q4_11 > 0.5*vdd) + (q4_12 < 0.5*vdd) + (q4_13 > 0.5*vdd) + (q4_14 < 0.5*vdd) + (q4_15 > 0.5*vdd) + (q5_0 < 0.5*vdd) + (q5_1 > 0.5*vdd) + (q5_2 < 0.5*vdd) + (q5_3 > 0.5*vdd) + (q5_4 < 0.5*vdd) + (q5_5 > 0.5*vdd) + (q5_6 < 0.5*vdd) + (q5_7 > 0.5*vdd) + (q5_8 < 0.5*vdd) + (q5_9 > 0.5*vdd) + (q5_10 < 0.5*vdd) + (q5_11 > 0.5*vdd) + (q5_12 < 0.5*vdd) + (q5_13 > 0.5*vdd) + (q5_14 < 0.5*vdd) + (q5_15 > 0.5*vdd) + (q6_0 < 0.5*vdd) + (q6_1 < 0.5*vdd) + (q6_2 < 0.5*vdd) + (q6_3 > 0.5*vdd) + (q6_4 < 0.5*vdd) + (q6_5 > 0.5*vdd) + (q6_6 < 0.5*vdd) + (q6_7 > 0.5*vdd) + (q6_8 < 0.5*vdd) + (q6_9 > 0.5*vdd) + (q6_10 < 0.5*vdd) + (q6_11 > 0.5*vdd) + (q6_12 < 0.5*vdd) + (q6_13 > 0.5*vdd) + (q6_14 < 0.5*vdd) + (q6_15 > 0.5*vdd) + (q7_0 < 0.5*vdd) + (q7_1 < 0.5*vdd) + (q7_2 < 0.5*vdd) + (q7_3 > 0.5*vdd) + (q7_4 < 0.5*vdd) + (q7_5 > 0.5*vdd) + (q7_6 < 0.5*vdd) + (q7_7 > 0.5*vdd) + (q7_8 < 0.5*vdd) + (q7_9 > 0.5*vdd) + (q7_10 < 0.5*vdd) + (q7_11 > 0.5*vdd) + (q7_12 < 0.5*vdd) + (q7_13 > 0.5*vdd) + (q7_14 < 0.5*vdd) + (q7_15 > 0.5*vdd)'
.meas tran wwl_rise_ns param='1e9*min(min(rise2,rise4),rise6)'
.meas tran wwl_rise_max_ns param='1e9*max(max(rise2,rise4),rise6)'
.meas tran wwlb_rise_ns param='1e9*min(rise3,rise5)'
.meas tran wwlb_rise_max_ns param='1e9*max(rise3,rise5)'
.meas tran vvss_settle_rise_ns param='1e9*max(max(tv2-40n,tv4-80n),tv6-120n)'
.meas tran vvss_settle_fall_ns param='1e9*max(max(tv3-60n,tv5-100n),tv7-140n)'
.meas tran vvss_lead_ns param='1e9*min(min(min(min(tw2-tv2,tw3-tv3),tw4-tv4),tw5-tv5),tw6-tv6)'
.meas tran vvss_write_drop_mv param='1e3*(vdd-min(min(vmin2,vmin4),vmin6))'
.meas tran vvss_read_rise_mv param='1e3*(vpk1-vbase1)'
.meas tran rbl_at_wlen_v param='max(max(max(max(rblat2,rblat3),rblat4),rblat5),rblat6)'
.meas tran rbl_fall_ns param='1e9*max(max(max(max(rblfall2,rblfall3),rblfall4),rblfall5),rblfall6)'
.meas tran rbl_peak_v param='max(max(max(max(rblpk2,rblpk3),rblpk4),rblpk5),rblpk6)'
.meas tran hs_q_min_v param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(qmin3_1,qmin3_2),qmin3_4),qmin3_6),qmin3_8),qmin3_10),qmin3_12),qmin3_14),qmin5_0),qmin5_2),qmin5_4),qmin5_6),qmin5_8),qmin5_10),qmin5_12),qmin5_14)'
.meas tran hs_qb_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(qbmax2_1,qbmax2_2),qbmax2_4),qbmax2_6),qbmax2_8),qbmax2_10),qbmax2_12),qbmax2_14),qbmax4_1),qbmax4_2),qbmax4_4),qbmax4_6),qbmax4_8),qbmax4_10),qbmax4_12),qbmax4_14),qbmax6_0),qbmax6_2),qbmax6_4),qbmax6_6),qbmax6_8),qbmax6_10),qbmax6_12),qbmax6_14)'
.meas tran write_line_idle_v param='max(idle1,idle7)'

.end
