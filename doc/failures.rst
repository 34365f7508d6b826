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
read_access and end_of_write later lost their idle cycle too, and start
from the operating point. With the same bounds that moved read_access at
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
   * - factorial, read deck
     - fs, 70 C
     - 20 ps
     - read_margin_ns 0.9811
     - 10 ps
     - 0.9803, and 0.9802 at 5 ps

The end_of_write gaps are a quarter of a nanosecond, and with the default
tolerances they still moved by 4 to 7% between bounds of 50 and 25 ps, so
the deck would have needed a 25 ps bound over its whole run. With reltol ten
times tighter, the gaps settle at a 400 ps bound and the run takes half
as long. The hold and write curves of the factorial bench are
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
