* Kensel column driver

.subckt kensel_coldrv_nand3 A B C Y VDD VSS
* C is the late input, next to Y
* minimum pull-ups: they end the write pulse, which is not timed
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stack of three at twice minimum: a sharp input for the write-line driver
XMNC Y C N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.09 pd=2.26 ps=1.05
XMNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.09 as=0.09 pd=1.05 ps=1.05
XMNA N2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.09 as=0.24 pd=1.05 ps=2.26
.ends kensel_coldrv_nand3

.subckt kensel_coldrv_wdrv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak: drawn, WWL rises in 0.41 ns at ff and 0.71 ns at ss, WWLB with more wire in 0.53 and 0.91 ns
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the line low
.ends kensel_coldrv_wdrv

.subckt kensel_coldrv WSEL D WWLEN WLEN WWL WWLB VVSSB RBL VDD VSS

* data inverse
XMPD DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, off in standby
XMND DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate

* VVSS driver input, low for a write 1
* drives the 11 um VVSS driver within 0.3 ns of WSEL at ss; long pfets, off in standby
XMPVW VVSSB WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.72 as=0.72 pd=5.58 ps=5.58
XMPVD VVSSB D VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.72 as=0.72 pd=5.58 ps=5.58
XMNVD VVSSB D NV VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.26 pd=5.58 ps=2.71
XMNVW NV WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.26 as=0.72 pd=2.71 ps=5.58

* write lines
XWWLN WSEL D WWLEN WWLN VDD VSS kensel_coldrv_nand3
XWWLBN WSEL DB WWLEN WWLBN VDD VSS kensel_coldrv_nand3
XWWL WWLN WWL VDD VSS kensel_coldrv_wdrv
XWWLB WWLBN WWLB VDD VSS kensel_coldrv_wdrv

* RBL write pull-down, on for WSEL and WLEN
* minimum pull-ups: turn-off is not timed
XMPPW PULLN WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPPL PULLN WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, a light load on WLEN
XMNPL PULLN WLEN NP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.05 pd=1.42 ps=0.63
XMNPW NP WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.05 as=0.12 pd=0.63 ps=1.42
XMPP PULL PULLN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down on in 0.1 ns; long, off in standby
XMNP PULL PULLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turn-off is not timed
XMPULL RBL PULL VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds RBL under 0.1 V against M8 in a write 1

.ends kensel_coldrv
