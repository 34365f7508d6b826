Crossings
=========

The locked corners tie each process corner to one supply and one
temperature. The crossings below are the combinations that the
specification's ranges allow and those corners leave out. Each block was
run once at each crossing, outside CI, with its shortest bench: the bit
cell with ``factorial``, the precharge, keeper and sense stage with
``keeper``, the array with its column periphery with ``leakage``, the
decoder, control and replica with ``end_of_write``, the read path with
``read_access`` and ``disturb``, and the input latches with
``input_hold``. The macro benches hold the extracted array, and every
figure is a nominal run with no mismatch samples.

Each crossing is one command from the project root:

.. code-block:: sh

   signoff sim signoff/weyline.toml factorial keeper leakage end_of_write \
       read_access input_hold disturb --corner CORNER --at vdd=VDD --at temp=TEMP --samples 0

Every block worked at every crossing, and no row was missed. No circuit
was changed. These runs were recorded in commit cb753de, before the third
review redrew the bit cell, moved the read wordline and lengthened the
periphery's standby pfets; they have not been run again since, and the
figures below are those runs'.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure
     - ss, 1.2 V, 70 C
     - sf, 1.2 V, 70 C
     - fs, 1.2 V, 0 C
     - ff, 1.2 V, 70 C
     - ff, 1.8 V, 0 C
   * - hold_snm_mv (5 sigma)
     - 421.9
     - 354.5
     - 460.8
     - 411.8
     - 614.3
   * - write_margin_mv (5 sigma)
     - 381.1
     - 484.8
     - 310.2
     - 413.0
     - 782.6
   * - read_margin_ns (5 sigma)
     - 0.934
     - 1.047
     - 0.989
     - 1.085
     - 0.376
   * - yield_pct
     - 100
     - 100
     - 100
     - 100
     - 100
   * - keeper_ratio
     - 44.2
     - 71.5
     - 40.0
     - 41.6
     - 29.7
   * - keeper_hold_mv
     - 562
     - 685
     - 520
     - 594
     - 952
   * - leakage array_ua
     - 0.042
     - 0.062
     - 0.368
     - 0.282
     - 0.103
   * - end_of_write pc_gap_ns
     - 1.144
     - 0.724
     - 1.270
     - 0.593
     - 0.278
   * - end_of_write latch_gap_ns
     - 1.187
     - 0.759
     - 1.313
     - 0.625
     - 0.293
   * - read_access access_ns
     - 3.666
     - 3.086
     - 3.374
     - 2.440
     - 1.026
   * - disturb node_shift_mv
     - 17.0
     - 20.8
     - 15.2
     - 20.1
     - 31.5
   * - input_hold bits_correct (of 80)
     - 80
     - 80
     - 80
     - 80
     - 80

Two figures were read further. The leakage at fs, 1.2 V, 0 C (0.368 uA)
is higher than at ss, 1.2 V, 70 C, because it is set by the sixteen sense
inverters, whose pfets are 2.0 um wide and 0.18 um long for a high trip
point. At the fast pfet corner each passes about 20 nA with its gate at
vdd, which a listing of every device current showed, from an ngspice run
of that crossing's leakage deck with the worst pattern. This is
a fifth of the specification's 2 uA limit, which itself is judged at ff,
1.8 V, 70 C (0.976 uA in those runs, 0.179 uA in the sign-off run named
in the README), so the sense stage was left as it is. The read
margin at ff, 1.8 V is the smallest in the table because the read budget
scales with the macro's own read path, which is fastest there, and it
stays positive.

CI runs the keeper bench at ff, sf and fs, all at 70 C, and judges
keeper_ratio and keeper_hold at all three. In those runs the lowest ratio
comes at ff (26.2) and the lowest hold at fs (485 mV), and both hold with
wide margin over every crossing above. The leakage row is judged at ff,
1.8 V, 70 C, where the specification names it, and no crossing came near
it.

Byte writes
-----------

The byte_write bench was added later and was run once at each crossing,
on the circuit of commit 8a564de (the split write wordline, the byte
enables and the replica on RWL), with the same command and
``byte_write`` as its only bench, each run with its own ``--out`` folder.
It read every one of its 80 bits right at all five crossings: the masks
10, 01, 00 and 11 written over known words, the first after an idle with
both write bitlines of every column high. No other bench was run again
at the crossings for this change.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure
     - ss, 1.2 V, 70 C
     - sf, 1.2 V, 70 C
     - fs, 1.2 V, 0 C
     - ff, 1.2 V, 70 C
     - ff, 1.8 V, 0 C
   * - byte_write bits_correct (of 80)
     - 80
     - 80
     - 80
     - 80
     - 80
