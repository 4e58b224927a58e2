Design review
=============

The plan was reviewed twice before any circuit existed, by readers who had only the
specification and the plan. The first review found ten faults (rows 1 to 10) and the
second three more (rows 11 to 13). Each row gives the failing case, its severity, what was
done, and the bench or run that covers it. Figures named here come from the runs listed in
the results table of the README.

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
     - ``standby`` starts with the array at 0, stops the clock after a cycle that writes
       nothing, then writes 1111 to every word and stops the clock again; it reports the
       larger of the two settled currents.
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
