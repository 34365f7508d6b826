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
cell started by ``.ic``. A cell that does not hold its state with both
bitlines at vdd is an error. At fs, 1.2 V, 70 C the worst write margin is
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
