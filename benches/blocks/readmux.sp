* Kensel read mux bench: every select, SO both ways, latch open and closed

VDD vdd 0 {vdd}

* sense stages: skewed inverter from a PWL RBL through 1 kOhm, 5 fF of wire
.subckt sense RBL SO VDD VSS
XMP SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sense
VRBL0 rbl0s 0 pwl(
+ 0n {vdd}  2.5n {vdd}  2.7n 0  6.5n 0  6.7n {vdd}  10n {vdd}  10.2n 0  12.5n 0
+ 12.7n {vdd}  16.5n {vdd}  16.7n 0  18n 0  18.2n {vdd}  20.5n {vdd}  20.7n 0  22.5n 0
+ 22.7n {vdd}  26.5n {vdd}  26.7n 0  30n 0  30.2n {vdd}  32.5n {vdd}  32.7n 0  36.5n 0
+ 36.7n {vdd}  38n {vdd}  38.2n 0  42.5n 0  42.7n {vdd}  46.5n {vdd}  46.7n 0  50n 0
+ 50.2n {vdd}  52.5n {vdd}  52.7n 0  56.5n 0  56.7n {vdd}  58n {vdd}  58.2n 0  62.5n 0
+ 62.7n {vdd}  66.5n {vdd}  66.7n 0  70n 0  70.2n {vdd}  72.5n {vdd}  72.7n 0  76.5n 0
+ 76.7n {vdd}  78n {vdd}  78.2n 0)
RRBL0 rbl0s rbl0 1k
XS0 rbl0 so0 vdd 0 sense
CSO0 so0 0 5f
VRBL1 rbl1s 0 pwl(
+ 0n 0  2.5n 0  2.7n {vdd}  6.5n {vdd}  6.7n 0  10n 0  10.2n {vdd}  12.5n {vdd}
+ 12.7n 0  16.5n 0  16.7n {vdd}  18n {vdd}  18.2n 0  20.5n 0  20.7n {vdd}  22.5n {vdd}
+ 22.7n 0  26.5n 0  26.7n {vdd}  30n {vdd}  30.2n 0  32.5n 0  32.7n {vdd}  36.5n {vdd}
+ 36.7n 0  38n 0  38.2n {vdd}  40.5n {vdd}  40.7n 0  42.5n 0  42.7n {vdd}  46.5n {vdd}
+ 46.7n 0  50n 0  50.2n {vdd}  52.5n {vdd}  52.7n 0  56.5n 0  56.7n {vdd}  58n {vdd}
+ 58.2n 0  62.5n 0  62.7n {vdd}  66.5n {vdd}  66.7n 0  70n 0  70.2n {vdd}  72.5n {vdd}
+ 72.7n 0  76.5n 0  76.7n {vdd}  78n {vdd}  78.2n 0)
RRBL1 rbl1s rbl1 1k
XS1 rbl1 so1 vdd 0 sense
CSO1 so1 0 5f
VRBL2 rbl2s 0 pwl(
+ 0n 0  2.5n 0  2.7n {vdd}  6.5n {vdd}  6.7n 0  10n 0  10.2n {vdd}  12.5n {vdd}
+ 12.7n 0  16.5n 0  16.7n {vdd}  18n {vdd}  18.2n 0  22.5n 0  22.7n {vdd}  26.5n {vdd}
+ 26.7n 0  30n 0  30.2n {vdd}  32.5n {vdd}  32.7n 0  36.5n 0  36.7n {vdd}  38n {vdd}
+ 38.2n 0  40.5n 0  40.7n {vdd}  42.5n {vdd}  42.7n 0  46.5n 0  46.7n {vdd}  50n {vdd}
+ 50.2n 0  52.5n 0  52.7n {vdd}  56.5n {vdd}  56.7n 0  58n 0  58.2n {vdd}  60.5n {vdd}
+ 60.7n 0  62.5n 0  62.7n {vdd}  66.5n {vdd}  66.7n 0  70n 0  70.2n {vdd}  72.5n {vdd}
+ 72.7n 0  76.5n 0  76.7n {vdd}  78n {vdd}  78.2n 0)
RRBL2 rbl2s rbl2 1k
XS2 rbl2 so2 vdd 0 sense
CSO2 so2 0 5f
VRBL3 rbl3s 0 pwl(
+ 0n 0  2.5n 0  2.7n {vdd}  6.5n {vdd}  6.7n 0  10n 0  10.2n {vdd}  12.5n {vdd}
+ 12.7n 0  16.5n 0  16.7n {vdd}  18n {vdd}  18.2n 0  22.5n 0  22.7n {vdd}  26.5n {vdd}
+ 26.7n 0  30n 0  30.2n {vdd}  32.5n {vdd}  32.7n 0  36.5n 0  36.7n {vdd}  38n {vdd}
+ 38.2n 0  42.5n 0  42.7n {vdd}  46.5n {vdd}  46.7n 0  50n 0  50.2n {vdd}  52.5n {vdd}
+ 52.7n 0  56.5n 0  56.7n {vdd}  58n {vdd}  58.2n 0  60.5n 0  60.7n {vdd}  62.5n {vdd}
+ 62.7n 0  66.5n 0  66.7n {vdd}  70n {vdd}  70.2n 0  72.5n 0  72.7n {vdd}  76.5n {vdd}
+ 76.7n 0  78n 0  78.2n {vdd})
RRBL3 rbl3s rbl3 1k
XS3 rbl3 so3 vdd 0 sense
CSO3 so3 0 5f

* select p for 20 ns each, changed while RLAT is low
VCS0 cs0s 0 pwl(
+ 0n {vdd}  20n {vdd}  20.2n 0)
RCS0 cs0s cs0 1k
VCS1 cs1s 0 pwl(
+ 0n 0  20n 0  20.2n {vdd}  40n {vdd}  40.2n 0)
RCS1 cs1s cs1 1k
VCS2 cs2s 0 pwl(
+ 0n 0  40n 0  40.2n {vdd}  60n {vdd}  60.2n 0)
RCS2 cs2s cs2 1k
VCS3 cs3s 0 pwl(
+ 0n 0  60n 0  60.2n {vdd})
RCS3 cs3s cs3 1k

VRLAT rlats 0 pwl(
+ 0n 0  1n 0  1.2n {vdd}  5n {vdd}  5.2n 0  11n 0  11.2n {vdd}  15n {vdd}
+ 15.2n 0  21n 0  21.2n {vdd}  25n {vdd}  25.2n 0  31n 0  31.2n {vdd}  35n {vdd}
+ 35.2n 0  41n 0  41.2n {vdd}  45n {vdd}  45.2n 0  51n 0  51.2n {vdd}  55n {vdd}
+ 55.2n 0  61n 0  61.2n {vdd}  65n {vdd}  65.2n 0  71n 0  71.2n {vdd}  75n {vdd}
+ 75.2n 0)
RRLAT rlats rlat 1k
BRLATB rlatbs 0 V = {vdd} - v(rlats)
RRLATB rlatbs rlatb 1k

XDUT so0 so1 so2 so3 cs0 cs1 cs2 cs3 rlat rlatb q vdd 0 kensel_readmux

* Q load: flop D input and 20 fF
XFF 0 q 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ q 0 20f

* expected Q, 1 or 0, at the samples
VEXP qexp 0 pwl(
+ 0n 0  14.3n 0  14.5n 1  24.3n 1  24.5n 0  34.3n 0  34.5n 1  44.3n 1
+ 44.5n 0  54.3n 0  54.5n 1  64.3n 1  64.5n 0  74.3n 0  74.5n 1)
Bbad bad 0 V = v(qexp)*u({0.9*vdd} - v(q)) + (1 - v(qexp))*u(v(q) - {0.1*vdd})

.tran 0.05n 81n
.save v(so0) v(so1) v(so2) v(so3) v(q) v(bad)

* SO of the selected column at 50% to Q at 50%, latch open
.meas tran dr0 trig v(so0) val={0.5*vdd} td=2.4n rise=1 targ v(q) val={0.5*vdd} td=2.4n fall=1
.meas tran df0 trig v(so0) val={0.5*vdd} td=12.4n fall=1 targ v(q) val={0.5*vdd} td=12.4n rise=1
.meas tran dr1 trig v(so1) val={0.5*vdd} td=22.4n rise=1 targ v(q) val={0.5*vdd} td=22.4n fall=1
.meas tran df1 trig v(so1) val={0.5*vdd} td=32.4n fall=1 targ v(q) val={0.5*vdd} td=32.4n rise=1
.meas tran dr2 trig v(so2) val={0.5*vdd} td=42.4n rise=1 targ v(q) val={0.5*vdd} td=42.4n fall=1
.meas tran df2 trig v(so2) val={0.5*vdd} td=52.4n fall=1 targ v(q) val={0.5*vdd} td=52.4n rise=1
.meas tran dr3 trig v(so3) val={0.5*vdd} td=62.4n rise=1 targ v(q) val={0.5*vdd} td=62.4n fall=1
.meas tran df3 trig v(so3) val={0.5*vdd} td=72.4n fall=1 targ v(q) val={0.5*vdd} td=72.4n rise=1

* samples late in each open phase and while closed
.meas tran e00 find v(bad) at=4.8n
.meas tran e01 find v(bad) at=9.5n
.meas tran e02 find v(bad) at=14.8n
.meas tran e03 find v(bad) at=19.5n
.meas tran e10 find v(bad) at=24.8n
.meas tran e11 find v(bad) at=29.5n
.meas tran e12 find v(bad) at=34.8n
.meas tran e13 find v(bad) at=39.5n
.meas tran e20 find v(bad) at=44.8n
.meas tran e21 find v(bad) at=49.5n
.meas tran e22 find v(bad) at=54.8n
.meas tran e23 find v(bad) at=59.5n
.meas tran e30 find v(bad) at=64.8n
.meas tran e31 find v(bad) at=69.5n
.meas tran e32 find v(bad) at=74.8n
.meas tran e33 find v(bad) at=79.5n

* Q while RLAT is low
.meas tran hx00 max v(q) from=5.5n to=11n
.meas tran hn00 min v(q) from=5.5n to=11n
.meas tran hx01 max v(q) from=15.5n to=21n
.meas tran hn01 min v(q) from=15.5n to=21n
.meas tran hx10 max v(q) from=25.5n to=31n
.meas tran hn10 min v(q) from=25.5n to=31n
.meas tran hx11 max v(q) from=35.5n to=41n
.meas tran hn11 min v(q) from=35.5n to=41n
.meas tran hx20 max v(q) from=45.5n to=51n
.meas tran hn20 min v(q) from=45.5n to=51n
.meas tran hx21 max v(q) from=55.5n to=61n
.meas tran hn21 min v(q) from=55.5n to=61n
.meas tran hx30 max v(q) from=65.5n to=71n
.meas tran hn30 min v(q) from=65.5n to=71n
.meas tran hx31 max v(q) from=75.5n to=81n
.meas tran hn31 min v(q) from=75.5n to=81n

.meas tran so_to_q_ns param='1e9*max(max(max(dr0,dr1),max(dr2,dr3)),max(max(df0,df1),max(df2,df3)))'
.meas tran mux_errors param='e00+e01+e02+e03+e10+e11+e12+e13+e20+e21+e22+e23+e30+e31+e32+e33'
.meas tran hold_mv param='1e3*max(max(max(hx00-hn00,hx01-hn01),max(hx10-hn10,hx11-hn11)),max(max(hx20-hn20,hx21-hn21),max(hx30-hn30,hx31-hn31)))'

.end
