* Kensel macro: standby current, clock stopped after a read and after an idle cycle, and 10 us after a read, array all 0 and all 1

.include spice/kensel_macro.spice
.param state = 0
.include tests/cases/standby.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 {vdd}
.include benches/q_loads.inc

* The macro bench's tolerances. Gear, because the trapezoidal rule rang by tens of uA in
* the idle supply current at these steps.
.options klu bypass=1 method=gear reltol=2e-3 vntol=1e-5 abstol=1e-11 trtol=20
* A maximum step of one 100 ns window, in place of the 1 ns step, lets the stops run in
* long steps. uic: the preset cells are the start; the two operating points took 3 of the
* run's 5 minutes at ff and moved the current by 0.5%.
.tran 1n 10640.0n 0 100n uic

.control
save i(vdd) v(clk)
set wr_singlescale
set wr_vecnames
run
wrdata standby0.txt v(clk) i(vdd)
alterparam state = 1
reset
run
wrdata standby1.txt v(clk) i(vdd)
.endc

.end
