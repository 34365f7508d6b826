Design failures
===============

Each entry records a failure met while the macro was designed, with its
cause and the fix that was taken.

Replica detector that never released
------------------------------------

A Schmitt trigger on the replica wordline met the trip point below
0.3 vdd in a lone test, but in the decoder and control bench at ss,
1.2 V, 0 C its output never switched, so precharge never restarted and
the input latches never reopened. At 1.2 V the replica's 0.36 V leaves
the trigger's nfets below threshold, and the feedback pfet held the
output. The detector is now a comparator of a pfet on the replica
wordline against a half-size reference pfet, with a 1.5 to 1 nfet
mirror, enabled from the rising clock edge until it trips. Its trip
point lies between 0.12 and 0.25 vdd at every corner.

Sense inverter pulled below ground
----------------------------------

A long nfet in the skewed sense inverter coupled the falling read
bitline into the inverter output and dragged it about 0.15 V below
ground. The nfet is now at minimum length, and the high trip point
comes from a pfet five times its width.

Write margin taken from the wrong starting state
------------------------------------------------

Under the sign-off tool's ngspice start-up file (HSPICE compatibility
mode) the sampler's write sweep began with some cells already flipped,
which read as a flip at the first point and so as a margin of vdd. The
worst 5-sigma write margin at fs, 1.2 V, 70 C came out as 337.9 mV, and
each run took three times as long. In that mode ngspice solves every
``.dc`` point from a cold start, so a bistable cell lands on whichever
state Newton finds first, at about 19 iterations a point instead of 3.
The hold curves and the write flip point are now taken from slow
transient ramps, which keep their state in both modes, with the write
cell started by ``.ic``. A cell that is not in its start state at the
first time point is an error. A cell that flips while both bitlines are
still at vdd writes with no bitline drive at all, so it takes the supply
as its write margin, with a note in the log. At fs, 1.2 V, 70 C the worst write margin is
now 315.8 mV, within 0.02 mV of a 0.05 mV ``.dc`` sweep of the same point
in ngspice's own mode.

Write search that never ended
-----------------------------

A first fix found the flip point with a behavioural loop of gain 1e6
that set the bitline holding a driven node. At tt, 1.2 V, 0 C, 34 sigma
along the worst write direction, the loop sat on its clamp and ngspice
took millions of tiny accepted steps, so the run did not end and was
stopped after 16 CPU minutes. The loop was replaced by the transient ramp
above, and every deck of the sampler now stops after 5000 time points
with an error that names the point and its shifts.

Read budget fixed at its 1.2 V value
------------------------------------

The factorial Vmin held the read mode to the 1.5 ns fall budget that the
read access budget gives the read bitline at 1.2 V, at every supply. At
0.9 V the macro's own read path (row driver and sense stage) is 4.8 times
slower than at 1.2 V, so the cell was held to a budget that the rest of
the macro could not use, and Vmin came out at 0.893 V from the read mode
alone. The budget now scales with the delay of the row driver and sense
stage, simulated in the same run at each supply, and each mode's Vmin is
printed. In the ``vmin`` run at tt (cell-level schematic, in a ``signoff
sim`` run and in CI) every margin stays positive down to 0.8 V, the lowest supply swept, so every Vmin is that supply as a bound.

Wordline contact too near the substrate tap
-------------------------------------------

Magic's rules ask 0.235 um from a poly contact to a P+ tap, where the
first drawing kept 0.19 um. The write wordline contacts and everything
above them in the cell were moved up by 0.04 um.

Diffusion step beside the access gate
-------------------------------------

The 0.7 um pull-down diffusion must run 0.25 um past its gate, while the
access gate must stay 0.075 um from that wider diffusion. Both rules could
not hold at a 0.28 um gate spacing, so each access device and its write
bitline contact were moved 0.045 um outward, which widened the cell to
4.66 um. For the same reason the series read buffer and read select gates
lie 0.25 um apart.

Rails that ended at the cell edge
---------------------------------

The metal1 rails stopped at the cell boundary, which left the contacts
and vias on the array's edge without enclosure. The rails now run 0.17 um
past the cell.

Ringing supply current in the array leakage deck
------------------------------------------------

Under the trapezoidal rule the array's vss current swung by about 20 nA a
cell from one time point to the next in a first version of the deck on the
extracted array, so single values read several uA.
The ``array_leakage`` deck integrates with Gear's method and averages
over a 5 ns window, and it checks that the window before agrees within
1%.

A 0 written over a 1 pulls the read stack's middle node below ground
---------------------------------------------------------------------

When q falls, it couples the node between the read buffer and the read
select about 0.28 V below ground and forward-biases its junction. Without
a read after the write, the array alone drew 13 nA at tt and 80 nA at ff
in ``signoff sim`` runs of a first version of the ``array_leakage`` deck on
the extracted array, and had not settled by the end of the run. A read after each write
charges that node as normal use does, so the ``array_leakage`` deck reads
every row after writing the pattern. The effect is 25 times under the
specification's leakage limit even when it is left in.

Transient figures taken with an unbounded time step
---------------------------------------------------

The first cut ran every macro deck as ``.tran 1n stop``, so the step could
grow to 1 ns, and the disturb window of 12 ns held 73 time points. Every
transient deck now bounds its step, and each bound was halved once to
show that no judged figure moves by more than 2%. The runs below are
``signoff sim`` runs of copies of each deck with only the bound changed,
at the corner named, with ``--samples 0``. The macro runs hold the
extracted array unless marked schematic. Where a stimulus was shortened
afterwards (one idle cycle instead of two, and the rw50 round of reads
before the checked one dropped), the row says which stimulus was run.
read_access and end_of_write later lost their idle cycle too, and started
from the operating point (since the third review, from their stored cells
with ``uic``). With the same bounds that moved read_access at
ss, 1.2 V, 70 C from 3.666 to 3.654 ns, and the end_of_write gaps at ff
from 0.2665 and 0.2821 ns to 0.2665 and 0.2822 ns (``signoff sim`` runs,
``--samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 18 18 10 18 10 18

   * - Bench
     - Corner
     - Bound
     - Figure
     - Half bound
     - Figure
   * - read_access (with its idle cycle)
     - ss, 1.2 V, 70 C
     - 150 ps
     - access_ns 3.666
     - 75 ps
     - 3.632
   * - read_access (schematic, first-cut stimulus)
     - ss, 1.2 V, 70 C
     - 1 ns
     - access_ns 3.546
     - 0.5 ns
     - 3.546, and 3.456 at 25 ps
   * - disturb
     - ff
     - 200 ps
     - node_shift_mv 34.14
     - 100 ps
     - 34.63
   * - end_of_write (with its idle cycle)
     - ff
     - 400 ps
     - pc_gap_ns 0.2665, latch_gap_ns 0.2821
     - 200 ps
     - 0.2664, 0.2819
   * - end_of_write (from the operating point; ngspice runs of CI's deck)
     - ff
     - 1.6 ns
     - pc_gap_ns 0.2662, latch_gap_ns 0.2817
     - 0.8 ns
     - 0.2662, 0.2817, and 0.2665, 0.2822 at 0.4 ns
   * - rw50
     - tt
     - 2 ns
     - bits_correct 256, idd_ma 0.10758
     - 1 ns
     - 256, 0.10751
   * - checkerboard
     - ss
     - 4 ns
     - bits_correct 512
     - 2 ns
     - 512
   * - checkerboard (reltol 2e-3; ngspice run of the ``signoff sim`` deck)
     - ss
     - 4 ns
     - bits_correct 512
     - 2 ns
     - 512
   * - input_hold (two idle cycles)
     - ss
     - 2 ns
     - bits_correct 80
     - 1 ns
     - 80
   * - write_after_idle
     - ss
     - 2 ns
     - bits_correct 256
     - 1 ns
     - 256
   * - leakage
     - ff
     - 0.5 ns
     - array_ua 0.9763
     - 0.25 ns
     - 0.9764
   * - keeper (hold transients)
     - ff, 70 C
     - 1 ns
     - keeper_hold_mv 903.65
     - 0.5 ns
     - 903.65
   * - array_leakage (own configuration)
     - ff
     - 0.2 ns
     - array_ua 0.005332
     - 0.1 ns
     - 0.005332
   * - read_access (third review: redrawn array, every cell stored,
       ``uic``; ngspice run of the CI deck of sample 2, the worst)
     - ss, 1.2 V, 70 C
     - 150 ps
     - access_ns 3.99432
     - 75 ps
     - 3.9568
   * - read_access (the same, for the output hold)
     - ff
     - 150 ps
     - out_hold_ns 0.69182
     - 75 ps
     - 0.69006
   * - disturb (the same)
     - ff
     - 200 ps
     - node_shift_mv 31.969
     - 100 ps
     - 32.059
   * - rw50 (the same, with its supply round)
     - tt
     - 2 ns
     - bits_correct 256, supply_bits_correct 256, idd_ma 0.14332,
       idd_address_ma 0.112942
     - 1 ns
     - 256, 256, 0.143387, 0.113053
   * - standby (the same)
     - ff
     - 250 ns
     - idd_ua 0.701017
     - 125 ns
     - 0.701126
   * - model, block deck (half bound by ``characterise --step-scale 0.5``)
     - tt
     - 25 ps
     - t_clk_wl 0.3473 ns, the largest move of any parameter
     - 12.5 ps
     - 0.49% lower
   * - model, block deck (the same)
     - ss, 1.2 V, 70 C
     - 84 ps
     - t_clk_wl 0.9229 ns, the largest move of any parameter
     - 42 ps
     - 1.19% lower
   * - factorial, read deck
     - fs, 70 C
     - 20 ps
     - read_margin_ns 0.9811
     - 10 ps
     - 0.9803, and 0.9802 at 5 ps
   * - factorial, read deck (third review: row driver and sense input
       driven through 500 ohm with their loads; ``signoff sim`` of a copy
       of the tree with READ_STEP halved)
     - ss, 1.2 V, 0 C
     - 20 ps
     - read_margin_ns 0.601709
     - 10 ps
     - 0.601682
   * - end_of_write (byte writes: a whole-word write, a high-byte write
       and a read; ngspice run of the CI deck of 8a564de)
     - ff
     - 1.6 ns
     - pc_gap_ns 0.28877, high_pc_gap_ns 0.30558, latch gaps 0.30796 and
       0.32268
     - 0.8 ns
     - 0.29072, 0.30572, 0.3081 and 0.32289
   * - byte_write (ngspice runs of the crossing decks of 8a564de)
     - ff, 1.8 V, 0 C and ss, 1.2 V, 70 C
     - 2 ns
     - bits_correct 80 and 80
     - 1 ns
     - 80 and 80

The end_of_write gaps are a quarter of a nanosecond, and with the default
tolerances they still moved by 4 to 7% between bounds of 50 and 25 ps, so
the deck would have needed a 25 ps bound over its whole run. With reltol ten
times tighter, the gaps settle at a 400 ps bound and the run takes half
as long; the truncation error then sets the step near the edges, and the
bound was later raised to 1.6 ns (the row above). The hold and write curves of the factorial bench are
quasi-static ramps whose step is the sweep resolution itself (0.25 mV in
the fine windows), checked against a ``.dc`` sweep as described above.

Device bypass moved the leakage figure with the step
----------------------------------------------------

The macro decks set ngspice's device bypass, which skips the evaluation
of devices whose terminal voltages have not moved and saves a quarter of
the load time. In the leakage deck it made the figure depend on the step
bound (0.9477, 0.9713 and 0.9833 uA at 0.5, 0.25 and 0.125 ns at ff, in
``signoff sim`` runs of copies of the deck on the extracted array),
because the nanoampere currents it measures lie below what bypass
notices. The leakage deck runs without bypass, and then settles within
0.02% (0.9763 and 0.9764 uA). Bypass stays on in the timing and function
decks, where it moved the end_of_write gaps by less than 0.1 ps (two
ngspice runs of signoff's first-cut deck at ff on the schematic, with and
without it).

Sign-off past its CPU budget once the array was extracted
---------------------------------------------------------

With the extracted array (2048 devices and 9572 capacitors) every
iteration of a macro run took about 1.5 times as long as on the schematic,
and the bounded steps added time points, so a first estimate of the whole
run came to about 200 CPU minutes against a budget of 150. Cost was cut,
and no row, corner or sample was dropped:

- device bypass in every macro deck, a quarter of the load time;
- one idle cycle instead of two at the start of every macro stimulus;
- rw50 writes every word once before its checked round, instead of a
  whole round of writes and reads that was never checked;
- read_access starts from words set in the far row and row 14 at the
  operating point, instead of writing them, and sets only node q, because
  each ``.ic`` node costs the operating point about 0.1 s;
- end_of_write runs three cycles at 50 MHz with tighter reltol, instead of
  five cycles at 25 MHz with a 25 ps bound;
- every bound is the coarsest that passed its halving run.

The first whole run with these cuts, before the read access and
checkerboard bounds were coarsened to 150 ps and 4 ns, took 150.7 CPU
minutes, of which the checkerboard took 47.6 and read_access 35.8. With
those bounds coarsened, the CI run on a clean clone took 140.0 CPU
minutes for both configurations (checkerboard 47.4, read_access 27.7,
end_of_write 18.3, factorial 15.0), or 30 minutes on 8 cores. A second
clean-clone run of the same tree, with docs changed only, took 158.3 CPU
minutes (checkerboard 43.9, read_access 33.2, end_of_write 25.1), because
the machine ran every process about 13% slower (156.7 against 138.9
minutes of user time for the whole of CI). The budget of 150 is therefore
met in one run and missed by 8 minutes in the other, and has no margin.
What is left to cut is coverage (corners, samples or rows), which was not
done. CI prints the time of every run and the total.

Sequencer compare that missed setup
-----------------------------------

The first sequencer compared dout with the expected word at the rising
edge that ends the read. The flow takes dout as valid 8 ns after the
falling edge, the limit of the read access, which left the 16-bit compare
and the fail flop 2 ns at 50 MHz, and the flow gave -5.46 ns of setup
slack at ss_n40C_1v28 (a ``signoff sim`` run of bist_flow). dout now goes
straight into sixteen flops at that edge, and the compare with the
expected word, delayed by one register, takes the next cycle. The setup
slack is then 0.586 ns, and a test takes 802 rising edges instead of 801.

Detailed routing that ran for 20 CPU minutes
--------------------------------------------

Without a core margin the router spent 27 iterations on six spacing
violations between the power ring and pins on met3 at the die edge, and
the flow took 20.6 CPU minutes. With CORE_MARGIN of 4 um the route
closes in 4 iterations and the whole flow takes under 2 CPU minutes.
That is one design and one run, not a rule.

Model read access 6.6% fast
---------------------------

The model's row delay first ended when the far row's RWL crossed half
supply. The bitline equation assumes the read buffer's full current,
which flows only once RWL is near vdd, so the model read a 1 at tt in
1.103 ns against the transistors' 1.181 ns. t_row now ends at 0.9 vdd,
and the model reads 1.197 ns. That fix was later replaced: t_row again
ends at half supply, and the bitline fall starts on the wordline's ramp
(see "Model terms hidden in its total" below).

Model block decks slow to expand
--------------------------------

The model's block decks at first ran with ngspice's defaults. Expanding a
deck of 1,250 transistors then took 52 s instead of 3.4 s, because the
kit's models are written for HSPICE compatibility mode. Every deck that
the model bench runs now has a start-up file in its own folder with the
settings that the sign-off tool gives its own runs.

Keeper limiter slip seen by the model
-------------------------------------

The planted slip keeper_limiter_short (the keeper limiter 0.15 um long
instead of 1.5 um) takes keeper_ratio from 27.0 to 8.36 at fs, 1.2 V,
70 C, which the row catches. The model bench was run with the slip applied
to a copy of the tree (``signoff sim`` of bench model):

.. list-table::
   :header-rows: 1

   * - Where
     - i_keeper, without and with the slip
     - model read access, without and with
     - transistors' read access with the slip
   * - tt, 1.8 V, 25 C
     - 5.42 and 13.66 uA
     - 1.197 and 1.202 ns
     - 1.183 ns
   * - ss, 1.2 V, 70 C
     - 0.71 and 2.29 uA
     - 3.625 and 3.666 ns
     - 3.676 ns

The keeper current moves 2.5 to 3.2 times, but the read access only 0.4
to 1.1%, because the nominal read current is 12 to 30 times the slipped
keeper's. The model follows the transistors (1.202 against 1.183 ns, and
3.666 against 3.676 ns), so model_agreement does not fail, and neither
does model_access. No model row fails under the slip, so it has no second
fault entry; a slip in the sense stage is planted for the model instead
(see "A circuit slip that the model catches" below).

Cost of the whole sign-off with the model and the sequencer
-----------------------------------------------------------

The model bench at tt and ss (about 3.5 CPU minutes each), the sequencer's
bench, reset test and flow (about 4), and the counter fault (about 1.5)
added about 12.5 CPU minutes to a run that had already taken 140 and 158.
Cost was cut again, and no row, corner or sample was dropped:

- read_access and end_of_write lost their idle first cycle and start from
  the operating point (a sixth and two sevenths of their simulated time);
- the three benches whose figure is a bit count (checkerboard,
  write_after_idle, input_hold) trust the truncation error estimate
  further, trtol 20 for ngspice's 7. At tt the checkerboard then took
  4543 time points and 22871 iterations instead of 6297 and 29016, and
  still read 512 bits right;
- the sampler's read deck runs at a 20 ps bound instead of 10 ps, which
  moved read_margin by 0.1%.

The looser trtol moved the supply current of rw50 by 2.3% (0.10758 to
0.11005 mA at tt), over the 2% that a step may move a judged figure, so
rw50 keeps the default. The integration method was tried as well:
Gear integration took 9210 time points for the checkerboard at tt, half
as many again as the trapezoidal rule.

Two CI runs on clean clones gave the same figures. The first (at 2ac4528)
took 135.8 CPU minutes by the time of each run, and 139.4 minutes of user
and system time for the whole of CI. Its model bench still ran its
transistor run beside its block runs, which the per-run count takes once;
the bench now runs them one after another. The second (at 663ab81) took
150.2 CPU minutes by the time of each run and 151.5 minutes of user and
system time, with every macro bench about 10% slower than in the first
(checkerboard 38.2 against 33.9, factorial 17.1 against 14.5), although
the benches were the same. The budget of 150 is met in one run and missed
by 0.2 minutes in the other, and still has no margin. A third run (at
c43091f, whose only change to a bench ends the model bench's transistor
run at the end of its stimulus, where it ended before) gave the same
figures in 154.4 CPU minutes (155.7 of user and system time), with the
checkerboard at 40.6. The budget is therefore missed in two of three runs
of the same benches, by 0.2 and 4.4 minutes. No coverage was cut to meet
it.

Cost cut a third time, with the time spent before the first time point
-----------------------------------------------------------------------

A macro run spends 10 to 15 s of its time in ngspice's subcircuit and
parameter expansion, before its first time point: the kit's transistor is a
subcircuit whose model bins take their sheet resistance from the
instance's width, so every transistor of the macro gets its own copy of
them (575,635 expanded lines, in ngspice runs of CI's decks under
signoff's start-up file; without that file the same deck took 5 minutes
to expand). About 50 macro runs pay this once each, which the
benches cannot change. The rest of a run goes on Newton iterations at the
clock edges: in the first 400 ns of the checkerboard at tt, 515 of 612 time
points lie in the 5 ns after an edge, and an active point takes 5 to 6
iterations, while an idle one costs almost nothing, so a coarser bound or
a shorter idle phase saves little.

Cut, with no row, corner or sample dropped (ngspice runs, under signoff's
start-up file, of copies of decks that signoff wrote for the CI run at
c43091f or for ``signoff sim`` runs of the same benches, with only the
named option changed, and ``signoff sim`` runs of the changed benches):

- the checkerboard, a bit count strobed about 15 ns after the slowest read,
  takes its Newton solutions at reltol 2e-3: in its first 600 ns at tt,
  800 time points and 4644 iterations instead of 927 and 5195; the whole
  run at each of the five corners still read 512 of 512 bits, with 12 to
  17% fewer time points, and at ss at half the bound (2 ns) too;
- end_of_write runs at a 1.6 ns bound instead of 0.4 ns, since its
  tight reltol sets the step near the edges (pc_gap_ns at ff 0.26619 at
  1.6 and 0.8 ns, 0.26646 at 0.4 ns; 16% fewer iterations); at ss and in
  mismatch samples 7 and 8 at ff the gaps moved by under 0.3 ps;
- the sampler's read search steps 4 sigma out to 40 sigma, where it
  stepped 1 sigma to 20 and 2 sigma to 40, since every corner's read zero
  lies between 25 and 35 sigma: 60 read transients a corner instead of 120,
  and a factorial run at ss, 70 C takes 84 s instead of about 100. The
  zero-margin read radius moved by at most 0.003 sigma (27.701 against
  27.702 at ss, 70 C).

Tried and not taken:

- reltol 2e-3 on rw50 moved its supply current by 2.5% (0.10758 to
  0.11024 mA at tt), over the 2% that a judged figure may move;
- a 300 ps bound on read_access (150 ps) took 30% less time, but moved
  the ten samples at ss, 70 C by 1.4 to 4.1% (3.6906 to 3.8412 ns in
  sample 7) and those at 0 C by -0.6 to 3.1%; a 200 ps bound moved
  sample 1 by 1.0% at 70 C and 0.1% at 0 C, and was not run on the other
  samples; the bound stays at 150 ps;
- reltol 3e-4 on end_of_write (1e-4) moved pc_gap_ns at ff by 3.9%;
- reltol 5e-3 on the checkerboard took only 7% fewer iterations than
  2e-3, and was not taken.

The CI run on a clean clone at f934f48 gave the same figures as before,
except the end_of_write gaps (0.26619 and 0.28173 ns at ff, 0.23931 and
0.25464 ns in the worst sample, within 0.5 ps of the last run), and took
125.1 CPU minutes by the time of each run (126.3 minutes of user and
system time, 30 minutes on 8 cores): checkerboard 28.8, read_access 25.8,
end_of_write 15.6, factorial 10.8. The benches that were not changed took
9% less time than in the run at c43091f (63.0 against 69.1 minutes), so
part of the drop is the machine; at that run's speed the whole run would
take about 137 CPU minutes, 13 under the budget.

Halves with unequal diffusion ends
----------------------------------

Mirroring the odd columns merged the q half's source diffusion with the
neighbour's, while the qb half was an island ending 0.285 um past its
gate. Magic extracted source areas of 0.098 against 0.1995 um2 for the
pull-downs and 0.0588 against 0.1197 um2 for the pull-ups, and columns 0
and 15 differed from the rest. With the drawn SA and SB at tt this moves
the pull-down threshold by 13 mV and the pull-up by 25 mV, the same sign
in every interior cell, and Magic writes no SA or SB, so no bench saw it.
Each half is now its own island, ending 0.265 um past its outer gates, and
only the read stack shares its vss contact with the next column. All 256
cells then extract the same areas in both halves (0.1855 and 0.1113 um2),
and the read stack's own areas are the same in every cell, so the
factorial margins needed no rerun with drawn SA and SB. The cell grew from
4.66 to 4.84 um. The read wordline moved below the write wordline at the
same time, which cut its coupling onto q and qb from 73 and 96 aF to 44
and 6 aF a cell. In ``signoff sim`` runs of the disturb bench at ff (before
every cell was given a stored word at the start) the node shift fell from
34.14 to 29.34 mV, and 31.47 to 26.60 mV at 0 C. The read wordline now
carries 25.9 fF of wire instead of 20.3 fF, and the read access at ss,
1.2 V, 0 C with no mismatch samples went from 4.511 to 4.556 ns.

Cells left at their metastable point
------------------------------------

Decks without ``.ic`` started every row that they did not write at the
operating point that ngspice found, and at ff that left cells with
q = qb = 0.684 V, each drawing about 1.8 mA, so the rows that a bench never
wrote were undefined. Every macro stimulus now sets q and qb of every cell
with ``.ic``, and each row starts from the inverse of its first write where
it is written. rw50 sets its sixteen words by ``.ic`` instead of writing
them, which saves 16 cycles.

An ``.ic`` node is costly in the operating point, because ngspice clears
its matrix row once for every node of the circuit at each iteration: in
ngspice runs of the disturb deck at tt, 256 nodes took the analysis from
3.0 to 14.7 s, and in the full sign-off run at 6bcb983 (q alone set, the
operating point kept) the whole run took 185.5 CPU minutes, over the
budget of 150. In ngspice runs of copies of that run's end_of_write deck
at ff, under signoff's start-up file, the deck took 73.0 s of user time
with the operating point held at the 256 q nodes, 42.9 s with no ``.ic``,
and 41.8 s with q and qb set and ``uic``, which skips the operating point;
the gaps were 0.27977 and 0.29525 ns, 0.27976 and 0.29524, and 0.27978 and
0.29526. Every macro deck, and the model bench's transistor run, now
starts with ``uic``: the cells from their stored values and the
periphery from 0 V, which it leaves within the first clock-high phase,
before any judged cycle. The standby bench had relied on the operating
point to leave dout high before its read of zeros, so it now opens with a
read of a row of ones, one 10 us cycle more. Against the run at 6bcb983,
the sign-off run with ``uic`` at 9ebd58e moved no judged figure by more
than 0.5%: read_access 4.0099 to 3.9943 ns, read_access_cold 5.0009 to
5.0019 ns, output_hold 0.6885 to 0.6918 ns, read_disturb 32.042 to
31.969 mV, supply_current 0.143319 to 0.14332 mA, the end_of_write gaps
within 0.03 ps, and standby_current 0.700967 to 0.701017 uA; every bit
count stayed whole.

Supply current from a round that hardly switched
------------------------------------------------

rw50 took the supply current from its address round, in which each write
rewrote the word already stored and successive reads differed in 2 bits,
so it gave 0.1075 mA at tt. The supply current now comes from a round of
its own after the address round, in which every write flips every cell of
its word, the written data of successive writes differs in 12 to 16 bits,
and the reads alternate between two rows that hold inverse words, so every
dout bit toggles at every read. In a ``signoff sim`` run at tt it gave
0.1414 mA, and the address round 0.1075 mA. The reads of that round are
counted too, by the project row supply_round, so that the figure comes
from the round as planned.

Keeper rows judged away from their worst corner
-----------------------------------------------

keeper_hold was judged at ff and sf and keeper_ratio at fs, but the keeper
bench runs at all three, and its fs run gave the lowest hold (484.7 mV)
and its ff run the lowest ratio (26.21). Both rows are now judged at all
three corners.

Read decks of the sampler driven by ideal sources
-------------------------------------------------

The sampler's read deck raised RWL at the cell from an ideal source in
0.1 ns, and its read path deck drove rd_en and the sense input from ideal
sources. The read deck now fires the row driver through 500 ohm and takes
RWL through its drawn wire to the cell, with the rest of the row on it,
and the read path deck drives rd_en and the sense input through 500 ohm
and loads the sense input with the read bitline's wire and sixteen cells.
RWL then takes about 0.24 ns from half the supply to 0.9 of it at tt,
1.2 V, during which the read select is only partly on, so the nominal
fall to the trip point grew from 0.41 to about 0.58 ns and the read margin
fell by the same amount (0.82 ns at fs, 0 C in a ``signoff sim`` run of the
factorial bench).

Self-test bench that passed weaker marches
------------------------------------------

With elements 3 and 4 run upward, or with the final read dropped, the
sequencer still passed its bench, because no faulty memory had a
transition fault or coupling between words. The bench adds a word whose
bit 13 cannot rise, and a coupling in which bit 15 of word 4 falling sets
bit 15 of word 12. Bit 15 is 0 in every background, so only the final read,
after the down elements, sees that coupling, and both weaker marches miss
it. The transition fault is caught by March C- and by both weaker marches,
as by any march that reads each value after writing it. Both weaker
sequencers are kept as test patches in tests/cases/bist, and the
self-test's tests run each of them and expect the bench to fail.

Flow timed in a second session
------------------------------

The flow script timed the routed sequencer again in an OpenROAD session of
its own, 200 lines that read the same database as the stock flow's final
report. It now reads the worst setup and hold slack of both corners from
the stock flow's final metrics (6_report.json) and the violations from its
route report, and a report that is missing, cut short or unreadable fails
the bench. The slacks are those of the second session (0.586 and
0.113 ns).

Standby current of the whole macro over its limit
-------------------------------------------------

The whole macro at ff, 1.8 V, 70 C, with the clock stopped high and en
low, first settled at 4.27 uA with every cell holding a stored word,
against the 2 uA that the project row standby_current applies (the
specification's leakage limit, taken for the whole macro). Split by block
in ngspice runs of copies of the standby deck at ff, the row drivers took
2.45 uA, the input and output latches 1.10 uA and the control 0.65 uA.
In standby every row driver holds its wide RWL and WWL pull-downs on and
its pull-ups off, and each latch holds one pfet off across the supply, so
their subthreshold current dominates; a channel 0.18 um long instead of
0.15 um cuts it severalfold at the cost of a little drive.

- Attempt 1: the row driver's RWL pull-up (M9, 4.2/0.15 to 5.6/0.18, wider
  to keep its drive), WWL pull-up (M15, 4.2/0.15 to 4.2/0.18) and the NOR's late-input
  pfet (M2, 2.0/0.15 to 2.6/0.18). 1.83 uA at ff; every row met.
- Attempt 2: the pfets of the input latches (M5, M10 at 1.7/0.18, M16 and
  M18) and the control's holding pfets (M20, M24, M34) at 0.18 um. 0.70 uA
  at ff (row drivers 0.013, latches 0.029, control 0.597 uA); every row
  met.

The row is met after the second attempt. In the sign-off run at 9ebd58e
the bench gave 0.701 uA at ff, 0.108 at fs, 0.0092 at tt, 0.0028 at sf
and 0.0024 uA at ss. At ss and sf the current still falls by about 0.1 nA
a microsecond at the end of its idle cycle, so those two are upper
bounds; the bench's settle check allows a change below 0.1 nA there.
Halving the bound from 250 to 125 ns (an ngspice run of that run's ff
deck) moved the ff figure from 0.701017 to 0.701126 uA.

Model bench stopped by a slow read wordline
-------------------------------------------

With the row driver's RWL pull-up ten times narrow, RBL tripped 5.56 ns
after the edge, but RWL reached 0.9 vdd only at 6.81 ns. The block
measurements searched for the trip after that point, the bench stopped
after two reruns, and both model rows printed "not measured", although the
transistors read in 6.92 ns. Every term is now defined once, by two
crossings that are each searched over the whole phase of their case, so no
term assumes the order of its signals, and an interval may come out
negative. The project's tests time a bitline that trips before its
wordline is up, and one that trips before half of it.

Model terms hidden in its total
-------------------------------

For a read of 0 the model took the block run's own measured delay, and for
a read of 1 it computed only the bitline fall, whose equation was 49%
above the block run's own fall at tt; the total agreed with the
transistors within 2.28% because the other terms were measured ones. The
bitline equation assumed the read buffer's whole current from the moment
RWL reached 0.9 vdd, while the buffer conducts as RWL climbs. The model
now takes the bitline fall from RWL at half supply: the read current,
less the keeper's, grows along the wordline's ramp (t_rwl_rise, from half
supply to 0.9 vdd, stretched by 1.25 to the rail) and is whole after it,
so a bitline that trips on the ramp does so after sqrt(2 ramp t_charge).
The model bench prints every term against the same interval in its
transistor run of the whole macro, which adds a write of ones to the
read_access stimulus so that the write and the precharge are timed too,
and the project row model_terms holds the largest error to 15% at tt.

The transistor run first used the read_access deck's settings, and the
terms, intervals of 0.1 to 0.4 ns, moved by up to 4% between bounds of 75
and 37.5 ps, because the truncation error set the step at the edges; at
trtol=1 they move by under 0.9%. model_terms is a percentage of such
short intervals, so the same halving moves it by about 0.7 percentage
points (about 12% of its value, against a limit of 15% that it meets by
about 11 points); the 2% rule is met by every term and by both access
times, but not by the term error expressed as a fraction of itself.

A circuit slip that the model catches
-------------------------------------

No model row failed under any planted slip, because the model tracks the
transistors and model_access fails only for a slip that slows the
transistors past 8 ns at ss, 1.2 V, 70 C. The slip planted for the model is
the output latch's input pull-up in the sense stage (M5, whose gate is
sn) typed 2.0 um long instead of 0.2 um: in a read of 0 after a 1 the
latch node rises and dout falls several times more slowly. Its model
reads in 8.74 ns at ss, 1.2 V, 70 C and its transistors in 9.00 ns, so
model_access fails; the keeper slip stays on keeper_ratio.

Cost of the third review's benches
----------------------------------

The third review added the standby bench (five 35 us runs), the supply
round of rw50 (640 ns more), the output hold, a transistor run of the
model bench at trtol=1 with a write added, a fault on the model row, and
an ``.ic`` on every cell of every macro deck. The whole sign-off of the
macro at 6bcb983 took 185.5 CPU minutes by the time of each run
(checkerboard 33.9, read_access 37.9, end_of_write 25.9, factorial 19.1,
rw50 10.2), over the budget of 150. That run shared the machine with
other simulations, which slows every run; on a quiet machine the same
benches would have taken less, but the ``.ic`` alone cost about 30 s a
macro run (the section on cells left at their metastable point).

Starting every macro deck with ``uic`` removed that cost, and the run at
9ebd58e, on a quiet machine at six runs at a time, took 120.8 CPU minutes
for the macro's configuration: checkerboard 24.2, read_access 21.0,
factorial 13.4, end_of_write 12.3, rw50 7.4, address_alias 7.2, model 6.6,
standby 4.1, sense_latch_input_long 4.0. The model bench's transistor run
at tt fell from 208.7 to 125.7 s of CPU time. No row, corner or sample was
dropped. CI on a clean clone at 2764517, run while one model bench ran
beside it, took 129.8 CPU minutes for both configurations (128.5 for the
macro: checkerboard 27.6, read_access 22.9, factorial 13.2, end_of_write
12.0, rw50 8.3, address_alias 8.0), with the same figures as the run at
9ebd58e. The last CI run, on a clean clone at b7c1e8c with only its own
runs on the machine, took 132.4 (131.1 for the macro) with the same
figures again.

Model block runs with the byte enables left floating
----------------------------------------------------

Once the macro took wmask0 and wmask1, the model bench's block run drove
every input of the periphery but those two, so the gates of their
latches floated. ngspice's operating point found a singular matrix at a
cell node, gmin and source stepping failed, and the bench stopped at tt
with no figure. The block run now drives both enables high, and the
stimulus parser refuses a transistor stimulus that lacks either of them.

Cost of the byte-write benches
------------------------------

end_of_write first took the high-byte write and the read after both of its
whole-word writes, 90 ns instead of 50 ns, and its run at tt rose from
45.7 to 77.5 s of user time (ngspice runs of the same deck with the
stimulus cut at 50 ns and whole, on the extraction from before the split
with its write wordlines divided by column), which over its fifteen
runs would have added about 8 CPU minutes. A whole-word write over the
inverse flips half of each byte's bits each way, and its two cycles had
given gaps 0.08 ps apart at tt in the longer run, so the second
whole-word write gave way to
the high-byte write, which writes the high byte back the other way, and
the deck runs for 70 ns. byte_write took 79 s at tt on the extraction
before its corners were chosen. CI on a clean clone at 362b8dd took 119.8
CPU minutes for both configurations (118.7 for the macro: checkerboard
22.9, read_access 20.2, end_of_write 14.0, factorial 11.2, address_alias
7.0, rw50 6.8, model 5.7, byte_write 4.6). CI on a clean clone at
31d0b14, after changes to documents only and a generator refactor with
the same output, gave the same figures in 110.3 CPU minutes.

Sampler and keeper bench on the wires of the unsplit array
-----------------------------------------------------------

The first CI run after the split, at b6559f1, was stopped during its
build when the sampler's read deck and the keeper bench were found to
still take the read bitline and read wordline of the array before the
split (12.72 and 25.9 fF). The metal3 of wwl_hi crosses every low-byte
column, which raised those read bitlines to 13.59 fF. Both now take the
heaviest read bitline and read wordline of the split array (13.59 and
26.2 fF). read_margin at ss, 1.2 V, 0 C fell from 0.60 to 0.58 ns, and
the read deck's test of a fall found by hand was moved to the new wire.
