* Kensel cross-point 8T cell

* X is one uncontacted diffusion island where the gates of M5 to M8 meet. Its junction
* (0.46 um2, 4.4 um of sidewall) is split between the four devices, as the drawn cell
* extracts. RBL and VVSS contacts are shared with the mirrored neighbour.

.subckt kensel_bitcell WL WWL WWLB VVSS RBL VDD VSS

* storage inverters
XMN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.11 as=0.09 pd=1.035 ps=0.92 $ long channel adds gate area to C_Q
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.06 pd=1.41 ps=0.7 $ weak pull-up eases write, adds C_Q
XMN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.11 as=0.09 pd=1.035 ps=0.92 $ as MN1
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.06 pd=1.41 ps=0.7 $ as MP1

* write pass gates
XM5 Q WWLB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.115 pd=1.035 ps=1.1 $ minimum, keeps C_X small
XM6 QB WWL X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.115 pd=1.035 ps=1.1 $ minimum, keeps C_X small

* read stack
XM7 X WL RBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.115 as=0.118 pd=1.1 ps=1.12 $ twice M8, wins write 1
XM8 X QB VVSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.115 as=0.059 pd=1.1 ps=0.7 $ minimum, loses to M7

.ends kensel_bitcell
