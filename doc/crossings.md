# Crossings

The specification's ranges allow corners that the five sign-off corners leave out. `make crossings` runs each block's shortest bench once, outside CI, from `crossings/crossings.toml`, with no mismatch:

| Crossing | Devices | Supply | Temperature | Drawn wiring |
|---|---|---|---|---|
| `ss_cold` | ss | 1.62 V | -40 C | nominal |
| `ff_hot_low` | ff | 1.62 V | 85 C | nominal |
| `ff_cold_high` | ff | 1.98 V | -40 C | nominal |
| `ss_low_cap` | ss | 1.62 V | 85 C | 0.90 times nominal |
| `ff_high_cap` | ff | 1.98 V | 85 C | 1.10 times nominal |

The kit's minimum and maximum RC rules put metal 1 and metal 2 area capacitance at 0.91 to 0.94 and 1.07 to 1.10 times nominal, so the two wiring crossings scale every capacitor of the extracted column by 0.90 and 1.10 (`tools/scale_wiring.py`). signoff's `cap` key on a corner did not move the extracted column at all (the first run gave exactly the ss and ff figures), because it sets the kit's passive devices, and the column has none. The replica column and the column driver are drawn too, and `make crossings` scales their extracted netlists the same way. Only the benches that hold drawn blocks (`snm`, `replica`, `droop`, `access`) run at the wiring crossings; the block benches and `decode` carry estimated loads, which do not scale.

## Results

Run X1 is `make crossings` on commit `8acd59e` for the three supply and temperature crossings, 2026-12-23 05:14 to 05:23. Run X2 is the two wiring crossings on the same sources with `tools/scale_wiring.py` added, 05:28 to 05:32. Nothing failed.

| Bench | Figure | `ss_cold` | `ff_hot_low` | `ff_cold_high` | `ss_low_cap` | `ff_high_cap` |
|---|---|---|---|---|---|---|
| `ctrl` | capture, enable, idle and WSEL errors | 0 | 0 | 0 | | |
| `ctrl` | `wsel_lead_ns`, WSEL rise after the last registered output | 0.36 | 0.37 | 0.17 | | |
| `ctrl` | `wwlen_gap_ns`, WWLEN after WLEN | 0.89 | 0.75 | 0.42 | | |
| `rowdec` | wrong rows | 0 | 0 | 0 | | |
| `rowdec` | WLEN at half to WL at 90%, ns | 0.45 | 0.34 | 0.24 | | |
| `readmux` | wrong outputs | 0 | 0 | 0 | | |
| `coldrv` | cell states that differ from tt (of 112) | 0 | 0 | 0 | | |
| `wm` | write margin, mV | 671 | 776 | 1039 | | |
| `snm` | half-select margin, mV | 576 | 566 | 673 | 576 | 642 |
| `replica` | RDONE after the data column's SO, ns | 0.45 | 0.33 | 0.22 | 0.54 | 0.24 |
| `droop` | RBL droop, mV | 17.6 | 19.0 | 19.4 | 23.6 | 21.6 |
| `access` | read access, ns | 4.57 | 3.23 | 2.07 | 4.49 | 2.32 |

Every block works at every crossing, and every figure holds its row's limit there. The read access at ss and -40 C (4.57 ns) is slower than at the sign-off ss corner (4.50 ns at 85 C) and misses the 4 ns stretch like it. The tightest timing is fast and cold at high supply, where the write window opens 0.17 ns after the last registered output settles and WWLEN follows WLEN by 0.42 ns; both still hold the order of events. No case is kept as a new row: the crossings add no failing case.

## The read path with its own tap

Run X3 ran `decode` and `access` at the three supply and temperature crossings, on the sources of run G with every drawn block extracted at nominal wiring, 2026-12-23 22:29 to 22:53. The `access` figures at `ss_cold` and `ff_cold_high` come from a second pass at 22:45 to 22:53. The first pass at `ff_hot_low` read the five access reads from a preset array, without the four writes before them, so its figure is of the same reads in a shorter pattern. The other benches and the wiring crossings were not run again.

| Bench | Figure | `ss_cold` | `ff_hot_low` | `ff_cold_high` |
|---|---|---|---|---|
| `decode` | `decode_lead_ns`, first `PLENB` fall after the decoded address | 0.42 | 0.40 | 0.18 |
| `decode` | `wl_glitch_mv`, peak of an unselected `WL` | 9.2 | 11.8 | 12.6 |
| `access` | read access, ns | 3.76 | 2.71 | 1.74 |
| `access` | `t_hold_ns`, earliest move of `Q` | 3.56 | 2.54 | 1.61 |
| `access` | `wl_glitch_mv` | 19.6 | 28.8 | 30.7 |

The read access at ss, 1.62 V and -40 C is 3.76 ns, inside the 4.0 ns that the plan sets there, and the row decoder's lead is least at fast and cold, 0.18 ns against the row's 0.1 ns. The read tap stage is sized for this corner.

## The drawn decoder

Run P14 ran `decode` at `ff_cold_high` with the decoder, the columns, the replica, the drivers and the muxes extracted at nominal wiring and the control schematic, 2026-12-24 05:38 to 05:43, on the sources of run I but for the trial in its second line. The other crossings were not run again.

| `decode` at `ff_cold_high` | `decode_lead_ns` | `wl_glitch_mv` |
|---|---|---|
| as built | 0.083 | 16.2 |
| row address flip-flops with 3 and 6 um outputs, taken back | 0.073 | 16.0 |

With the decoder's drawn wire the old group's supply empties later, and the lead misses the row's 0.1 ns at this crossing; at the five sign-off corners it is 0.124 ns or more (run P13). The word-line glitch that the lead guards against is 16 mV here, a tenth of its 162 mV row. The miss stays written in `signoff/pending` and `doc/failures.md`.
