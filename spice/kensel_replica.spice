* Kensel replica column

.include kensel_precharge.spice
.include kensel_sense.spice
.include kensel_vvss_driver.spice

* The data cell with RDEN in place of QB: it discharges RBL under WL in a read only.
* M5 and M6 stay, off, so that X carries the data cell's load; the storage inverters load
* nothing on RBL and are left out.
.subckt kensel_replica_cell WL RDEN VVSS RBL VSS
XM5 VSS VSS X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.115 pd=1.035 ps=1.1 $ as in the cell
XM6 VSS VSS X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.115 pd=1.035 ps=1.1 $ as in the cell
XM7 X WL RBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.115 as=0.118 pd=1.1 ps=1.12 $ as in the cell
XM8 X RDEN VVSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.115 as=0.059 pd=1.1 ps=0.7 $ as in the cell
.ends kensel_replica_cell

.subckt kensel_replica WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RDEN PREB RBL RDONE VDD VSS

XCELL0 WL0 RDEN VVSS RBL VSS kensel_replica_cell
XCELL1 WL1 RDEN VVSS RBL VSS kensel_replica_cell
XCELL2 WL2 RDEN VVSS RBL VSS kensel_replica_cell
XCELL3 WL3 RDEN VVSS RBL VSS kensel_replica_cell
XCELL4 WL4 RDEN VVSS RBL VSS kensel_replica_cell
XCELL5 WL5 RDEN VVSS RBL VSS kensel_replica_cell
XCELL6 WL6 RDEN VVSS RBL VSS kensel_replica_cell
XCELL7 WL7 RDEN VVSS RBL VSS kensel_replica_cell
XCELL8 WL8 RDEN VVSS RBL VSS kensel_replica_cell
XCELL9 WL9 RDEN VVSS RBL VSS kensel_replica_cell
XCELL10 WL10 RDEN VVSS RBL VSS kensel_replica_cell
XCELL11 WL11 RDEN VVSS RBL VSS kensel_replica_cell
XCELL12 WL12 RDEN VVSS RBL VSS kensel_replica_cell
XCELL13 WL13 RDEN VVSS RBL VSS kensel_replica_cell
XCELL14 WL14 RDEN VVSS RBL VSS kensel_replica_cell
XCELL15 WL15 RDEN VVSS RBL VSS kensel_replica_cell

XPRECHARGE PREB RBL RDONE VDD VSS kensel_precharge
XSENSE RBL RDONE VDD VSS kensel_sense
* VVSS held low through the data column's driver, for the same read current
XVVSS VDD VVSS VDD VSS kensel_vvss_driver

* extra RBL load: the replica must reach the sense trip well after the slowest data column
XMLOAD VSS RBL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ gate area of about 30 fF

* estimated wire, as the drawn data column
CRBL RBL VSS 15f
CVVSS VVSS VSS 12f

.ends kensel_replica
