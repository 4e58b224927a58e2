Kensel control block: capture, enables, precharge and idle cycles

* 50 MHz; CLK rises at 5 ns + 20 ns k through 250 Ohm. Each input is valid from 1 ns
* before to 0.1 ns after its edge and carries the inverted value outside that window.
*
* cycle  CE  WE  A5..A0  D3..D0
*     0   0   1  101101  1010    idle at power-up, WE high
*     1   1   1  000000  1111    write 1, p = 0
*     2   1   0  010001  0000    read, p = 1
*     3   0   1  110110  0101    idle after a read, WE high, A and D change
*     4   1   1  100110  0000    write 0, p = 2
*     5   1   0  111111  1111    read, p = 3
*     6   1   1  001011  0101    write, p = 3
*     7   0   1  110010  1100    idle after a write, WE high, new p = 2
*     8   1   1  011101  1001    write, p = 1
*     9   1   0  101010  0110    read, p = 2
*    10   0   0  000100  0011    idle, WE low, p = 0
*    11   1   1  110000  0011    write, p = 0

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk_source 0 PWL(
+ 0n 0
+ 4.9n 0 5.1n {vdd} 14.9n {vdd} 15.1n 0
+ 24.9n 0 25.1n {vdd} 34.9n {vdd} 35.1n 0
+ 44.9n 0 45.1n {vdd} 54.9n {vdd} 55.1n 0
+ 64.9n 0 65.1n {vdd} 74.9n {vdd} 75.1n 0
+ 84.9n 0 85.1n {vdd} 94.9n {vdd} 95.1n 0
+ 104.9n 0 105.1n {vdd} 114.9n {vdd} 115.1n 0
+ 124.9n 0 125.1n {vdd} 134.9n {vdd} 135.1n 0
+ 144.9n 0 145.1n {vdd} 154.9n {vdd} 155.1n 0
+ 164.9n 0 165.1n {vdd} 174.9n {vdd} 175.1n 0
+ 184.9n 0 185.1n {vdd} 194.9n {vdd} 195.1n 0
+ 204.9n 0 205.1n {vdd} 214.9n {vdd} 215.1n 0
+ 224.9n 0 225.1n {vdd} 234.9n {vdd} 235.1n 0
+ )
RCLK clk_source clk 250
VCE ce_source 0 PWL(
+ 0n {vdd}
+ 3.8n {vdd} 4n 0 5.1n 0 5.3n {vdd}
+ 23.8n 0 24n {vdd} 25.1n {vdd} 25.3n 0
+ 43.8n 0 44n {vdd} 45.1n {vdd} 45.3n 0
+ 63.8n {vdd} 64n 0 65.1n 0 65.3n {vdd}
+ 83.8n 0 84n {vdd} 85.1n {vdd} 85.3n 0
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n {vdd} 144n 0 145.1n 0 145.3n {vdd}
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n 0 184n {vdd} 185.1n {vdd} 185.3n 0
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n 0 224n {vdd} 225.1n {vdd} 225.3n 0
+ )
RCE ce_source ce 1k
VWE we_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n 0 24n {vdd} 25.1n {vdd} 25.3n 0
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n 0 84n {vdd} 85.1n {vdd} 85.3n 0
+ 103.8n {vdd} 104n 0 105.1n 0 105.3n {vdd}
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n 0 144n {vdd} 145.1n {vdd} 145.3n 0
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n {vdd} 184n 0 185.1n 0 185.3n {vdd}
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n 0 224n {vdd} 225.1n {vdd} 225.3n 0
+ )
RWE we_source we 1k
VA0 a0_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n {vdd} 24n 0 25.1n 0 25.3n {vdd}
+ 43.8n 0 44n {vdd} 45.1n {vdd} 45.3n 0
+ 63.8n {vdd} 64n 0 65.1n 0 65.3n {vdd}
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n {vdd} 144n 0 145.1n 0 145.3n {vdd}
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n {vdd} 184n 0 185.1n 0 185.3n {vdd}
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n {vdd} 224n 0 225.1n 0 225.3n {vdd}
+ )
RA0 a0_source a0 1k
VA1 a1_source 0 PWL(
+ 0n {vdd}
+ 3.8n {vdd} 4n 0 5.1n 0 5.3n {vdd}
+ 23.8n {vdd} 24n 0 25.1n 0 25.3n {vdd}
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n 0 84n {vdd} 85.1n {vdd} 85.3n 0
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n 0 144n {vdd} 145.1n {vdd} 145.3n 0
+ 163.8n {vdd} 164n 0 165.1n 0 165.3n {vdd}
+ 183.8n 0 184n {vdd} 185.1n {vdd} 185.3n 0
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n {vdd} 224n 0 225.1n 0 225.3n {vdd}
+ )
RA1 a1_source a1 1k
VA2 a2_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n {vdd} 24n 0 25.1n 0 25.3n {vdd}
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n 0 84n {vdd} 85.1n {vdd} 85.3n 0
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n {vdd} 124n 0 125.1n 0 125.3n {vdd}
+ 143.8n {vdd} 144n 0 145.1n 0 145.3n {vdd}
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n {vdd} 184n 0 185.1n 0 185.3n {vdd}
+ 203.8n 0 204n {vdd} 205.1n {vdd} 205.3n 0
+ 223.8n {vdd} 224n 0 225.1n 0 225.3n {vdd}
+ )
RA2 a2_source a2 1k
VA3 a3_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n {vdd} 24n 0 25.1n 0 25.3n {vdd}
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n {vdd} 64n 0 65.1n 0 65.3n {vdd}
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n {vdd} 144n 0 145.1n 0 145.3n {vdd}
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n 0 184n {vdd} 185.1n {vdd} 185.3n 0
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n {vdd} 224n 0 225.1n 0 225.3n {vdd}
+ )
RA3 a3_source a3 1k
VA4 a4_source 0 PWL(
+ 0n {vdd}
+ 3.8n {vdd} 4n 0 5.1n 0 5.3n {vdd}
+ 23.8n {vdd} 24n 0 25.1n 0 25.3n {vdd}
+ 43.8n 0 44n {vdd} 45.1n {vdd} 45.3n 0
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n {vdd} 124n 0 125.1n 0 125.3n {vdd}
+ 143.8n 0 144n {vdd} 145.1n {vdd} 145.3n 0
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n {vdd} 184n 0 185.1n 0 185.3n {vdd}
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n 0 224n {vdd} 225.1n {vdd} 225.3n 0
+ )
RA4 a4_source a4 1k
VA5 a5_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n {vdd} 24n 0 25.1n 0 25.3n {vdd}
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n 0 84n {vdd} 85.1n {vdd} 85.3n 0
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n {vdd} 124n 0 125.1n 0 125.3n {vdd}
+ 143.8n 0 144n {vdd} 145.1n {vdd} 145.3n 0
+ 163.8n {vdd} 164n 0 165.1n 0 165.3n {vdd}
+ 183.8n 0 184n {vdd} 185.1n {vdd} 185.3n 0
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n 0 224n {vdd} 225.1n {vdd} 225.3n 0
+ )
RA5 a5_source a5 1k
VD0 d0_source 0 PWL(
+ 0n {vdd}
+ 3.8n {vdd} 4n 0 5.1n 0 5.3n {vdd}
+ 23.8n 0 24n {vdd} 25.1n {vdd} 25.3n 0
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n {vdd} 144n 0 145.1n 0 145.3n {vdd}
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n {vdd} 184n 0 185.1n 0 185.3n {vdd}
+ 203.8n 0 204n {vdd} 205.1n {vdd} 205.3n 0
+ 223.8n 0 224n {vdd} 225.1n {vdd} 225.3n 0
+ )
RD0 d0_source d0 1k
VD1 d1_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n 0 24n {vdd} 25.1n {vdd} 25.3n 0
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n {vdd} 64n 0 65.1n 0 65.3n {vdd}
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n {vdd} 124n 0 125.1n 0 125.3n {vdd}
+ 143.8n {vdd} 144n 0 145.1n 0 145.3n {vdd}
+ 163.8n {vdd} 164n 0 165.1n 0 165.3n {vdd}
+ 183.8n 0 184n {vdd} 185.1n {vdd} 185.3n 0
+ 203.8n 0 204n {vdd} 205.1n {vdd} 205.3n 0
+ 223.8n 0 224n {vdd} 225.1n {vdd} 225.3n 0
+ )
RD1 d1_source d1 1k
VD2 d2_source 0 PWL(
+ 0n {vdd}
+ 3.8n {vdd} 4n 0 5.1n 0 5.3n {vdd}
+ 23.8n 0 24n {vdd} 25.1n {vdd} 25.3n 0
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n 0 64n {vdd} 65.1n {vdd} 65.3n 0
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n 0 124n {vdd} 125.1n {vdd} 125.3n 0
+ 143.8n 0 144n {vdd} 145.1n {vdd} 145.3n 0
+ 163.8n {vdd} 164n 0 165.1n 0 165.3n {vdd}
+ 183.8n 0 184n {vdd} 185.1n {vdd} 185.3n 0
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n {vdd} 224n 0 225.1n 0 225.3n {vdd}
+ )
RD2 d2_source d2 1k
VD3 d3_source 0 PWL(
+ 0n 0
+ 3.8n 0 4n {vdd} 5.1n {vdd} 5.3n 0
+ 23.8n 0 24n {vdd} 25.1n {vdd} 25.3n 0
+ 43.8n {vdd} 44n 0 45.1n 0 45.3n {vdd}
+ 63.8n {vdd} 64n 0 65.1n 0 65.3n {vdd}
+ 83.8n {vdd} 84n 0 85.1n 0 85.3n {vdd}
+ 103.8n 0 104n {vdd} 105.1n {vdd} 105.3n 0
+ 123.8n {vdd} 124n 0 125.1n 0 125.3n {vdd}
+ 143.8n 0 144n {vdd} 145.1n {vdd} 145.3n 0
+ 163.8n 0 164n {vdd} 165.1n {vdd} 165.3n 0
+ 183.8n {vdd} 184n 0 185.1n 0 185.3n {vdd}
+ 203.8n {vdd} 204n 0 205.1n 0 205.3n {vdd}
+ 223.8n {vdd} 224n 0 225.1n 0 225.3n {vdd}
+ )
RD3 d3_source d3 1k

* replica sense output: every cycle, 2.5 ns after the edge to 1.5 ns after the falling
* edge, so a write or idle cycle shows whether RLAT ignores it
VRDONE rdone_source 0 PWL(
+ 0n 0
+ 7.4n 0 7.6n {vdd} 16.4n {vdd} 16.6n 0
+ 27.4n 0 27.6n {vdd} 36.4n {vdd} 36.6n 0
+ 47.4n 0 47.6n {vdd} 56.4n {vdd} 56.6n 0
+ 67.4n 0 67.6n {vdd} 76.4n {vdd} 76.6n 0
+ 87.4n 0 87.6n {vdd} 96.4n {vdd} 96.6n 0
+ 107.4n 0 107.6n {vdd} 116.4n {vdd} 116.6n 0
+ 127.4n 0 127.6n {vdd} 136.4n {vdd} 136.6n 0
+ 147.4n 0 147.6n {vdd} 156.4n {vdd} 156.6n 0
+ 167.4n 0 167.6n {vdd} 176.4n {vdd} 176.6n 0
+ 187.4n 0 187.6n {vdd} 196.4n {vdd} 196.6n 0
+ 207.4n 0 207.6n {vdd} 216.4n {vdd} 216.6n 0
+ 227.4n 0 227.6n {vdd} 236.4n {vdd} 236.6n 0
+ )
RRDONE rdone_source rdone 1k

XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 cs0 cs1 cs2 cs3 wsel0 wsel1 wsel2 wsel3 wlen wwlen preb rlat rlatb rden rdone vdd vss kensel_ctrl

* loads of the macro
CLOAD_AQ2 aq2 0 20f
CLOAD_AQ3 aq3 0 20f
CLOAD_AQ4 aq4 0 20f
CLOAD_AQ5 aq5 0 20f
CLOAD_DQ0 dq0 0 60f
CLOAD_DQ1 dq1 0 60f
CLOAD_DQ2 dq2 0 60f
CLOAD_DQ3 dq3 0 60f
CLOAD_CS0 cs0 0 15f
CLOAD_CS1 cs1 0 15f
CLOAD_CS2 cs2 0 15f
CLOAD_CS3 cs3 0 15f
CLOAD_WSEL0 wsel0 0 70f
CLOAD_WSEL1 wsel1 0 70f
CLOAD_WSEL2 wsel2 0 70f
CLOAD_WSEL3 wsel3 0 70f
CLOAD_WLEN wlen 0 100f
CLOAD_WWLEN wwlen 0 75f
CLOAD_PREB preb 0 50f
CLOAD_RLAT rlat 0 30f
CLOAD_RLATB rlatb 0 30f
CLOAD_RDEN rden 0 30f

.options klu bypass=1

* Figures, from the waveforms on a 20 ps grid; times in ns from the CLK pin crossing VDD/2.
* capture_errors  registered outputs and RDEN 0.5 ns before each falling edge against the inputs
* enable_errors   WLEN missing in an active cycle, WWLEN missing in a write or present in a
*                 read, RLAT missing in a read or present in a write
* idle_events     rises through VDD/2 of WLEN, WWLEN, RLAT or RDEN in a CE-low cycle
* wsel_events     a WSEL above 10% of VDD in a cycle that does not write its word position;
*                 wsel_peak_v is the highest such level
* settle_ns       last exit of a registered output from 10% of VDD around its final level
* wsel_lead_ns    earliest WSEL rise through 10% less settle_ns
* wsel_hold_ns    least time from WWLEN falling through VDD/2 to WSEL falling through 90%
* wlen_lead_ns    earliest WLEN rise less settle_ns; rlat_lead_ns the same for RLAT
* power_uw        mean supply power over the 12 cycles
.control
save clk vdd vdd#branch aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 cs0 cs1 cs2 cs3 wsel0 wsel1 wsel2 wsel3 wlen wwlen preb rlat rden rdone
tran 20p 245n
linearize
let h = 20e-12
let vd = v(vdd)[1]
let power_uw = -mean(vdd#branch)*vd*1e6
let half = vd/2
let band = vd/10
compose ce values 0 1 1 0 1 1 1 0 1 1 0 1
compose we values 1 1 0 1 1 0 1 1 1 0 0 1
compose expect_aq2 values 1 0 0 1 1 1 0 0 1 0 1 0
compose expect_aq3 values 1 0 0 0 0 1 1 0 1 1 0 0
compose expect_aq4 values 0 0 1 1 0 1 0 1 1 0 0 1
compose expect_aq5 values 1 0 0 1 1 1 0 1 0 1 0 1
compose expect_dq0 values 0 1 0 1 0 1 1 0 1 0 1 1
compose expect_dq1 values 1 1 0 0 0 1 0 0 0 1 1 1
compose expect_dq2 values 0 1 0 1 0 1 1 1 0 1 0 0
compose expect_dq3 values 1 1 0 0 0 1 0 1 1 0 0 0
compose expect_cs0 values 0 1 0 0 0 0 0 0 0 0 1 1
compose expect_cs1 values 1 0 1 0 0 0 0 0 1 0 0 0
compose expect_cs2 values 0 0 0 1 1 0 0 1 0 1 0 0
compose expect_cs3 values 0 0 0 0 0 1 1 0 0 0 0 0
compose expect_rden values 0 0 1 0 0 1 0 0 0 1 0 0
compose expect_wsel0 values 0 1 0 0 0 0 0 0 0 0 0 1
compose expect_wsel1 values 0 0 0 0 0 0 0 0 1 0 0 0
compose expect_wsel2 values 0 0 0 0 1 0 0 0 0 0 0 0
compose expect_wsel3 values 0 0 0 0 0 0 1 0 0 0 0 0
let capture_errors = 0
let enable_errors = 0
let idle_events = 0
let wsel_events = 0
let wsel_peak = 0
let settle = 0
let wlen_rise = 0
let wwlen_rise = 0
let gap = 1
let wlen_fall = 0
let wwlen_fall = 0
let preb_rise = 0
let preb_after = 1
let rlat_rise = 0
let wlen_first = 1
let rlat_first = 1
let wsel_first = 1
let wsel_hold = 1
let k = 0
while k lt 12
  let t0 = 5e-9 + k*20e-9
  let iend = floor((t0 + 19.9e-9)/h)
  let i = floor((t0 - 2e-9)/h)
  while v(clk)[i] lt half
    let i = i + 1
    if i gt iend
      let enable_errors = enable_errors + 1
      break
    end
  end
  let tr = (i - 1 + (half - v(clk)[i-1])/(v(clk)[i] - v(clk)[i-1]))*h
  let i1 = floor(tr/h) + 1
  let i = i1
  while v(clk)[i] gt half
    let i = i + 1
    if i gt iend
      let enable_errors = enable_errors + 1
      break
    end
  end
  let tf = (i - 1 + (half - v(clk)[i-1])/(v(clk)[i] - v(clk)[i-1]))*h
  let i2 = floor(tf/h) + 1
  let inext = floor((tr + 19.9e-9)/h)
  let isample = floor((tf - 0.5e-9)/h)
  * capture and settling
  foreach out aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 cs0 cs1 cs2 cs3 rden
    let expected = expect_$out
    let got = v($out)[isample]
    if abs(got - expected[k]*vd) gt half
      let capture_errors = capture_errors + 1
    end
    let j = floor((tr + 3e-9)/h)
    while abs(v($out)[j] - got) lt band
      let j = j - 1
      if j lt i1
        break
      end
    end
    if (j+1)*h - tr gt settle
      let settle = (j+1)*h - tr
    end
  end
  * PREB rises in every cycle
  let i = i1 - 5
  while v(preb)[i] lt half
    let i = i + 1
    if i gt iend
      let enable_errors = enable_errors + 1
      break
    end
  end
  let tp = (i - 1 + (half - v(preb)[i-1])/(v(preb)[i] - v(preb)[i-1]))*h
  if tp - tr gt preb_rise
    let preb_rise = tp - tr
  end
  * WWLEN falls at the falling edge; found in writes below
  let t4 = tf
  let write = ce[k]*we[k]
  if ce[k] gt 0
    * active cycle
    let i = i1
    while v(wlen)[i] lt half
      let i = i + 1
      if i gt iend
        let enable_errors = enable_errors + 1
        break
      end
    end
    let t1 = (i - 1 + (half - v(wlen)[i-1])/(v(wlen)[i] - v(wlen)[i-1]))*h
    let i = i2
    while v(wlen)[i] gt half
      let i = i + 1
      if i gt iend
        let enable_errors = enable_errors + 1
        break
      end
    end
    let t2 = (i - 1 + (half - v(wlen)[i-1])/(v(wlen)[i] - v(wlen)[i-1]))*h
    if write gt 0
      let i = i1
      while v(wwlen)[i] lt half
        let i = i + 1
        if i gt iend
          let enable_errors = enable_errors + 1
          break
        end
      end
      let t3 = (i - 1 + (half - v(wwlen)[i-1])/(v(wwlen)[i] - v(wwlen)[i-1]))*h
      let i = i2
      while v(wwlen)[i] gt half
        let i = i + 1
        if i gt iend
          let enable_errors = enable_errors + 1
          break
        end
      end
      let t4 = (i - 1 + (half - v(wwlen)[i-1])/(v(wwlen)[i] - v(wwlen)[i-1]))*h
      if t3 - tr gt wwlen_rise
        let wwlen_rise = t3 - tr
      end
      if t3 - t1 lt gap
        let gap = t3 - t1
      end
      if t4 - tf gt wwlen_fall
        let wwlen_fall = t4 - tf
      end
    else
      if vecmax(v(wwlen)[i1,iend]) gt band
        let enable_errors = enable_errors + 1
      end
    end
    let i = floor(t2/h)
    while v(preb)[i] gt half
      let i = i + 1
      if i gt iend
        let enable_errors = enable_errors + 1
        break
      end
    end
    let t5 = (i - 1 + (half - v(preb)[i-1])/(v(preb)[i] - v(preb)[i-1]))*h
    if t1 - tr gt wlen_rise
      let wlen_rise = t1 - tr
    end
    if t1 - tr lt wlen_first
      let wlen_first = t1 - tr
    end
    if t2 - tf gt wlen_fall
      let wlen_fall = t2 - tf
    end
    if t5 - t2 lt preb_after
      let preb_after = t5 - t2
    end
    let rl = vecmax(v(rlat)[i1,iend])
    if we[k] gt 0
      if rl gt half
        let enable_errors = enable_errors + 1
      end
    else
      let i = i1
      while v(rlat)[i] lt half
        let i = i + 1
        if i gt iend
          let enable_errors = enable_errors + 1
          break
        end
      end
      let t6 = (i - 1 + (half - v(rlat)[i-1])/(v(rlat)[i] - v(rlat)[i-1]))*h
      if t6 - tr gt rlat_rise
        let rlat_rise = t6 - tr
      end
      if t6 - tr lt rlat_first
        let rlat_first = t6 - tr
      end
    end
  else
    * idle cycle: from the first sample below 10% on, nothing may rise through VDD/2
    foreach out wlen wwlen rlat rden
      let j = i1 - 5
      while v($out)[j] gt band
        let j = j + 1
        if j gt iend - 1
          break
        end
      end
      if vecmax(v($out)[j,iend]) gt half
        let idle_events = idle_events + 1
      end
    end
  end
  * write selects: only the written word position, inside the write window
  foreach out wsel0 wsel1 wsel2 wsel3
    let selected = expect_$out
    if write*selected[k] gt 0
      let i = i1
      while v($out)[i] lt band
        let i = i + 1
        if i gt iend
          let enable_errors = enable_errors + 1
          break
        end
      end
      let t7 = (i - 1 + (band - v($out)[i-1])/(v($out)[i] - v($out)[i-1]))*h
      if t7 - tr lt wsel_first
        let wsel_first = t7 - tr
      end
      let i = i2
      while v($out)[i] gt vd - band
        let i = i + 1
        if i gt inext
          let enable_errors = enable_errors + 1
          break
        end
      end
      let t8 = (i - 1 + (vd - band - v($out)[i-1])/(v($out)[i] - v($out)[i-1]))*h
      if t8 - t4 lt wsel_hold
        let wsel_hold = t8 - t4
      end
    else
      let peak = vecmax(v($out)[i1,inext])
      if peak gt wsel_peak
        let wsel_peak = peak
      end
      if peak gt band
        let wsel_events = wsel_events + 1
      end
    end
  end
  let k = k + 1
end
let wsel_peak_v = wsel_peak
let settle_ns = (settle)*1e9
let wsel_lead_ns = (wsel_first - settle)*1e9
let wsel_hold_ns = (wsel_hold)*1e9
let wlen_rise_ns = (wlen_rise)*1e9
let wwlen_rise_ns = (wwlen_rise)*1e9
let wwlen_gap_ns = (gap)*1e9
let wlen_fall_ns = (wlen_fall)*1e9
let wwlen_fall_ns = (wwlen_fall)*1e9
let preb_rise_ns = (preb_rise)*1e9
let preb_after_wlen_ns = (preb_after)*1e9
let rlat_rise_ns = (rlat_rise)*1e9
let wlen_lead_ns = (wlen_first - settle)*1e9
let rlat_lead_ns = (rlat_first - settle)*1e9
echo capture_errors = $&capture_errors
echo enable_errors = $&enable_errors
echo idle_events = $&idle_events
echo wsel_events = $&wsel_events
echo wsel_peak_v = $&wsel_peak_v
echo settle_ns = $&settle_ns
echo wsel_lead_ns = $&wsel_lead_ns
echo wsel_hold_ns = $&wsel_hold_ns
echo wlen_rise_ns = $&wlen_rise_ns
echo wwlen_rise_ns = $&wwlen_rise_ns
echo wwlen_gap_ns = $&wwlen_gap_ns
echo wlen_fall_ns = $&wlen_fall_ns
echo wwlen_fall_ns = $&wwlen_fall_ns
echo preb_rise_ns = $&preb_rise_ns
echo preb_after_wlen_ns = $&preb_after_wlen_ns
echo rlat_rise_ns = $&rlat_rise_ns
echo wlen_lead_ns = $&wlen_lead_ns
echo rlat_lead_ns = $&rlat_lead_ns
echo power_uw = $&power_uw
quit
.endc

.end
