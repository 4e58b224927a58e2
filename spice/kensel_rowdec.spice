* Kensel row decoder

* Static NAND-NOR decoder: row r = 8*A5 + 4*A4 + 2*A3 + A2, one WL high while WLEN is high.
* Each row is NOR3(PL, PH, WLEN inverted) and a two-stage WL driver. The PH pull-up of the
* NOR3 is shared by the four rows of a group, since only one of them conducts.
* Every pfet is at l=0.18: at ff, 85 C an off pfet of l=0.15 leaks about 44 nA/um, one of
* l=0.18 about 0.15 nA/um, for 12% less drive at ff and 25% at ss.

.subckt kensel_rowdec A2 A3 A4 A5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XINVA2 A2 A2B VDD VSS kensel_rowdec_addrinv
XINVA3 A3 A3B VDD VSS kensel_rowdec_addrinv
XINVA4 A4 A4B VDD VSS kensel_rowdec_addrinv
XINVA5 A5 A5B VDD VSS kensel_rowdec_addrinv

* low predecode lines: PL from A2 A3, PH from A4 A5
XPL0 A2B A3B PL0 VDD VSS kensel_rowdec_nand2
XPL1 A2 A3B PL1 VDD VSS kensel_rowdec_nand2
XPL2 A2B A3 PL2 VDD VSS kensel_rowdec_nand2
XPL3 A2 A3 PL3 VDD VSS kensel_rowdec_nand2
XPH0 A4B A5B PH0 VDD VSS kensel_rowdec_nand2
XPH1 A4 A5B PH1 VDD VSS kensel_rowdec_nand2
XPH2 A4B A5 PH2 VDD VSS kensel_rowdec_nand2
XPH3 A4 A5 PH3 VDD VSS kensel_rowdec_nand2

* WLEN buffers, the only loads on the port: one for the NOR3 pull-ups, one for the pull-downs
XENP WLEN WLENBP VDD VSS kensel_rowdec_enbufp
XENN WLEN WLENBN VDD VSS kensel_rowdec_enbufn

* PH pull-ups, one for each group of four rows
XMPH0 PHSUPPLY0 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ serves one conducting row at a time
XMPH1 PHSUPPLY1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPH2 PHSUPPLY2 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPH3 PHSUPPLY3 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58

* rows
XROW0 PL0 PH0 PHSUPPLY0 WLENBP WLENBN WL0 VDD VSS kensel_rowdec_row
XROW1 PL1 PH0 PHSUPPLY0 WLENBP WLENBN WL1 VDD VSS kensel_rowdec_row
XROW2 PL2 PH0 PHSUPPLY0 WLENBP WLENBN WL2 VDD VSS kensel_rowdec_row
XROW3 PL3 PH0 PHSUPPLY0 WLENBP WLENBN WL3 VDD VSS kensel_rowdec_row
XROW4 PL0 PH1 PHSUPPLY1 WLENBP WLENBN WL4 VDD VSS kensel_rowdec_row
XROW5 PL1 PH1 PHSUPPLY1 WLENBP WLENBN WL5 VDD VSS kensel_rowdec_row
XROW6 PL2 PH1 PHSUPPLY1 WLENBP WLENBN WL6 VDD VSS kensel_rowdec_row
XROW7 PL3 PH1 PHSUPPLY1 WLENBP WLENBN WL7 VDD VSS kensel_rowdec_row
XROW8 PL0 PH2 PHSUPPLY2 WLENBP WLENBN WL8 VDD VSS kensel_rowdec_row
XROW9 PL1 PH2 PHSUPPLY2 WLENBP WLENBN WL9 VDD VSS kensel_rowdec_row
XROW10 PL2 PH2 PHSUPPLY2 WLENBP WLENBN WL10 VDD VSS kensel_rowdec_row
XROW11 PL3 PH2 PHSUPPLY2 WLENBP WLENBN WL11 VDD VSS kensel_rowdec_row
XROW12 PL0 PH3 PHSUPPLY3 WLENBP WLENBN WL12 VDD VSS kensel_rowdec_row
XROW13 PL1 PH3 PHSUPPLY3 WLENBP WLENBN WL13 VDD VSS kensel_rowdec_row
XROW14 PL2 PH3 PHSUPPLY3 WLENBP WLENBN WL14 VDD VSS kensel_rowdec_row
XROW15 PL3 PH3 PHSUPPLY3 WLENBP WLENBN WL15 VDD VSS kensel_rowdec_row

* wire along the 16 rows
CWLENBP WLENBP VSS 6f
CWLENBN WLENBN VSS 6f
CPL0 PL0 VSS 6f
CPL1 PL1 VSS 6f
CPL2 PL2 VSS 6f
CPL3 PL3 VSS 6f
CPH0 PH0 VSS 6f
CPH1 PH1 VSS 6f
CPH2 PH2 VSS 6f
CPH3 PH3 VSS 6f

.ends kensel_rowdec

.subckt kensel_rowdec_addrinv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two NAND2 inputs
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two NAND2 inputs
.ends kensel_rowdec_addrinv

.subckt kensel_rowdec_nand2 A B Y VDD VSS
* NOR3 inputs of four rows and 6 fF, settled well inside the 1 ns setup
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.32 pd=6.58 ps=3.21
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.32 as=0.87 pd=3.21 ps=6.58
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kensel_rowdec_nand2

.subckt kensel_rowdec_enbufp A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ strong n, low trip: 16 NOR3 pull-ups turn on early
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kensel_rowdec_enbufp

.subckt kensel_rowdec_enbufn A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ 16 NOR3 pull-downs off, WL rise path
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.13 as=3.13 pd=22.18 ps=22.18 $ 16 NOR3 pull-downs on, WL fall path
.ends kensel_rowdec_enbufn

.subckt kensel_rowdec_row PL PH PHSUPPLY ENBP ENBN WL VDD VSS
* NOR3, enable next to the output so the stack above it is charged
XMP2 STACK PL PHSUPPLY VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=1.01 as=2.78 pd=9.81 ps=19.78 $ wide, on a predecode line that has 1 ns
XMP3 SEL ENBP STACK VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.61 as=0.22 pd=4.78 ps=2.31 $ WL rise path, 16 of them on WLENBP
XMN1 SEL PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 SEL PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 SEL ENBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ WL fall path
* WL driver
XMN4 SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ WL rise path
XMP4 SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WL fall path
XMN5 WL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18 $ 16 cell gates and 20 fF fall
XMP5 WL SELB VDD VDD sky130_fd_pr__pfet_01v8 w=11.6 l=0.18 ad=3.36 as=3.36 pd=23.78 ps=23.78 $ 16 cell gates and 20 fF rise; l=0.18 would cost 20 ps at ss
.ends kensel_rowdec_row
