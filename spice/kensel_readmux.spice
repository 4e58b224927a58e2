* Kensel read mux and output latch

* Q = NOT SOp of the selected column while RLAT is high; Q holds while RLAT is low.
* The mux follows the column select, which settles a nanosecond or more before any SO
* moves, so RLAT reaches Q through the latch gate and the Q driver alone.
* PMOS at l=0.18: at ff, 85 C an l=0.15 pfet leaks about 300 times more in standby.

.subckt kensel_readmux SO0 SO1 SO2 SO3 CS0 CS1 CS2 CS3 RLAT RLATB Q VDD VSS

* select inverses
XCSB0 CS0 CSB0 VDD VSS kensel_readmux_inv
XCSB1 CS1 CSB1 VDD VSS kensel_readmux_inv
XCSB2 CS2 CSB2 VDD VSS kensel_readmux_inv
XCSB3 CS3 CSB3 VDD VSS kensel_readmux_inv

* mux, SELECTB = NOT SO of the selected column
XMUX0 SO0 CS0 CSB0 SELECTB VDD VSS kensel_readmux_tristate
XMUX1 SO1 CS1 CSB1 SELECTB VDD VSS kensel_readmux_tristate
XMUX2 SO2 CS2 CSB2 SELECTB VDD VSS kensel_readmux_tristate
XMUX3 SO3 CS3 CSB3 SELECTB VDD VSS kensel_readmux_tristate

* latch, open while RLAT is high; keeper on while RLAT is low
XLATCH SELECTB RLAT RLATB STORE VDD VSS kensel_readmux_latch
XFWD STORE STOREB VDD VSS kensel_readmux_inv
XHOLD STOREB RLATB RLAT STORE VDD VSS kensel_readmux_hold

* Q driver
XMNQ Q STORE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ flop D and 20 fF
XMPQ Q STORE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ flop D and 20 fF

.ends kensel_readmux

.subckt kensel_readmux_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kensel_readmux_inv

* inverter onto Y while EN is high, data devices at the rails
.subckt kensel_readmux_tristate A EN ENB Y VDD VSS
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.07 as=0.19 pd=0.85 ps=1.86 $ drives the latch gate, light on the sense stage
XMNE Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.07 pd=1.86 ps=0.85
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.13 as=0.37 pd=1.47 ps=3.1 $ drives the latch gate, light on the sense stage
XMPE Y ENB P1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.13 pd=3.1 ps=1.47
.ends kensel_readmux_tristate

* inverter onto Y while EN is high, enables next to Y so that they switch it alone
.subckt kensel_readmux_latch A EN ENB Y VDD VSS
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.11 as=0.29 pd=1.21 ps=2.58 $ drives the Q driver, 8 fF
XMNE Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.11 pd=2.58 ps=1.21
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.21 as=0.58 pd=2.21 ps=4.58 $ drives the Q driver, 8 fF
XMPE Y ENB P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.21 pd=4.58 ps=2.21
.ends kensel_readmux_latch

* inverter onto Y while EN is high; weak, it only keeps STOREB
.subckt kensel_readmux_hold A EN ENB Y VDD VSS
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMNE Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMPE Y ENB P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.04 pd=1.42 ps=0.63
.ends kensel_readmux_hold
