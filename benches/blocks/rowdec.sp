* Kensel row decoder bench: 16 addresses, 16 cell gates and 20 fF on each WL

.options klu bypass=1

VDD vdd 0 {vdd}
VROW vrow 0 {vdd}

* address steps 15, 0, 1 .. 15 at 8 ns; WLEN pulse about 1.1 ns after it
VA2 a2s 0 pwl(
+ 0n {vdd}  0.4n {vdd}  0.6n 0  8.4n 0  8.6n {vdd}  16.4n {vdd}  16.6n 0  24.4n 0
+ 24.6n {vdd}  32.4n {vdd}  32.6n 0  40.4n 0  40.6n {vdd}  48.4n {vdd}  48.6n 0  56.4n 0
+ 56.6n {vdd}  64.4n {vdd}  64.6n 0  72.4n 0  72.6n {vdd}  80.4n {vdd}  80.6n 0  88.4n 0
+ 88.6n {vdd}  96.4n {vdd}  96.6n 0  104.4n 0  104.6n {vdd}  112.4n {vdd}  112.6n 0  120.4n 0
+ 120.6n {vdd})
RA2 a2s a2 1k
VA3 a3s 0 pwl(
+ 0n {vdd}  0.4n {vdd}  0.6n 0  16.4n 0  16.6n {vdd}  32.4n {vdd}  32.6n 0  48.4n 0
+ 48.6n {vdd}  64.4n {vdd}  64.6n 0  80.4n 0  80.6n {vdd}  96.4n {vdd}  96.6n 0  112.4n 0
+ 112.6n {vdd})
RA3 a3s a3 1k
VA4 a4s 0 pwl(
+ 0n {vdd}  0.4n {vdd}  0.6n 0  32.4n 0  32.6n {vdd}  64.4n {vdd}  64.6n 0  96.4n 0
+ 96.6n {vdd})
RA4 a4s a4 1k
VA5 a5s 0 pwl(
+ 0n {vdd}  0.4n {vdd}  0.6n 0  64.4n 0  64.6n {vdd})
RA5 a5s a5 1k
VEN wlens 0 pwl(
+ 0n 0  1.6n 0  1.8n {vdd}  5n {vdd}  5.2n 0  9.6n 0  9.8n {vdd}  13n {vdd}
+ 13.2n 0  17.6n 0  17.8n {vdd}  21n {vdd}  21.2n 0  25.6n 0  25.8n {vdd}  29n {vdd}
+ 29.2n 0  33.6n 0  33.8n {vdd}  37n {vdd}  37.2n 0  41.6n 0  41.8n {vdd}  45n {vdd}
+ 45.2n 0  49.6n 0  49.8n {vdd}  53n {vdd}  53.2n 0  57.6n 0  57.8n {vdd}  61n {vdd}
+ 61.2n 0  65.6n 0  65.8n {vdd}  69n {vdd}  69.2n 0  73.6n 0  73.8n {vdd}  77n {vdd}
+ 77.2n 0  81.6n 0  81.8n {vdd}  85n {vdd}  85.2n 0  89.6n 0  89.8n {vdd}  93n {vdd}
+ 93.2n 0  97.6n 0  97.8n {vdd}  101n {vdd}  101.2n 0  105.6n 0  105.8n {vdd}  109n {vdd}
+ 109.2n 0  113.6n 0  113.8n {vdd}  117n {vdd}  117.2n 0  121.6n 0  121.8n {vdd}  125n {vdd}
+ 125.2n 0)
REN wlens wlen 1k

XDUT a2 a3 a4 a5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vrow 0 kensel_rowdec

* WL wire
CW0 wl0 0 30f
CW1 wl1 0 30f
CW2 wl2 0 30f
CW3 wl3 0 30f
CW4 wl4 0 30f
CW5 wl5 0 30f
CW6 wl6 0 30f
CW7 wl7 0 30f
CW8 wl8 0 30f
CW9 wl9 0 30f
CW10 wl10 0 30f
CW11 wl11 0 30f
CW12 wl12 0 30f
CW13 wl13 0 30f
CW14 wl14 0 30f
CW15 wl15 0 30f

* WL0: 16 cells storing 0, the read device on; WL15: 16 cells in checkerboard
* every RBL precharged through 20 kOhm
XC0_0 wl0 0 0 0 rbl0 vdd 0 kensel_bitcell
XC0_1 wl0 0 0 0 rbl1 vdd 0 kensel_bitcell
XC0_2 wl0 0 0 0 rbl2 vdd 0 kensel_bitcell
XC0_3 wl0 0 0 0 rbl3 vdd 0 kensel_bitcell
XC0_4 wl0 0 0 0 rbl4 vdd 0 kensel_bitcell
XC0_5 wl0 0 0 0 rbl5 vdd 0 kensel_bitcell
XC0_6 wl0 0 0 0 rbl6 vdd 0 kensel_bitcell
XC0_7 wl0 0 0 0 rbl7 vdd 0 kensel_bitcell
XC0_8 wl0 0 0 0 rbl8 vdd 0 kensel_bitcell
XC0_9 wl0 0 0 0 rbl9 vdd 0 kensel_bitcell
XC0_10 wl0 0 0 0 rbl10 vdd 0 kensel_bitcell
XC0_11 wl0 0 0 0 rbl11 vdd 0 kensel_bitcell
XC0_12 wl0 0 0 0 rbl12 vdd 0 kensel_bitcell
XC0_13 wl0 0 0 0 rbl13 vdd 0 kensel_bitcell
XC0_14 wl0 0 0 0 rbl14 vdd 0 kensel_bitcell
XC0_15 wl0 0 0 0 rbl15 vdd 0 kensel_bitcell
XC15_0 wl15 0 0 0 rbl0 vdd 0 kensel_bitcell
XC15_1 wl15 0 0 0 rbl1 vdd 0 kensel_bitcell
XC15_2 wl15 0 0 0 rbl2 vdd 0 kensel_bitcell
XC15_3 wl15 0 0 0 rbl3 vdd 0 kensel_bitcell
XC15_4 wl15 0 0 0 rbl4 vdd 0 kensel_bitcell
XC15_5 wl15 0 0 0 rbl5 vdd 0 kensel_bitcell
XC15_6 wl15 0 0 0 rbl6 vdd 0 kensel_bitcell
XC15_7 wl15 0 0 0 rbl7 vdd 0 kensel_bitcell
XC15_8 wl15 0 0 0 rbl8 vdd 0 kensel_bitcell
XC15_9 wl15 0 0 0 rbl9 vdd 0 kensel_bitcell
XC15_10 wl15 0 0 0 rbl10 vdd 0 kensel_bitcell
XC15_11 wl15 0 0 0 rbl11 vdd 0 kensel_bitcell
XC15_12 wl15 0 0 0 rbl12 vdd 0 kensel_bitcell
XC15_13 wl15 0 0 0 rbl13 vdd 0 kensel_bitcell
XC15_14 wl15 0 0 0 rbl14 vdd 0 kensel_bitcell
XC15_15 wl15 0 0 0 rbl15 vdd 0 kensel_bitcell
CRBL0 rbl0 0 15f
RPRE0 rbl0 vdd 20k
CRBL1 rbl1 0 15f
RPRE1 rbl1 vdd 20k
CRBL2 rbl2 0 15f
RPRE2 rbl2 vdd 20k
CRBL3 rbl3 0 15f
RPRE3 rbl3 vdd 20k
CRBL4 rbl4 0 15f
RPRE4 rbl4 vdd 20k
CRBL5 rbl5 0 15f
RPRE5 rbl5 vdd 20k
CRBL6 rbl6 0 15f
RPRE6 rbl6 vdd 20k
CRBL7 rbl7 0 15f
RPRE7 rbl7 vdd 20k
CRBL8 rbl8 0 15f
RPRE8 rbl8 vdd 20k
CRBL9 rbl9 0 15f
RPRE9 rbl9 vdd 20k
CRBL10 rbl10 0 15f
RPRE10 rbl10 vdd 20k
CRBL11 rbl11 0 15f
RPRE11 rbl11 vdd 20k
CRBL12 rbl12 0 15f
RPRE12 rbl12 vdd 20k
CRBL13 rbl13 0 15f
RPRE13 rbl13 vdd 20k
CRBL14 rbl14 0 15f
RPRE14 rbl14 vdd 20k
CRBL15 rbl15 0 15f
RPRE15 rbl15 vdd 20k
.ic v(xc0_0.q)=0 v(xc0_1.q)=0 v(xc0_2.q)=0 v(xc0_3.q)=0 v(xc0_4.q)=0 v(xc0_5.q)=0 v(xc0_6.q)=0 v(xc0_7.q)=0
.ic v(xc0_8.q)=0 v(xc0_9.q)=0 v(xc0_10.q)=0 v(xc0_11.q)=0 v(xc0_12.q)=0 v(xc0_13.q)=0 v(xc0_14.q)=0 v(xc0_15.q)=0
.ic v(xc0_0.qb)={vdd} v(xc0_1.qb)={vdd} v(xc0_2.qb)={vdd} v(xc0_3.qb)={vdd} v(xc0_4.qb)={vdd} v(xc0_5.qb)={vdd} v(xc0_6.qb)={vdd} v(xc0_7.qb)={vdd}
.ic v(xc0_8.qb)={vdd} v(xc0_9.qb)={vdd} v(xc0_10.qb)={vdd} v(xc0_11.qb)={vdd} v(xc0_12.qb)={vdd} v(xc0_13.qb)={vdd} v(xc0_14.qb)={vdd} v(xc0_15.qb)={vdd}
.ic v(xc15_0.q)={vdd} v(xc15_1.q)=0 v(xc15_2.q)={vdd} v(xc15_3.q)=0 v(xc15_4.q)={vdd} v(xc15_5.q)=0 v(xc15_6.q)={vdd} v(xc15_7.q)=0
.ic v(xc15_8.q)={vdd} v(xc15_9.q)=0 v(xc15_10.q)={vdd} v(xc15_11.q)=0 v(xc15_12.q)={vdd} v(xc15_13.q)=0 v(xc15_14.q)={vdd} v(xc15_15.q)=0
.ic v(xc15_0.qb)=0 v(xc15_1.qb)={vdd} v(xc15_2.qb)=0 v(xc15_3.qb)={vdd} v(xc15_4.qb)=0 v(xc15_5.qb)={vdd} v(xc15_6.qb)=0 v(xc15_7.qb)={vdd}
.ic v(xc15_8.qb)=0 v(xc15_9.qb)={vdd} v(xc15_10.qb)=0 v(xc15_11.qb)={vdd} v(xc15_12.qb)=0 v(xc15_13.qb)={vdd} v(xc15_14.qb)=0 v(xc15_15.qb)={vdd}

* other WLs: the read stack of 16 cells storing 0, RBL precharged
.subckt readstack16 WL VDD VSS
XM7_0 X0 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_0 X0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_1 X1 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_1 X1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_2 X2 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_2 X2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_3 X3 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_3 X3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_4 X4 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_4 X4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_5 X5 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_5 X5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_6 X6 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_6 X6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_7 X7 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_7 X7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_8 X8 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_8 X8 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_9 X9 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_9 X9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_10 X10 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_10 X10 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_11 X11 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_11 X11 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_12 X12 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_12 X12 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_13 X13 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_13 X13 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_14 X14 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_14 X14 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
XM7_15 X15 WL VDD VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XM8_15 X15 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
.ends readstack16
XG1 wl1 vdd 0 readstack16
XG2 wl2 vdd 0 readstack16
XG3 wl3 vdd 0 readstack16
XG4 wl4 vdd 0 readstack16
XG5 wl5 vdd 0 readstack16
XG6 wl6 vdd 0 readstack16
XG7 wl7 vdd 0 readstack16
XG8 wl8 vdd 0 readstack16
XG9 wl9 vdd 0 readstack16
XG10 wl10 vdd 0 readstack16
XG11 wl11 vdd 0 readstack16
XG12 wl12 vdd 0 readstack16
XG13 wl13 vdd 0 readstack16
XG14 wl14 vdd 0 readstack16

* checker: a WL counts wrong when selected below 0.9 VDD, or unselected above 0.1 V
Ben en 0 V = u(v(wlen) - {0.5*vdd})
Bh2 h2 0 V = u(v(a2) - {0.5*vdd})
Bh3 h3 0 V = u(v(a3) - {0.5*vdd})
Bh4 h4 0 V = u(v(a4) - {0.5*vdd})
Bh5 h5 0 V = u(v(a5) - {0.5*vdd})
Bs0 s0 0 V = (1-v(h2))*(1-v(h3))*(1-v(h4))*(1-v(h5))*v(en)
Bs1 s1 0 V = v(h2)*(1-v(h3))*(1-v(h4))*(1-v(h5))*v(en)
Bs2 s2 0 V = (1-v(h2))*v(h3)*(1-v(h4))*(1-v(h5))*v(en)
Bs3 s3 0 V = v(h2)*v(h3)*(1-v(h4))*(1-v(h5))*v(en)
Bs4 s4 0 V = (1-v(h2))*(1-v(h3))*v(h4)*(1-v(h5))*v(en)
Bs5 s5 0 V = v(h2)*(1-v(h3))*v(h4)*(1-v(h5))*v(en)
Bs6 s6 0 V = (1-v(h2))*v(h3)*v(h4)*(1-v(h5))*v(en)
Bs7 s7 0 V = v(h2)*v(h3)*v(h4)*(1-v(h5))*v(en)
Bs8 s8 0 V = (1-v(h2))*(1-v(h3))*(1-v(h4))*v(h5)*v(en)
Bs9 s9 0 V = v(h2)*(1-v(h3))*(1-v(h4))*v(h5)*v(en)
Bs10 s10 0 V = (1-v(h2))*v(h3)*(1-v(h4))*v(h5)*v(en)
Bs11 s11 0 V = v(h2)*v(h3)*(1-v(h4))*v(h5)*v(en)
Bs12 s12 0 V = (1-v(h2))*(1-v(h3))*v(h4)*v(h5)*v(en)
Bs13 s13 0 V = v(h2)*(1-v(h3))*v(h4)*v(h5)*v(en)
Bs14 s14 0 V = (1-v(h2))*v(h3)*v(h4)*v(h5)*v(en)
Bs15 s15 0 V = v(h2)*v(h3)*v(h4)*v(h5)*v(en)
Bwrong wrong 0 V = 0
+ + v(s0)*u({0.9*vdd} - v(wl0)) + (1-v(s0))*u(v(wl0) - 0.1)
+ + v(s1)*u({0.9*vdd} - v(wl1)) + (1-v(s1))*u(v(wl1) - 0.1)
+ + v(s2)*u({0.9*vdd} - v(wl2)) + (1-v(s2))*u(v(wl2) - 0.1)
+ + v(s3)*u({0.9*vdd} - v(wl3)) + (1-v(s3))*u(v(wl3) - 0.1)
+ + v(s4)*u({0.9*vdd} - v(wl4)) + (1-v(s4))*u(v(wl4) - 0.1)
+ + v(s5)*u({0.9*vdd} - v(wl5)) + (1-v(s5))*u(v(wl5) - 0.1)
+ + v(s6)*u({0.9*vdd} - v(wl6)) + (1-v(s6))*u(v(wl6) - 0.1)
+ + v(s7)*u({0.9*vdd} - v(wl7)) + (1-v(s7))*u(v(wl7) - 0.1)
+ + v(s8)*u({0.9*vdd} - v(wl8)) + (1-v(s8))*u(v(wl8) - 0.1)
+ + v(s9)*u({0.9*vdd} - v(wl9)) + (1-v(s9))*u(v(wl9) - 0.1)
+ + v(s10)*u({0.9*vdd} - v(wl10)) + (1-v(s10))*u(v(wl10) - 0.1)
+ + v(s11)*u({0.9*vdd} - v(wl11)) + (1-v(s11))*u(v(wl11) - 0.1)
+ + v(s12)*u({0.9*vdd} - v(wl12)) + (1-v(s12))*u(v(wl12) - 0.1)
+ + v(s13)*u({0.9*vdd} - v(wl13)) + (1-v(s13))*u(v(wl13) - 0.1)
+ + v(s14)*u({0.9*vdd} - v(wl14)) + (1-v(s14))*u(v(wl14) - 0.1)
+ + v(s15)*u({0.9*vdd} - v(wl15)) + (1-v(s15))*u(v(wl15) - 0.1)

.tran 0.05n 128n
.save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wrong) i(vrow)

* delays from WLEN at the pin, 50%, to WL at 90% (rise) and 10% (fall)
.meas tran tr0 trig v(wlen) val={0.5*vdd} td=0n rise=1 targ v(wl0) val={0.9*vdd} td=0n rise=1
.meas tran tr1 trig v(wlen) val={0.5*vdd} td=8n rise=1 targ v(wl1) val={0.9*vdd} td=8n rise=1
.meas tran tr2 trig v(wlen) val={0.5*vdd} td=16n rise=1 targ v(wl2) val={0.9*vdd} td=16n rise=1
.meas tran tr3 trig v(wlen) val={0.5*vdd} td=24n rise=1 targ v(wl3) val={0.9*vdd} td=24n rise=1
.meas tran tr4 trig v(wlen) val={0.5*vdd} td=32n rise=1 targ v(wl4) val={0.9*vdd} td=32n rise=1
.meas tran tr5 trig v(wlen) val={0.5*vdd} td=40n rise=1 targ v(wl5) val={0.9*vdd} td=40n rise=1
.meas tran tr6 trig v(wlen) val={0.5*vdd} td=48n rise=1 targ v(wl6) val={0.9*vdd} td=48n rise=1
.meas tran tr7 trig v(wlen) val={0.5*vdd} td=56n rise=1 targ v(wl7) val={0.9*vdd} td=56n rise=1
.meas tran tr8 trig v(wlen) val={0.5*vdd} td=64n rise=1 targ v(wl8) val={0.9*vdd} td=64n rise=1
.meas tran tr9 trig v(wlen) val={0.5*vdd} td=72n rise=1 targ v(wl9) val={0.9*vdd} td=72n rise=1
.meas tran tr10 trig v(wlen) val={0.5*vdd} td=80n rise=1 targ v(wl10) val={0.9*vdd} td=80n rise=1
.meas tran tr11 trig v(wlen) val={0.5*vdd} td=88n rise=1 targ v(wl11) val={0.9*vdd} td=88n rise=1
.meas tran tr12 trig v(wlen) val={0.5*vdd} td=96n rise=1 targ v(wl12) val={0.9*vdd} td=96n rise=1
.meas tran tr13 trig v(wlen) val={0.5*vdd} td=104n rise=1 targ v(wl13) val={0.9*vdd} td=104n rise=1
.meas tran tr14 trig v(wlen) val={0.5*vdd} td=112n rise=1 targ v(wl14) val={0.9*vdd} td=112n rise=1
.meas tran tr15 trig v(wlen) val={0.5*vdd} td=120n rise=1 targ v(wl15) val={0.9*vdd} td=120n rise=1
.meas tran tf0 trig v(wlen) val={0.5*vdd} td=0n fall=1 targ v(wl0) val={0.1*vdd} td=0n fall=1
.meas tran tf1 trig v(wlen) val={0.5*vdd} td=8n fall=1 targ v(wl1) val={0.1*vdd} td=8n fall=1
.meas tran tf2 trig v(wlen) val={0.5*vdd} td=16n fall=1 targ v(wl2) val={0.1*vdd} td=16n fall=1
.meas tran tf3 trig v(wlen) val={0.5*vdd} td=24n fall=1 targ v(wl3) val={0.1*vdd} td=24n fall=1
.meas tran tf4 trig v(wlen) val={0.5*vdd} td=32n fall=1 targ v(wl4) val={0.1*vdd} td=32n fall=1
.meas tran tf5 trig v(wlen) val={0.5*vdd} td=40n fall=1 targ v(wl5) val={0.1*vdd} td=40n fall=1
.meas tran tf6 trig v(wlen) val={0.5*vdd} td=48n fall=1 targ v(wl6) val={0.1*vdd} td=48n fall=1
.meas tran tf7 trig v(wlen) val={0.5*vdd} td=56n fall=1 targ v(wl7) val={0.1*vdd} td=56n fall=1
.meas tran tf8 trig v(wlen) val={0.5*vdd} td=64n fall=1 targ v(wl8) val={0.1*vdd} td=64n fall=1
.meas tran tf9 trig v(wlen) val={0.5*vdd} td=72n fall=1 targ v(wl9) val={0.1*vdd} td=72n fall=1
.meas tran tf10 trig v(wlen) val={0.5*vdd} td=80n fall=1 targ v(wl10) val={0.1*vdd} td=80n fall=1
.meas tran tf11 trig v(wlen) val={0.5*vdd} td=88n fall=1 targ v(wl11) val={0.1*vdd} td=88n fall=1
.meas tran tf12 trig v(wlen) val={0.5*vdd} td=96n fall=1 targ v(wl12) val={0.1*vdd} td=96n fall=1
.meas tran tf13 trig v(wlen) val={0.5*vdd} td=104n fall=1 targ v(wl13) val={0.1*vdd} td=104n fall=1
.meas tran tf14 trig v(wlen) val={0.5*vdd} td=112n fall=1 targ v(wl14) val={0.1*vdd} td=112n fall=1
.meas tran tf15 trig v(wlen) val={0.5*vdd} td=120n fall=1 targ v(wl15) val={0.1*vdd} td=120n fall=1

* wrong WLs mid-pulse
.meas tran w0 find v(wrong) at=3.6n
.meas tran w1 find v(wrong) at=11.6n
.meas tran w2 find v(wrong) at=19.6n
.meas tran w3 find v(wrong) at=27.6n
.meas tran w4 find v(wrong) at=35.6n
.meas tran w5 find v(wrong) at=43.6n
.meas tran w6 find v(wrong) at=51.6n
.meas tran w7 find v(wrong) at=59.6n
.meas tran w8 find v(wrong) at=67.6n
.meas tran w9 find v(wrong) at=75.6n
.meas tran w10 find v(wrong) at=83.6n
.meas tran w11 find v(wrong) at=91.6n
.meas tran w12 find v(wrong) at=99.6n
.meas tran w13 find v(wrong) at=107.6n
.meas tran w14 find v(wrong) at=115.6n
.meas tran w15 find v(wrong) at=123.6n

* each WL outside its own pulse
.meas tran ua0 max v(wl0) from=6.5n to=128n
.meas tran ub1 max v(wl1) from=0 to=9.5n
.meas tran ua1 max v(wl1) from=14.5n to=128n
.meas tran ub2 max v(wl2) from=0 to=17.5n
.meas tran ua2 max v(wl2) from=22.5n to=128n
.meas tran ub3 max v(wl3) from=0 to=25.5n
.meas tran ua3 max v(wl3) from=30.5n to=128n
.meas tran ub4 max v(wl4) from=0 to=33.5n
.meas tran ua4 max v(wl4) from=38.5n to=128n
.meas tran ub5 max v(wl5) from=0 to=41.5n
.meas tran ua5 max v(wl5) from=46.5n to=128n
.meas tran ub6 max v(wl6) from=0 to=49.5n
.meas tran ua6 max v(wl6) from=54.5n to=128n
.meas tran ub7 max v(wl7) from=0 to=57.5n
.meas tran ua7 max v(wl7) from=62.5n to=128n
.meas tran ub8 max v(wl8) from=0 to=65.5n
.meas tran ua8 max v(wl8) from=70.5n to=128n
.meas tran ub9 max v(wl9) from=0 to=73.5n
.meas tran ua9 max v(wl9) from=78.5n to=128n
.meas tran ub10 max v(wl10) from=0 to=81.5n
.meas tran ua10 max v(wl10) from=86.5n to=128n
.meas tran ub11 max v(wl11) from=0 to=89.5n
.meas tran ua11 max v(wl11) from=94.5n to=128n
.meas tran ub12 max v(wl12) from=0 to=97.5n
.meas tran ua12 max v(wl12) from=102.5n to=128n
.meas tran ub13 max v(wl13) from=0 to=105.5n
.meas tran ua13 max v(wl13) from=110.5n to=128n
.meas tran ub14 max v(wl14) from=0 to=113.5n
.meas tran ua14 max v(wl14) from=118.5n to=128n
.meas tran ub15 max v(wl15) from=0 to=121.5n

.meas tran wl_rise_ns param='1e9*max(max(max(max(tr0,tr1),max(tr2,tr3)),max(max(tr4,tr5),max(tr6,tr7))),max(max(max(tr8,tr9),max(tr10,tr11)),max(max(tr12,tr13),max(tr14,tr15))))'
.meas tran wl_fall_ns param='1e9*max(max(max(max(tf0,tf1),max(tf2,tf3)),max(max(tf4,tf5),max(tf6,tf7))),max(max(max(tf8,tf9),max(tf10,tf11)),max(max(tf12,tf13),max(tf14,tf15))))'
.meas tran decode_errors param='w0+w1+w2+w3+w4+w5+w6+w7+w8+w9+w10+w11+w12+w13+w14+w15'
.meas tran unselected_max_mv param='1e3*max(max(max(max(max(ub1,ub2),max(ub3,ub4)),max(max(ub5,ub6),max(ub7,ub8))),max(max(max(ub9,ub10),max(ub11,ub12)),max(max(ub13,ub14),max(ub15,ua0)))),max(max(max(max(ua1,ua2),max(ua3,ua4)),max(max(ua5,ua6),max(ua7,ua8))),max(max(max(ua9,ua10),max(ua11,ua12)),max(ua13,ua14))))'

* supply: energy of a cycle with a new row, its power at 50 MHz, and the standby current from
* the operating point (WLEN low, address 15)
.meas tran irow avg i(vrow) from=8n to=128n
.meas tran cycle_energy_pj param='-irow*vdd*8e-9/1e-12'
.meas tran power_50mhz_uw param='-irow*vdd*8e-9*50e6/1e-6'
.meas tran istandby find i(vrow) at=0
.meas tran standby_na param='-istandby*1e9'

.end
