* Kensel read sense stage

* The trip cannot rise past VDD less the pfet threshold, so it sits near 0.48 VDD
* whatever the ratio. The pfet is off in standby, where l=0.15 would leak about
* 80 nA at ff and 85 C, so it is drawn at l=0.2.
.subckt kensel_sense RBL SO VDD VSS
XMP SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong pull-up raises the trip
XMN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only resets SO at precharge
.ends kensel_sense
