* Kensel row decoder, drawn and extracted, with its rows loaded as in the array: WLEN to WL

VDD VDD 0 {vdd}
VSS VSS 0 0

* address steps 5, 3, 4, 7, 8, 15, 0, 5 every 6 ns, WLEN high from 1.5 to 4.5 ns into each step;
* 0.2 ns edges through 1 kOhm
VA2 A2_IN 0 PWL(0 {vdd} 7n {vdd} 7.2n 0 13n 0 13.2n {vdd} 19n {vdd} 19.2n 0 25n 0 25.2n {vdd} 31n {vdd} 31.2n 0 37n 0 37.2n {vdd})
RA2 A2_IN A2 1k
VA3 A3_IN 0 PWL(0 0 1n 0 1.2n {vdd} 7n {vdd} 7.2n 0 13n 0 13.2n {vdd} 19n {vdd} 19.2n 0 25n 0 25.2n {vdd} 31n {vdd} 31.2n 0)
RA3 A3_IN A3 1k
VA4 A4_IN 0 PWL(0 {vdd} 1n {vdd} 1.2n 0 7n 0 7.2n {vdd} 19n {vdd} 19.2n 0 25n 0 25.2n {vdd} 31n {vdd} 31.2n 0 37n 0 37.2n {vdd})
RA4 A4_IN A4 1k
VA5 A5_IN 0 PWL(0 0 19n 0 19.2n {vdd} 31n {vdd} 31.2n 0)
RA5 A5_IN A5 1k
VWLEN WLEN_IN 0 PWL(0 0
+ 2.5n 0 2.7n {vdd} 5.5n {vdd} 5.7n 0
+ 8.5n 0 8.7n {vdd} 11.5n {vdd} 11.7n 0
+ 14.5n 0 14.7n {vdd} 17.5n {vdd} 17.7n 0
+ 20.5n 0 20.7n {vdd} 23.5n {vdd} 23.7n 0
+ 26.5n 0 26.7n {vdd} 29.5n {vdd} 29.7n 0
+ 32.5n 0 32.7n {vdd} 35.5n {vdd} 35.7n 0
+ 38.5n 0 38.7n {vdd} 41.5n {vdd} 41.7n 0
+ )
RWLEN WLEN_IN WLEN 1k

XDUT A2 A3 A4 A5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS kensel_rowdec

* row wire: 1.46 fF of drawn WL across each of the 16 columns and the replica; the replica's cell,
* and on the rows that the bench never selects the 16 data cells too, as 0.82 fF of WL load a cell
* (the charge into a cell's WL over a rise at tt, cells of both states)
.param cwire = 17 * 1.46f
.param ccell = 0.82f
CWL0 WL0 VSS {cwire + ccell}
CWL1 WL1 VSS {cwire + 17 * ccell}
CWL2 WL2 VSS {cwire + 17 * ccell}
CWL3 WL3 VSS {cwire + ccell}
CWL4 WL4 VSS {cwire + ccell}
CWL5 WL5 VSS {cwire + ccell}
CWL6 WL6 VSS {cwire + 17 * ccell}
CWL7 WL7 VSS {cwire + ccell}
CWL8 WL8 VSS {cwire + ccell}
CWL9 WL9 VSS {cwire + 17 * ccell}
CWL10 WL10 VSS {cwire + 17 * ccell}
CWL11 WL11 VSS {cwire + 17 * ccell}
CWL12 WL12 VSS {cwire + 17 * ccell}
CWL13 WL13 VSS {cwire + 17 * ccell}
CWL14 WL14 VSS {cwire + 17 * ccell}
CWL15 WL15 VSS {cwire + ccell}

* the 16 cells of each selected row in the checkerboard, on 16 bit lines precharged through 20 kOhm
XC0_0 WL0 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC0_1 WL0 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC0_2 WL0 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC0_3 WL0 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC0_4 WL0 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC0_5 WL0 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC0_6 WL0 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC0_7 WL0 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC0_8 WL0 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC0_9 WL0 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC0_10 WL0 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC0_11 WL0 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC0_12 WL0 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC0_13 WL0 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC0_14 WL0 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC0_15 WL0 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
XC3_0 WL3 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC3_1 WL3 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC3_2 WL3 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC3_3 WL3 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC3_4 WL3 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC3_5 WL3 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC3_6 WL3 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC3_7 WL3 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC3_8 WL3 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC3_9 WL3 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC3_10 WL3 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC3_11 WL3 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC3_12 WL3 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC3_13 WL3 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC3_14 WL3 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC3_15 WL3 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
XC4_0 WL4 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC4_1 WL4 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC4_2 WL4 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC4_3 WL4 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC4_4 WL4 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC4_5 WL4 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC4_6 WL4 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC4_7 WL4 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC4_8 WL4 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC4_9 WL4 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC4_10 WL4 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC4_11 WL4 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC4_12 WL4 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC4_13 WL4 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC4_14 WL4 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC4_15 WL4 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
XC5_0 WL5 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC5_1 WL5 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC5_2 WL5 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC5_3 WL5 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC5_4 WL5 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC5_5 WL5 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC5_6 WL5 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC5_7 WL5 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC5_8 WL5 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC5_9 WL5 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC5_10 WL5 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC5_11 WL5 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC5_12 WL5 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC5_13 WL5 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC5_14 WL5 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC5_15 WL5 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
XC7_0 WL7 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC7_1 WL7 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC7_2 WL7 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC7_3 WL7 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC7_4 WL7 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC7_5 WL7 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC7_6 WL7 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC7_7 WL7 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC7_8 WL7 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC7_9 WL7 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC7_10 WL7 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC7_11 WL7 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC7_12 WL7 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC7_13 WL7 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC7_14 WL7 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC7_15 WL7 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
XC8_0 WL8 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC8_1 WL8 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC8_2 WL8 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC8_3 WL8 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC8_4 WL8 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC8_5 WL8 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC8_6 WL8 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC8_7 WL8 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC8_8 WL8 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC8_9 WL8 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC8_10 WL8 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC8_11 WL8 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC8_12 WL8 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC8_13 WL8 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC8_14 WL8 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC8_15 WL8 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
XC15_0 WL15 VSS VSS VSS RBL0 VDD VSS kensel_bitcell
XC15_1 WL15 VSS VSS VSS RBL1 VDD VSS kensel_bitcell
XC15_2 WL15 VSS VSS VSS RBL2 VDD VSS kensel_bitcell
XC15_3 WL15 VSS VSS VSS RBL3 VDD VSS kensel_bitcell
XC15_4 WL15 VSS VSS VSS RBL4 VDD VSS kensel_bitcell
XC15_5 WL15 VSS VSS VSS RBL5 VDD VSS kensel_bitcell
XC15_6 WL15 VSS VSS VSS RBL6 VDD VSS kensel_bitcell
XC15_7 WL15 VSS VSS VSS RBL7 VDD VSS kensel_bitcell
XC15_8 WL15 VSS VSS VSS RBL8 VDD VSS kensel_bitcell
XC15_9 WL15 VSS VSS VSS RBL9 VDD VSS kensel_bitcell
XC15_10 WL15 VSS VSS VSS RBL10 VDD VSS kensel_bitcell
XC15_11 WL15 VSS VSS VSS RBL11 VDD VSS kensel_bitcell
XC15_12 WL15 VSS VSS VSS RBL12 VDD VSS kensel_bitcell
XC15_13 WL15 VSS VSS VSS RBL13 VDD VSS kensel_bitcell
XC15_14 WL15 VSS VSS VSS RBL14 VDD VSS kensel_bitcell
XC15_15 WL15 VSS VSS VSS RBL15 VDD VSS kensel_bitcell
RPRE0 RBL0 VDD 20k
CRBL0 RBL0 VSS 15f
RPRE1 RBL1 VDD 20k
CRBL1 RBL1 VSS 15f
RPRE2 RBL2 VDD 20k
CRBL2 RBL2 VSS 15f
RPRE3 RBL3 VDD 20k
CRBL3 RBL3 VSS 15f
RPRE4 RBL4 VDD 20k
CRBL4 RBL4 VSS 15f
RPRE5 RBL5 VDD 20k
CRBL5 RBL5 VSS 15f
RPRE6 RBL6 VDD 20k
CRBL6 RBL6 VSS 15f
RPRE7 RBL7 VDD 20k
CRBL7 RBL7 VSS 15f
RPRE8 RBL8 VDD 20k
CRBL8 RBL8 VSS 15f
RPRE9 RBL9 VDD 20k
CRBL9 RBL9 VSS 15f
RPRE10 RBL10 VDD 20k
CRBL10 RBL10 VSS 15f
RPRE11 RBL11 VDD 20k
CRBL11 RBL11 VSS 15f
RPRE12 RBL12 VDD 20k
CRBL12 RBL12 VSS 15f
RPRE13 RBL13 VDD 20k
CRBL13 RBL13 VSS 15f
RPRE14 RBL14 VDD 20k
CRBL14 RBL14 VSS 15f
RPRE15 RBL15 VDD 20k
CRBL15 RBL15 VSS 15f
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd} v(xc0_1.q)={vdd} v(xc0_1.qb)=0 v(xc0_2.q)=0 v(xc0_2.qb)={vdd} v(xc0_3.q)={vdd} v(xc0_3.qb)=0 v(xc0_4.q)=0 v(xc0_4.qb)={vdd} v(xc0_5.q)={vdd} v(xc0_5.qb)=0 v(xc0_6.q)=0 v(xc0_6.qb)={vdd} v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc0_8.q)=0 v(xc0_8.qb)={vdd} v(xc0_9.q)={vdd} v(xc0_9.qb)=0 v(xc0_10.q)=0 v(xc0_10.qb)={vdd} v(xc0_11.q)={vdd} v(xc0_11.qb)=0 v(xc0_12.q)=0 v(xc0_12.qb)={vdd} v(xc0_13.q)={vdd} v(xc0_13.qb)=0 v(xc0_14.q)=0 v(xc0_14.qb)={vdd} v(xc0_15.q)={vdd} v(xc0_15.qb)=0
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0 v(xc3_1.q)=0 v(xc3_1.qb)={vdd} v(xc3_2.q)={vdd} v(xc3_2.qb)=0 v(xc3_3.q)=0 v(xc3_3.qb)={vdd} v(xc3_4.q)={vdd} v(xc3_4.qb)=0 v(xc3_5.q)=0 v(xc3_5.qb)={vdd} v(xc3_6.q)={vdd} v(xc3_6.qb)=0 v(xc3_7.q)=0 v(xc3_7.qb)={vdd}
.ic v(xc3_8.q)={vdd} v(xc3_8.qb)=0 v(xc3_9.q)=0 v(xc3_9.qb)={vdd} v(xc3_10.q)={vdd} v(xc3_10.qb)=0 v(xc3_11.q)=0 v(xc3_11.qb)={vdd} v(xc3_12.q)={vdd} v(xc3_12.qb)=0 v(xc3_13.q)=0 v(xc3_13.qb)={vdd} v(xc3_14.q)={vdd} v(xc3_14.qb)=0 v(xc3_15.q)=0 v(xc3_15.qb)={vdd}
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vdd} v(xc4_1.q)={vdd} v(xc4_1.qb)=0 v(xc4_2.q)=0 v(xc4_2.qb)={vdd} v(xc4_3.q)={vdd} v(xc4_3.qb)=0 v(xc4_4.q)=0 v(xc4_4.qb)={vdd} v(xc4_5.q)={vdd} v(xc4_5.qb)=0 v(xc4_6.q)=0 v(xc4_6.qb)={vdd} v(xc4_7.q)={vdd} v(xc4_7.qb)=0
.ic v(xc4_8.q)=0 v(xc4_8.qb)={vdd} v(xc4_9.q)={vdd} v(xc4_9.qb)=0 v(xc4_10.q)=0 v(xc4_10.qb)={vdd} v(xc4_11.q)={vdd} v(xc4_11.qb)=0 v(xc4_12.q)=0 v(xc4_12.qb)={vdd} v(xc4_13.q)={vdd} v(xc4_13.qb)=0 v(xc4_14.q)=0 v(xc4_14.qb)={vdd} v(xc4_15.q)={vdd} v(xc4_15.qb)=0
.ic v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc5_1.q)=0 v(xc5_1.qb)={vdd} v(xc5_2.q)={vdd} v(xc5_2.qb)=0 v(xc5_3.q)=0 v(xc5_3.qb)={vdd} v(xc5_4.q)={vdd} v(xc5_4.qb)=0 v(xc5_5.q)=0 v(xc5_5.qb)={vdd} v(xc5_6.q)={vdd} v(xc5_6.qb)=0 v(xc5_7.q)=0 v(xc5_7.qb)={vdd}
.ic v(xc5_8.q)={vdd} v(xc5_8.qb)=0 v(xc5_9.q)=0 v(xc5_9.qb)={vdd} v(xc5_10.q)={vdd} v(xc5_10.qb)=0 v(xc5_11.q)=0 v(xc5_11.qb)={vdd} v(xc5_12.q)={vdd} v(xc5_12.qb)=0 v(xc5_13.q)=0 v(xc5_13.qb)={vdd} v(xc5_14.q)={vdd} v(xc5_14.qb)=0 v(xc5_15.q)=0 v(xc5_15.qb)={vdd}
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0 v(xc7_1.q)=0 v(xc7_1.qb)={vdd} v(xc7_2.q)={vdd} v(xc7_2.qb)=0 v(xc7_3.q)=0 v(xc7_3.qb)={vdd} v(xc7_4.q)={vdd} v(xc7_4.qb)=0 v(xc7_5.q)=0 v(xc7_5.qb)={vdd} v(xc7_6.q)={vdd} v(xc7_6.qb)=0 v(xc7_7.q)=0 v(xc7_7.qb)={vdd}
.ic v(xc7_8.q)={vdd} v(xc7_8.qb)=0 v(xc7_9.q)=0 v(xc7_9.qb)={vdd} v(xc7_10.q)={vdd} v(xc7_10.qb)=0 v(xc7_11.q)=0 v(xc7_11.qb)={vdd} v(xc7_12.q)={vdd} v(xc7_12.qb)=0 v(xc7_13.q)=0 v(xc7_13.qb)={vdd} v(xc7_14.q)={vdd} v(xc7_14.qb)=0 v(xc7_15.q)=0 v(xc7_15.qb)={vdd}
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vdd} v(xc8_1.q)={vdd} v(xc8_1.qb)=0 v(xc8_2.q)=0 v(xc8_2.qb)={vdd} v(xc8_3.q)={vdd} v(xc8_3.qb)=0 v(xc8_4.q)=0 v(xc8_4.qb)={vdd} v(xc8_5.q)={vdd} v(xc8_5.qb)=0 v(xc8_6.q)=0 v(xc8_6.qb)={vdd} v(xc8_7.q)={vdd} v(xc8_7.qb)=0
.ic v(xc8_8.q)=0 v(xc8_8.qb)={vdd} v(xc8_9.q)={vdd} v(xc8_9.qb)=0 v(xc8_10.q)=0 v(xc8_10.qb)={vdd} v(xc8_11.q)={vdd} v(xc8_11.qb)=0 v(xc8_12.q)=0 v(xc8_12.qb)={vdd} v(xc8_13.q)={vdd} v(xc8_13.qb)=0 v(xc8_14.q)=0 v(xc8_14.qb)={vdd} v(xc8_15.q)={vdd} v(xc8_15.qb)=0
.ic v(xc15_0.q)={vdd} v(xc15_0.qb)=0 v(xc15_1.q)=0 v(xc15_1.qb)={vdd} v(xc15_2.q)={vdd} v(xc15_2.qb)=0 v(xc15_3.q)=0 v(xc15_3.qb)={vdd} v(xc15_4.q)={vdd} v(xc15_4.qb)=0 v(xc15_5.q)=0 v(xc15_5.qb)={vdd} v(xc15_6.q)={vdd} v(xc15_6.qb)=0 v(xc15_7.q)=0 v(xc15_7.qb)={vdd}
.ic v(xc15_8.q)={vdd} v(xc15_8.qb)=0 v(xc15_9.q)=0 v(xc15_9.qb)={vdd} v(xc15_10.q)={vdd} v(xc15_10.qb)=0 v(xc15_11.q)=0 v(xc15_11.qb)={vdd} v(xc15_12.q)={vdd} v(xc15_12.qb)=0 v(xc15_13.q)=0 v(xc15_13.qb)={vdd} v(xc15_14.q)={vdd} v(xc15_14.qb)=0 v(xc15_15.q)=0 v(xc15_15.qb)={vdd}

.include ../spice/kensel_bitcell.spice

.options klu bypass=1
.tran 0.05n 43n

.save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* WLEN at VDD/2 to the selected WL at VDD/2, each step
.meas tran rise0 trig v(WLEN) val='vdd/2' rise=1 targ v(WL3) val='vdd/2' rise=1 td=1n
.meas tran fall0 trig v(WLEN) val='vdd/2' fall=1 targ v(WL3) val='vdd/2' fall=1 td=5n
.meas tran rise1 trig v(WLEN) val='vdd/2' rise=2 targ v(WL4) val='vdd/2' rise=1 td=7n
.meas tran fall1 trig v(WLEN) val='vdd/2' fall=2 targ v(WL4) val='vdd/2' fall=1 td=11n
.meas tran rise2 trig v(WLEN) val='vdd/2' rise=3 targ v(WL7) val='vdd/2' rise=1 td=13n
.meas tran fall2 trig v(WLEN) val='vdd/2' fall=3 targ v(WL7) val='vdd/2' fall=1 td=17n
.meas tran rise3 trig v(WLEN) val='vdd/2' rise=4 targ v(WL8) val='vdd/2' rise=1 td=19n
.meas tran fall3 trig v(WLEN) val='vdd/2' fall=4 targ v(WL8) val='vdd/2' fall=1 td=23n
.meas tran rise4 trig v(WLEN) val='vdd/2' rise=5 targ v(WL15) val='vdd/2' rise=1 td=25n
.meas tran fall4 trig v(WLEN) val='vdd/2' fall=5 targ v(WL15) val='vdd/2' fall=1 td=29n
.meas tran rise5 trig v(WLEN) val='vdd/2' rise=6 targ v(WL0) val='vdd/2' rise=1 td=31n
.meas tran fall5 trig v(WLEN) val='vdd/2' fall=6 targ v(WL0) val='vdd/2' fall=1 td=35n
.meas tran rise6 trig v(WLEN) val='vdd/2' rise=7 targ v(WL5) val='vdd/2' rise=1 td=37n
.meas tran fall6 trig v(WLEN) val='vdd/2' fall=7 targ v(WL5) val='vdd/2' fall=1 td=41n
.meas tran wl_rise_ns param='1e9 * max(max(max(rise0,rise1),max(rise2,rise3)),max(max(rise4,rise5),rise6))'
.meas tran wl_fall_ns param='1e9 * max(max(max(fall0,fall1),max(fall2,fall3)),max(max(fall4,fall5),fall6))'

.end
