* Kensel cell: half-select noise margin during a write, static and transient

VDD vdd 0 {vdd}
.csparam supply = {vdd}

* row half-selected (a read) and column half-selected in a write 0 and a write 1
.subckt biased_cell VDD level_wl=0 level_wwl=0 level_wwlb=0 level_vvss=0 level_rbl=0
VWL wl_src 0 {level_wl}
VWWL wwl_src 0 {level_wwl}
VWWLB wwlb_src 0 {level_wwlb}
VVVSS vvss_src 0 {level_vvss}
VRBL rbl_src 0 {level_rbl}
RWL wl_src wl 1k
RWWL wwl_src wwl 1k
RWWLB wwlb_src wwlb 1k
RVVSS vvss_src vvss 1k
RRBL rbl_src rbl 1k
XCELL wl wwl wwlb vvss rbl VDD 0 kensel_bitcell
.ends biased_cell

XROW vdd biased_cell level_wl={vdd} level_rbl={vdd}
XWRITE0 vdd biased_cell level_wwlb={vdd}
XWRITE1 vdd biased_cell level_wwl={vdd} level_vvss={vdd}

* column half-selected cells: row 1 holds 1 with X at 0, row 2 holds 1 with X at VDD
XCOL wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl wwlb vvssb preb rbl so vdd 0 kensel_column
XDRV wsel d wwlen wlen wwl wwlb vvssb rbl vdd 0 kensel_coldrv
VWL0 wl0_src 0 pwl(0n 0 6.9n 0 7.1n {vdd} 15.2n {vdd} 15.4n 0 26.9n 0 27.1n {vdd} 35.2n {vdd} 35.4n 0)
RWL0 wl0_src wl0 1k
VWSEL wsel_src 0 pwl(0n 0 5.6n 0 5.8n {vdd})
RWSEL wsel_src wsel 1k
VD d_src 0 pwl(0n 0 25.6n 0 25.8n {vdd})
RD d_src d 1k
VWLEN wlen_src 0 pwl(0n 0 6.6n 0 6.8n {vdd} 15n {vdd} 15.2n 0 26.6n 0 26.8n {vdd} 35n {vdd} 35.2n 0)
RWLEN wlen_src wlen 1k
VWWLEN wwlen_src 0 pwl(0n 0 7.2n 0 7.4n {vdd} 15n {vdd} 15.2n 0 27.2n 0 27.4n {vdd} 35n {vdd} 35.2n 0)
RWWLEN wwlen_src wwlen 1k
VPREB preb_src 0 pwl(0n 0 5.1n 0 5.3n {vdd} 15.6n {vdd} 15.8n 0 25.1n 0 25.3n {vdd} 35.6n {vdd} 35.8n 0)
RPREB preb_src preb 1k
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell0_qb)=0
.ic v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0 v(xcol.xcell1_x)=0
.ic v(xcol.xcell2_q)={vdd} v(xcol.xcell2_qb)=0 v(xcol.xcell2_x)={vdd}
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}

* forcing for the transfer curves, open outside the sweeps
VFQ fq 0 0
VFQB fqb 0 0
RFQ0 fq xrow.xcell.q 1e12
RFQ1 fq xwrite0.xcell.q 1e12
RFQ2 fq xwrite1.xcell.q 1e12
RFQ3 fq xcol.xcell1_q 1e12
RFQB0 fqb xrow.xcell.qb 1e12
RFQB1 fqb xwrite0.xcell.qb 1e12
RFQB2 fqb xwrite1.xcell.qb 1e12
RFQB3 fqb xcol.xcell2_qb 1e12

.options klu

.control
set wr_singlescale
set wr_vecnames

* Q of each cell against its forced QB
alter RFQB0 = 1m
alter RFQB1 = 1m
alter RFQB2 = 1m
alter RFQB3 = 1m
dc VFQB 0 $&supply 10m
wrdata snm_qb.txt v(xrow.xcell.q) v(xwrite0.xcell.q) v(xwrite1.xcell.q) v(xcol.xcell2_q)
alter RFQB0 = 1e12
alter RFQB1 = 1e12
alter RFQB2 = 1e12
alter RFQB3 = 1e12

* QB of each cell against its forced Q
alter RFQ0 = 1m
alter RFQ1 = 1m
alter RFQ2 = 1m
alter RFQ3 = 1m
dc VFQ 0 $&supply 10m
wrdata snm_q.txt v(xrow.xcell.qb) v(xwrite0.xcell.qb) v(xwrite1.xcell.qb) v(xcol.xcell1_qb)
alter RFQ0 = 1e12
alter RFQ1 = 1e12
alter RFQ2 = 1e12
alter RFQ3 = 1e12

* write 0, then write 1, into row 0
tran 0.05n 45n
wrdata snm_tran.txt v(xcol.xcell1_q) v(xcol.xcell2_qb)
.endc

.end
