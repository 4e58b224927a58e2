* Kensel model chain: row decoder, array and replica, WLEN to WL and WL to RDONE

* The control outputs are replayed from the control run through 100 Ohm (model.py).
* Columns 8 to 15 repeat columns 0 to 7 in the model's pattern (bits 2 and 3 carry the
* data of bits 0 and 1), so only 0 to 7 are simulated and the others load each WL as
* drawn wire and an M7 gate.
VROWDEC vdd vdd_rowdec 0
VARRAY vdd vdd_array 0
VCOLDRV vdd vdd_coldrv 0
VREPLICA vdd vdd_replica 0
VNEXT vdd vdd_next 0

XROWDEC aq2 aq3 aq4 aq5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_rowdec 0 kensel_rowdec

* columns, bit b of word position p in column 4b + p
XCOL0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 wwlb0 vvssb0 preb rbl0 so0 vdd_array 0 kensel_column
XCOLDRV0 wsel0 dq0 wwlen wlen wwl0 wwlb0 vvssb0 rbl0 vdd_coldrv 0 kensel_coldrv
XCOL1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl1 wwlb1 vvssb1 preb rbl1 so1 vdd_array 0 kensel_column
XCOLDRV1 wsel1 dq0 wwlen wlen wwl1 wwlb1 vvssb1 rbl1 vdd_coldrv 0 kensel_coldrv
XCOL2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl2 wwlb2 vvssb2 preb rbl2 so2 vdd_array 0 kensel_column
XCOLDRV2 wsel2 dq0 wwlen wlen wwl2 wwlb2 vvssb2 rbl2 vdd_coldrv 0 kensel_coldrv
XCOL3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl3 wwlb3 vvssb3 preb rbl3 so3 vdd_array 0 kensel_column
XCOLDRV3 wsel3 dq0 wwlen wlen wwl3 wwlb3 vvssb3 rbl3 vdd_coldrv 0 kensel_coldrv
XCOL4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl4 wwlb4 vvssb4 preb rbl4 so4 vdd_array 0 kensel_column
XCOLDRV4 wsel0 dq1 wwlen wlen wwl4 wwlb4 vvssb4 rbl4 vdd_coldrv 0 kensel_coldrv
XCOL5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl5 wwlb5 vvssb5 preb rbl5 so5 vdd_array 0 kensel_column
XCOLDRV5 wsel1 dq1 wwlen wlen wwl5 wwlb5 vvssb5 rbl5 vdd_coldrv 0 kensel_coldrv
XCOL6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl6 wwlb6 vvssb6 preb rbl6 so6 vdd_array 0 kensel_column
XCOLDRV6 wsel2 dq1 wwlen wlen wwl6 wwlb6 vvssb6 rbl6 vdd_coldrv 0 kensel_coldrv
XCOL7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl7 wwlb7 vvssb7 preb rbl7 so7 vdd_array 0 kensel_column
XCOLDRV7 wsel3 dq1 wwlen wlen wwl7 wwlb7 vvssb7 rbl7 vdd_coldrv 0 kensel_coldrv

XREPLICA wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_replica preb rblr rdone vdd_replica 0 kensel_replica

* sense loads: the read muxes with their tristates off; RDONE: the RLAT gate and wire
XMUX0 so0 so1 so2 so3 0 0 0 0 0 vdd_next q0 vdd_next 0 kensel_readmux
XMUX1 so4 so5 so6 so7 0 0 0 0 0 vdd_next q1 vdd_next 0 kensel_readmux
CRDONE rdone 0 12f

* row wire from the decoder, as in the macro, and columns 8 to 15
.param cwl_row = 5f + 8 * 2.9f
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

* chain run; model.py puts its own analysis here for the leakage run
.options klu bypass=1
* uic: the preset cells are the start, in place of an operating point
.tran 0.1n 180n uic

.control
save wlen wl5 wl9 rdone vdd vrowdec#branch vcoldrv#branch vreplica#branch varray#branch so0 so1 so2 so3 so4 so5 so6 so7
run
set wr_singlescale
set wr_vecnames
wrdata array.txt v(vdd) i(vrowdec) i(varray) i(vcoldrv) i(vreplica) v(wlen) v(wl5) v(wl9) v(rdone) v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
.endc

.end
