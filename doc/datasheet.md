# Kensel datasheet

Kensel is a 256-bit synchronous SRAM macro for SKY130, organised as 64 words of 4 bits and clocked at up to 50 MHz from 1.62 to 1.98 V. It is meant as the scratchpad beside a microcontroller's CPU. The 16 by 16 array uses cross-point 8T cells, whose write word lines run along the columns, so the four bits of a word can sit four columns apart: an upset of up to four adjacent cells hits each word at most once. Every transistor is an `nfet_01v8` or a `pfet_01v8`. Everything but the control is drawn, 2,999 of the macro's 3,411 devices, and abuts into one core cell. The macro's figures come from sixteen extracted columns, the extracted replica and sixteen extracted drivers, with the row decoder and the read muxes schematic without wire and the control schematic with estimated wire; the core's figures come from every block but the control extracted. Where the two differ, the core's figure is the part's.

The views are the transistor netlist (`spice/kensel_macro.spice`), the drawn blocks and the core (`layout/kensel_*.py`, core netlist `spice/kensel_core.spice`), an event-driven SystemVerilog model (`model/kensel_macro.sv`) and a March C- self-test controller (`rtl/kensel_bist.sv`).

## Ports

| Port | Direction | Function |
|---|---|---|
| `CLK` | in | rising edge samples the inputs; the high phase is the access, the low phase restores the bit lines |
| `CE` | in | chip enable; a cycle with `CE` low changes neither the array nor `Q` |
| `WE` | in | 1 writes `D` to word `A`, 0 reads word `A` |
| `A[5:0]` | in | word address: `A[5:2]` is the row, `A[1:0]` the word position |
| `D[3:0]` | in | write data; bit b of word position p is stored in column 4b + p |
| `Q[3:0]` | out | read data; moves at most once in a read and holds through write and idle cycles |
| `VDD`, `VSS` | supply | 1.8 V nominal |

## Timing

```
              edge n                                 edge n+1
               ______________________                 ________
 CLK   _______|                      |_______________|
 CE WE A D  XX|=== stable ===|XXXXXXXXXXXXXXXXXXXXXXX|XX
           1.0 ns before   0.1 ns after
 Q (read n)   ===== old word =====|XXXX|====== word at A ========
                                tOH   tACC
```

| Parameter | Symbol | Min | Typ (tt) | Max (ss) | Unit | Source |
|---|---|---|---|---|---|---|
| Clock period | tCYC | 20 | | | ns | specification |
| Clock high and low time | | 10 | 10 | | ns | every bench runs a 50% duty; no other was simulated |
| Input setup to the rising edge | tS | 1.0 | | | ns | specification; the benches change every input at this limit |
| Input hold after the rising edge | tH | 0.1 | | | ns | specification; the benches change every input at this limit |
| Read access, clock edge to `Q` | tACC | | 2.67 | 4.08 | ns | core, run I; each `Q` loaded with a `sky130_fd_sc_hd__dfxtp_1` D input and 20 fF |
| `Q` holds its old word after the edge | tOH | 1.61 | 2.39 | 3.58 | ns | extracted, run G; the minimum at ff, 1.98 V and -40 C |

`Q` changes only in a read, once, between tOH and tACC. Inputs that move inside the setup and hold window, or that are unknown in a cycle that may be enabled, make the addressed word (every word, for an unknown address in a write) or `Q` unknown in the model. A change of `CLK` that may be a rising edge (0 to X or Z, or X or Z to 1) makes `Q` and every word that may be written unknown in the model when `CE` may be high, and is not counted as a cycle; a fall through X or Z is no edge.

tOH is the earliest time at which any bit of `Q` leaves a band of 10% of VDD around its old level after the edge, over reads that move every bit both ways. Its minimum is taken at ff, 1.98 V and -40 C, the fastest corner of the operating range, where a full read takes 1.74 ns. The self-test controller's flow takes 1.6 ns as the earliest arrival of `q`.

## Operating range

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | up to 50 MHz, 50% duty |
| Corners simulated | tt (1.8 V, 27 C), ss (1.62 V, 85 C), ff (1.98 V, 85 C), sf (1.62 V, 85 C), fs (1.62 V, -40 C); ss at -40 C for the write margin, ff at 1.98 V and -40 C for the output hold |

## Results

Each figure names what was simulated. *Extracted*: the whole macro with the sixteen bit columns, the replica column and the sixteen column drivers drawn and extracted, the row decoder and the read muxes schematic without wire, and the control schematic with estimated wire. *Core*: the core drawn and extracted as one cell, every block but the control, driven by the control schematic. *Schematic*: every block from its netlist. *Cell*: the cell netlist alone, or with one extracted column. *Model*: the event-driven model with parameters from block runs at the same corner. *Logic* and *routed*: the controller in Icarus and after the OpenROAD flow. Runs G and I are `.ci/run` on a fresh clone; the README lists the runs.

| Row | Limit | Figure | Kind | Run |
|---|---|---|---|---|
| `function_tt`, `function` | 0 errors at 50 MHz | 0 at tt, ss, ff, sf and fs | extracted | G |
| `vvss_lead` | at least 0 ns | 0.77 ns at ff, the least of five corners | extracted | G |
| `vvss_idle` (own) | at most 162 mV | 33.4 mV at ff | extracted | G |
| `q_pulses` (own) | 0 | 0 at every corner | extracted | G |
| `wl_glitch` (own) | at most 162 mV | 30.5 mV at ff | extracted | G |
| `read_access` | at most 6 ns at ss | 4.08 ns on the core; 3.82 ns with the decoder and muxes schematic | core; extracted | I |
| `read_access_stretch` | at most 4 ns at the worst corner (stretch) | 4.08 ns at ss on the core, missed; 3.82 ns with the decoder and muxes schematic | core; extracted | I |
| `wl_glitch_access` (own) | at most 162 mV | 39.3 mV at ff | extracted | G |
| `output_hold` (own) | at least 1.0 ns at ff, 1.98 V, -40 C | 1.61 ns | extracted | G |
| `decode_lead` (own) | at least 0.1 ns | 0.24 ns at ff, the least of five corners | schematic | G |
| `rbl_droop` | at most 150 mV at ff | 24.7 mV | extracted | G |
| `column_droop` | at most 150 mV at ff, mean plus 3 sigma | 40.7 mV, 30 samples | extracted column | G |
| `replica_margin` (own) | at least 0 ns, mean less 3 sigma | 0.28 ns at ss, 0.18 ns at ff, 30 samples | extracted data column and replica | G |
| `replica_trip` (own) | 0.60 to 0.90 ns at tt | 0.77 ns | extracted replica | G |
| `coldrv_vvss_lead` | at least 0 ns at tt, ss and ff | 1.53 ns, the least of three corners | extracted driver and column | G |
| `half_select_snm` | at least 150 mV, mean less 3 sigma | 460 mV at sf, 30 samples | cell | G |
| `write_margin` | at least 250 mV at ss, -40 C | 596 mV, 30 samples | cell | G |
| `write_margin_fs_cold` (own) | at least 250 mV at fs, -40 C | 541 mV, 30 samples | cell | G |
| `standby_current` | at most 5 uA at ff | 0.170 uA, without the drawn decoder's and muxes' junctions | extracted | I |
| `standby_current_stretch` | at most 1 uA at tt (stretch) | 0.006 uA, the same way | extracted | I |
| `average_power` | at most 300 uW at tt | 269 uW, on data whose writes flip no cell (see Energy) | extracted | I |
| `model_access` | within 15% of the transistors at tt | 0.8% (2.53 ns against 2.55 ns) from the macro with the decoder and muxes schematic; the core takes 2.67 ns | model | I |
| `model_read_access` (own) | at most 6 ns at ss | 3.79 ns (1.2% from the macro with the decoder and muxes schematic; the core takes 4.08 ns) | model | I |
| `bist_bench` | 0 failures | 0 | logic | G |
| `bist_reset` | 0 unknown outputs | 0 | logic | G |
| `bist_slack_slow` | at least 0 ns at ss, 100 C, 1.60 V | 0.64 ns | routed | G |
| `bist_slack_fast` | at least 0 ns at ff, -40 C, 1.95 V | 0.16 ns | routed | G |
| `bist_route` | 0 violations | 0 | routed | G |
| `column_area` | reported | 168.45 um2 (5.00 by 33.69 um) | drawn | G |
| `kensel_replica.area_um2`, `kensel_coldrv.area_um2` | reported | 181.83 um2 (5.00 by 36.37 um), 81.78 um2 (5.00 by 16.36 um) | drawn | G |
| `dead_row`, `dead_row_cold` (own) | `Q` shows 1111 in a read of a dead row, each bit crossing once | 0 errors at the five corners and at ff, 1.98 V, -40 C; `Q` 0.34 to 0.69 ns after the falling edge | extracted, one `WL` held at `VSS` | I |
| `rowdec_wl_rise`, `readmux_rlat_to_q` (own) | 0.155 to 0.232 ns, 0.166 to 0.250 ns at tt | 0.224 ns, 0.244 ns | drawn | I |
| `core_errors` (own) | 0 at tt, ss and ff | 0; open until the control is drawn | core, control schematic | I |
| `kensel_rowdec.area_um2`, `kensel_readmux.area_um2`, `kensel_core.area_um2` | reported | 846.97 um2, 75.60 um2, 6,544.4 um2 (25.56 um2 a bit) | drawn | I |

Rows marked G come from run G, before the dead-row backup and the drawn decoder, muxes and core; the README's results give run I's figure for each on the present design, which moved most for `decode_lead` (0.29 ns at ff). Every binding row is met. The stretch read access is missed on the core, 4.08 ns at ss, and the core's own row is open until the control is drawn. The standby figure at ff includes a stop of 10 us after a read, whose current at its end is within 1% of its start.

The macro has no feedback amplifier and no self-biased block: the sense stages are skewed inverters and the only loops are latches. So no stability or start-up figure applies.

## Energy

The model bench takes each block's energy from its supply current in block runs at the corner, with the read rows holding a word and its inverse, so half of the bit lines discharge in a read. Its leakage comes from the same blocks held with the clock stopped, and is an estimate: the control block's part depends on the states that its flip-flops take in that run. The binding standby figure is the `standby` bench's, 0.006 uA at tt and 0.170 uA at ff (run I), with the whole macro's clock stopped after real cycles and the decoder and muxes schematic; their drawn junctions add leakage that it leaves out.

| Per cycle, run G | tt | ss | Unit |
|---|---|---|---|
| Read | 3.56 | 2.90 | pJ |
| Write | 6.16 | 5.03 | pJ |
| Idle (`CE` low, clock running) | 1.43 | 1.16 | pJ |
| Leakage | 0.007 | 0.013 | uW |
| Model power, alternating reads and writes at 50 MHz | 236 | 193 | uW |

The transistor `power` bench alternates reads and writes over a new row each cycle. Every accessed word holds 0000 and every write stores 0000, so all 16 bit lines of the row fall in every cycle and no cell flips: 269 uW at tt (run I), with the decoder and muxes schematic. Writes that flip bits cost more. With every write flipping its four bits and every read discharging all 16 bit lines, the average power exceeds 300 uW, in runs with the decoder and muxes drawn made outside the project's benches; no bench of the project runs that data. The model's energies leave out the drawn decoder's and muxes' wire, and its 236 uW falls short of the transistors' power. The control block takes 1.48 pJ of a read and 2.77 pJ of a write, the columns 1.08 and 1.65 pJ, the column drivers 0.20 and 0.73 pJ and the replica 0.24 pJ in either (at tt, run G). The replica discharges its bit line under every word line, in writes too, since its cells' `M8` cannot be cut from `QB` in the drawn cell.

## Self-test controller

`kensel_bist` runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over the 64 words with the backgrounds 0000, 0101 and 0011, so every two bits of a word take all four states. It drives `CE`, `WE`, `A` and `D` from flip-flops, compares `Q` at the edge after each read, and reports the first failing address and bit.

| Port | Direction | Function |
|---|---|---|
| `clock` | in | the macro's clock |
| `reset_n` | in | asynchronous reset, active low |
| `start` | in | starts a run from idle |
| `done` | out | high once the last read is checked, until the next start |
| `fail` | out | latched on the first mismatch |
| `fail_address[5:0]`, `fail_bit[1:0]` | out | the first failing word and its lowest failing bit |
| `ce`, `we`, `address[5:0]`, `data[3:0]` | out | to the macro's `CE`, `WE`, `A`, `D` |
| `q[3:0]` | in | from the macro's `Q` |

A run takes 1,920 cycles (38.4 us at 50 MHz). On sky130hd the routed controller has 297 cells with taps on 5,956 um2 of core; its output delays hold the macro's 1.0 ns setup and 0.1 ns hold, and `q` arrives 6.0 ns after the edge at the latest.

March C- with these backgrounds finds the fault classes marked yes below. The last column gives the faults that the `bist` bench plants in the model's storage, one run each.

| Fault class | Found | Reason | In the `bist` bench |
|---|---|---|---|
| Stuck-at 0 or 1 | yes | every cell is read holding 0 and holding 1 | word 37 bit 2 at 0, word 10 bit 1 at 1 |
| Transition, rising or falling | yes | every cell is written from 0 to 1 and from 1 to 0, and read before its next write | rising only: word 50 bit 3 cannot rise |
| Address decoder: one address reaching two words, or two addresses one word | yes | each element reads what the element before wrote, in both address orders, so a write that lands in a second word is read back wrong | a write of word 33 also writes word 17 |
| Address decoder: a row whose word line never rises | yes | the row's replica cell never trips `RDONE`, so the output latch's backup opens at the falling edge and `Q` shows 1111, the sense outputs of bit lines that nothing discharged, which every r0 read finds | row 5 dead in a patched copy of the model (`benches/bist/dead_row.patch`), found at word 20 bit 0; on transistors, the `dead_row` bench |
| Inversion coupling between words | yes, unlinked | the aggressor rises and falls in both address orders, with the victim read before and after | a rise of word 20 bit 0 inverts word 5 bit 0 |
| Idempotent coupling between words | yes, unlinked | as for inversion coupling | a rise of word 40 bit 3 sets word 12 bit 3, which only down(r0,w1) finds |
| State coupling between words | yes | every two words are read while they hold equal and opposite values | not planted |
| State coupling between the bits of a word | yes | the backgrounds and their inverses give every two bits all four states | not planted |
| Inversion or idempotent coupling between the bits of a word | partly | aggressor and victim are written in the same cycle, so the write can overwrite the victim's upset, and no element writes one bit alone | not planted |
| Incorrect read, or a read that flips the cell and returns the wrong value | yes | each read compares the whole word | not planted |
| Deceptive read destructive (the read returns the right value and flips the cell) | no | no word is read twice without a write between, so the flip is written over | not planted |
| Data retention | no | there is no pause: a cell is read again at most 253 cycles (5.1 us) after its write | not planted |
| Neighbourhood pattern sensitive | some | every word gets the same background, and bit b of word position p sits in column 4b + p, so most physical neighbours of a cell hold its own value and most neighbourhood patterns never occur | not planted |
| Stuck-open in a word's read path, with `Q` left at the last word read | no | consecutive reads in an element expect the same word, so the stale `Q` matches | not planted |
| Read timing (a slow replica, a late sense output) | no | `Q` is compared one cycle after the macro samples the read, so a read that is late but done within 20 ns passes | not planted; the `fault_model` patch (a replica load ten times too large) is caught by `model_read_access` |

Of the configuration's planted faults, only `fault_logic` reaches the self-test: it runs down(r0,w1) upwards and the last up(r0) downwards, and the bench must then miss the idempotent coupling fault and report failures. `fault_cell` (a cell with pull-ups four times too strong) is caught by `write_margin_fs_cold`, and `fault_model` by `model_read_access`; neither is an array fault for March C-. No falling transition, falling aggressor, state coupling, coupling inside a word or read fault is planted.

## Plots

The plots are written by `tools/plots.py` (`make plots`). The write and read comes from run P11, an `access` run at ss on the sources of run G with the read column's `RBL` and `SO` saved, and the half-select and write-margin plots from the `snm` and `wm` runs of run G.

A write and a read of the whole macro at ss, 1.62 V and 85 C. A read's `WL` rises 1.9 ns after `CLK`, before the write's, and `RLAT` follows `RDONE` by 0.3 ns:

![Write and read at ss](read_write_ss.png)

The half-select butterfly curves at sf with 30 mismatch samples:

![Half-select butterflies](butterfly.png)

The write-margin sweep at ss and -40 C with 30 samples:

![Write margin](write_margin.png)

The drawn bit column, 5.00 by 33.69 um:

![Bit column](kensel_column.png)

The drawn replica column, 5.00 by 36.37 um, with its extra RBL load under the foot, and the column driver tile, 5.00 by 16.36 um:

![Replica column](kensel_replica.png) ![Column driver](kensel_coldrv.png)
