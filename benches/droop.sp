* Kensel macro: RBL droop of a read after a write 1

.include spice/kensel_macro.spice
.include tests/cases/droop.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 {vdd}
.include benches/q_loads.inc

.options klu bypass=1
.tran 0.1n 140.5n

.control
save v(clk) v(xmacro.wl6) v(xmacro.rlat) v(xmacro.rbl1) v(xmacro.rbl5) v(xmacro.rbl9) v(xmacro.rbl13)
run
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(clk) v(xmacro.wl6) v(xmacro.rlat) v(xmacro.rbl1) v(xmacro.rbl5) v(xmacro.rbl9) v(xmacro.rbl13)
.endc

.end
