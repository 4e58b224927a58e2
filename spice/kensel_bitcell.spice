* Kensel cross-point 8T cell

* X is one uncontacted diffusion island bounded by the gates of M5 to M8. Its
* junction (0.20 um2, 0.90 um of sidewall) sits on M7's drain only. RBL and VVSS
* contacts are shared with the mirrored neighbour, so each cell carries half.

.subckt kensel_bitcell WL WWL WWLB VVSS RBL VDD VSS

* storage inverters
XMN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ long channel adds gate area to C_Q
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up eases write, adds C_Q
XMN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as MN1
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as MP1

* write pass gates
XM5 Q WWLB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0 pd=0.71 ps=0 $ minimum, keeps C_X small
XM6 QB WWL X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0 pd=0.71 ps=0 $ minimum, keeps C_X small

* read stack
XM7 X WL RBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.20 as=0.12 pd=1.74 ps=1.13 $ twice M8, wins write 1
XM8 X QB VVSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.06 pd=0 ps=0.71 $ minimum, loses to M7

.ends kensel_bitcell
