# Design failures

Each entry is a point where a block or bench did not do what it should, with its cause and the fix.

## X too large against the storage nodes

The first cell had minimum inverters (nfet 0.55/0.15, pfet 0.42/0.15), M7 at 1.0 um and a contacted X diffusion. An AC probe at 50 GHz gave C_X of 1.53 fF against C_Q of 2.26 fF, a ratio of 0.68 where the column half-select case needs 0.35 or less. Most of C_X is gate overlap of the four devices on X (1.09 fF with no junction at all), so shrinking the diffusion alone could not get there.

Fix: longer inverter channels (nfet 0.64/0.3, pfet 0.42/0.6) raise C_Q to 4.25 fF, M7 goes to 0.84 um, and X becomes one uncontacted island of 0.2 um2. The ratio is now 0.31 at tt. The weaker pull-up also eases the write: the write margin at ss, 1.62 V, -40 C went from 606 mV to 690 mV at the typical device.

## Sense trip below the planned 0.65 VDD

The skewed inverter was planned to trip near 0.65 VDD. A DC sweep gave 0.51 VDD at tt with a 4:1 ratio, and neither a longer nfet nor a wider pfet moved it past 0.54 VDD (0.60 at ff). A CMOS inverter cannot trip above VDD less the pfet threshold, and that threshold is large on `pfet_01v8`.

Fix: none in the circuit. The stage keeps a strong pfet and a long nfet, and the read access budget takes the extra RBL swing.

## Sense pfet leaking in standby

At ff and 85 C a `pfet_01v8` of l=0.15 leaks about 57 nA/um with full VDD across it, against 0.13 nA/um at l=0.2. The sense pfet (1.68/0.15) is off in standby, with RBL precharged, and would have cost about 1.3 uA over 16 columns.

Fix: the sense pfet is drawn at l=0.2. Its trip falls from 0.53 to 0.48 VDD at tt.

## VVSS sagging in a write 1

With a 2 um pull-up in the VVSS driver, VVSS fell 270 to 318 mV in a write 1. From the rise of WL until the cell flips, the written cell's M8 conducts with full gate drive into X and on through M7 to the grounded RBL, about 250 to 300 uA.

Fix: the VVSS pull-up is 7 um wide, and the RBL pull-down 3 um, so VVSS now falls 60 to 103 mV. The NAND driving VVSSB was widened to 2.5 um so that VVSS still settles by 0.95 ns at ss.

## Periphery leaking 6.7 uA in standby

The first full standby run at ff gave 6.55 uA against the 5 uA limit. A run with one supply for each block put 5.3 uA in the control and 1.3 uA in the row decoder, and 4 nA in the whole array. Every pfet of the control, and most of the decoder's, had l=0.15, which leaks about 44 to 57 nA/um at ff and 85 C with the clock stopped.

Fix: every pfet outside the cell is at l=0.18 or longer (0.15 nA/um). Standby at ff fell to 0.25 uA. The pfets lose 12% of their drive at ff and 25% at ss, so at ss the flip-flop outputs now settle at 0.71 ns, WLEN rises at 1.75 ns, WWLEN at 2.75 ns and WL 0.35 ns after WLEN, later than the plan's budgets. The order of events holds at every corner.

## Preset array lost in a supply ramp

The droop, standby and power benches preset the array with `.ic` and also ramped VDD from 0. At time 0 the preset nodes sat at VDD above a supply of 0 V, so the cells lost their state in the ramp, and the standby run crawled for 17 minutes.

Fix: those benches start with VDD already up; only `macro` ramps the supply, and it writes every word before reading it.

## Control: WSEL late and glitching

The first control cut settled WSEL at 1.1 ns at ss behind a NOR2 with series pfets, and WSEL could pulse in an idle cycle because the inverted address bit arrived a stage before the registered CE fell.

Fix: WSEL is a NAND4 and an inverter with a faster clock buffer; A0 and A1 use a flip-flop whose master writes both slave nodes, and the early CE output holds WSEL low with an extra nfet.

## Control: WWLEN too close to WLEN at ff

Short-channel delay stages spread about 2.0 times from ss to ff, which left only 0.28 ns between WLEN and WWLEN at ff.

Fix: the gap is set by two long-channel stages (l=0.9), which spread 1.83 times; the gap is 0.55 ns at ff and 1.0 ns at ss.

## Row decoder and read mux too slow

The first decoder took 0.50 ns from WLEN to WL at ss behind a NOR3 with three series pfets, and the first read mux took 0.58 ns through five stages.

Fix: the decoder has two WLEN buffers, one of them skewed, and a pull-up shared by the four rows of a group; the mux is three stages of tristate inverters onto a latch node.

## Standby bench out of memory

The first standby bench held two macros, one cleared to 0 and one set to 1. An ngspice run needs about 1 MB for each kit transistor, so that deck took 5.5 GB, and beside five `macro` runs of 2.8 GB each it was killed for lack of memory.

Fix: one macro whose array starts at 0 and is then written to 1111 word by word, with the clock stopped after each state; `make test` sets the number of parallel runs from the free memory.

## Trapezoidal ringing in the standby current

With steps of up to 1 ns in the idle macro, the supply current rang by 10 to 35 uA from one time point to the next, and its average over the clock stop came out at -15 nA at tt. The post refuses a negative current, so the run failed rather than report it.

Fix: the standby deck integrates with Gear's method, which gives a smooth current of 8 to 24 nA at tt, and its windows end before the inputs move for the next clocked cycle.

## VVSS lead of 0.15 ns at sf from trapezoidal ringing

The first cut's `macro` run gave a VVSS lead of 0.15 ns at sf, in the inverse writes of 1111 over stored 0s. The saved points were 0.3 to 0.5 ns apart there, and VVSS swung between 1.43 V and 1.77 V on a 1.62 V supply, with WL above the supply too. An RC circuit cannot overshoot like that: it was the trapezoidal rule ringing under the bench's loose tolerances (trtol of 20). VVSS dipped out of its 10% band, re-entered it at 2.07 ns and so counted as settled only 0.15 ns before WWL rose. The same ten cycles run alone, with those tolerances and Gear's method, gave a lead of 1.95 ns, with a real sag of 95 mV (5.9% of VDD) while the written cell fights the VVSS pull-up.

Fix: `macro` integrates with Gear's method, as `standby` already did.

## Replica first cut too close to the data column

With a 17 fF MOS load on the replica's RBL, the replica reached its trip 1.44 times later than a data column at ss once the data column was extracted (0.74 ns against 1.07 ns from WL). The margin over 30 mismatch samples was 0.09 ns as mean less 3 sigma at ss, positive but thin against the 1.5 to 1.7 times that a cell at -4 sigma needs.

Fix: the load is 30 fF (nfet gate 3.5/1), for 1.65 times at ss and 1.75 at ff.

## Delay chain too slow without its capacitor loads

The delay stages lost their 20 fF MOS-capacitor loads and became long-channel inverters. At l=0.6 um WLEN rose 2.87 ns after the edge at ss, 1.1 ns later than before.

Fix: l=0.45 um, for WLEN at 2.1 ns at ss with the write window now opening before it.

## Replica VVSS toggling in every cycle

The replica's VVSS first followed the read flag, so in alternating reads and writes it charged and discharged the VVSS line, the driver's 11 um of gate and the 16 replica X nodes each cycle, 9.1 uW at tt.

Fix: the read flag drives the replica cells' M8 gates (16 minimum gates), and the replica's VVSS driver is held on.

## Benches probing inner nets of the drawn column

With the drawn column in the macro, `snm` failed: its post looked for `v(xcol.xcell1.qb)`, while the extracted netlist names that net `xcell1_qb`, and ngspice wrote it under that name.

Fix: the benches and the stimulus name inner nets as the extracted netlist does (`xcol.xcell1_qb`).

## Column layout rule slips

The first drawings of the column failed DRC in a few places: the tap rows sat 0.27 um from the cell edge where the diffusion reaches 0.125 um past it (difftap.3); contact centres at odd half-widths were rounded edge by edge (licon.3, via.1a); a 0.17 um contact sat on a 0.15 um poly bar (licon.1 in Magic); a gate contact stood 0.21 um from p diffusion (licon.9, psdm.5a); separate p implants were 0.17 to 0.23 um apart (psdm.1); and the rows of the foot sat too close to each other's gate pads (li.3, m1.2, ct.2).

Fix: spacings measured from the diffusion, cut centres snapped to the 5 nm grid before sizing, 0.27 um poly pads around gate contacts, a 0.39 um gate bar where a contact is near p diffusion, one implant box per foot row, and the row pitch derived from the pad band.

## Row decoder too slow at first in its low-power forms

To cut the decoder's 41 uW, WLEN first went through a NAND3, an inverter, a row NAND2 and the WL inverter; power fell to 17.6 uW, but WL fell 0.48 ns after WLEN at ss, because the fall path held two pfet pull-ups. A row pfet fed from the WLEN-gated low predecode line rose in 0.51 ns (two pfets in series and a stage more), and a row inverter under a NAND3 of A2, A3 and WLEN in 0.49 ns, with its group supply dropping 150 mV through an 8 um pfet. One WLEN foot shared by the four enable gates was 40 ps slower and 7% more costly. Sized for 20 fF of row wire, the final decoder rose in 0.48 ns at ss on the 28 fF that the drawn column gives.

Fix: A2 and A3 are predecoded first, so the WLEN gate is a NAND2 on each of the four low lines; each row is a NOR2 on its low line and its group's high predecode, with a shared 20 um pull-up that switches only at group changes; the decoder is sized for 30 fF of row wire. WLEN reaches WL through two gates, in 0.37 ns at ss with 20 fF, at 20.8 uW.

## CI over its CPU budget with the drawn column

The first whole run with sixteen extracted columns used 204 CPU-minutes against 180: each `macro` run took 26 minutes, 6 s a cycle where the schematic took 4.2 s, and each `snm` sample 10 s, mostly in its two DC sweeps, which solve the whole column at every point. Looser tolerances gained under 10% on a short probe.

Fix: the acceptance pattern reads each word that takes the inverse just before the inverse write, and the read-back reads the other 48 with the checkerboard, so every word is still read holding it; the separate read pass of all 64 words and the read right after each inverse write are gone (260 cycles to 196). The `snm` sweeps step 10 mV, not 5 mV, which moved the figure by 0.2 mV. That run still took 182 CPU-minutes, so `standby` no longer writes 1111 to all 64 words between its two clock stops: it runs twice from a preset array, at all 0 and at all 1 (`alterparam` on the state of the `.ic` lines), 3 minutes a corner in place of 9.

## Model block runs slower than the whole macro

The first `model` bench took 7 minutes at tt, 3.7 of them in the run of the row decoder, all sixteen extracted columns and the replica, which was slower than the whole macro's read run (2.2 minutes). Its control inputs were replayed from the control run as PWL sources, with a point wherever a waveform had moved 5 mV, so about 800 corners, each a breakpoint of the transient.

Fix: the replayed waveforms keep only the points needed to follow them within 10 mV (Ramer, Douglas and Peucker), and the array run simulates columns 0 to 7, since in the model's pattern columns 8 to 15 carry the same data, selects and drivers as 0 to 7; their energy counts twice and each WL carries the other eight as wire and M7 gates. The transistor read run starts from a preset array. The array run then took 48 s at ss and 2.4 minutes at tt, and the model still read within 1.3% of the transistors at tt.

## Leakage from the clock-stopped cycle was noise

The model's leakage was first the mean supply current of each block over the last 9 ns of the chain runs, with the clock stopped. Two runs at tt gave 0.012 and 0.054 uW, and the columns' figure came out negative: under the trapezoidal rule with device bypass, each supply current rang by several uA around a leakage of a few nA.

Fix: separate leakage runs of the same blocks, every input held at its stopped-clock level, with Gear integration. The currents then settle to within a few pA, at 0.0067 uW in all at tt. The control block's part depends on the states its flip-flops take at the operating point (0.94 nA at one solution, 3.9 nA at another), so the model's leakage is an estimate; the `standby` bench, which stops the clock of the whole macro after real cycles, gives the binding figure (0.014 uA at tt).

## A read tap of plain stages raced the row decoder at fast and cold

A read's `WLEN` first came from a fourth chain stage of its own, a copy of the write window's stage. At ss it brought the read access from 4.50 to 3.60 ns, but the `decode` bench gave a lead of 0.0997 ns at ff, 1.98 V, -40 C against the 0.1 ns row, on the steps 3 to 4, 15 to 0 and 0 to 5 and on the read after a write, where both the low and the high predecode move. The delay stages at l=0.45 speed up more towards fast and cold than the flip-flop and three decoder gates do. A long-channel stage at l=0.9 gave 0.235 ns there, but cost 0.2 ns of access at ss.

Fix: the read tap stage is drawn at l=0.65, which gave 0.157 ns at ff, -40 C and 0.433 ns at ss in that design run, and 0.18 ns at ff, -40 C on the final sources. The read access is 3.81 ns at ss with the replica and the drivers extracted.

## The decode bench lost its precharge loads with the replica drawn

The control deck of the model chain loaded `PREB` with sixteen `kensel_precharge` instances, a subcircuit that the column's and the replica's schematics include. Once both were extracted, nothing in the netlist defined it, and ngspice stopped on an unknown subcircuit.

Fix: the deck loads `PREB` with the precharge pfet itself, sixteen times, at the column's size.

## The column driver tile's first DRC runs

The first tile put a metal 1 contact on every diffusion contact at a 0.34 um pitch, which left 0.17 um between contacts against 0.19 um. The RBL pull-down's gate contact then sat 0.11 um from its own local interconnect strips (0.17 um needed), and the `WLEN` stub of metal 2 between its two vias was narrower than their pads, which left a 0.105 um notch in one net.

Fix: a metal 1 contact on every other diffusion contact, the gate contact moved 0.1 um, and the stub drawn as wide as the upper via's pad.

## The model put a replaced read's word on Q early

A new case of the timing testbench, a clock that goes from 0 to X and back to 0 before a clean rising edge, showed `Q` taking the later read's word about 1 ns before its access time. Icarus reuses an automatic task's frame for its next call, so the read scheduled by the unknown edge saw the token of the clean one and put that word on `Q` at its own, earlier time. The old token check had never worked under Icarus either.

Fix: the model schedules a read with delayed non-blocking assignments, `Q` to unknown at the output hold and the read's token at the access time, and one process shows the word of the last read.

## The CPU ledger did not close with the drivers extracted

With the replica and the sixteen drivers extracted and the new read path, one `macro` cycle took 7.6 s of CPU at tt, against 6.0 s with the columns alone, and the whole CI run took 201 CPU-minutes against 180, 111 of them in `macro`. Lumping the coupling capacitors under 0.1 fF to ground (405 of the column's 531 signal couplings) moved the access by under 0.01% and saved no time. Holding the drivers schematic saved 9% of a `macro` cycle, about 10 CPU-minutes over five corners, and holding the replica schematic as well saved nothing more. Reading the access from a preset array would have saved about 9 more, but dropped the write that the datasheet plots.

Not fixed: `macro` holds every drawn block extracted, and the ledger stays open in `signoff/pending` with its figure.

## A CI run lost a macro run to the memory limit

The first `.ci/run` of this read path ended SIGNOFF FAIL: ngspice of `macro` at ff exited with code -9, 20 s in, and the five rows that it feeds gave no value. `make test` sizes its parallel runs from the memory available when it starts, at 2.9 GB a run, and four more runs of about 3 GB each (the crossings and a plot run) were started beside it on the same machine, so the kernel ended one.

Fix: none in the project. The CI run was repeated with nothing else running; a machine shared with other simulations needs `JOBS` set by hand.

## A row whose word line never rises left Q at the last word read

Self-timing hid a dead row. `RLAT` waited for `RDONE`, and the replica trips only under a `WL` that rises, so a read of a row whose `WL` stays low (an open row driver, a missing via) opened no latch and left `Q` at the word of the read before. Every read of a March element expects the same word, so March C- found such a row only where it held an element's first word.

Fix: `RLATB` gains a second term, `CKB` and `WLEN_DELAY`, beside `RDONE` and `WLEN`: a read whose `RDONE` has not come opens the latch at the falling edge and closes it when `WLEN_DELAY` falls, and `PREB` waits two more stages, so that the precharge starts as the latch closes (the race below). `Q` then shows 1111, the sense outputs of bit lines that nothing discharged. The `dead_row` bench holds one row's `WL` at `VSS` in a copy of the macro and reads 0000 elsewhere and then the dead row; the model shows the same word, and the self-test finds the row at its first word.

## The precharge starts as the output latch closes

The waveforms of `dead_row` at ss, with `RLAT`, `PREB`, a column's `RBL` and `SO` saved (run P19), showed a race that no row measures. With the backup term, a good read holds `RLAT` open until `WLEN_DELAY` falls, and `RLATB` rises slowly through its two series pfets, so `RLAT` closed 1.37 ns after the falling edge while `PREB` had fallen at 1.05 ns: the precharge lifted `RBL` from 1.44 ns and `SO` turned at 1.81 ns, 0.44 ns after the latch closed. `q_pulses` is 0 at every corner, on the margin of that one slow edge. Two more delay stages before `PREB` bought only 0.09 ns.

Tried: `PREB` took `RLAT` as a third input, so that the precharge could start only after the latch had closed; at ss `PREB` then fell 0.60 ns after `RLAT`, and `SO` turned 1.36 ns after it. CI on that control (run H) ended SIGNOFF FAIL: `macro` read 8 wrong bits at tt, 28 at sf and 1 at ff, each with as many `Q` pulses, in reads of 0000 after 1111 in row 15. The same reads replayed at tt in a 27-cycle deck (run P20) flip the output latch after `RLAT` has closed at the `macro` bench's settings, and read right at a 0.1 ns step cap and at default tolerances: under the 1 ns cap, `SELECTB` rose in one step, and the latch's weak keeper lost the node in that step. Taken back, since the bench's settings are held by the CPU ledger and the fix cannot be judged on them.

Not fixed: the race stands with 0.44 ns at ss, and the present settings' limits are in the entry below.

## Preset benches spent most of their time in the operating point

A bench that presets the array with `.ic` (power, standby, the model's array and transistor-access runs, and the first cut of `dead_row`) made ngspice solve a DC operating point of the whole macro first. In `dead_row` at tt that took 300 of 354 s: 185 Newton iterations under gmin stepping, each of them about a hundred times as costly as a transient one. The transient after it took 35 s.

Fix: those runs start with `uic` from the preset cells and the supply at its level. The figures moved by 0.06% (power), 0.5% (standby at ff) and 0.04% (the model's transistor access); `dead_row` gave the same figures, and each run is three to eight minutes shorter.

## The read mux tile's first layouts

The first floorplan put the latch between columns 1 and 2 and the keeper and `Q` driver right of column 3, which gave `STORE` 5.5 fF of wire and an `RLAT` to `Q` delay 42% over the schematic's. One cluster of latch, keeper and `Q` driver with `STORE` alone on the middle track brought `STORE` to 2.6 fF and the delay to 17% over. Along the way: p diffusion 0.155 um from the tile edge broke Magic's well enclosure; a poly contact 0.19 um from p diffusion broke its implant spacing; via pads sat 0.125 um from the `VSS` rail; and one pair of taps broke the 15 um latch-up rule. Each was moved or doubled.

## The row decoder's first layouts

Each `PLENB` first carried about 20 fF of drawn wire against the schematic's 6 fF estimate (the row gate bar and its straps facing the mirrored row's, tracks 0.42 um apart and a run beside `WLEN`), which put the `WL` rise 20.1% over the schematic's. A narrow gate bar joined on local interconnect, short straps and tracks moved off `WLEN` brought it to 16%. LVS found a pull-down rail that stopped short of the holding nfet, an enable pull-down drawn as two halves with their middles apart, and supply pfets with no contacts under their rail; each was joined or contacted.

## The decode lead fell with the drawn decoder

With the decoder extracted, the old group's `PHSUPPLY` and `PHB` carry 12 to 15 fF of drawn wire against the schematic's 6 fF, and the old group's supply empties later: `decode_lead` fell from 0.24 to 0.12 ns at ff, still over its 0.1 ns row at the five corners, and to 0.083 ns at ff, 1.98 V, -40 C, a crossing outside CI. Three attempts did not bring the crossing back over 0.1 ns. The supply pull-down widened from 2 to 3 um and to 2.5 um in the drawn decoder broke DRC, since its gate contacts then meet the supply pfet's `PHB` bar and the rails around them, and was drawn back. Wider outputs on the row address flip-flops (3 and 6 um) loaded their slave nodes and made the lead worse, 0.073 ns, and were taken back. The word-line glitch that the lead guards against stays at 16 mV there, a tenth of its 162 mV row.

Not fixed: the crossing is written down in `doc/crossings.md` and the README with its figure.

## The present simulator settings move the macro's figures by more than 1%

A 14-cycle `macro` probe at tt (run P15, `tools/macro_probe.py`) judged each simulator setting against default tolerances with Gear's method, with planted copies of the first cut's two hazards: `RLAT` on `WLEN` alone (8 `Q` pulses) and the write window on `CK` (1.87 V on an idle column's `VVSS`). Both are flagged at every setting tried, and again on run H's control, with `PREB` on `RLAT` (run P18: 10 `Q` pulses; 1.85 V). But the present settings move `vvss_lead` by 7.4% and `wl_glitch` by 18% against the reference, since a 0.25 ns bump is resolved with points 160 ps apart instead of 60 ps, and every looser candidate (a 2 ns step cap, `chgtol`, `trtol` of 40, `reltol` of 3e-3, looser `vntol` and `abstol`) moves them further; at `reltol` of 3e-3 the planted read even resolved the other way. The cheapest setting within 1% (the reference with `bypass`, `vntol` and `abstol`) costs 15.3 s of CPU a cycle against 8.7 s, about 84 more CPU-minutes over five corners. The reference itself is 5% from a run at `reltol` of 1e-5 on `wl_glitch`. `access`'s present settings move its access by 0.8% and its glitch by 1.6% against a tighter reference, and no cheaper candidate passes.

They also flipped the output latch of a control that reads right at tighter settings (the race above, run P20).

Not fixed: the present settings stay, since the ledger cannot hold the setting that passes; the moves are small against the rows' margins (5.4 of 132 mV on `wl_glitch`, 0.08 of 1.1 ns on `vvss_lead`).

## The drawn core reads slower than the macro's configuration shows

With the decoder and the muxes drawn, their wire slows the read path: the `WL` rise by 16% and `RLAT` to `Q` by 17% at tt in their own benches, and `RLAT` and `RLATB` each carry about 24 fF of metal 3 across the four muxes against the 10 fF estimate. The core's bench, with every block but the control extracted, reads in 4.08 ns at ss at the macro's tolerances (run P17), where the macro's configuration, with the decoder and muxes schematic, gives 3.8 ns.

Not fixed: the read access holds the specification's 6 ns with margin, and the stretch 4 ns is met only on the macro's configuration.

## The documents gave the macro's configuration's figures as the part's

The datasheet's tACC, the stretch read access marked met, the model's agreement and the standby current came from the macro's configuration, whose decoder and muxes are schematic without wire, and the datasheet called the model's power the mean over random data. Runs of the macro with the decoder and muxes extracted and with other data, made outside the project's runs, showed the drawn blocks slower and leakier, and power above 300 uW on data whose every write flips its bits. The drawn core reads in 4.08 ns at ss, against 3.82 ns on the macro's configuration (run I), and the `power` bench writes 0000 over 0000, so none of its writes flips a cell.

Fix: the documents give the core's access as tACC, mark the stretch access missed on the core, and name the netlist and the data of the standby, power and model figures.
