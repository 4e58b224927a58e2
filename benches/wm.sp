* Kensel cell: write margin, WL swept up with the write line at VDD

VDD vdd 0 {vdd}
VWL wl_src 0 pwl(0 0 10n 0 110n {vdd} 120n 0 140n 0 240n {vdd})
VWWL wwl_src 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)
VWWLB wwlb_src 0 pwl(0 0 125n 0 125.2n {vdd})
VVVSS vvss_src 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)
VRBL rbl_src 0 0
RWL wl_src wl 1k
RWWL wwl_src wwl 1k
RWWLB wwlb_src wwlb 1k
RVVSS vvss_src vvss 1k
RRBL rbl_src rbl 1k

* write 1 up to 120 ns, then write 0
XCELL wl wwl wwlb vvss rbl vdd 0 kensel_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 0.1n 240n

.control
save v(wl) v(xcell.q)
run
set wr_singlescale
set wr_vecnames
wrdata wm.txt v(wl) v(xcell.q)
.endc

.end
