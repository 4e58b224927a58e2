* Kensel replica column

.include kensel_precharge.spice
.include kensel_sense.spice
.include kensel_vvss_driver.spice

* The data cell as drawn, with Q strapped to VSS and WWL, WWLB tied low: QB stays high,
* so M8 is on and the cell discharges RBL under its WL.
.subckt kensel_replica_cell WL VVSS RBL QB X VDD VSS
XMN1 VSS QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.11 as=0.09 pd=1.035 ps=0.92 $ as in the cell
XMP1 VSS QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.06 pd=1.41 ps=0.7 $ as in the cell
XMN2 QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.11 as=0.09 pd=1.035 ps=0.92 $ as in the cell
XMP2 QB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.06 pd=1.41 ps=0.7 $ holds QB high
XM5 VSS VSS X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.115 pd=1.035 ps=1.1 $ as in the cell
XM6 QB VSS X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.115 pd=1.035 ps=1.1 $ as in the cell
XM7 X WL RBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.115 as=0.118 pd=1.1 ps=1.12 $ as in the cell
XM8 X QB VVSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.115 as=0.059 pd=1.1 ps=0.7 $ as in the cell
.ends kensel_replica_cell

.subckt kensel_replica WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVSSB PREB RBL RDONE VDD VSS

XCELL0 WL0 VVSS RBL QB0 X0 VDD VSS kensel_replica_cell
XCELL1 WL1 VVSS RBL QB1 X1 VDD VSS kensel_replica_cell
XCELL2 WL2 VVSS RBL QB2 X2 VDD VSS kensel_replica_cell
XCELL3 WL3 VVSS RBL QB3 X3 VDD VSS kensel_replica_cell
XCELL4 WL4 VVSS RBL QB4 X4 VDD VSS kensel_replica_cell
XCELL5 WL5 VVSS RBL QB5 X5 VDD VSS kensel_replica_cell
XCELL6 WL6 VVSS RBL QB6 X6 VDD VSS kensel_replica_cell
XCELL7 WL7 VVSS RBL QB7 X7 VDD VSS kensel_replica_cell
XCELL8 WL8 VVSS RBL QB8 X8 VDD VSS kensel_replica_cell
XCELL9 WL9 VVSS RBL QB9 X9 VDD VSS kensel_replica_cell
XCELL10 WL10 VVSS RBL QB10 X10 VDD VSS kensel_replica_cell
XCELL11 WL11 VVSS RBL QB11 X11 VDD VSS kensel_replica_cell
XCELL12 WL12 VVSS RBL QB12 X12 VDD VSS kensel_replica_cell
XCELL13 WL13 VVSS RBL QB13 X13 VDD VSS kensel_replica_cell
XCELL14 WL14 VVSS RBL QB14 X14 VDD VSS kensel_replica_cell
XCELL15 WL15 VVSS RBL QB15 X15 VDD VSS kensel_replica_cell

XPRECHARGE PREB RBL RDONE VDD VSS kensel_precharge
XSENSE RBL RDONE VDD VSS kensel_sense
XVVSS VVSSB VVSS VDD VSS kensel_vvss_driver

* extra RBL load: the replica must reach the sense trip well after the slowest data column
XMLOAD VSS RBL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=0.49 as=1.0 pd=4.06 ps=8.14 $ gate area of about 30 fF; two fingers as drawn

.ends kensel_replica
