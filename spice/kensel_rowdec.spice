* Kensel row decoder

* Static decoder: row r = 8*A5 + 4*A4 + 2*A3 + A2, one WL high while WLEN is high.
* WLEN enters at the four low predecode lines only: PLENBi is low for PL i while WLEN is high.
* Each row is a single inverter on PLENB, fed from its group's supply PHSUPPLY, which is high
* for the selected group and settles with the address, a nanosecond before WLEN; so WLEN
* reaches WL through two gates, and only PLENB and the selected WL switch in every cycle.
* Sized for 30 fF of row wire on each WL, not 20 fF: the drawn column gives about 28 fF.
* Every pfet is at l=0.18: at ff, 85 C an off pfet of l=0.15 leaks about 44 nA/um, one of
* l=0.18 about 0.15 nA/um, for 12% less drive at ff and 25% at ss.

.subckt kensel_rowdec A2 A3 A4 A5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XINVA2 A2 A2B VDD VSS kensel_rowdec_addrinv
XINVA3 A3 A3B VDD VSS kensel_rowdec_addrinv
XINVA4 A4 A4B VDD VSS kensel_rowdec_addrinv
XINVA5 A5 A5B VDD VSS kensel_rowdec_addrinv

* low predecode: PL from A2 A3, then gated by WLEN
XPL0 A2 A3 PL0 VDD VSS kensel_rowdec_nor2
XPL1 A2B A3 PL1 VDD VSS kensel_rowdec_nor2
XPL2 A2 A3B PL2 VDD VSS kensel_rowdec_nor2
XPL3 A2B A3B PL3 VDD VSS kensel_rowdec_nor2
XPLEN0 PL0 WLEN PLENB0 VDD VSS kensel_rowdec_enable
XPLEN1 PL1 WLEN PLENB1 VDD VSS kensel_rowdec_enable
XPLEN2 PL2 WLEN PLENB2 VDD VSS kensel_rowdec_enable
XPLEN3 PL3 WLEN PLENB3 VDD VSS kensel_rowdec_enable

* high predecode: PHB from A4 A5, and the group supplies
XPH0 A4B A5B PHB0 VDD VSS kensel_rowdec_nand2
XPH1 A4 A5B PHB1 VDD VSS kensel_rowdec_nand2
XPH2 A4B A5 PHB2 VDD VSS kensel_rowdec_nand2
XPH3 A4 A5 PHB3 VDD VSS kensel_rowdec_nand2
XSUPPLY0 PHB0 PHSUPPLY0 VDD VSS kensel_rowdec_supply
XSUPPLY1 PHB1 PHSUPPLY1 VDD VSS kensel_rowdec_supply
XSUPPLY2 PHB2 PHSUPPLY2 VDD VSS kensel_rowdec_supply
XSUPPLY3 PHB3 PHSUPPLY3 VDD VSS kensel_rowdec_supply

* rows
XROW0 PLENB0 PHSUPPLY0 PHB0 WL0 VDD VSS kensel_rowdec_row
XROW1 PLENB1 PHSUPPLY0 PHB0 WL1 VDD VSS kensel_rowdec_row
XROW2 PLENB2 PHSUPPLY0 PHB0 WL2 VDD VSS kensel_rowdec_row
XROW3 PLENB3 PHSUPPLY0 PHB0 WL3 VDD VSS kensel_rowdec_row
XROW4 PLENB0 PHSUPPLY1 PHB1 WL4 VDD VSS kensel_rowdec_row
XROW5 PLENB1 PHSUPPLY1 PHB1 WL5 VDD VSS kensel_rowdec_row
XROW6 PLENB2 PHSUPPLY1 PHB1 WL6 VDD VSS kensel_rowdec_row
XROW7 PLENB3 PHSUPPLY1 PHB1 WL7 VDD VSS kensel_rowdec_row
XROW8 PLENB0 PHSUPPLY2 PHB2 WL8 VDD VSS kensel_rowdec_row
XROW9 PLENB1 PHSUPPLY2 PHB2 WL9 VDD VSS kensel_rowdec_row
XROW10 PLENB2 PHSUPPLY2 PHB2 WL10 VDD VSS kensel_rowdec_row
XROW11 PLENB3 PHSUPPLY2 PHB2 WL11 VDD VSS kensel_rowdec_row
XROW12 PLENB0 PHSUPPLY3 PHB3 WL12 VDD VSS kensel_rowdec_row
XROW13 PLENB1 PHSUPPLY3 PHB3 WL13 VDD VSS kensel_rowdec_row
XROW14 PLENB2 PHSUPPLY3 PHB3 WL14 VDD VSS kensel_rowdec_row
XROW15 PLENB3 PHSUPPLY3 PHB3 WL15 VDD VSS kensel_rowdec_row

.ends kensel_rowdec

.subckt kensel_rowdec_addrinv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two gate inputs, as fast as the nfet
.ends kensel_rowdec_addrinv

.subckt kensel_rowdec_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB Y B P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.10 pd=2.58 ps=1.21 $ two in series
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.10 as=0.29 pd=1.21 ps=2.58 $ two in series
.ends kensel_rowdec_nor2

.subckt kensel_rowdec_enable PL EN Y VDD VSS
* enable next to the output, so that the node below it is discharged before WLEN
XMNE Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.32 pd=6.58 ps=3.21 $ WL rise path: four rows on PLENB
XMNP N1 PL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.32 as=0.87 pd=3.21 ps=6.58 $ WL rise path; PL has a nanosecond
XMPE Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.30 as=1.30 pd=9.58 ps=9.58 $ WL fall path: four rows on PLENB
XMPP Y PL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kensel_rowdec_enable

.subckt kensel_rowdec_nand2 A B Y VDD VSS
* the supply driver and four row pull-downs, settled well inside the 1 ns setup
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.10 pd=2.58 ps=1.21
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.10 as=0.29 pd=1.21 ps=2.58
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kensel_rowdec_nand2

.subckt kensel_rowdec_supply A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the supply line at a group change
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ charges the selected WL in series with its row pfet
.ends kensel_rowdec_supply

.subckt kensel_rowdec_row PLENB PHSUPPLY PHB WL VDD VSS
XMP WL PLENB PHSUPPLY VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ WL rise: 16 cell gates and 30 fF
XMNL WL PLENB VSS VSS sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.80 as=0.80 pd=6.08 ps=6.08 $ WL fall: 16 cell gates and 30 fF
XMNH WL PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds WL of an unselected group against PLENB
.ends kensel_rowdec_row
