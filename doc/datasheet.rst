Weyline 16 x 16 SRAM macro
==========================

Weyline is a 256-bit single-port static RAM of 16 words of 16 bits for the
data memory of a microcontroller, built in SKY130 from nfet_01v8 and
pfet_01v8 transistors. It runs from 1.2 V to 1.8 V and 0 to 70 C with no
trim. Each bit is an 8T cell, a 6T core sized for writing and a
two-transistor read buffer on a single-ended read bitline, so a read never
loads the stored nodes and read stability equals hold stability. Sixteen
macros make a 4-kbit memory.

A word is one row of the array. A static NAND-NOR decoder selects it, PMOS
devices precharge the read bitlines, a cross-coupled driver sets the write
bitlines of every column, and a skewed inverter senses each read bitline
into an output latch. One clock times the macro. The read bitlines are
precharged while the clock is high, and the selected wordline fires while
it is low.

Figures in this manual come from three kinds of run, and each says which.
Unless a figure names another run, it comes from the sign-off run that CI
made on a clean clone at 362b8dd, and repeated with the same figures at
31d0b14 (named in the README's results):

- extracted: ngspice on the macro whose 16 x 16 array is Magic's
  capacitance extraction of the drawn layout, inside schematic periphery;
- schematic: ngspice on the cell-level schematics (the factorial sampler
  and the keeper bench);
- model: the real-number SystemVerilog model in Icarus, with parameters
  from block simulations at the same corner.

The sign-off runs are ``signoff run signoff/weyline.toml`` (the macro) and
``signoff run signoff/weyline_array.toml`` (the drawn array), as CI runs
them. In this kit's parameter files fs is the slow-nfet, fast-pfet corner
and sf the reverse. A row of the specification may move a corner to its own
supply or temperature, which the figure then names.

.. list-table:: Corners of the sign-off run
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.8 V
     - 25 C
   * - ss
     - slow nfet, slow pfet
     - 1.2 V
     - 0 C
   * - ff
     - fast nfet, fast pfet
     - 1.8 V
     - 70 C
   * - sf
     - fast nfet, slow pfet
     - 1.2 V
     - 0 C
   * - fs
     - slow nfet, fast pfet
     - 1.2 V
     - 70 C

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - clock; high: precharge, input latches open; low: access
   * - en
     - in
     - access enable; a cycle with en low fires no wordline and holds dout
   * - we
     - in
     - 1 writes the addressed word, 0 reads it
   * - wmask[1:0]
     - in
     - byte enables of a write: wmask[0] for din[7:0], wmask[1] for
       din[15:8]; ignored in a read
   * - addr[3:0]
     - in
     - word address
   * - din[15:0]
     - in
     - write data
   * - dout[15:0]
     - out
     - read data, held through write and idle cycles
   * - vdd, vss
     - supply
     - 1.2 V to 1.8 V, and ground

Every input is captured at the falling edge of clk. A bench drives each
input through 500 ohm with 0.2 ns edges, and loads each dout with a
sky130_fd_sc_hd__inv_1 input and 20 fF of wire. The figures below hold for
those loads.

Operation
---------

While clk is high, the read bitlines are precharged to vdd and the input
latches are open. At the falling edge the latches close, precharge stops,
and the decoder raises the selected wordline. In a write cycle the write
drivers of each enabled byte pull one write bitline of each pair low
before that byte's write wordline (WWL) rises, so the enabled bytes are
written. In a
read cycle the read wordline (RWL) rises, each cell that stores 1
discharges its read bitline through its read buffer, the skewed inverter
trips, and the open output latch passes the value to dout. At the rising
edge the wordlines fall. A replica row, built from the gates of a real row
and loaded like a read wordline, holds precharge and the input latches off
until it has seen its own wordline fall, so no address or we change can
reach a row that is still selected. RWL is the slowest of a row's
wordlines to fall, because both halves of the write wordline are driven
harder for their load.

A cycle with en low fires no wordline and leaves dout as it was. dout also
holds its value through write cycles. The write bitlines have no
precharge, and between writes the drivers hold only the high one, so after
a long idle both may sit near vdd. A write after such an idle still writes
its row and leaves every other row as it was (the project row
write_after_idle).

.. code-block:: text

   write cycle

   clk      ‾‾‾‾‾‾‾‾‾‾\________________/‾‾‾‾‾‾‾‾‾‾
   en, we   ==X=== valid =======X===============     captured at the falling edge
   wmask    ==X=== valid =======X===============
   addr     ==X=== valid =======X===============
   din      ==X=== valid =======X===============
   WWL      ___________/‾‾‾‾‾‾‾‾‾‾‾\____________     selected row, enabled bytes only
   dout     ====================================     held

   read cycle

   clk      ‾‾‾‾‾‾‾‾‾‾\________________/‾‾‾‾‾‾‾‾‾‾
   en       ==X=== valid =======X===============
   we       ==X=== 0 ===========X===============
   addr     ==X=== valid =======X===============
   RWL      ____________/‾‾‾‾‾‾‾‾‾‾\____________
   dout     ==== old ====XXXXXXX==== new =======     valid from the read access time
                         |      |
                 output hold    read access

Byte writes
~~~~~~~~~~~

A write takes only the bytes whose enable is high. Each row's write
wordline is split at the byte boundary: wwl_lo serves columns 0 to 7 and
wwl_hi columns 8 to 15, each from its own driver in the row decoder, and
each byte's write drivers have their own enable. Both are gated by the
byte's enable as latched at the falling edge. A disabled byte sees neither
its write wordline nor its write drivers, so its cells are not
half-selected and its write bitlines stay as they were. A write with both
enables low is an idle cycle. The byte is not masked by holding both of its
write bitlines high, because the 6T core is sized for writing alone and has
no read stability with its wordline high and both bitlines high. In the
drawn array wwl_lo is the row's metal1 wordline over the low byte, and
wwl_hi crosses the low byte in metal3, above wwl_lo, and drops to the
metal1 segment of the high byte at column 8.

.. list-table:: Byte writes (extracted)
   :header-rows: 1
   :widths: 44 16 16 24

   * - Figure
     - Limit
     - Value
     - Where
   * - bits right, the masks 10, 01, 00 and 11 each written over a known
       word and read back whole (byte_write)
     - 80 (project row)
     - 80 at every corner
     - every corner
   * - the same at the five crossings of doc/crossings.rst
     - 80
     - 80
     - one run at each crossing
   * - wwl_hi below 0.1 vdd before precharge starts, in a write of the
       high byte alone (end_of_write_high_byte_precharge)
     - 0 ns (project row)
     - 0.271 ns
     - ff, 1.8 V, 70 C, worst of 10 mismatch samples
   * - wwl_hi below 0.1 vdd before the input latches reopen
       (end_of_write_high_byte_latch)
     - 0 ns (project row)
     - 0.290 ns
     - ff, 1.8 V, 70 C, worst of 10 mismatch samples

byte_write writes the far row's high byte alone right after an idle with
both write bitlines of every column high, so the disabled low byte, under
the metal3 of wwl_hi, would lose its word to any pulse on wwl_lo. The
writes that follow find the disabled byte's write bitlines holding the
inverse of what its row stores. Every word is read back whole. A write of
the low byte alone right after such an idle, with the high byte's
bitlines both high, is not run, because a transient can start from the
idle only once; the high byte is run with its bitlines set against its
row instead. In a copy
whose control wired the high byte's write enable to the low byte's, the
bench stopped at tt on its own check that the first write had set the
high byte's bitlines, and with that check let through it read 48 of its
80 bits right.

Timing
------

Every time is taken from the falling edge of clk at vdd/2 to the crossing
of vdd/2 by the signal named.

.. list-table:: Timing
   :header-rows: 1
   :widths: 30 22 24 24

   * - Parameter
     - Value
     - Where
     - Source
   * - input setup before the falling edge
     - half a period less 0.7 ns, as run
     - every bench
     - extracted
   * - input hold after the falling edge
     - 0.2 ns
     - ss, 1.2 V, 0 C and ff, 1.8 V, 70 C
     - extracted, input_hold
   * - input window of the latches alone (nominal, no access firing),
       wmask's included (setup before, hold after the edge)
     - 0.125 ns setup, -0.057 ns hold at tt; 0.653 ns and -0.346 ns at
       ss, 1.2 V, 70 C (sign-off run);
       0.959 ns and -0.499 ns at ss, 1.2 V, 0 C (the shmoo's model bench
       run)
     - tt, and ss at 1.2 V
     - transistors of the periphery, block runs of the model bench; not a
       setup to design to
   * - read access, worst bit, 1 or 0
     - 4.04 ns (limit 8 ns)
     - ss, 1.2 V, 70 C, worst of 10 mismatch samples
     - extracted, read_access
   * - read access at the cold end
     - 5.02 ns
     - ss, 1.2 V, 0 C, worst of 10 mismatch samples
     - extracted, read_access
   * - read access at the typical corner
     - 1.20 ns for a 1, 0.89 ns for a 0
     - tt, 1.8 V, 25 C
     - extracted, transistor run of the model bench
   * - output hold (dout still holds its old value)
     - 0.688 ns at least (row output_hold)
     - ff, 1.8 V, 70 C, the fastest corner
     - extracted, read_access
   * - output hold, as the model takes it
     - 0.692 ns (its transistor run 0.692 ns)
     - ff, 1.8 V, 70 C
     - model, block runs of the shmoo's model bench
   * - shortest clock period
     - 12 ns at ss, 1.2 V; 4 ns at tt, 1.8 V
     - worst and typical point of the shmoo's grid
     - model, shmoo

The sign-off benches drive every input from 0.5 ns after the rising edge,
so the setup that they show is half a clock period less the 0.2 ns edge
and that 0.5 ns. The hold time is held by the project row input_hold, in
which every input changes 0.2 ns after the falling edge and every word
still writes and reads right. The input window is measured on the
transistors of the periphery by the model bench's block runs: an input
that moves inside it may or may not be taken. The two wmask latches are
the same cell as the others and are swept with them, so the window holds
for wmask too. The model leaves dout, or
the stored words of a write, unknown when an input moves inside it. Its
hold is negative at every corner run, so the latches close before the
edge; the 0.2 ns of input_hold is what the benches show on the whole
macro. The window is not a setup to design to. At ss, 1.2 V, 0 C,
inputs that settled just outside it still corrupted words. A we that
fell there let a read write din into the word read, and, with mismatch,
an address that settled well outside it let a write also overwrite the
word addressed before. These were transients of the whole macro, the
extracted array inside the schematic periphery, with every input and
clk driven through a sky130_fd_sc_hd__buf_2; they are not a bench of the
project and CI does not run them. The setup to meet is the benches' own,
given at the head of this paragraph.

dout holds its old value until the output hold time after the falling edge
of a read cycle (the first move of dout by a tenth of the supply, at ss
and ff in the project row output_hold; 3.60 ns at ss, 1.2 V, 0 C), may change between then and the read access time, and is
valid from the read access time until the next read. In a 1 read after a 1
it can fall to 0 for a moment in that window, because the output latch
opens before the read bitline has fallen. A user must sample dout only
after the read access time, for example at the next rising edge.

A read needs the low phase to cover the read access and a write needs it
to cover the wordline and the cell's flip. The high phase must cover the
precharge of the read bitlines and the replica's release of the latches.
The shmoo (doc/shmoo.rst) gives the shortest passing period of the model
at each corner and supply.

.. figure:: read_access_supply.png

   Read access against supply at tt, ss and ff (extracted, nominal, no
   mismatch samples).

Cell margins and yield
----------------------

The cell's margins are taken at 1.2 V, the lowest supply, at every process
corner and at 0 and 70 C, with the stratified factorial method. For hold
and write the six devices of the 6T core are shifted in threshold. Every
combination of -1, 0 and +1 for each device (728 points) is scaled so that
the length of the vector of shifts, in units of each device's own
mismatch sigma from the kit's formula, is 5. For read the two devices of
the read buffer are shifted the same way (8 points). The worst point sets
each margin.

- Hold margin is the side of the largest square in the smaller lobe of the
  butterfly, with WWL low and both write bitlines at vdd.
- Write margin is the write bitline voltage at which the cell flips as WBL
  falls from vdd with WWL and WBLB at vdd, in both data directions.
- Read margin is the read bitline's fall budget at that supply less the
  time that the read buffer takes to discharge RBL to the sense trip
  point, against the keeper and fifteen leaking cells.

The sigma at which a mode's worst margin reaches zero gives its fail
fraction, counting its mirror regions, and the Poisson formula
Y = exp(-N p) with N = 4096 turns the sum into the yield of a 4-kbit
memory.

.. list-table:: Cell margins at 1.2 V and 5 sigma (schematic, factorial bench of the sign-off run)
   :header-rows: 1
   :widths: 30 14 16 24

   * - Figure
     - Limit
     - Worst
     - Where
   * - hold margin
     - 200 mV
     - 337.9 mV
     - sf, 0 C
   * - write margin
     - 100 mV
     - 310.2 mV
     - fs, 0 C
   * - read margin
     - 0 ns
     - 0.58 ns
     - ss, 0 C
   * - 4-kbit yield
     - 99%
     - 100%
     - every corner
   * - factorial Vmin for 99% of 4 kbit, tt
     - 1.0 V (stretch)
     - 0.8 V or lower, a bound
     - tt, 25 C

The zero-margin radii lie between 25 and 55 sigma, far outside the range
over which the kit's mismatch model was fitted, so the yield figure says
only that no mode comes near failing at 5 sigma. The factorial Vmin holds
every mode at 4.90 sigma, the radius at which three tied modes would give
99% yield. A mode that dominates needs only 4.71 sigma, so this Vmin is a
bound that errs high. Every mode still had a positive margin at 0.8 V, the
lowest supply swept, which is therefore given as the bound.

.. figure:: butterfly.png

   Butterfly of the worst 5-sigma hold point at 1.2 V, with the largest
   square in its smaller lobe (schematic).

.. figure:: write_margin.png

   Flip of the worst 5-sigma write point at 1.2 V as the write bitline
   falls (schematic).

Read path margins
-----------------

The keeper that holds a read bitline against leakage is gated by the sense
output and limited by a long series device. Against the read buffer at its
5-sigma point it takes a small share of the read current, and with the
clock stopped low it holds the bitline of a selected cell that stores 0
above the trip point against sixteen leaking cells.

.. list-table:: Keeper (schematic, keeper bench of the sign-off run)
   :header-rows: 1
   :widths: 40 12 12 26

   * - Figure
     - Limit
     - Worst
     - Where
   * - read current of the 5-sigma read buffer over the keeper current
     - 10
     - 26.2 (27.0 at fs, 71.5 at sf)
     - ff, 1.8 V, 70 C
   * - read bitline above the trip point, clock stopped low
     - 0 mV
     - 485 mV (904 at ff, 685 at sf)
     - fs, 1.2 V, 70 C

Both rows are judged at ff, sf and fs, all at 70 C, the keeper bench's
three corners, and the read bitline carries the extracted wire of a
low-byte column (13.59 fF), the heaviest, under the metal3 of wwl_hi.
During a read the stored nodes of the selected row move by at most 31.7 mV
at ff, 1.8 V, 70 C and 28.6 mV at 0 C (extracted, disturb bench), against a
limit of 50 mV, because the read buffer is the only path from the read
bitline to the cell.

Electrical figures
------------------

.. list-table:: Supply and leakage (extracted, sign-off run)
   :header-rows: 1
   :widths: 40 12 14 24

   * - Figure
     - Limit
     - Value
     - Where
   * - supply current at 50 MHz, alternating writes and reads, every write
       flipping its whole word and every read toggling every dout bit
     - 0.5 mA
     - 0.147 mA
     - tt, 1.8 V, 25 C
   * - supply current at 50 MHz, rw50's address round (each write rewrites
       the stored word, successive reads differ in 2 bits)
     - none
     - 0.116 mA
     - tt, 1.8 V, 25 C
   * - array leakage with its bitlines and column periphery, clock high, no access
     - 2 uA
     - 0.189 uA
     - ff, 1.8 V, 70 C
   * - whole macro in standby: clock stopped high, en low, after a write and
       after a read
     - 2 uA (project row)
     - 0.693 uA
     - ff, 1.8 V, 70 C
   * - drawn array alone, every wordline low, every bitline at vdd
     - 2 uA
     - 0.0053 uA
     - ff, 1.8 V, 70 C

The leakage figure is the worst of three stored patterns. Fifteen rows of
0 against write bitlines left at 1 leak most. It includes the column
periphery on the bitlines (sixteen din latches, write drivers, precharge
devices and sense stages), which leaks far more than the drawn array
alone. It read 0.179 uA before byte writes. With the split write wordline,
each half driven low through its own 500 ohm in the bench, and the array
extracted before the split, the bench reads 0.186 uA, and with the split
array 0.189 uA (``signoff sim`` and ngspice runs at ff).

.. list-table:: Standby current of the whole macro at every corner (extracted, standby bench)
   :header-rows: 1

   * - Corner
     - ff
     - fs
     - tt
     - sf
     - ss
   * - Current (uA)
     - 0.693
     - 0.117
     - 0.0094
     - 0.0029 or less
     - 0.0026 or less

The standby figure is the larger of the two idle cycles, after a write and
after a read. At sf and ss it was still falling by about 0.1 nA a
microsecond at the end of the idle cycle, so those two are upper bounds.

Area
----

The drawn core is the 16 x 16 array, written by a Magic Tcl script under
the kit's ordinary logic rules. It passes the kit's KLayout DRC deck and
Magic's full rules with no error and matches its schematic in LVS (2048
devices), in ``signoff run signoff/weyline_array.toml``. Each half of the
6T core is its own diffusion island, so both halves see the same
diffusion ends in every cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bit cell
     - 4.84 um x 3.535 um (17.1 um2)
   * - array outline
     - 78.94 um x 57.33 um
   * - array area
     - 4525.6 um2, 17.7 um2 a bit
   * - extracted wiring capacitance of the array
     - 1668 fF

The periphery (decoder, control, column circuits) is not drawn, so the
macro's area is not given.

.. figure:: weyline_array.png

   The drawn 16 x 16 array.

March self-test
---------------

weyline_bist is a synthesisable March C- sequencer in SystemVerilog for the
sky130_fd_sc_hd standard cells. It shares the macro's clock, drives the
macro's inputs from its own flops on the rising edge, half a period before
the macro captures them at the falling edge, and takes dout into flops at
the next rising edge, so a read has the whole low phase. The captured word
is compared with the expected one in the cycle after.

.. list-table:: Ports of weyline_bist
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the macro's clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - a rising level, seen at a rising clock edge while no test runs, starts a test
   * - done
     - out
     - high once every background has run, until the next start
   * - fail
     - out
     - high from the first read that differed from its expected word, until the next start
   * - en, we, wmask[1:0], addr[3:0], din[15:0]
     - out
     - to the macro's inputs
   * - dout[15:0]
     - in
     - from the macro's dout

Each test runs March C- over the sixteen words with both byte enables
high, and then a byte element,

.. code-block:: text

   up (w D); up (r D, w ~D); up (r ~D, w D); down (r D, w ~D); down (r ~D, w D); up (r D);
   up (w ~D to the high byte, r; w ~D to the low byte, r ~D)

once for each data background D of 0000, 5555, 3333, 0f0f and 00ff (hex).
Any two bits of a word take opposite values in at least one background,
so coupling faults between bits of one word are reached as well as stuck
bits, transitions and address faults. In the byte element each byte is
written alone while din carries the inverse of what the other byte
holds, so a byte enable stuck at 0 leaves its own byte unwritten and one
stuck at 1 overwrites the byte it should spare, and the read that follows
sees either. A test takes 1120 macro cycles, and done rises 1122 rising
edges after the edge that takes start (22.44 us at 50 MHz).

.. list-table:: Self-test figures
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Run
   * - verdicts wrong, good memory and nine faulty memories
     - 0
     - bist bench around the model at tt
   * - outputs unknown after reset
     - 0
     - bist_reset, Icarus
   * - worst setup slack at 50 MHz, 5% derate
     - 0.555 ns
     - bist_flow, ss_n40C_1v28 and ff_n40C_1v95
   * - worst hold slack, 5% derate
     - 0.125 ns
     - bist_flow
   * - violations after detailed routing
     - 0
     - bist_flow
   * - standard cells, die
     - 402 cells, die 8821 um2
     - bist_flow

The bench runs the sequencer around the model, first on a good memory and
then on five bench-only faulty memories: bit 9 of word 15 stuck at 0,
bit 11 of word 6 storing what is written to bit 3 (which only the 00ff
background tells apart), address 13 reaching word 5, bit 13 of word 10
unable to rise (a transition fault), and bit 15 of word 4 falling setting
bit 15 of word 12 (a coupling between words, which only the final read
after the down elements sees), and four memories whose byte enable is
stuck, each byte at 0 and at 1. Each must be flagged and the good memory
must pass. The project's tests run the bench on three weaker sequencers,
one with elements 3 and 4 ascending, one with the final read of March C-
dropped and one whose byte element writes whole words, and expect it to
fail all three (tests/bist).

The stock OpenROAD flow times the sequencer at the kit's slowest Liberty
(ss_n40C_1v28) and fastest (ff_n40C_1v95), and the flow script reads the
slacks from the flow's own final metrics and the violations from its
route report. No Liberty of the kit reaches
1.2 V, and no bench runs the sequencer's gates at 1.2 V, so the sequencer
is not judged at 1.2 V. Its timing is shown only down to 1.28 V. The
macro itself is judged at 1.2 V on transistors. The flow's constraints
take dout as valid 8 ns after the falling edge, the specification's limit
of the read access.

The model
---------

model/weyline.sv is a real-number model of the macro for logic
simulation, with the macro's ports and vdd as a real input. Its parameters
are those of one corner and supply, written into weyline_params.svh by the
block simulations of ``python3 -m weyline_model characterise``. A DC run
of the sense stage with its dout load gives the trip point, and one of the
precharge cell gives the keeper current. One transient of the periphery
with the extracted array as its load (a read of a far row of ones, an idle
cycle and a write) gives each block's delay at its own nets, the read
current of one cell with its bitline held at the trip point, and the read
bitline's capacitance from two current sinks; another gives the input
latches' setup and hold window. A read of 1 takes

.. code-block:: text

   t_access1 = t_clk_wl + t_row + t_rbl + t_sense

   t_charge  = C_rbl (vdd - v_trip) / (i_read - i_keeper)
   ramp      = 1.25 t_rwl_rise
   t_rbl     = ramp / 2 + t_charge        if t_charge >= ramp / 2
             = sqrt(2 ramp t_charge)      otherwise

(clock to wl_en, wl_en to the far row's read wordline at half supply, the
read bitline's fall from there to the sense trip point, and the sense
inverter, output latch and dout buffer). The read current less the
keeper's grows along the wordline's ramp, from half supply to 0.9 vdd in
t_rwl_rise and on to the rail, and is whole after it, so a bitline that
trips on the ramp does so sooner than the whole current would take it. A
read of 0 takes t_access0 = t_clk_rd + t_latch. dout is unknown between
the output hold time and the access time; a cycle too short for a read, a
write or the precharge gives unknown data; and an input that moves inside
the window from t_setup before the falling edge to t_hold after it leaves
dout, or the words that a write may reach, unknown. The window is the
latches' nominal one. An input that settles outside it but later than
the benches' setup can still corrupt a word on the transistors, and the
model does not show that. A write leaves a byte
whose enable was low as it was, and makes a byte whose enable was unknown
unknown. The model stops on a missing parameter or on a vdd more than 1%
from the supply that it was characterised at.

The model bench runs the whole extracted macro under the read_access
stimulus, with a write of ones added, and times every term of the model on
it as the same interval between the same two crossings. The project row
model_terms holds the largest term error at tt to 15%.

.. list-table:: Terms of the model against the transistor run (model bench of the sign-off run)
   :header-rows: 1
   :widths: 26 14 14 10 14 14 10

   * - Term
     - tt model (ns)
     - tt transistors (ns)
     - error
     - ss, 1.2 V, 70 C model (ns)
     - transistors (ns)
     - error
   * - clock to wordline enable (t_clk_wl)
     - 0.348
     - 0.345
     - 0.96%
     - 0.925
     - 0.913
     - 1.36%
   * - wordline (t_row)
     - 0.379
     - 0.380
     - 0.29%
     - 1.260
     - 1.267
     - 0.58%
   * - wordline rise (t_rwl_rise)
     - 0.103
     - 0.107
     - 3.95%
     - 0.285
     - 0.290
     - 1.69%
   * - bitline fall (t_rbl)
     - 0.225
     - 0.226
     - 0.53%
     - 0.627
     - 0.696
     - 9.88%
   * - sense (t_sense)
     - 0.250
     - 0.253
     - 1.23%
     - 0.995
     - 1.008
     - 1.24%
   * - clock to read enable (t_clk_rd)
     - 0.499
     - 0.494
     - 1.08%
     - 1.368
     - 1.351
     - 1.26%
   * - output latch (t_latch)
     - 0.390
     - 0.397
     - 1.83%
     - 1.406
     - 1.436
     - 2.06%
   * - output hold (t_out_hold)
     - 0.811
     - 0.812
     - 0.08%
     - 2.575
     - 2.586
     - 0.40%
   * - write (t_write)
     - 1.074
     - 1.092
     - 1.65%
     - 3.290
     - 3.331
     - 1.25%
   * - precharge (t_precharge)
     - 1.622
     - 1.628
     - 0.39%
     - 4.569
     - 4.583
     - 0.31%

The term errors are fractions of intervals of 0.1 to 4.6 ns, and a halving
of the transistor run's step moves the largest of them by about 0.7
percentage points, although no term itself moves by more than 0.9% (see
the design failures). At ss, 1.2 V, 70 C the largest error is the
bitline fall's, 9.9% (7.9% in the run before byte writes), where
model_terms does not judge it.

.. list-table:: Model against transistors (model bench of the sign-off run)
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Where
     - model, 1 / 0
     - transistors, 1 / 0
     - error
     - row
   * - tt, 1.8 V, 25 C
     - 1.202 / 0.889 ns
     - 1.204 / 0.891 ns
     - 0.24%
     - model_agreement, at most 15%
   * - ss, 1.2 V, 70 C
     - 3.808 / 2.775 ns
     - 3.884 / 2.787 ns
     - 1.95%
     - model_access, at most 8 ns

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Range
   * - supply
     - 1.2 V to 1.8 V
   * - temperature
     - 0 C to 70 C
   * - clock
     - 25 MHz at every corner (checkerboard) and 50 MHz at tt (rw50) on transistors; the shmoo gives the model's limit
   * - trim
     - none

.. figure:: shmoo.png

   Shmoo of the model over supply and clock period at tt, ss and ff.
