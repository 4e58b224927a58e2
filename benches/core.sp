* Kensel core, drawn and extracted as one cell, driven by the control schematic through
* single-bit and mixed words in every word position and row group

.include tests/cases/core.inc

XCTRL clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 cs0 cs1 cs2 cs3
+ wsel0 wsel1 wsel2 wsel3 wlen wwlen preb rlat rlatb rden rdone vdd 0 kensel_ctrl
XCORE aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 cs0 cs1 cs2 cs3 wsel0 wsel1 wsel2 wsel3 wlen wwlen preb
+ rlat rlatb rdone q0 q1 q2 q3 vdd 0 kensel_core

* the control's own wire, as in the macro
CRDEN rden 0 10f

* Q loads on their own supply
VLOAD vload 0 pwl(0 0 20.0n {vdd})
.include benches/q_loads.inc

* the macro bench's tolerances
.options klu bypass=1 method=gear reltol=2e-3 vntol=1e-5 abstol=1e-11 trtol=20
.tran 1n 400.5n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3)
run
set wr_singlescale
set wr_vecnames
wrdata core.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc

.end
