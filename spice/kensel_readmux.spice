* Kensel read mux and output latch

* Q = NOT SOp of the selected column while RLAT is high; Q holds while RLAT is low.
* The mux is four tristate inverters onto the latch node STOREB, so SO to Q is three stages.
* PMOS at l=0.18: at ff, 85 C an l=0.15 pfet leaks about 300 times more in standby.

.subckt kensel_readmux SO0 SO1 SO2 SO3 CS0 CS1 CS2 CS3 RLAT Q VDD VSS

* enables EN = CS AND RLAT, settled before SO moves
XNEN0 CS0 RLAT ENB0 VDD VSS kensel_readmux_nand2
XNEN1 CS1 RLAT ENB1 VDD VSS kensel_readmux_nand2
XNEN2 CS2 RLAT ENB2 VDD VSS kensel_readmux_nand2
XNEN3 CS3 RLAT ENB3 VDD VSS kensel_readmux_nand2
XEN0 ENB0 EN0 VDD VSS kensel_readmux_inv
XEN1 ENB1 EN1 VDD VSS kensel_readmux_inv
XEN2 ENB2 EN2 VDD VSS kensel_readmux_inv
XEN3 ENB3 EN3 VDD VSS kensel_readmux_inv
XRLATB RLAT RLATB VDD VSS kensel_readmux_inv

* mux, STOREB = NOT SO of the selected column
XMUX0 SO0 EN0 ENB0 STOREB VDD VSS kensel_readmux_tristate
XMUX1 SO1 EN1 ENB1 STOREB VDD VSS kensel_readmux_tristate
XMUX2 SO2 EN2 ENB2 STOREB VDD VSS kensel_readmux_tristate
XMUX3 SO3 EN3 ENB3 STOREB VDD VSS kensel_readmux_tristate

* keeper, on while RLAT is low
XFWD STOREB STORE VDD VSS kensel_readmux_fwd
XHOLD STORE RLATB RLAT STOREB VDD VSS kensel_readmux_hold

* Q driver
XMNQ Q STORE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ flop D and 20 fF
XMPQ Q STORE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ flop D and 20 fF

.ends kensel_readmux

.subckt kensel_readmux_nand2 A B Y VDD VSS
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kensel_readmux_nand2

.subckt kensel_readmux_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kensel_readmux_inv

.subckt kensel_readmux_fwd A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives the Q driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the Q driver
.ends kensel_readmux_fwd

* inverter onto Y while EN is high, data devices at the rails
.subckt kensel_readmux_tristate A EN ENB Y VDD VSS
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.07 as=0.19 pd=0.85 ps=1.86 $ drives STOREB, light on the sense stage
XMNE Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.07 pd=1.86 ps=0.85
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.13 as=0.37 pd=1.47 ps=3.1 $ drives STOREB, light on the sense stage
XMPE Y ENB P1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.13 pd=3.1 ps=1.47
.ends kensel_readmux_tristate

* inverter onto Y while EN is high; weak, it only keeps STOREB
.subckt kensel_readmux_hold A EN ENB Y VDD VSS
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMNE Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMPE Y ENB P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.04 pd=1.42 ps=0.63
.ends kensel_readmux_hold
