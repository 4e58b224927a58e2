Design review
=============

The plan was reviewed twice before any circuit existed, by readers who had only the
specification and the plan. The first review found ten faults (rows 1 to 10) and the
second three more (rows 11 to 13). The first cut was then reviewed in its waveforms
(rows 14 to 18), and the replica change that came of it was reviewed before it was built
(rows 19 to 24). Rows 25 and 26 are that review's cases for the model and the self-test,
which came with those parts, and rows 27 to 32 are the review of the plan for the drawn
macro, before its read path was cut and its first blocks were drawn. Each row gives the failing case, its severity, what was done, and the
bench or run that covers it. Figures named here come from the runs listed in the results
table of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The kit's ``sf`` section is fast NMOS with slow PMOS and ``fs`` the reverse. A write
       case run at ``sf`` cold is the easiest write, and slow NMOS with fast PMOS cold was
       never run.
     - serious
     - The corners are ``sf`` at 1.62 V and 85 C (half-select, droop, leakage) and ``fs``
       at 1.62 V and -40 C (write). The write window is budgeted at ``fs``, -40 C.
     - ``function`` at every corner; the own row ``write_margin_fs_cold`` runs ``wm`` at
       ``fs``, -40 C with 30 mismatch samples.
   * - 2
     - A write 1 leaves X of the written cell at 0. A later write 0 in the same column
       joins each half-selected stored 1 to its X through M5, and the charge sharing can
       pull Q past the other inverter's trip. A static butterfly cannot see it.
     - serious
     - C_X is 0.31 C_Q at tt (plan: at most 0.35), with one uncontacted X island, minimum
       M5 and M6 and long inverter channels. WWL and WWLB rise in 0.37 ns or more at ff.
     - ``snm`` includes a column transient whose half-selected cells start with X at the
       opposite level, 30 samples at every corner; ``macro`` writes both values down each
       column and reads everything back.
   * - 3
     - A ``macro`` run of 2,700 transistors at a 10 ps step takes hours, so CI cannot hold
       five corners.
     - serious
     - Coarse ``.tran`` step, ``.options klu bypass=1``, only the measured nodes saved, and
       looser tolerances in ``macro`` (read access moved 1.8% under them). A whole-macro
       run also holds about 2.8 GB, so ``make test`` limits the parallel runs by the free
       memory as well as by the cores.
     - CI prints each bench's wall time by corner; the README records the ``macro`` time
       per corner.
   * - 4
     - A word checkerboard through c = 4b + p gives column stripes, and an inverse written
       at p = r mod 4 carries one value only; the cells it disturbs are never read again.
     - serious
     - Physical checkerboard; inverse at p = (r + floor(r/4)) mod 4; full read-back after
       the inverse pass.
     - ``macro``. The planted weak pull-up in the cell is not built yet and is listed in
       ``signoff/pending``.
   * - 5
     - An output latch opened by CLK and the read flag stays open about 0.3 ns into the
       next cycle, while the bit lines precharge and the mux select moves.
     - moderate
     - ``RLAT`` is ``WLEN`` and the registered read flag, so it closes at the falling edge.
     - ``macro`` samples Q before every rising edge, so Q moving in a write or idle cycle
       counts as an error.
   * - 6
     - ``CE`` sampled but used nowhere, so a cycle with ``CE`` low and ``WE`` high writes.
     - moderate
     - The registered ``CE`` gates ``WSEL``, ``WLEN``, ``WWLEN`` and ``RLAT``.
     - ``macro`` runs four ``CE``-low cycles with ``WE`` high and changing A and D, then
       reads those words.
   * - 7
     - The droop read at latch close, after the keeper has restored RBL, misses the
       charge-sharing dip with an X at 0.
     - moderate
     - The figure is the peak of VDD - V(RBL) from WL rising to the latch closing, in a
       read right after a write 1 in the same column.
     - ``droop`` at ff.
   * - 8
     - Consecutive writes change p, so VVSS of a column only rises and the lead of a
       falling VVSS before WWLB is never measured.
     - moderate
     - ``vvss_lead_ns`` covers both edges, and the pattern adds back-to-back writes of 1
       then 0 and 0 then 1 to one word.
     - ``macro`` at every corner.
   * - 9
     - Every cycle reads or grounds all 16 RBLs, so bit lines cost 0.8 to 1.65 pJ a cycle,
       and a checkerboard bench understates it.
     - moderate
     - Bit lines and sense budgeted at 1.7 pJ; the power bench keeps every accessed cell
       at 0.
     - ``power`` at tt.
   * - 10
     - A write margin sigma of 50 mV needs M7 of 0.84 um or more, and pfet leakage at ff is
       high.
     - minor
     - M7 is 0.84 um. Every pfet that is off in standby has l of 0.2 um or more.
     - ``wm`` and ``standby``.
   * - 11
     - Every word of the checkerboard and its inverse is 0000 or 1111, so swapped or
       shorted data bits pass.
     - serious
     - The pattern writes and reads 0001, 0010, 0100, 1000 and their inverses.
     - ``macro``; a unit test pushes the pattern through a memory whose D0 and D1 are
       swapped, and one whose D0 drives every bit: the 0000 and 1111 words alone show
       no error, and the whole pattern shows errors for both.
   * - 12
     - Standby current depends on the stored data and on a VVSS left high by a last
       write 1, and the bench left both open.
     - moderate
     - ``standby`` runs twice, with the array preset to all 0 and to all 1, and in each
       run stops the clock after a read and after an idle cycle, neither of which writes;
       it reports the largest of the four settled currents.
     - ``standby`` at ff and tt.
   * - 13
     - Setup and hold at the pins were neither budgeted nor tested. A macro clock buffer
       slower than the CPU's clock-to-Q samples the next address.
     - serious
     - Pins need 1.0 ns setup and 0.1 ns hold, which a same-edge
       ``sky130_fd_sc_hd__dfxtp_1`` meets (0.17 ns clock-to-Q at its fast corner). The
       inputs are delayed inside the macro to match its clock buffer.
     - ``macro`` holds every input valid only from 1.0 ns before to 0.1 ns after each
       edge, and inverted outside, at every corner. The self-test controller's output
       constraints are not built yet and are listed in ``signoff/pending``.

Review of the changes after the first cut
-----------------------------------------

The first cut was read in its waveforms, and the plan was changed for what showed there
and for the drawn column. One reviewer with no part in the plan then read the changed plan
by hand, and found rows 14 to 18 below (the review's cases for the model and the self-test
come with those parts).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 14
     - ``VVSS`` of a column was ``WSEL AND D`` as a level. At ss, writing word 21 after
       word 0, ``DQ0`` rose 0.4 ns before ``WSEL0`` fell, so ``VVSS`` of column 0 pulsed to
       VDD for 0.5 ns and X of its stored-0 cells followed to 0.87 V.
     - serious
     - ``WSEL`` is gated by a write window, ``WEN = CE AND WE AND`` a tap of the delay
       chain that rises after the registered address, data and column selects have
       settled and falls a stage chain after the falling edge. Every ``WSEL`` is low while
       the registers change, and ``VVSS`` of the written column holds until its ``WWL``
       and ``WWLB`` are down.
     - ``macro`` prints ``vvss_idle_mv``, the peak ``VVSS`` over each cycle of every
       column that the cycle does not write, held at 10% of VDD by the own row
       ``vvss_idle``: 32.8 mV at ff, the highest of the five corners (run E). The ``ctrl`` block bench prints ``wsel_lead_ns``,
       the time from the last registered output settling to the first ``WSEL`` rise
       (0.25 ns at ff, 0.47 ns at ss, run P6), and ``wsel_events``, 0 at every corner.
   * - 15
     - ``RLAT`` opened the latch while the selected ``RBL`` was still precharged, so in a
       read of 0 after a 0 the ``Q`` outputs pulsed to VDD for 0.4 ns.
     - serious
     - A replica column times ``RLAT = WLEN AND RDEN AND RDONE``.
     - ``macro`` prints ``q_pulses``, every crossing of VDD/2 by a ``Q`` bit beyond the one
       that a read needs, held at 0 by the own row ``q_pulses``: 0 at every corner (run E). A unit test
       plants a 0.4 ns pulse in a read and in an idle cycle.
   * - 16
     - The replica must be slower than the slowest of 256 cells, and ``macro`` cannot
       carry mismatch.
     - serious
     - The ``replica`` bench: one extracted data column and the replica on one decoder
       with the row load, 30 fixed-seed samples.
     - Own row ``replica_margin``, at least 0 ns as mean less 3 sigma at ss and ff:
       0.28 ns at ss and 0.18 ns at ff (run E).
   * - 17
     - Power: 290 uW, plus the replica and the drawn wires, against 300 uW.
     - serious
     - ``WWLEN`` gated by the write flag, delay stages without capacitor loads, smaller
       clock buffers, flip-flops and drivers, a row decoder that drives ``WL`` through
       two gates, and a replica that discharges in reads only.
     - ``power`` at tt: 228 uW on the schematic with the first cut's estimated wire
       loads (run P2), which misses the plan's 220 uW, and 238 uW extracted (run E),
       within the 250 uW held for the drawn column.
   * - 18
     - CI time and memory: at 3 GB a ``macro`` run, eight runs fill the machine, and a
       2-core machine may run past CI's two hours.
     - moderate
     - The faults aim at ``wm`` and the drawn column, not at ``macro``. ``make test``
       sizes its parallel runs from the measured peak of one ``macro`` run (2.9 GB),
       leaving a fifth of the memory free.
     - ``make times`` prints each bench's time and the CPU-minutes of the whole run:
       157 CPU-minutes in run E, 28 minutes on eight cores.

Review of the replica change
----------------------------

Before it was built, the replica change (replica column, write window for ``WSEL``,
write-gated ``WWLEN``) went to one reviewer who had only the specification, the plan and
the change. The reviewer worked each case with small ngspice probes of its own on the
kit's models, with the kit's mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - With a 20 fF load the replica is faster than a data cell at +4 sigma against the
       replica at -3 sigma: -69 ps at fs and -40 C, -45 ps at ss and -40 C.
     - serious
     - The replica's ``RBL`` carries 30 fF more (nfet gate 3.5/1). With the extracted
       data column it reaches its trip 1.76 times later than the data column at ss,
       1.81 at ff and 1.75 at fs.
     - ``replica_margin`` at ss and ff: 0.28 ns at ss and 0.18 ns at ff (run E). Run P3 ran the same 30 samples at
       fs and -40 C too: 0.19 ns. ``make crossings`` runs the bench at ss and -40 C.
   * - 20
     - Mean less 3 sigma of the difference is about 4.9 sigma of a data cell, where the
       need is 4 sigma of the data cell and 3 of the replica; 30 samples cannot resolve a
       skewed tail.
     - moderate
     - The row stays on the difference, since a row takes one statistic of one figure.
       The bench also prints the data and replica times, and from the same 30 samples
       the replica's mean less 3 sigma stands after the data's mean plus 4 sigma by
       0.19 ns at ss, 0.16 ns at ff and 0.10 ns at fs (run P3).
     - ``replica`` bench, run P3; the tail beyond 30 samples is not resolved.
   * - 21
     - ``VVSS`` now rises only after the write window opens, which uses up the lead
       unless ``WWLEN`` moves.
     - serious
     - ``WWLEN`` is two stages later in the chain (8 stages, the last two long).
     - ``vvss_lead`` at every corner: 0.69 ns at ff, the least of the five corners (run E); 0.72 ns at ff on the schematic (run P5).
   * - 22
     - The window tap races the decoded column select rather than the flip-flops.
     - moderate
     - The window is four chain stages after the clock, and the ``ctrl`` bench measures
       the first ``WSEL`` rise against the last of every registered output, the column
       selects included.
     - ``ctrl`` block bench: ``wsel_lead_ns`` 0.25 ns at ff, 0.29 ns at tt, 0.47 ns at
       ss (run P6) and 0.17 ns at ff, 1.98 V and -40 C (run X1); ``vvss_idle`` in
       ``macro``.
   * - 23
     - The replica's energy was understated: its ``VVSS`` line and the X nodes of its 16
       cells toggled in every read and write, about 10 uW.
     - minor
     - The read flag drives the replica cells' M8 gates, and the replica's ``VVSS``
       driver is held on.
     - Measured 9.1 uW before, 5.8 uW after (``power`` with one supply a
       block, runs P1 and P4).
   * - 24
     - Standby depends on the last access: after a read the replica's ``VVSS`` stays low.
     - minor
     - ``standby`` stops the clock once after a read and once after an idle cycle, with
       the array at all 0 and at all 1.
     - ``standby`` at ff and tt: 0.206 uA at ff and 0.014 uA at tt (run E).

Cases for the model and the self-test
-------------------------------------

The review of the changed plan gave two more cases, which came with the model and the
self-test controller.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 25
     - A model chain of clock, ``WLEN``, ``WL``, data sense output and ``Q`` leaves out the
       replica, its ``RLAT`` gate and driver, about 0.5 ns at tt, so the model reads about
       21% fast.
     - serious
     - The chain runs through the replica's ``RDONE`` and the ``RLAT`` gate, and the
       replica's energy is counted. The array run also checks that every data sense output
       rises before ``RDONE``.
     - ``model_access`` at tt: 1.2% (run F). The bench prints the error at ss too, and the
       own row ``model_read_access`` holds the model's access at ss to 6 ns; the planted
       ``fault_model`` (the replica's load drawn 10 um long) moves it to 8.07 ns.
   * - 26
     - Controller outputs that change in the edge's own time step break the model's 0.1 ns
       hold in every cycle, so a good array fails; a compare with ``!=`` lets an unknown
       pass, so faults pass; and Icarus skips ``specify`` checks.
     - serious
     - The bench delays the controller's outputs by 0.3 ns, the model holds ``Q`` until
       its output hold time and checks setup and hold in its own code, and every compare
       uses ``!==``.
     - ``bist`` bench: a clean March C- on a good array, every forced array fault
       reported, inputs moved 0.05 ns after and 0.5 ns before an edge make the word
       unknown, and the reset test sees no unknown output (run F).

Cases for the drawn macro
-------------------------

The plan to draw the macro block by block, and to cut the read path first, was reviewed
before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 27
     - A read tap early enough to save 0.8 ns sits near chain stage 2, ahead of the write
       window's own tap, while the old group's supply ``PHSUPPLY`` is three gates behind the
       address flip-flop. Reading word 15 then word 16, ``PLENB0`` falls while
       ``PHSUPPLY0`` is still high, so ``WL0`` rises with ``WL4``, which the checkerboard
       cannot see.
     - serious
     - The cut is split three ways. The read tap is a fourth chain stage of its own at
       l=0.65, placed by the measured lead, and the read mux's latch opens on ``RLAT`` and
       ``RLATB`` with the mux already on the column select. The replica's load is kept, since
       its margin at ff is 0.18 ns.
     - ``decode`` bench, own row ``decode_lead`` at least 0.1 ns at the five corners (run G)
       and 0.18 ns at ff, 1.98 V, -40 C (crossing run X3); ``wl_glitch`` in ``macro`` and
       ``wl_glitch_access`` in ``access``, whose reads step the row group every time (run G).
   * - 28
     - Trimming the acceptance pattern to the checkerboard and its inverse leaves only words
       of 0000 and 1111, so crossed data bits in the drawn core read back right.
     - serious
     - The single-bit and mixed words stay in the pattern. CPU is found elsewhere, or the
       README says which drawn blocks ``macro`` holds extracted.
     - The pattern unit tests (swapped and shorted data bits, single-bit words);
       ``macro`` at every corner (run G).
   * - 29
     - The replica's ``M8`` gate cannot be cut from ``QB`` in the drawn cell, and a cut in
       the contact's drop would put ``MP1`` on the read flag, so a replica cell could flip
       while the clock stops after a read. A 4-device replica schematic cannot match a drawn
       8-device cell in LVS.
     - serious
     - The data cell unchanged with ``Q`` strapped to ``VSS``, all eight devices in the
       schematic, and ``VVSSB`` tied high in the macro.
     - LVS of ``kensel_replica`` (run G); ``standby`` at ff stops the clock for 10 us after
       a read and measures the current at the end of the stop; ``power`` at tt (run G).
   * - 30
     - The CPU ledger has no room for a macro with every block extracted and five new
       configurations.
     - moderate
     - ``make times`` keeps the ledger against 180 CPU-minutes; a ``macro`` cycle was timed
       with the drivers extracted before more is drawn.
     - ``make times`` (run G); the README's time and memory per corner.
   * - 31
     - A minimum output hold taken at the five sign-off corners is about 0.2 ns optimistic,
       since the fastest corner of the range is ff, 1.98 V, -40 C.
     - moderate
     - ``access`` runs there, and its ``t_hold_ns`` sets the datasheet's minimum output hold
       and the self-test flow's ``q`` minimum input delay.
     - Own row ``output_hold`` at least 1.0 ns at ff, -40 C (run G).
   * - 32
     - The column's ``VSS`` track on metal 2 sits 0.14 um from ``RBL`` and ``VVSS``, too
       close for a via to a strap above.
     - minor
     - ``VSS`` straps land at the column ends and in the tile rows. The driver tile carries
       ``VSS`` through on the same track.
     - DRC of ``kensel_coldrv_pair`` (run G) and of ``kensel_core``, whose straps land under
       the read muxes (run I).

Cases for the decoder, the read muxes and the core
--------------------------------------------------

Reading the landed read path showed a hazard that no row measured, a read of a row whose
word line never rises. The plan for it, for the drawn decoder, read muxes and core, and for
the CPU ledger was reviewed before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 33
     - A read of a row whose ``WL`` never rises never trips the replica, so ``RLAT`` never
       opens and ``Q`` keeps the last word read. March C- finds such a row only where it
       holds an element's first word.
     - serious
     - ``RLATB`` gains a backup term, ``RDEN`` and ``CKB`` and ``WLEN_DELAY``: a read whose
       ``RDONE`` has not come opens the latch at the falling edge and closes it when
       ``WLEN_DELAY`` falls, and ``PREB`` waits two more stages. ``Q`` shows 1111.
     - Own rows ``dead_row`` at the five corners and ``dead_row_cold`` at ff, -40 C
       (run I); the ``bist`` bench's dead row in a patched copy of the model, found at
       word 20 bit 0 (run I); the datasheet's fault table.
   * - 34
     - Moving the single-bit and mixed words from ``macro`` to ``access`` costs more than it
       saves, since an ``access`` cycle costs about 17 s against 6.8 s.
     - serious
     - The words stay in ``macro``. With the decoder and the muxes extracted a ``macro``
       cycle takes 2.5% more CPU (run P18), but the ledger is over without them, so both
       stay schematic in the macro's configuration and are judged drawn in their own
       configurations and the core's.
     - ``make times`` (run I); the README's timings.
   * - 35
     - A ``macro`` of only the checkerboard and its inverse drops the only transistor checks
       that a disabled cycle writes nothing.
     - serious
     - ``macro`` keeps its whole pattern and gains a ``CE``-low cycle straight after a
       write, with ``WE`` high and the inverse word, read back later.
     - ``function`` at every corner, 197 cycles (run I).
   * - 36
     - A simulator setting accepted because ``access`` moves by 1% or less cannot tell
       whether a coarser step still resolves a ``Q`` or ``VVSS`` pulse.
     - moderate
     - Each setting was judged on a 14-cycle ``macro`` probe with planted copies of the two
       first-cut hazards (``RLAT`` on ``WLEN`` alone; ``WEN`` on ``CK``). Both plants are
       flagged at the present settings (8 ``Q`` pulses; 1.87 V on an idle ``VVSS``), and
       again on run H's control, with the backup and ``PREB`` on ``RLAT`` (10 ``Q``
       pulses; 1.85 V, run P18). The
       present settings move ``vvss_lead`` by 7% and ``wl_glitch`` by 18% against default
       tolerances; a setting within 0.2% costs 15.3 s a cycle against 8.7 s. Not fixed:
       the ledger cannot hold it, and the present settings stay.
     - The probe runs (runs P15 and P18), in the README with the ledger.
   * - 37
     - The backup latch is never exercised in a good array, so every CI figure passes if it
       never opens, or if it closes after the precharge has moved ``RBL``.
     - moderate
     - A bench holds one row's ``WL`` at ``VSS`` in a copy of the macro that it writes
       itself, and reads 0000 in another row and then the dead row.
     - ``dead_row`` at every corner and at ff, -40 C (run I); the model's fixed word
       equals the bench's, a unit test.
   * - 38
     - The documents gave figures with the decoder and muxes schematic as the part's, and
       left out that the ``power`` bench's writes flip no cell.
     - moderate
     - tACC is the core's; the other rows name their netlist and data.
     - Run I.
