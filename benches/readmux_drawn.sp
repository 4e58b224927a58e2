* Kensel read mux, drawn and extracted: RLAT to Q in reads of every select, SO both ways

.include spice/kensel_sense.spice

VDD VDD 0 {vdd}
VSS VSS 0 0

* A read every 10 ns: the select moves at the start, the bit lines fall at 1 ns, the latch is
* open from 3 to 6 ns and the bit lines are precharged at 7 ns. The first read (column 3, SO
* low) only sets Q high; then each column is read with SO high and with SO low, the three
* other columns always at the opposite level. Inputs are PWL sources through 1 kOhm, as in
* the block bench.
VRBL0 RBL0_IN 0 PWL(
+ 0n {vdd}  1n {vdd}  1.2n 0  7n 0  7.2n {vdd}  11n {vdd}  11.2n 0  17n 0
+ 17.2n {vdd}  41n {vdd}  41.2n 0  47n 0  47.2n {vdd}  61n {vdd}  61.2n 0  67n 0
+ 67.2n {vdd}  81n {vdd}  81.2n 0  87n 0  87.2n {vdd})
VRBL1 RBL1_IN 0 PWL(
+ 0n {vdd}  1n {vdd}  1.2n 0  7n 0  7.2n {vdd}  21n {vdd}  21.2n 0  27n 0
+ 27.2n {vdd}  31n {vdd}  31.2n 0  37n 0  37.2n {vdd}  61n {vdd}  61.2n 0  67n 0
+ 67.2n {vdd}  81n {vdd}  81.2n 0  87n 0  87.2n {vdd})
VRBL2 RBL2_IN 0 PWL(
+ 0n {vdd}  1n {vdd}  1.2n 0  7n 0  7.2n {vdd}  21n {vdd}  21.2n 0  27n 0
+ 27.2n {vdd}  41n {vdd}  41.2n 0  47n 0  47.2n {vdd}  51n {vdd}  51.2n 0  57n 0
+ 57.2n {vdd}  81n {vdd}  81.2n 0  87n 0  87.2n {vdd})
VRBL3 RBL3_IN 0 PWL(
+ 0n {vdd}  21n {vdd}  21.2n 0  27n 0  27.2n {vdd}  41n {vdd}  41.2n 0  47n 0
+ 47.2n {vdd}  61n {vdd}  61.2n 0  67n 0  67.2n {vdd}  71n {vdd}  71.2n 0  77n 0
+ 77.2n {vdd})

* sense stages as in the column, and the SO track through the column foot and the driver tile
RRBL0 RBL0_IN RBL0 1k
RRBL1 RBL1_IN RBL1 1k
RRBL2 RBL2_IN RBL2 1k
RRBL3 RBL3_IN RBL3 1k
XSENSE0 RBL0 SO0 VDD VSS kensel_sense
XSENSE1 RBL1 SO1 VDD VSS kensel_sense
XSENSE2 RBL2 SO2 VDD VSS kensel_sense
XSENSE3 RBL3 SO3 VDD VSS kensel_sense
CSO0 SO0 VSS 5f
CSO1 SO1 VSS 5f
CSO2 SO2 VSS 5f
CSO3 SO3 VSS 5f

* column selects, 0.2 ns edges through 1 kOhm
VCS0 CS0_IN 0 PWL(
+ 0n 0  10n 0  10.2n {vdd}  30n {vdd}  30.2n 0)
VCS1 CS1_IN 0 PWL(
+ 0n 0  30n 0  30.2n {vdd}  50n {vdd}  50.2n 0)
VCS2 CS2_IN 0 PWL(
+ 0n 0  50n 0  50.2n {vdd}  70n {vdd}  70.2n 0)
VCS3 CS3_IN 0 PWL(
+ 0n {vdd}  10n {vdd}  10.2n 0  70n 0  70.2n {vdd})
RCS0 CS0_IN CS0 1k
RCS1 CS1_IN CS1 1k
RCS2 CS2_IN CS2 1k
RCS3 CS3_IN CS3 1k

* latch open from 3 to 6 ns of each read, RLATB the complement of RLAT
VRLAT RLAT_IN 0 PWL(
+ 0n 0  3n 0  3.2n {vdd}  6n {vdd}  6.2n 0  13n 0  13.2n {vdd}  16n {vdd}
+ 16.2n 0  23n 0  23.2n {vdd}  26n {vdd}  26.2n 0  33n 0  33.2n {vdd}  36n {vdd}
+ 36.2n 0  43n 0  43.2n {vdd}  46n {vdd}  46.2n 0  53n 0  53.2n {vdd}  56n {vdd}
+ 56.2n 0  63n 0  63.2n {vdd}  66n {vdd}  66.2n 0  73n 0  73.2n {vdd}  76n {vdd}
+ 76.2n 0  83n 0  83.2n {vdd}  86n {vdd}  86.2n 0)
RRLAT RLAT_IN RLAT 1k
VRLATB RLATB_IN 0 PWL(
+ 0n {vdd}  3n {vdd}  3.2n 0  6n 0  6.2n {vdd}  13n {vdd}  13.2n 0  16n 0
+ 16.2n {vdd}  23n {vdd}  23.2n 0  26n 0  26.2n {vdd}  33n {vdd}  33.2n 0  36n 0
+ 36.2n {vdd}  43n {vdd}  43.2n 0  46n 0  46.2n {vdd}  53n {vdd}  53.2n 0  56n 0
+ 56.2n {vdd}  63n {vdd}  63.2n 0  66n 0  66.2n {vdd}  73n {vdd}  73.2n 0  76n 0
+ 76.2n {vdd}  83n {vdd}  83.2n 0  86n 0  86.2n {vdd})
RRLATB RLATB_IN RLATB 1k

XMUX SO0 SO1 SO2 SO3 CS0 CS1 CS2 CS3 RLAT RLATB Q VDD VSS kensel_readmux

* Q load: a flip-flop D input and 20 fF
XLOAD 0 Q 0 0 VDD VDD QLOAD sky130_fd_sc_hd__dfxtp_1
CQ Q VSS 20f

.tran 0.02n 90n
.save v(rlat) v(q)

* RLAT rising to Q, reads 1 to 8; Q falls when SO is high
.meas tran read1 trig v(rlat) val={0.5*vdd} td=12n rise=1 targ v(q) val={0.5*vdd} td=12n fall=1
.meas tran read2 trig v(rlat) val={0.5*vdd} td=22n rise=1 targ v(q) val={0.5*vdd} td=22n rise=1
.meas tran read3 trig v(rlat) val={0.5*vdd} td=32n rise=1 targ v(q) val={0.5*vdd} td=32n fall=1
.meas tran read4 trig v(rlat) val={0.5*vdd} td=42n rise=1 targ v(q) val={0.5*vdd} td=42n rise=1
.meas tran read5 trig v(rlat) val={0.5*vdd} td=52n rise=1 targ v(q) val={0.5*vdd} td=52n fall=1
.meas tran read6 trig v(rlat) val={0.5*vdd} td=62n rise=1 targ v(q) val={0.5*vdd} td=62n rise=1
.meas tran read7 trig v(rlat) val={0.5*vdd} td=72n rise=1 targ v(q) val={0.5*vdd} td=72n fall=1
.meas tran read8 trig v(rlat) val={0.5*vdd} td=82n rise=1 targ v(q) val={0.5*vdd} td=82n rise=1
.meas tran rlat_to_q_ns param='1e9*max(max(max(read1,read2),max(read3,read4)),max(max(read5,read6),max(read7,read8)))'

.end
