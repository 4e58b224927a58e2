* Kensel macro: read access

.include spice/kensel_macro.spice
.include tests/cases/access.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 pwl(0 0 20.0n {vdd})
.include benches/q_loads.inc

.options klu bypass=1
.tran 0.1n 280.5n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
save v(xmacro.wl15) v(xmacro.xcol3.vvss) v(xmacro.wwlb3) v(xmacro.xcol3.xcell15_q)
save v(xmacro.rbl3) v(xmacro.so3) v(xmacro.rdone) v(xmacro.rlat)
run
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
wrdata access_nodes.txt v(xmacro.wl15) v(xmacro.xcol3.vvss) v(xmacro.wwlb3) v(xmacro.xcol3.xcell15_q) v(xmacro.rbl3) v(xmacro.so3) v(xmacro.rdone) v(xmacro.rlat)
.endc

.end
