* Kensel macro: read access

.include spice/kensel_macro.spice
.include benches/stimulus/access.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 pwl(0 0 20.0n {vdd})
XLOAD0 0 q0 0 0 vload vload load0 sky130_fd_sc_hd__dfxtp_1
CLOAD0 q0 0 20f
XLOAD1 0 q1 0 0 vload vload load1 sky130_fd_sc_hd__dfxtp_1
CLOAD1 q1 0 20f
XLOAD2 0 q2 0 0 vload vload load2 sky130_fd_sc_hd__dfxtp_1
CLOAD2 q2 0 20f
XLOAD3 0 q3 0 0 vload vload load3 sky130_fd_sc_hd__dfxtp_1
CLOAD3 q3 0 20f

.options klu bypass=1
.tran 0.1n 340.5n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3)
run
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc

.end
