* Kensel macro: average power, alternating reads and writes of cells at 0

.include spice/kensel_macro.spice
.include tests/cases/power.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 {vdd}
.include benches/q_loads.inc

.options klu bypass=1
* uic: the preset cells are the start; the operating point of the whole macro took 300 s
* and moved the power by 0.06%.
.tran 0.2n 340.5n uic

.control
save i(vdd) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) i(vdd)
.endc

.end
