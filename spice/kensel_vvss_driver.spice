* Kensel VVSS line driver

.subckt kensel_vvss_driver VVSSB VVSS VDD VSS
XMP VVSS VVSSB VDD VDD sky130_fd_pr__pfet_01v8 w=7.0 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ holds VVSS within 10% of VDD against M8; long, off in standby
XMN VVSS VVSSB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ read current with under 50 mV rise
.ends kensel_vvss_driver
