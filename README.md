# Kensel

Kensel is a 256-bit synchronous SRAM macro for SKY130: 64 words of 4 bits in a 16 by 16 array of cross-point 8T cells, running at 50 MHz from 1.8 V, meant as the scratchpad beside a microcontroller's CPU. The four bits of a word sit four columns apart, so an upset of up to four adjacent cells hits each word at most once and stays correctable. The cross-point cell makes that interleaving possible: its write word lines run along the columns, so the cells of the selected row that are not written only see a read.

Every transistor is an `nfet_01v8` or a `pfet_01v8` in hand-written SPICE, with junction areas. Everything but the control is drawn with `klayout.db` scripts: the bit column, the replica column, the column driver, the row decoder and the read mux, each with DRC, LVS and a row of its own, and the core, which abuts them all and passes DRC and LVS as one cell, 2,999 of the macro's 3,411 devices. Every macro bench simulates sixteen extracted columns, the extracted replica and sixteen extracted drivers; the row decoder and the read muxes stay schematic there, without wire, since the CPU ledger has no room for them, and are judged drawn in their own configurations and in the core's. Where the macro's figures and the core's differ, the core's are the part's. The control is still schematic, with estimated wire loads.

For chip simulation there is an event-driven SystemVerilog model, `model/kensel_macro.sv`, whose read access and energies come from block runs at the same corner, and a March C- self-test controller, `rtl/kensel_bist.sv`, that runs on the model in Icarus and goes through the stock OpenROAD flow on sky130hd. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 CLK CE WE A[5:0] D[3:0]
        |
 +-------------+ AQ[5:2], WLEN  +---------------+ WL[15:0]
 | kensel_ctrl |--------------->| kensel_rowdec |----------------------------+
 |             |                +---------------+ (drawn)                    |
 | input flops |  WSEL[3:0] DQ[3:0] WWLEN WLEN                               v
 | clock, delay|---------------> 16 x kensel_coldrv ---> 16 x kensel_column
 | chain, write|                 (drawn)                 (drawn)
 | window      |                 WWL WWLB VVSSB RBL       16 kensel_bitcell
 |             |  PREB                                    kensel_precharge
 |             |----------------------------------------> kensel_vvss_driver
 |             |                                          kensel_sense
 |             |  PREB                                                       |
 |             |----------------------------------------> kensel_replica <---+
 |             |<------------------------------------------- RDONE  (drawn)
 |             |  CS[3:0] RLAT RLATB
 |             |----------------> 4 x kensel_readmux <--------- SO[15:0]
 +-------------+                  (drawn)|
                                        v
                                     Q[3:0]
```

Everything right of the control is drawn as one cell, `kensel_core`.

| Block | Subcircuit | Devices | Job |
|---|---|---|---|
| Cell | `kensel_bitcell` | 8 | cross-point 8T cell |
| Column | `kensel_column` | 134 | 16 cells, RBL precharge with half keeper, VVSS driver, sense stage; drawn |
| Replica column | `kensel_replica` | 135 | 16 data cells with `Q` strapped to `VSS`, so that each discharges RBL under its WL, with the column's precharge, sense and VVSS driver and an extra RBL load; gives `RDONE`; drawn |
| Row decoder | `kensel_rowdec` | 112 | NOR2 and NAND2 predecoders, a NAND2 with WLEN for each low line, a NOR2 row driver on a group supply; drawn |
| Column driver | `kensel_coldrv` | 29 | data-aware WWL, WWLB and VVSSB, RBL write pull-down; drawn |
| Read mux | `kensel_readmux` | 36 | 4:1 mux of the sense outputs on the column select, output latch on `RLAT`, Q driver; drawn |
| Control | `kensel_ctrl` | 412 | input flip-flops, clock buffer, delay chain, write window, WLEN, WWLEN, RLAT with its backup, and PREB |
| Core | `kensel_core` | 2,999 | the macro less the control, as drawn; written by `tools/make_macro.py` |
| Top | `kensel_macro` | 3,411 | all of the above with the control's wire loads |

A cycle runs as follows. The rising edge samples the inputs and turns the precharge off. In a write, four delay stages later the write window opens (`WEN`), once the registered address, data and column selects have settled, and the written column's `WSEL` drives its `VVSS`. Two stages later `WLEN` and the selected `WL` rise, and after two long-channel stages `WWLEN` raises the written column's `WWL` or `WWLB`. A read needs no settled `VVSS`, so its `WLEN` comes from a read tap of its own, a slower fourth stage placed so that it trails the row decoder's inputs (`WLEN = CLK AND (RDEN AND READ_TAP OR WRITE AND WLEN_TAP)`). The replica column's cell on the selected row then discharges its heavier `RBL`, and its sense output `RDONE` opens the output latch (`RLAT = WLEN AND RDEN AND RDONE`) once every data sense stage has resolved, so `Q` moves once. The read mux already follows the column select, so `RLAT` reaches `Q` through the latch gate and the `Q` driver alone. The falling edge ends `WLEN`, `WWLEN` and `RLAT`; the write window closes a chain later, after the write lines are down, and the precharge restores every `RBL` in the low phase. A read whose `RDONE` has not come by the falling edge, as in a row whose `WL` never rises, opens the latch there instead (`RLAT = RDEN AND (RDONE AND WLEN OR CKB AND WLEN_DELAY)`) and closes it when the delayed `WLEN` falls, two stages after `WLEN`, so `Q` shows 1111, which the self-test's r0 reads find. `PREB` falls four stages after `WLEN`; `RLAT` closes close to it, and the precharge has to turn `SO` before `Q` can move, which at ss leaves 0.44 ns (see `doc/failures.md`).

## Layout

`layout/kensel_column.py` draws the bit column with `klayout.db`: one cell of 5.00 by 1.60 um, placed 16 times and mirrored in pairs so that neighbours share their RBL and VVSS contacts, with X one uncontacted diffusion island, and the precharge, half keeper, sense stage and VVSS driver at the foot (`doc/kensel_column.png`). Each WL crosses the column on metal 3, and WWL, WWLB, RBL, VVSS, VDD and VSS run along it on metal 2, so columns abut into the array. Every port, VVSS and each cell's Q, QB and X are labelled, and the extracted netlist names a cell's nets `XCELLn_Q`, which the benches use. The extraction gives RBL 12.6 fF of wire, WWL 13.3 fF, WWLB 14.6 fF, VVSS 10.6 fF and each WL 1.5 fF across the column.

`layout/kensel_replica.py` draws the replica column from the data cell unchanged, with each cell's `Q` strapped to its `VSS` edge on local interconnect, so that `QB` holds `M8` on, and with `WWL` and `WWLB` tied to `VSS` at the foot. Its foot is the column's, and its extra RBL load, an nfet of 3.5 by 1.0 um whose gate is RBL, sits under the foot. The macro ties its `VVSSB` high, so its `VVSS` stays low and it discharges RBL under every WL, in writes too. Its schematic holds all eight devices of every cell, so LVS matches it as drawn.

`layout/kensel_coldrv.py` draws the column driver as a tile of 5.00 by 16.36 um that abuts the column's foot and continues `WWL`, `WWLB`, `RBL`, `VVSSB`, `VDD` and `VSS` on the column's metal 2 tracks, with `SO` passing through to the read mux. `WWLEN`, `WLEN` and `PREB` cross it on metal 3 from edge to edge, so sixteen tiles abut in a row, and `WSEL` and `D` enter on metal 2 at its bottom edge. It also writes `kensel_coldrv_pair`, the column with the tile abutted, which is checked as one block.

| Drawn block | Devices drawn | Area | Configuration | Its own row, and what it judges on |
|---|---|---|---|---|
| `kensel_column` | 141 (134 in the schematic, with folded fingers) | 5.00 by 33.69 um, 168.45 um2 | `signoff/kensel_column.toml` | `column_droop`: 30 mismatch samples of the extracted column alone at ff |
| `kensel_replica` | 143 (135) | 5.00 by 36.37 um, 181.83 um2 | `signoff/kensel_replica.toml` | `replica_trip`: `WL5` to `RDONE` on the extracted replica alone at tt, 0.60 to 0.90 ns |
| `kensel_coldrv` | 36 (29) | 5.00 by 16.36 um, 81.78 um2 | `signoff/kensel_coldrv.toml` | `coldrv_vvss_lead`: `VVSS` settled before `WWL` or `WWLB` rises, on the extracted pair of driver and column at tt, ss and ff |
| `kensel_coldrv_pair` | 177 (163) | 5.00 by 50.05 um, 250.23 um2 | `signoff/kensel_coldrv.toml` | checked for DRC and LVS as one block, and simulated by `coldrv` |
| `kensel_rowdec` | 332 (112) | 25.19 by 33.63 um, 846.97 um2 | `signoff/kensel_rowdec.toml` | `rowdec_wl_rise`: `WLEN` to the selected `WL` on the extracted decoder alone at tt, each `WL` loaded as in the array, 0.155 to 0.232 ns |
| `kensel_readmux` | 42 (36) | 20.00 by 3.78 um, 75.60 um2 | `signoff/kensel_readmux.toml` | `readmux_rlat_to_q`: `RLAT` to `Q` on the extracted mux alone at tt, 0.166 to 0.250 ns |
| `kensel_core` | 2,999 as matched by LVS | 110.19 by 59.40 um, 6,544.4 um2, 25.56 um2 a bit | `signoff/kensel_core.toml` | `core_errors`: the control schematic drives the core, extracted as one cell, through single-bit and mixed words at tt, ss and ff |

`layout/kensel_rowdec.py` draws one row driver a row at the cells' 1.60 um pitch, mirrored in pairs as the cells are, with its gates along the row; each `WL` leaves on metal 3 at the height of the column's `WL` rail, so the decoder abuts column 0. The predecoders, the `WLEN` gates and the group supply drivers sit in three bands below the rows, no lower than the column's foot, and `PLENB`, `PHB` and `PHSUPPLY` run up beside the row drivers on metal 2. `layout/kensel_readmux.py` draws the mux of one bit as a tile 20.0 um wide and 3.78 um tall under four driver tiles: it takes each `SO` on the column's track, carries `WSEL`, `D`, `VDD` and `VSS` straight through, and has `CS0` to `CS3`, `RLAT` and `RLATB` on metal 3 from edge to edge, with `Q` at its bottom edge. The layers, rules and drawing helpers of all the scripts are in `layout/drawing.py`.

`layout/kensel_core.py` places the decoder, the sixteen columns and the replica, a driver tile under each data column and a mux under each four, from their own scripts, abutted (`doc/kensel_core.png`). Beyond abutment it draws only straight runs: the driver and mux rows' metal 3 lines out to the left edge and `PREB` on to the replica's foot, the decoder's inputs and `RDONE` down to the bottom edge, the write selects and data joined on metal 3 under the muxes, and a `VDD` and a `VSS` strap there that land every supply track. It matches `spice/kensel_core.spice`, the macro less the control, in LVS as one cell. Its area a bit, without the control, is about a third of the 83.5 um2 a bit of the open SKY130 macro of the same 64 by 4 organisation.

Each configuration runs DRC in the KLayout and Magic decks, LVS and extraction on its blocks, and its row. The replica margin over a data column (`replica_margin`) is judged in `signoff/kensel.toml`, with both columns extracted. The decoder and the muxes are schematic there, since the CPU ledger is over without them (see Results). With both extracted, a `macro` cycle takes 2.5% more CPU, 5.72 against 5.58 s at tt in a 16-cycle probe with two runs side by side (run P18); the 11.6 against 7.6 s of run P12 compared runs made under different loads of the machine. So `decode_lead` in `signoff/kensel.toml` is judged on a decoder schematic without wire; with the decoder drawn it is 0.124 ns at ff, the least of the five corners (run P13), and 0.083 ns at ff, 1.98 V and -40 C, a crossing outside CI that misses the row's 0.1 ns (run P14). The read access of the drawn core, where every block but the control is extracted, is printed by the core's bench.

## Ports and timing

| Port | Direction | Function |
|---|---|---|
| `CLK` | in | rising edge samples the inputs; the high phase is the access, the low phase restores the bit lines |
| `CE` | in | chip enable; a cycle with `CE` low changes nothing |
| `WE` | in | 1 writes `D` to word `A`, 0 reads word `A` |
| `A[5:0]` | in | word address: `A[5:2]` is the row, `A[1:0]` the word position |
| `D[3:0]` | in | write data; bit b of word position p is stored in column 4b + p |
| `Q[3:0]` | out | read data; moves at most once in a read and holds through write and idle cycles |
| `VDD`, `VSS` | supply | 1.8 V nominal, 1.62 to 1.98 V |

Inputs must be stable from 1.0 ns before to 0.1 ns after each rising edge of `CLK`. A `sky130_fd_sc_hd__dfxtp_1` clocked by the same edge meets the hold (its clock-to-Q is at least 0.17 ns at its fast corner), and the macro's benches change every input at exactly those limits.

## Model

`model/kensel_macro.sv` has the macro's ports and no supply pins. A rising edge of `CLK` with `CE` high samples the inputs; a write stores `D`, and a read holds the old `Q` for `OUTPUT_HOLD_NS`, drives it unknown, and shows the stored word from `ACCESS_NS` after the edge. The model checks setup and hold in its own code, since Icarus skips `specify` blocks, and an input that moves inside the window, or is unknown in a cycle that may be enabled, makes the word or `Q` unknown. A change of `CLK` that may be a rising edge (0 to X or Z, or X or Z to 1) makes `Q` and every word that may be written unknown when `CE` may be high, and is not counted as a cycle; a fall through X or Z is no edge. A read of a row whose word line never rises (a row in `dead_rows`, which no good macro has) shows `DEAD_WORD` from `BACKUP_NS` after the falling edge, as the output latch's backup does. It counts read, write and idle cycles, and its task `report` prints their energy and the leakage since time 0.

| Parameter | Meaning | tt, run I | ss, run I |
|---|---|---|---|
| `ACCESS_NS` | clock edge to valid `Q` in a read | 2.54 | 3.79 |
| `OUTPUT_HOLD_NS` | `Q` holds its old word this long | 2.38 | 3.55 |
| `SETUP_NS`, `HOLD_NS` | input window around the edge | 1.0, 0.1 | 1.0, 0.1 |
| `READ_PJ`, `WRITE_PJ`, `IDLE_PJ` | energy of a cycle above leakage | 3.60, 6.13, 1.40 | 2.94, 5.00, 1.14 |
| `LEAKAGE_UW` | leakage power, an estimate (see the datasheet) | 0.027 | 0.013 |
| `BACKUP_NS`, `DEAD_WORD` | falling edge to `Q`, and the word shown, in a read of a dead row | 0.5, 1111 | 0.5, 1111 |

The `model` bench makes these numbers at each corner it runs. It times the read path in three block runs: `kensel_ctrl` with its next stages (clock to `WLEN`), the row decoder with half of the array, the replica and the read-mux loads (`WLEN` to `WL` to `RDONE`, checking that every data sense output has risen first), and `kensel_ctrl` again with the read muxes and the `Q` loads (`RDONE` through `RLAT`, the mux and the latch to `Q`). Each run replays the waveforms of the run before it as sources, and each block's energy comes from its own supply. The bench then runs the model in Icarus on alternating writes and reads, and the whole macro on five reads of a preset array, and prints the model's access, the transistors' access and `access_error_pct`. The block runs and the whole macro there hold the decoder and the muxes schematic without wire, so `model_access` compares the model with that macro. The model is faster than the drawn core, 2.54 against 2.67 ns at tt and 3.79 against 4.08 ns at ss (run I), and its energies leave out the drawn decoder's and muxes' wire and fall short of the transistors' power.

## Self-test controller

`rtl/kensel_bist.sv` runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over the 64 words with the backgrounds 0000, 0101 and 0011, in 1,920 cycles. It drives the macro's inputs from flip-flops and compares `Q` at the edge after each read with `!==`.

| Port | Direction | Function |
|---|---|---|
| `clock` | in | the macro's clock |
| `reset_n` | in | asynchronous reset, active low |
| `start` | in | starts a run from idle |
| `done` | out | high once the last read is checked, until the next start |
| `fail` | out | latched on the first mismatch |
| `fail_address[5:0]`, `fail_bit[1:0]` | out | the first failing word and its lowest failing bit |
| `ce`, `we`, `address[5:0]`, `data[3:0]` | out | to the macro's `CE`, `WE`, `A` and `D` |
| `q[3:0]` | in | from the macro's `Q` |

The `bist` bench runs it on the model in Icarus through a 0.3 ns clock-to-output delay: a clean run on a good array, and one run for each array fault forced into the model's storage from the bench (a stuck-at 0 and a stuck-at 1 bit, a transition fault, an inversion and an idempotent coupling fault between two words, and a write that also reaches another word), each of which must be reported with its word and bit, and one run on a copy of the model with row 5 dead (`benches/bist/dead_row.patch`, a deliberate test bug that the bench applies to the copy), which must be reported at word 20 bit 0. It also moves inputs 0.05 ns after an edge and 0.5 ns before one, which must make the word unknown, and runs a reset test that fails on any unknown output. `flow/run.sh` takes the controller through the kit's stock OpenROAD flow on sky130hd at 50 MHz with the slow and fast corners and a 5% derate, times the routed design at `ss_100C_1v60` and `ff_n40C_1v95`, one corner at a time, and counts routing, layout DRC and antenna violations. Its output delays hold the macro's 1.0 ns setup and 0.1 ns hold at the pins, and `q` arrives 6.0 ns after the edge at the latest (the specification's read access at ss) and 1.6 ns at the earliest (the macro's output hold at ff, 1.98 V and -40 C).

## Results

Each figure is marked by what was simulated. **Extracted**: the whole macro with the sixteen bit columns, the replica column and the sixteen column drivers drawn and extracted, the row decoder and the read muxes schematic without wire, and the control schematic with estimated wire; every macro bench runs this way in CI. **Core**: the core drawn and extracted as one cell, every block but the control, driven by the control schematic. **Schematic**: the blocks from their SPICE netlists. **Cell**: the cell's netlist alone, or with one extracted column for the transient half-select case. **Drawn block**: the block's own configuration, on its extracted netlist alone. The runs:

| Run | What | When |
|---|---|---|
| I | `.ci/run` on a fresh clone of commit `57af263`, with an empty HOME, on eight cores | 2026-12-24 10:43 to 11:32 |
| H | the same on commit `f7fe5e4`, whose `PREB` waited for `RLAT`; taken back (`doc/failures.md`) | 2026-12-24 08:53 to 09:45 |
| G | the same on commit `cb2a6bb`, before the drawn decoder, muxes and core and the dead-row backup | 2026-12-23 23:25 to 2026-12-24 00:08 |
| P12 | `macro` at tt with the decoder and the muxes extracted, with other runs on the machine | 05:30 to 06:09, before run H |
| P13 | `decode` at the five corners with the decoder, the muxes and every other drawn block extracted | 05:30 to 05:37, before run H |
| P14 | `decode` at ff, 1.98 V, -40 C, the same way, with the trials of `doc/crossings.md` | 05:38 to 05:43, before run H |
| P15 | the settings probe: 14-cycle `macro` probes and `access` runs at tt under each simulator setting, with the two planted hazards (`tools/macro_probe.py`) | 04:00 to 06:30, before run H |
| P16 | `power`, `standby` and the model's runs from an operating point and with `uic` | 03:55 to 05:00, before run H |
| P17 | the core's bench at tt, ss and ff while designing | 05:11 to 06:22, before run H |
| P18 | 16-cycle `macro` probes at tt: alone, three and six side by side, the netlist of run G's commit beside this one, the decoder and muxes extracted beside schematic, and the two planted hazards on run H's control | 2026-12-24 07:35 to 08:27 |
| P19 | `dead_row` at ss with `RLAT`, `PREB`, `RBL` and `SO` saved, before and after the trial of run H | 08:05 to 08:25 |
| P20 | run H's failing reads replayed at tt in a 27-cycle deck: at the `macro` settings with each control, at a 0.1 ns step cap and at default tolerances | 09:50 to 10:35 |

| Row | Limit | Figure | Kind | Run |
|---|---|---|---|---|
| `function_tt` | 0 errors | 0 | extracted | I |
| `function` | 0 errors at every corner | 0 at each of tt, ss, ff, sf, fs | extracted | I |
| `vvss_lead` | at least 0 ns | 0.77 ns at ff (tt 0.99, ss 1.41, sf 1.29, fs 1.12) | extracted | I |
| `vvss_idle` (own row) | at most 162 mV, 10% of 1.62 V | 34.6 mV at ff (tt 26.5, ss 22.3, sf 26.8, fs 17.7) | extracted | I |
| `q_pulses` (own row) | 0 | 0 at every corner | extracted | I |
| `wl_glitch` (own row) | at most 162 mV | 30.8 mV at ff (tt 23.6, ss 24.4, sf 20.7, fs 20.0) | extracted | I |
| `read_access` | at most 6 ns at ss | 4.08 ns on the core; 3.82 ns with the decoder and muxes schematic | core; extracted | I |
| `read_access_stretch` | at most 4 ns at the worst corner (stretch) | 4.08 ns at ss on the core, missed (tt 2.67, ff 2.04); 3.82 ns with the decoder and muxes schematic (tt 2.54, ff 1.96, sf 3.18, fs 3.12) | core; extracted | I |
| `wl_glitch_access` (own row) | at most 162 mV | 39.7 mV at ff (tt 31.1, ss 33.1, sf 28.6, fs 24.1) | extracted | I |
| `output_hold` (own row) | at least 1.0 ns at ff, 1.98 V, -40 C | 1.61 ns | extracted | I |
| `decode_lead` (own row) | at least 0.1 ns at the five corners | 0.29 ns at ff (tt 0.36, ss 0.57, sf 0.51, fs 0.44) | schematic control and decoder | I |
| `decode_lead`, decoder drawn (no row) | at least 0.1 ns | 0.124 ns at ff, the least of five corners; 0.083 ns at ff, 1.98 V, -40 C, missed | every drawn block extracted | P13, P14 |
| `dead_row` (own row) | 0 errors: `Q` shows 1111 in a read of a dead row, each bit crossing once | 0 at every corner; `Q` 0.50 ns after the falling edge at tt (ss 0.69, ff 0.37, sf 0.62, fs 0.59) | extracted, row 5 held at `VSS` | I |
| `dead_row_cold` (own row) | the same at ff, 1.98 V, -40 C | 0; `Q` 0.34 ns after the falling edge | extracted, row 5 held at `VSS` | I |
| `rbl_droop` | at most 150 mV at ff | 27.9 mV | extracted | I |
| `column_droop` | at most 150 mV at ff, mean plus 3 sigma | 40.7 mV, 30 samples | drawn block | I |
| `replica_margin` (own row) | at least 0 ns, mean less 3 sigma | 0.18 ns at ff, 0.28 ns at ss, 30 samples | extracted data column and replica | I |
| `replica_trip` (own row) | 0.60 to 0.90 ns at tt | 0.77 ns | drawn block | I |
| `coldrv_vvss_lead` | at least 0 ns at tt, ss and ff | 1.53 ns (ss 1.53, ff 1.53) | drawn block, the driver on its column | I |
| `rowdec_wl_rise` (own row) | 0.155 to 0.232 ns at tt | 0.224 ns (0.194 ns on the schematic) | drawn block | I |
| `readmux_rlat_to_q` (own row) | 0.166 to 0.250 ns at tt | 0.244 ns (0.208 ns on the schematic) | drawn block | I |
| `core_errors` (own row) | 0 wrong bits at tt, ss and ff | 0 at each, and no extra `Q` crossing; open, since the control is schematic | core | I |
| `half_select_snm` | at least 150 mV, mean less 3 sigma | 460 mV at sf, 30 samples | cell | I |
| `write_margin` | at least 250 mV, mean less 3 sigma | 596 mV at ss, -40 C, 30 samples | cell | I |
| `write_margin_fs_cold` (own row) | at least 250 mV, mean less 3 sigma | 541 mV at fs, -40 C, 30 samples | cell | I |
| `standby_current` | at most 5 uA | 0.170 uA at ff, with a stop of 10 us after a read; without the drawn decoder's and muxes' junctions, which add leakage | extracted | I |
| `standby_current_stretch` | at most 1 uA (stretch) | 0.006 uA at tt, the same way | extracted | I |
| `average_power` | at most 300 uW | 269 uW on the `power` bench's data: every accessed word holds 0000 and every write stores 0000, so all 16 bit lines of the row fall in every cycle and no cell flips | extracted | I |
| `column_area` | reported | 168.45 um2 (5.00 by 33.69 um) | drawn block | I |
| core area | reported | 6,544.4 um2 (110.19 by 59.40 um), 25.56 um2 a bit | drawn | I |
| `model_access` | within 15% of the transistors at tt | 0.8%: 2.53 ns against 2.55 ns (1.2% at ss: 3.79 against 3.84 ns), against the macro with the decoder and muxes schematic; the core takes 2.67 ns (4.08 ns at ss) | model against extracted | I |
| `model_read_access` (own row) | model's read access at most 6 ns at ss | 3.79 ns | model | I |
| `bist_bench` | 0 failures | 0: a clean March C-, all six forced faults and the dead row reported, the timing cases right | logic | I |
| `bist_reset` | 0 unknown outputs | 0 | logic | I |
| `bist_slack_slow` | at least 0 ns at `ss_100C_1v60`, 5% derate | 0.64 ns (hold) | routed | I |
| `bist_slack_fast` | at least 0 ns at `ff_n40C_1v95`, 5% derate | 0.16 ns (hold) | routed | I |
| `bist_route` | 0 routing, DRC and antenna violations | 0 | routed | I |

In run I `kensel`, `kensel_column`, `kensel_replica`, `kensel_coldrv`, `kensel_rowdec` and `kensel_readmux` ended SIGNOFF PASS and `kensel_core` SIGNOFF OPEN, its one open item being the `core_errors` row of `signoff/pending`. Every drawn block is DRC clean in the kit's KLayout deck and in Magic's full rules and matches LVS; the column's planted `fault_layout` is caught by LVS, and in `kensel` the planted `fault_cell`, `fault_model` and `fault_logic` are caught. Every binding row of the specification and every own row of `kensel` is met. Writes that flip bits cost more than the `power` bench's: with every write flipping its four bits and every read discharging all 16 bit lines, the average power exceeds 300 uW, in runs with the decoder and muxes drawn made outside the project's benches; no bench of the project runs that data. Not met, and printed from `signoff/pending`: the CPU ledger, the stretch read access on the drawn core (4.08 ns at ss), and `decode_lead` with the decoder drawn at ff, 1.98 V, -40 C, outside CI.

The core (`signoff/kensel_core.toml`) is DRC clean in both decks and matches LVS as one cell, 6,544.4 um2 in all and 25.56 um2 a bit without the control, against 83.5 um2 a bit for the open SKY130 macro of the same 64 by 4 organisation. Its bench reads every word position and row group through single-bit and mixed words with no wrong bit and no extra `Q` crossing at tt, ss and ff, and its read access is 2.67 ns at tt, 4.08 ns at ss and 2.04 ns at ff (run I). Its row is open in `signoff/pending`: signoff holds a row whose bench simulates a block without layout open, and the control is schematic until it is drawn. The drawn core reads 0.26 ns slower at ss than the macro's configuration (3.82 ns), since the decoder's and the muxes' drawn wire slows the `WL` rise and `RLAT` to `Q`; that misses the stretch 4 ns on the drawn core (`doc/failures.md`).

The `macro` bench runs 197 cycles of the acceptance pattern on the whole macro. Its time in run I, with six runs sharing eight cores, and its memory:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `macro` wall time | 27 min | 26 min | 26 min | 26 min | 26 min |
| ngspice's largest size | 2.9 GB at tt (run P18); memory follows the device count, and the other corners were not probed | | | | |

A `macro` cycle costs 5.6 s of CPU at tt alone, 6.5 s with three runs side by side and 7.0 s with six (run P18): the runs slow each other by a quarter, which `make times` counts. With the decoder and the muxes extracted a cycle costs 2.5% more (5.72 against 5.58 s, two runs side by side, run P18), and the present netlist costs the same as that of run G's commit (6.53 against 6.50 s). Run P12's 11.6 s against 7.6 s compared runs made under different loads.

Run I used 232.7 CPU-minutes in all, planted faults included (`make times`), against the 180 that the ledger allows, and 49 minutes of wall time on eight cores. Of those, `macro` took 130, `access` 27, `snm` 19, `model` 11, the core's configuration 8, `decode` 8, `replica` 6, the planted faults 5, `dead_row` 5, `power` 4, `droop` 3, `standby` 3 and `flow` 2; the five drawn blocks' configurations took 1 together. On a machine of two cores the same run should take about 219 CPU-minutes: a clone of commit `49dcdf8` held to two cores took 172 CPU-minutes and 90.4 minutes where eight cores took 183, since two runs side by side slow each other less; at about 115 minutes of wall time it would come within 5 minutes of CI's 120. The ledger is not closed. What was tried: `uic` in place of the operating point in `power`, `standby` and the model's runs (run P16, three to eight minutes a run); every simulator setting of the settings probe (run P15), of which none cheaper than the present ones keeps the planted hazards flagged and the figures within 1%, and the present ones already move two figures by more than that; and holding the decoder and the muxes schematic in `macro`. What is left is `macro`'s pattern, which the plan keeps whole, and the locked rows' corners and samples. `make test` runs as many benches in parallel as the memory allows, leaving a fifth of it free, at 2.9 GB a run.

## Using it

`make` regenerates the netlists and stimulus, draws the blocks and the core and runs the acceptance pattern on the whole macro at the typical corner, about 25 minutes in one ngspice run, printing its figures at the end; it says so before it starts and names the run's log, `build/macro/spec/macro/tt/run.log`. `make test` runs what CI runs: the unit tests of the bench scripts, `signoff run` on every configuration in `signoff/`, the time of each bench and the CPU-minutes of the whole run (`make times`), and the pending list. A fresh machine needs only `.ci/run`, which installs what is missing and calls `make test`. `make crossings` runs the crossings of `doc/crossings.md`, outside CI, `make layout-png` redraws the picture of each drawn block in `doc/`, and `make plots` redraws the datasheet's plots from the run folders of the last `signoff run` (it installs matplotlib into `build/plots-venv`).

The project needs the sign-off command `signoff`, installed on the machine, with ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`, and a Python with the `klayout` module in `$PYTHON_EXE`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file; `kensel_macro.spice` and `kensel_core.spice` are written by `tools/make_macro.py` |
| `layout/` | one `klayout.db` script a drawn block (`kensel_column.py`, `kensel_replica.py`, `kensel_coldrv.py`, `kensel_rowdec.py`, `kensel_readmux.py`, and `kensel_core.py`, which abuts them), each writing into `build/layout/`, and `drawing.py`, their layers, rules and drawing helpers |
| `benches/` | one ngspice deck a figure group, with the scripts that read their waveforms |
| `benches/blocks/` | block benches used while designing, run with `signoff sim` |
| `benches/model/` | the block decks and the Icarus testbench of the `model` bench (`benches/model.py`) |
| `benches/bist/` | the controller's testbenches and the `bist` bench script |
| `model/` | the event-driven model of the macro |
| `rtl/` | the March C- self-test controller |
| `flow/` | the controller's OpenROAD configuration, constraints and the `flow` bench script |
| `signoff/` | the seven configurations (the macro, the five drawn blocks and the core), the copied limits and the pending list |
| `crossings/` | the configuration of the crossings, which CI does not run |
| `doc/` | the datasheet and its plots, the design review, the crossings, the notes on design failures and a picture of each drawn block and of the core |
| `tests/` | known-answer tests of the bench scripts and tools; `tests/cases/` holds the PWL sources and initial states of the benches, written by `benches/stimulus.py`, and `tests/faults/` the planted faults. The project takes no test input from elsewhere, so there is no `tests/fixtures/` |
| `tools/` | the macro and core netlist writer, the bench timer, the wiring scaler, the layout picture script, the plot script and the settings probe of `macro` and `access` (`macro_probe.py`) |
