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
     - ``model_agreement`` at tt and ``model_access`` at ss, 1.2 V, 70 C,
       each on the worse of a read of 1 and of 0.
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
     - The flow times it at ss_n40C_1v28 and ff_n40C_1v95. The datasheet
       says the sequencer is not judged at 1.2 V (item 23).
     - ``bist_setup_slack``, ``bist_hold_slack`` and ``bist_route`` from
       ``bist_flow``, and the datasheet's self-test section.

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

Review of the first cut
-----------------------

The first cut was read with its own runs (circuits, benches and sampler),
and the parts still to build were read against the plan. Figures below
come from ``signoff sim`` runs of single benches at the corner named, and
from the CI run of the whole sign-off. The macro benches and ``leakage``
hold the extracted array. ``keeper``, ``factorial`` and ``vmin`` are
cell-level benches of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Every transient macro deck ran with its step free to grow to 1 ns.
       The disturb window held 73 time points, and RWL rang by about
       90 mV at ss, 0 C after falling.
     - serious
     - Every transient deck bounds its step, each bound halved once to
       show that no judged figure moves by more than 2%.
     - The halving runs listed in the design failures, one a bench.
   * - 14
     - ``read_access`` counted a bit that already held its new value at
       the falling edge as 0 ns, never checked the read of row 14, and
       never showed dout holding through the write before the 0 after 1.
     - serious
     - Each timed bit must hold its old value from the rising edge that
       starts its cycle (for the 0 after 1, from the write before it) up
       to the falling edge, or it counts as a whole period. Only the 1
       after 1 may have no crossing.
     - ``read_access`` (rows ``read_access`` and ``read_access_cold``).
   * - 15
     - ``keeper_ratio`` split 5 sigma equally over the read pair,
       ``keeper_hold`` kept every RWL low although a clock stopped low
       leaves one row selected, and ``leakage`` stored 1 everywhere with
       the write bitlines agreeing.
     - serious
     - ``keeper`` takes the worst of the eight factorial read directions
       (at fs the split point gives 27.03 and all on the read select
       27.09), and its hold runs add the selected cell storing 0 with its
       read select on. ``leakage`` writes fifteen rows with one value and
       the last row with the other, both ways round, and takes the worst
       of these and the uniform pattern. Fifteen rows of 0 against
       bitlines left at 1 leak most (0.976 uA at ff, against 0.826 uA
       for ones everywhere).
     - ``keeper`` (rows ``keeper_ratio`` and ``keeper_hold``) and
       ``leakage`` (row ``leakage``).
   * - 16
     - The slow read is slower cold, and ``disturb`` ran only hot.
     - serious
     - Project rows ``read_access_cold`` (ss, 1.2 V, 0 C, 10 mismatch
       samples) and ``read_disturb_cold`` (ff, 1.8 V, 0 C), to the
       specification's limits.
     - ``read_access`` and ``disturb``.
   * - 17
     - Between writes the low write bitline floats, and after a long idle
       at ff and 70 C both can sit high when the next write starts.
     - serious
     - Bench ``write_after_idle`` starts with every row holding its own
       word and both write bitlines high, writes the far row first and
       reads every row back. The driver passed as it was and was not
       changed.
     - Row ``write_after_idle`` at ff and fs.
   * - 18
     - Seven changes to the sampler's figure path and read mode (a common
       15 mV shift, 2.5 sigma, the best point taken as the worst, the hold
       figure scaled by 100, a swapped read-margin sign, the leaking cells
       deleted, a read buffer listed twice) left every test passing.
     - serious
     - Tests from the 728 points to the printed figures with a fake mode
       of unequal sigmas, the worst placed first and last, and an
       ngspice test of the read deck against a fall time worked out by
       hand. Each change was applied to a copy of the package and was
       caught.
     - ``tests/yield``.
   * - 19
     - Factorial Vmin used the fixed 1.2 V read budget at every supply,
       and stopped with no figure when every margin stayed positive.
     - serious
     - Each mode's Vmin is printed, the read budget follows the delay of
       the macro's row driver and sense stage at each supply, a mode still
       positive at the lowest supply gives that supply as a bound, and a
       point that writes with both bitlines high takes the supply as its
       margin.
     - ``vmin`` at tt (stretch row ``vmin``) and the sampler's tests.
   * - 20
     - The CI budget did not add up once the parts still to come were
       counted, and the main fault aimed at the 10-sample read access
       row.
     - serious
     - Faults aim at rows of one run, the checkerboard and read access
       were timed on the extracted array first, and CI prints every
       run's time and the total.
     - CI's run times, and the cost notes in the design failures.
   * - 21
     - An RWL driver ten times weaker still reads in 6 to 7 ns, so a
       fault there would not be caught.
     - serious
     - The planted read-path fault is the keeper limiter typed 0.15 um
       for 1.5 um. It takes ``keeper_ratio`` at fs from 27.0 to 8.36.
     - Fault ``keeper_limiter_short`` on row ``keeper_ratio``.
   * - 22
     - Once the array is drawn, a slip in the bit cell's schematic is not
       simulated by any bench.
     - serious
     - Circuit slips sit in the periphery, and the layout slip is judged
       by LVS.
     - Faults ``address_alias``, ``keeper_limiter_short`` and
       ``array_cross_coupled_break``.
   * - 23
     - No bench runs the sequencer's gates below the kit's lowest
       Liberty voltage, yet the plan claimed it judged at 1.2 V.
     - serious
     - The datasheet says plainly that the sequencer at 1.2 V is not
       judged.
     - The datasheet's self-test section.
   * - 24
     - dout can swing to the other rail when a 1 is read after a 1.
     - minor
     - The datasheet gives the output hold time and the window in which
       dout may change, and the model drives dout unknown in it.
     - ``read_access`` times the 1 after 1, and the datasheet's timing
       table gives the output hold from the model's block runs.
   * - 25
     - The layout fault cannot be judged in a configuration of kind
       models, which has no LVS.
     - minor
     - The fault is an entry of the array's own configuration.
     - Fault ``array_cross_coupled_break``, caught by ``lvs``.
   * - 26
     - The sequencer's bench has no corner, so it cannot take the model's
       parameters from another bench.
     - minor
     - It reruns the model's block simulations at tt in its own folder.
     - ``bist_bench``, whose bench characterises the model itself before
       it runs.
   * - 27
     - The first lines of the address alias patch misstated which
       addresses share rows.
     - minor
     - Corrected: addresses 4 to 7 share rows 12 to 15 with addresses 12
       to 15, and 8 to 11 share rows 0 to 3 with addresses 0 to 3.
     - Fault ``address_alias``.

Review of the model and the self-test
-------------------------------------

The model, the sequencer and its flow were read against the plan with
their first runs (``signoff sim`` of the benches model, bist, bist_reset
and bist_flow at tt, and of model at ss, 1.2 V, 70 C). Its items are
numbered M1 to M5, apart from the numbers of the design review of the
architecture, whose third review uses 28 to 43.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The sequencer compared dout in the cycle that captured it. With
       dout valid 8 ns after the falling edge, the compare had 2 ns, and
       the flow gave -5.5 ns of setup slack at ss_n40C_1v28.
     - serious
     - dout goes straight into flops at the rising edge, and the compare
       with the expected word takes the next cycle. A test takes one
       cycle more.
     - ``bist_setup_slack`` (0.586 ns in the first run after the fix).
   * - M2
     - The model's RWL delay ended at half supply, but the bitline
       equation assumes the read buffer's full current, so the model read
       6.6% fast at tt (1.103 against 1.181 ns).
     - minor
     - t_row ends when the far row's RWL reaches 0.9 vdd.
     - ``model_agreement``.
   * - M3
     - The keeper limiter slip moves the model's keeper current 2.5 to
       3.2 times, but its read access by only 0.4 to 1.1%, because the
       read current is 12 to 30 times larger, so no model row fails under
       it.
     - minor
     - The slip keeps its one entry, on ``keeper_ratio``, and its model
       figures are recorded in doc/failures.rst. A slip that the model
       catches was planted in the sense stage (item 34 below).
     - Closed by fault ``sense_latch_input_long`` on ``model_access``.
   * - M4
     - Icarus read a concatenation of the sequencer's outputs with fail
       unknown as all zeros, so an unknown output could pass the reset
       test.
     - minor
     - The reset test and the bench check each output on its own.
     - ``bist_reset``.
   * - M5
     - In whole-macro runs outside CI, inputs settling just outside the
       latches' window, given as the setup to meet, corrupted words at
       ss, 1.2 V, 0 C.
     - serious
     - The datasheet's setup to meet is the benches' own.
     - No bench.

Third review: the signed-off macro
----------------------------------

The signed-off macro was read and run against the specification: its
netlists, layout, benches, model and self-test. Items 28 to 43 are those
of the design review of the architecture, third review. Figures below come
from the CI run named in the README's results unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 28
     - ``make`` stopped on a clean clone, because ``all`` built the cells
       and netlists but not the array's layout, whose extraction rw50
       simulates.
     - serious
     - ``all`` builds the layout too.
     - The README's two commands, run in a fresh clone with an empty HOME
       (wall times in the README).
   * - 29
     - Mirroring the odd columns joined the q half's source diffusions to
       the neighbour's, while the qb half ended 0.285 um past its gate, so
       every interior cell carried a threshold offset (13 mV on the
       pull-downs and 25 mV on the pull-ups at tt with the drawn SA and
       SB), and the edge columns differed from the rest. The read
       wordline coupled 73 and 96 aF a cell onto q and qb.
     - serious
     - Each half of the 6T core is its own diffusion island, ending
       0.265 um past its outer gates, in every cell; only the read stack
       shares its vss contact with the next column. All 256 cells extract
       the same areas and perimeters in both halves, so the factorial
       margins needed no rerun with drawn SA and SB. The read wordline
       runs below the write wordline, which cut its coupling to 44 and
       6 aF a cell. The cell is 4.84 um by 3.535 um.
     - ``tests/layout/test_layout_halves.py`` (Magic extraction of an
       interior and an edge cell: equal source and drain areas and
       perimeters between the halves), DRC and LVS in ``signoff run
       signoff/weyline_array.toml``, and rows ``read_disturb`` and
       ``read_disturb_cold``.
   * - 30
     - ``keeper_hold`` was judged at ff and sf, but its fs run gave the
       lowest hold (484.7 mV); ``keeper_ratio`` was judged at fs, but its
       ff run gave the lowest ratio (26.21).
     - serious
     - Both rows are judged at ff, sf and fs, all at 70 C, the three
       corners the keeper bench runs; their reasons and the notes in
       doc/crossings.rst say where each worst case lies.
     - ``keeper`` (rows ``keeper_ratio`` and ``keeper_hold``).
   * - 31
     - ``supply_current`` came from a round in which each write rewrote
       the stored word and successive reads differed in 2 bits.
     - serious
     - rw50 keeps its address round, with its own count of bits, and
       averages the supply current over a second round in which every
       write flips its whole word and every read toggles every dout bit.
       The project row ``supply_round`` counts that round's reads, so that
       the figure comes from the round as planned. The datasheet gives the
       current of both rounds.
     - rw50 (rows ``function_tt``, ``supply_current`` and
       ``supply_round``).
   * - 32
     - No figure gave the whole macro's standby current; the first
       measurement at ff, 1.8 V, 70 C was 3.89 uA, mostly in the decoder,
       control and latches.
     - serious
     - Bench ``standby``: the whole macro with the clock stopped high and
       en low, after a write and after a read, each followed by a 10 us
       idle cycle and judged only when its last two half-microsecond
       averages agree. Project
       row ``standby_current``, at most 2 uA at every corner. It first gave
       4.27 uA at ff with every cell stored; two recorded attempts cut
       it (row driver pull-ups and its NOR pfet at 0.18 um long, 1.83 uA;
       the latches' pfets and the control's holding pfets at 0.18 um,
       0.70 uA), with every row still met.
     - ``standby`` (row ``standby_current``) and
       ``tests/benches/test_standby_deck.py``.
   * - 33
     - signoff printed SIGNOFF PASS with keeper_model_fault pending, while
       the README said a pending row held the verdict at OPEN.
     - serious
     - The README says which pending keys hold back the verdict (those
       with a colon) and which do not, and that CI prints the pending
       list beside both verdicts. The missing fault is built (item 34).
       ``signoff/pending`` now holds only the locked row of the drawn
       macro's configuration, which is not built yet.
     - ``.ci/run``, which prints the list and both verdicts.
   * - 34
     - No model row caught a circuit slip.
     - serious
     - Fault ``sense_latch_input_long``: the output latch's input
       pull-up in the sense stage typed 2.0 um long instead of 0.2 um. It carries the model's
       read access at ss, 1.2 V, 70 C to 8.74 ns (the transistors read
       in 9.00 ns), over the 8 ns of ``model_access``. keeper_model_fault
       is no longer pending.
     - Fault ``sense_latch_input_long`` on row ``model_access``.
   * - 35
     - With the RWL pull-up ten times narrow, RBL tripped before RWL
       reached 0.9 vdd, and the model bench stopped with both rows not
       measured.
     - serious
     - Every term's crossings are found in a window from the clock edge,
       without assuming the order of RWL and RBL; the bitline fall starts
       on the wordline's ramp, which the model now carries as
       t_rwl_rise.
     - ``tests/model/test_model_terms.py`` (a bitline that trips before
       its wordline is up, and one that trips before half of it) and
       ``tests/model/test_model_verilog.py``.
   * - 36
     - A read of 0 took the block run's own delay, and for a read of 1
       only the bitline fall was computed; that equation was 49% above
       the block's own fall at tt, hidden in the total.
     - serious
     - The model bench prints every term (clock to wordline, wordline,
       bitline fall, sense, clock to rd_en, latch, write, precharge,
       output hold) against the same interval in its transistor run of
       the whole macro, which adds a write of ones. The bitline fall
       follows the read current over the wordline's ramp. Project row
       ``model_terms``, the largest term error, at most 15% at tt.
     - ``model`` (rows ``model_terms``, ``model_agreement`` and
       ``model_access``) and ``tests/model/test_model_terms.py``.
   * - 37
     - The self-test bench passed a sequencer with elements 3 and 4
       ascending, or with the final read dropped.
     - serious
     - The bench's faulty memories add a transition fault (word 10,
       bit 13 cannot rise) and a coupling between words (bit 15 of word
       4 falling sets bit 15 of word 12), which only the final read after
       the down elements sees. Both weaker sequencers are kept as test
       patches that the bench must fail. The transition fault is caught
       by all three marches, as by any march that reads each value after
       writing it; the coupling is what the weaker marches miss.
     - ``bist`` (row ``bist_bench``) and
       ``tests/bist/test_bist_runner.py`` (the two patches in
       tests/cases/bist).
   * - 38
     - The flow script timed the sequencer again in a second OpenROAD
       session.
     - minor
     - It reads the worst setup and hold slack from the stock flow's
       final metrics and the violations from its route report; a report
       that is missing, cut short or unreadable fails the bench.
     - ``bist_flow`` and ``tests/flow/test_flow_figures.py``.
   * - 39
     - The model sampled its inputs exactly at the falling edge.
     - minor
     - The model takes the setup and hold window measured on the
       transistors by its block runs; an input that moves inside it
       leaves dout or the stored words unknown.
     - ``tests/model/test_model_window.py`` and
       ``tests/model/test_model_verilog.py``.
   * - 40
     - Decks without ``.ic`` started the array at its metastable point.
     - minor
     - Every macro stimulus sets q and qb of every cell with ``.ic``, and
       every macro deck starts its transient from them with ``uic``.
     - Every macro bench; the stimuli are checked against their generator
       in CI.
   * - 41
     - The sampler's read decks drove RWL and the sense input from ideal
       sources.
     - minor
     - The read deck fires the row driver through 500 ohm with the drawn
       RWL wire and the rest of the row as load; the read path deck
       drives rd_en and the sense input through 500 ohm, with the read
       bitline's wire and sixteen cells on the sense input.
     - ``factorial`` (row ``read_margin``) and ``tests/yield``.
   * - 42
     - The output hold time came from the model alone, and keeper.sp used
       a 7.68 fF read bitline.
     - minor
     - read_access prints the output hold on transistors, and the project
       row ``output_hold`` holds it above 0 at ss and ff. keeper.sp takes
       the read bitline's extracted wire of the redrawn array, 12.72 fF.
     - ``read_access`` (row ``output_hold``) and ``keeper``.
   * - 43
     - Each read bitline runs 0.30 um from its own WBLB, so a write dips an
       idle read bitline.
     - minor
     - Holds as it is: the write bitlines are quiet during a read, and a
       read that follows a write starts from a precharged bitline. The
       redrawn array couples 4.23 fF of the read bitline's 12.72 fF to
       its WBLB. Issue 14's periphery keeps RBL away from the write
       bitlines outside the array.
     - ``checkerboard`` at every corner, which reads each word right after
       a write to another, and rw50's supply round, in which every write
       flips its whole word.

Review of the plan beyond the specification
-------------------------------------------

The plan's part beyond the specification (byte writes, the drawn macro,
timing views, integration and the model over supply) was read with
concrete cases before it was built. Item 44 and the note under item 47
are those of the design review of the architecture, in its review of the
plan beyond the specification. Items 45 and 46 (the Liberty check and
the model over supply) belong to the timing views, and item 47 itself
(the supply pins' names) to the drawn macro, so they are taken up with
those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 44
     - A bench of its own for the four masks over all 16 rows needs about
       144 cycles, 42 CPU minutes at four corners, which the budget
       cannot carry.
     - serious
     - byte_write writes the four masks over known words in rows 15 and
       0 and reads each word back whole, in 11 cycles at 20 ns. Its first
       write, of the high byte alone, follows an idle with both write
       bitlines of every column high, and the next two find the disabled
       byte's bitlines holding the inverse of what its row stores. Timed
       on the extraction first, it took 79 s at tt. end_of_write gained
       a high-byte write and a read in place of its second whole-word
       write.
     - ``byte_write`` at every corner (row ``byte_write``), and
       ``end_of_write`` (rows ``end_of_write_high_byte_precharge`` and
       ``end_of_write_high_byte_latch``). In the CI run at 362b8dd
       byte_write took 4.6 CPU minutes at five corners and end_of_write
       14.0 over its fifteen runs (doc/failures.rst, cost of the
       byte-write benches).
   * - 47, note
     - After the split RWL carries more load than either half of the
       write wordline (26.0 fF of wire and 16 read-select gates of
       1.0/0.3 um, against 12.3 and 17.5 fF and 16 access gates of
       0.55/0.3 um), so a replica loaded like a write wordline would no
       longer wait for the last wordline to fall.
     - serious
     - The replica row fires its RWL every cycle into the drawn RWL's
       wire (26.2 fF, the heaviest row's) and 16 read-select gates, and
       both write wordline halves are driven harder than RWL for their
       load (1.3 and 1.5 um pull-downs against RWL's 2.1 um for about
       twice the load), so RWL falls last in every cycle.
     - ``end_of_write`` at every corner and with 10 mismatch samples at
       ff, which now times a whole-word write, a write of the high byte
       alone and a read (rows ``end_of_write_precharge``,
       ``end_of_write_latch``, their mismatch rows and the two
       high-byte rows).
