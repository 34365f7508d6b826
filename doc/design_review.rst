Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. Each finding below names its failing case, the fix taken, and the test
or run that shows it closed. A finding marked open is listed in
``signoff/pending`` until its part is built.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, 1.8 V, 70 C the write bitline precharge lifted a just-written
       0 through the access device, because the replica skipped the real
       row's gates and tripped near vdd/2 while the WWL still conducted.
     - serious
     - The write bitlines have no precharge. The replica row is built from
       the predecoder, row driver and wordline inverter of a real row,
       carries the load of a WWL and is detected below 0.3 vdd. RBL
       precharge and the input latches wait for it.
     - ``end_of_write`` at every corner (rows ``end_of_write_precharge``
       and ``end_of_write_latch``), and ``checkerboard``, which reads each
       word right after a write to another.
   * - 2
     - The keeper was sized at ss and 0 C. At fs, 1.2 V, 70 C the hot,
       fast pfet keeper nearly matches the slow read stack and RBL stalls
       above the trip point.
     - serious
     - The keeper is sized for leakage alone, and the read current must be
       at least ten times the keeper's at fs, 1.2 V, 70 C with the read
       buffer at its 5-sigma point.
     - ``keeper`` (rows ``keeper_ratio`` at fs and ``keeper_hold`` at ff
       and sf, 70 C), and ``checkerboard`` at fs.
   * - 3
     - A minimum read buffer has 55 mV of threshold sigma, and at its
       5-sigma point it reads a stored 1 as 0 at fs. The yield ignored
       read failures.
     - serious
     - The read buffer is sized for matching, and the sampler adds a read
       mode against the keeper and 15 leaking cells.
     - ``factorial`` row ``read_margin`` at every corner, and the sampler's
       read-mode tests.
   * - 4
     - Each mode's fail fraction counted one region, so a radius of 4.57
       sigma was taken for 99% yield where 4.90 is needed.
     - serious
     - Hold and write count two mirror regions each and read one, and
       the modes add before the Poisson formula.
     - The sampler's tests of the fail fraction and yield.
   * - 5
     - The input latches closed on pc_n, about 1 ns after the clock at ss,
       1.2 V, 0 C, so an input launched at the falling edge was captured.
     - serious
     - The latches close from the buffered clock through one gate.
     - ``input_hold`` at ss and ff (row ``input_hold``).
   * - 6
     - The model left out the clock buffers, interlock and rd_en gate,
       about 1.5 ns of the read path.
     - serious
     - The model takes clock to wl_en and rd_en from the control block
       with real loads and is compared for both data values.
     - Open: the model is not built yet (``model_agreement`` is pending).
   * - 7
     - A Vmin search by bisection needed 36 to 54 minutes.
     - serious
     - Margins are taken at the 99% radius at three supplies and
       interpolated.
     - The ``vmin`` bench at tt, whose time CI prints.
   * - 8
     - The plan's CI budget had no margin, and none on 2 cores.
     - serious
     - The checkerboard was timed first on one corner, with limited saves
       and a bounded time step, and every bench's time is printed by CI.
     - CI's bench times.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - dout dips when a 1 is read after a 1, because the output latch
       opens before RBL falls.
     - minor
     - Documented as normal behaviour.
     - ``read_access`` reads a 1 after a 1.
   * - 10
     - Two read bitlines side by side dip a quiet victim by more than
       100 mV at 1.2 V in a checkerboard read.
     - minor
     - The drawn array runs a vss line between every two read bitlines,
       and mirrored columns never put two read bitlines together.
     - ``checkerboard`` at every corner on the extracted array, whose
       neighbouring columns switch.
   * - 11
     - A read buffer ten times too long could stall a run instead of
       failing it, so the planted fault would not be caught.
     - minor
     - The planted read-path fault moved out of the cell, first to the RWL
       driver and then to the keeper limiter (item 21).
     - The ``keeper_limiter_short`` fault on ``keeper_ratio``.
   * - 12
     - No kit Liberty reaches 1.2 V for the self-test sequencer.
     - minor
     - The flow times it at ss_n40C_1v28 and ff_n40C_1v95, and the
       datasheet says the 1.2 V interface is judged in simulation alone.
     - Open: the sequencer is not built yet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With addr[2] wired to the decoder input of addr[3], eight rows are
       never used, yet a checkerboard (two words chosen by addr[0]) and a
       write-then-read of one address still read right.
     - serious
     - ``rw50`` writes word i and then reads word i + 1, twice round, with
       sixteen distinct words of equal weight, and counts only the second
       round.
     - ``rw50`` (row ``function_tt``), and the planted fault
       ``address_alias``, which it catches.
