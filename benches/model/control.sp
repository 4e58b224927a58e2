* Kensel model chain: control block with its next stages, clock to WLEN and RDONE to Q

* One supply for each part whose energy is taken; the loads have their own.
VCTRL vdd vdd_ctrl 0
VMUX vdd vdd_mux 0
VNEXT vdd vdd_next 0
VQLOAD vdd vload 0

XCTRL clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 cs0 cs1 cs2 cs3
+ wsel0 wsel1 wsel2 wsel3 wlen wwlen preb rlat rlatb rden rdone vdd_ctrl 0 kensel_ctrl

* read muxes, with the Q loads
XMUX0 so0 so1 so2 so3 cs0 cs1 cs2 cs3 rlat rlatb q0 vdd_mux 0 kensel_readmux
XMUX1 so4 so5 so6 so7 cs0 cs1 cs2 cs3 rlat rlatb q1 vdd_mux 0 kensel_readmux
XMUX2 so8 so9 so10 so11 cs0 cs1 cs2 cs3 rlat rlatb q2 vdd_mux 0 kensel_readmux
XMUX3 so12 so13 so14 so15 cs0 cs1 cs2 cs3 rlat rlatb q3 vdd_mux 0 kensel_readmux

* next stages: row decoder, column drivers, the columns' precharge devices
XROWDEC aq2 aq3 aq4 aq5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_next 0 kensel_rowdec
XCOLDRV0 wsel0 dq0 wwlen wlen wwl0 wwlb0 vvssb0 rbl0 vdd_next 0 kensel_coldrv
XCOLDRV1 wsel1 dq0 wwlen wlen wwl1 wwlb1 vvssb1 rbl1 vdd_next 0 kensel_coldrv
XCOLDRV2 wsel2 dq0 wwlen wlen wwl2 wwlb2 vvssb2 rbl2 vdd_next 0 kensel_coldrv
XCOLDRV3 wsel3 dq0 wwlen wlen wwl3 wwlb3 vvssb3 rbl3 vdd_next 0 kensel_coldrv
XCOLDRV4 wsel0 dq1 wwlen wlen wwl4 wwlb4 vvssb4 rbl4 vdd_next 0 kensel_coldrv
XCOLDRV5 wsel1 dq1 wwlen wlen wwl5 wwlb5 vvssb5 rbl5 vdd_next 0 kensel_coldrv
XCOLDRV6 wsel2 dq1 wwlen wlen wwl6 wwlb6 vvssb6 rbl6 vdd_next 0 kensel_coldrv
XCOLDRV7 wsel3 dq1 wwlen wlen wwl7 wwlb7 vvssb7 rbl7 vdd_next 0 kensel_coldrv
XCOLDRV8 wsel0 dq2 wwlen wlen wwl8 wwlb8 vvssb8 rbl8 vdd_next 0 kensel_coldrv
XCOLDRV9 wsel1 dq2 wwlen wlen wwl9 wwlb9 vvssb9 rbl9 vdd_next 0 kensel_coldrv
XCOLDRV10 wsel2 dq2 wwlen wlen wwl10 wwlb10 vvssb10 rbl10 vdd_next 0 kensel_coldrv
XCOLDRV11 wsel3 dq2 wwlen wlen wwl11 wwlb11 vvssb11 rbl11 vdd_next 0 kensel_coldrv
XCOLDRV12 wsel0 dq3 wwlen wlen wwl12 wwlb12 vvssb12 rbl12 vdd_next 0 kensel_coldrv
XCOLDRV13 wsel1 dq3 wwlen wlen wwl13 wwlb13 vvssb13 rbl13 vdd_next 0 kensel_coldrv
XCOLDRV14 wsel2 dq3 wwlen wlen wwl14 wwlb14 vvssb14 rbl14 vdd_next 0 kensel_coldrv
XCOLDRV15 wsel3 dq3 wwlen wlen wwl15 wwlb15 vvssb15 rbl15 vdd_next 0 kensel_coldrv
XMPRE0 rbl0 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE1 rbl1 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE2 rbl2 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE3 rbl3 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE4 rbl4 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE5 rbl5 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE6 rbl6 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE7 rbl7 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE8 rbl8 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE9 rbl9 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE10 rbl10 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE11 rbl11 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE12 rbl12 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE13 rbl13 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE14 rbl14 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRE15 rbl15 preb vdd_next vdd_next sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XREPLICA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_next preb rblr rdone_replica vdd_next 0 kensel_replica

* the array's side of the column drivers and the row decoder: drawn wire and cell gates,
* from the extracted column (WWL 13.3 fF, WWLB 14.6 fF, RBL 12.6 fF, a WL 1.5 fF a column)
.param cwl_row = 16 * 2.9f + 5f
CWL0 wl0 0 {cwl_row}
CWL1 wl1 0 {cwl_row}
CWL2 wl2 0 {cwl_row}
CWL3 wl3 0 {cwl_row}
CWL4 wl4 0 {cwl_row}
CWL5 wl5 0 {cwl_row}
CWL6 wl6 0 {cwl_row}
CWL7 wl7 0 {cwl_row}
CWL8 wl8 0 {cwl_row}
CWL9 wl9 0 {cwl_row}
CWL10 wl10 0 {cwl_row}
CWL11 wl11 0 {cwl_row}
CWL12 wl12 0 {cwl_row}
CWL13 wl13 0 {cwl_row}
CWL14 wl14 0 {cwl_row}
CWL15 wl15 0 {cwl_row}
CWWL0 wwl0 0 21f
CWWLB0 wwlb0 0 22f
CVVSSB0 vvssb0 0 20f
CRBL0 rbl0 0 25f
CWWL1 wwl1 0 21f
CWWLB1 wwlb1 0 22f
CVVSSB1 vvssb1 0 20f
CRBL1 rbl1 0 25f
CWWL2 wwl2 0 21f
CWWLB2 wwlb2 0 22f
CVVSSB2 vvssb2 0 20f
CRBL2 rbl2 0 25f
CWWL3 wwl3 0 21f
CWWLB3 wwlb3 0 22f
CVVSSB3 vvssb3 0 20f
CRBL3 rbl3 0 25f
CWWL4 wwl4 0 21f
CWWLB4 wwlb4 0 22f
CVVSSB4 vvssb4 0 20f
CRBL4 rbl4 0 25f
CWWL5 wwl5 0 21f
CWWLB5 wwlb5 0 22f
CVVSSB5 vvssb5 0 20f
CRBL5 rbl5 0 25f
CWWL6 wwl6 0 21f
CWWLB6 wwlb6 0 22f
CVVSSB6 vvssb6 0 20f
CRBL6 rbl6 0 25f
CWWL7 wwl7 0 21f
CWWLB7 wwlb7 0 22f
CVVSSB7 vvssb7 0 20f
CRBL7 rbl7 0 25f
CWWL8 wwl8 0 21f
CWWLB8 wwlb8 0 22f
CVVSSB8 vvssb8 0 20f
CRBL8 rbl8 0 25f
CWWL9 wwl9 0 21f
CWWLB9 wwlb9 0 22f
CVVSSB9 vvssb9 0 20f
CRBL9 rbl9 0 25f
CWWL10 wwl10 0 21f
CWWLB10 wwlb10 0 22f
CVVSSB10 vvssb10 0 20f
CRBL10 rbl10 0 25f
CWWL11 wwl11 0 21f
CWWLB11 wwlb11 0 22f
CVVSSB11 vvssb11 0 20f
CRBL11 rbl11 0 25f
CWWL12 wwl12 0 21f
CWWLB12 wwlb12 0 22f
CVVSSB12 vvssb12 0 20f
CRBL12 rbl12 0 25f
CWWL13 wwl13 0 21f
CWWLB13 wwlb13 0 22f
CVVSSB13 vvssb13 0 20f
CRBL13 rbl13 0 25f
CWWL14 wwl14 0 21f
CWWLB14 wwlb14 0 22f
CVVSSB14 vvssb14 0 20f
CRBL14 rbl14 0 25f
CWWL15 wwl15 0 21f
CWWLB15 wwlb15 0 22f
CVVSSB15 vvssb15 0 20f
CRBL15 rbl15 0 25f

* control wire across the array, as in the macro
CWLEN wlen 0 20f
CWWLEN wwlen 0 15f
CPREB preb 0 15f
CRLAT rlat 0 10f
CRLATB rlatb 0 10f
CRDEN rden 0 10f
CRDONE rdone 0 10f
CWSEL0 wsel0 0 15f
CCS0 cs0 0 10f
CWSEL1 wsel1 0 15f
CCS1 cs1 0 10f
CWSEL2 wsel2 0 15f
CCS2 cs2 0 10f
CWSEL3 wsel3 0 15f
CCS3 cs3 0 10f
CDQ0 dq0 0 15f
CDQ1 dq1 0 15f
CDQ2 dq2 0 15f
CDQ3 dq3 0 15f

* chain run; model.py puts its own analysis here for the leakage run
.options klu bypass=1
.tran 0.1n 180n

.control
save clk vctrl#branch vmux#branch vdd aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 wsel0 wsel1 wsel2 wsel3 wlen wwlen preb rden rlat rdone q0 q1 q2 q3
run
set wr_singlescale
set wr_vecnames
wrdata control.txt v(clk) v(vdd) i(vctrl) i(vmux) v(aq2) v(aq3) v(aq4) v(aq5) v(dq0) v(dq1) v(dq2) v(dq3) v(wsel0) v(wsel1) v(wsel2) v(wsel3) v(wlen) v(wwlen) v(preb) v(rden) v(rlat) v(rdone) v(q0) v(q1) v(q2) v(q3)
.endc

.end
