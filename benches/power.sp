* Kensel macro: average power, alternating reads and writes of cells at 0

.include spice/kensel_macro.spice
.include benches/stimulus/power.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 {vdd}
XLOAD0 0 q0 0 0 vload vload load0 sky130_fd_sc_hd__dfxtp_1
CLOAD0 q0 0 20f
XLOAD1 0 q1 0 0 vload vload load1 sky130_fd_sc_hd__dfxtp_1
CLOAD1 q1 0 20f
XLOAD2 0 q2 0 0 vload vload load2 sky130_fd_sc_hd__dfxtp_1
CLOAD2 q2 0 20f
XLOAD3 0 q3 0 0 vload vload load3 sky130_fd_sc_hd__dfxtp_1
CLOAD3 q3 0 20f

.options klu bypass=1
.tran 0.2n 340.5n

.control
save i(vdd) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) i(vdd)
.endc

.end
