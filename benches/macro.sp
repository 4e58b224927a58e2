* Kensel macro: acceptance pattern at 50 MHz

.include spice/kensel_macro.spice
.include tests/cases/macro.inc

XMACRO clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 kensel_macro

* Q loads on their own supply
VLOAD vload 0 pwl(0 0 20.0n {vdd})
.include benches/q_loads.inc

* Looser than the default tolerances, so that 197 cycles fit in CI: on the read access
* bench these settings moved the figure by 1.8%, and a further loosening gave a wrong read.
* Gear, because at these steps the trapezoidal rule rang by up to 0.3 V on VVSS.
.options klu bypass=1 method=gear reltol=2e-3 vntol=1e-5 abstol=1e-11 trtol=20
.tran 1n 3980.5n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.xcol0.vvss) v(xmacro.wwl0) v(xmacro.wwlb0) v(xmacro.xcol1.vvss) v(xmacro.wwl1) v(xmacro.wwlb1) v(xmacro.xcol2.vvss) v(xmacro.wwl2) v(xmacro.wwlb2) v(xmacro.xcol3.vvss) v(xmacro.wwl3) v(xmacro.wwlb3) v(xmacro.xcol4.vvss) v(xmacro.wwl4) v(xmacro.wwlb4) v(xmacro.xcol5.vvss) v(xmacro.wwl5) v(xmacro.wwlb5) v(xmacro.xcol6.vvss) v(xmacro.wwl6) v(xmacro.wwlb6) v(xmacro.xcol7.vvss) v(xmacro.wwl7) v(xmacro.wwlb7) v(xmacro.xcol8.vvss) v(xmacro.wwl8) v(xmacro.wwlb8) v(xmacro.xcol9.vvss) v(xmacro.wwl9) v(xmacro.wwlb9) v(xmacro.xcol10.vvss) v(xmacro.wwl10) v(xmacro.wwlb10) v(xmacro.xcol11.vvss) v(xmacro.wwl11) v(xmacro.wwlb11) v(xmacro.xcol12.vvss) v(xmacro.wwl12) v(xmacro.wwlb12) v(xmacro.xcol13.vvss) v(xmacro.wwl13) v(xmacro.wwlb13) v(xmacro.xcol14.vvss) v(xmacro.wwl14) v(xmacro.wwlb14) v(xmacro.xcol15.vvss) v(xmacro.wwl15) v(xmacro.wwlb15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.xcol0.vvss) v(xmacro.wwl0) v(xmacro.wwlb0) v(xmacro.xcol1.vvss) v(xmacro.wwl1) v(xmacro.wwlb1) v(xmacro.xcol2.vvss) v(xmacro.wwl2) v(xmacro.wwlb2) v(xmacro.xcol3.vvss) v(xmacro.wwl3) v(xmacro.wwlb3) v(xmacro.xcol4.vvss) v(xmacro.wwl4) v(xmacro.wwlb4) v(xmacro.xcol5.vvss) v(xmacro.wwl5) v(xmacro.wwlb5) v(xmacro.xcol6.vvss) v(xmacro.wwl6) v(xmacro.wwlb6) v(xmacro.xcol7.vvss) v(xmacro.wwl7) v(xmacro.wwlb7) v(xmacro.xcol8.vvss) v(xmacro.wwl8) v(xmacro.wwlb8) v(xmacro.xcol9.vvss) v(xmacro.wwl9) v(xmacro.wwlb9) v(xmacro.xcol10.vvss) v(xmacro.wwl10) v(xmacro.wwlb10) v(xmacro.xcol11.vvss) v(xmacro.wwl11) v(xmacro.wwlb11) v(xmacro.xcol12.vvss) v(xmacro.wwl12) v(xmacro.wwlb12) v(xmacro.xcol13.vvss) v(xmacro.wwl13) v(xmacro.wwlb13) v(xmacro.xcol14.vvss) v(xmacro.wwl14) v(xmacro.wwlb14) v(xmacro.xcol15.vvss) v(xmacro.wwl15) v(xmacro.wwlb15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
.endc

.end
