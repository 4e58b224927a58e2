* Kensel model bench: read access of the whole macro, array preset

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro
VQLOAD vdd vload 0

* chain run; the dead-row bench puts its own analysis here
.options klu bypass=1
* uic: the preset cells are the start, in place of an operating point
.tran 0.1n 140.5n uic

.control
save v(clk) v(q0) v(q1) v(q2) v(q3)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc

.end
