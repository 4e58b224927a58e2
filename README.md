# Kensel

Kensel is a 256-bit synchronous SRAM macro for SKY130: 64 words of 4 bits in a 16 by 16 array of cross-point 8T cells, running at 50 MHz from 1.8 V, meant as the scratchpad beside a microcontroller's CPU. The four bits of a word sit four columns apart, so an upset of up to four adjacent cells hits each word at most once and stays correctable. The cross-point cell makes that interleaving possible: its write word lines run along the columns, so the cells of the selected row that are not written only see a read.

Every transistor is an `nfet_01v8` or a `pfet_01v8` in hand-written SPICE, with junction areas. The bit column is drawn with a `klayout.db` script, passes DRC and LVS, and every macro bench simulates sixteen extracted columns; the rest of the macro is schematic, with estimated wire loads.

## Block diagram

```
 CLK CE WE A[5:0] D[3:0]
        |
 +-------------+ AQ[5:2], WLEN  +---------------+ WL[15:0]
 | kensel_ctrl |--------------->| kensel_rowdec |----------------------------+
 |             |                +---------------+                            |
 | input flops |  WSEL[3:0] DQ[3:0] WWLEN WLEN                               v
 | clock, delay|---------------> 16 x kensel_coldrv ---> 16 x kensel_column (drawn)
 | chain, write|                 WWL WWLB VVSSB RBL       16 kensel_bitcell
 | window      |  PREB                                    kensel_precharge
 |             |----------------------------------------> kensel_vvss_driver
 |             |                                          kensel_sense
 |             |  RDEN                                                       |
 |             |----------------------------------------> kensel_replica <---+
 |             |<------------------------------------------- RDONE
 |             |  CS[3:0] RLAT
 |             |----------------> 4 x kensel_readmux <--------- SO[15:0]
 +-------------+                        |
                                        v
                                     Q[3:0]
```

| Block | Subcircuit | Devices | Job |
|---|---|---|---|
| Cell | `kensel_bitcell` | 8 | cross-point 8T cell |
| Column | `kensel_column` | 134 | 16 cells, RBL precharge with half keeper, VVSS driver, sense stage; drawn |
| Replica column | `kensel_replica` | 71 | 16 cells that discharge RBL in reads, with the column's precharge, sense and VVSS driver and 30 fF of extra RBL load; gives `RDONE` |
| Row decoder | `kensel_rowdec` | 112 | NOR2 and NAND2 predecoders, a NAND2 with WLEN for each low line, a NOR2 row driver on a group supply |
| Column driver | `kensel_coldrv` | 29 | data-aware WWL, WWLB and VVSSB, RBL write pull-down |
| Read mux | `kensel_readmux` | 50 | 4:1 mux of the sense outputs, output latch, Q driver |
| Control | `kensel_ctrl` | 398 | input flip-flops, clock buffer, delay chain, write window, WLEN, WWLEN, RLAT and PREB |
| Top | `kensel_macro` | 3,389 | all of the above with the control and decoder wire loads |

A cycle runs as follows. The rising edge samples the inputs and turns the precharge off. Four delay stages later the write window opens (`WEN`), once the registered address, data and column selects have settled, and the written column's `WSEL` drives its `VVSS`. Two stages later `WLEN` and the selected `WL` rise, and after two long-channel stages `WWLEN` raises the written column's `WWL` or `WWLB`. In a read, the replica column's cell on the selected row discharges its heavier `RBL`, and its sense output `RDONE` opens the output latch (`RLAT = WLEN AND RDEN AND RDONE`) once every data sense stage has resolved, so `Q` moves once. The falling edge ends `WLEN`, `WWLEN` and `RLAT`; the write window closes a chain later, after the write lines are down, and the precharge restores every `RBL` in the low phase.

## Ports and timing

| Port | Direction | Function |
|---|---|---|
| `CLK` | in | rising edge samples the inputs; the high phase is the access, the low phase restores the bit lines |
| `CE` | in | chip enable; a cycle with `CE` low changes nothing |
| `WE` | in | 1 writes `D` to word `A`, 0 reads word `A` |
| `A[5:0]` | in | word address: `A[5:2]` is the row, `A[1:0]` the word position |
| `D[3:0]` | in | write data; bit b of word position p is stored in column 4b + p |
| `Q[3:0]` | out | read data, held through write and idle cycles until the next read |
| `VDD`, `VSS` | supply | 1.8 V nominal, 1.62 to 1.98 V |

Inputs must be stable from 1.0 ns before to 0.1 ns after each rising edge of `CLK`. A `sky130_fd_sc_hd__dfxtp_1` clocked by the same edge meets the hold (its clock-to-Q is at least 0.17 ns at its fast corner), and the macro's benches change every input at exactly those limits.

## Results

Every figure is from the schematic, with estimated wire loads, because no layout is drawn yet. All of them come from one run, **A**: `.ci/run` on a fresh clone of commit `af6dab0`, 2026-12-23 from 00:19 to 00:41, which ran `signoff run signoff/kensel.toml` whole.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| `function_tt` | 0 errors | 0 | tt | A |
| `function` | 0 errors at every corner | 0 at each of tt, ss, ff, sf, fs | all | A |
| `vvss_lead` | at least 0 ns | 0.15 ns at sf (tt 0.89, ss 1.29, ff 0.67, fs 1.31) | all | A |
| `read_access` | at most 6 ns at ss (extracted column) | 3.04 ns | ss | A |
| `read_access_stretch` | at most 4 ns at the worst corner | 3.04 ns (tt 2.05, ff 1.52, sf 2.42, fs 2.56) | all | A |
| `rbl_droop` | at most 150 mV at ff (extracted column) | 7.6 mV | ff | A |
| `half_select_snm` | at least 150 mV, mean less 3 sigma | 457 mV at sf, 30 samples | all | A |
| `write_margin` | at least 250 mV, mean less 3 sigma | 596 mV, 30 samples | ss, -40 C | A |
| `write_margin_fs_cold` (own row) | at least 250 mV, mean less 3 sigma | 541 mV, 30 samples | fs, -40 C | A |
| `standby_current` | at most 5 uA | 0.21 uA | ff | A |
| `standby_current_stretch` | at most 1 uA | 0.017 uA | tt | A |
| `average_power` | at most 300 uW | 290 uW | tt | A |
| `model_access` | within 15% | not built | | |
| `bist_*` | self-test bench, reset, slack, routing | not built | | |
| `column_area` | reported | not drawn | | |

The `read_access` and `rbl_droop` rows are specified on the extracted column; until it is drawn they are judged on the schematic, and `signoff/pending` lists the layout. The margin of `vvss_lead` at sf and of `average_power` at tt is thin, and both are the first figures to watch when the column is drawn.

The `macro` bench, 260 cycles of the acceptance pattern on the whole macro, took these wall times in run A, with the runs sharing eight cores:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `macro` wall time | 17 min | 15 min | 17 min | 16 min | 21 min |

The whole of run A took 22 minutes on eight cores. Each ngspice run of the whole macro holds about 2.8 GB, so `make test` runs as many in parallel as the free memory allows, at 3 GB each, up to the number of cores.

## Using it

`make` regenerates the netlist and stimulus, draws the column and runs the acceptance pattern on the whole macro at the typical corner, printing its figures. `make test` runs what CI runs: the unit tests of the bench scripts, `signoff run` on every configuration in `signoff/`, the time of each bench and the CPU-minutes of the whole run (`make times`), and the pending list. A fresh machine needs only `.ci/run`, which installs what is missing and calls `make test`. `make crossings` runs the crossings of `doc/crossings.md`, outside CI, and `make layout-png` redraws `doc/kensel_column.png`.

The project needs the sign-off command `signoff`, installed on the machine, with ngspice, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`, and a Python with the `klayout` module in `$PYTHON_EXE`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file; `kensel_macro.spice` is written by `tools/make_macro.py` |
| `layout/` | `kensel_column.py`, which draws the bit column into `build/layout/` |
| `benches/` | one ngspice deck a figure group, with the scripts that read their waveforms |
| `benches/stimulus/` | PWL sources and initial states, written by `benches/stimulus.py` |
| `benches/blocks/` | block benches used while designing, run with `signoff sim` |
| `signoff/` | the two configurations, the copied limits and the pending list |
| `crossings/` | the configuration of the crossings, which CI does not run |
| `doc/` | the design review, the crossings, the notes on design failures and the picture of the column |
| `tests/` | known-answer tests of the bench scripts and tools; `tests/faults/` holds the planted faults |
| `tools/` | the macro netlist writer, the bench timer, the wiring scaler and the layout picture script |
