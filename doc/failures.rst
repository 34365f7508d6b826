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
printed. In the ``vmin`` run at tt every margin stays positive down to
0.8 V, the lowest supply swept, so every Vmin is that supply as a bound.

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
cell from one time point to the next, so single values read several uA.
The ``array_leakage`` deck integrates with Gear's method and averages
over a 5 ns window, and it checks that the window before agrees within
1%.

A 0 written over a 1 pulls the read stack's middle node below ground
---------------------------------------------------------------------

When q falls, it couples the node between the read buffer and the read
select about 0.28 V below ground and forward-biases its junction. Without
a read after the write, the array alone drew 13 nA at tt and 80 nA at ff
and had not settled by the end of the run. A read after each write
charges that node as normal use does, so the ``array_leakage`` deck reads
every row after writing the pattern. The effect is 25 times under the
specification's leakage limit even when it is left in.
