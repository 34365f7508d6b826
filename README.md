# Weyline

Weyline is a 256-bit single-port SRAM macro (16 words of 16 bits) in the
SkyWater SKY130 process, made for microcontroller data memory. It runs from
1.2 V to 1.8 V over 0 to 70 C with no trim, and sixteen macros make a 4-kbit
memory. Every bit is an 8T cell: a 6T core sized for writing alone, and a
two-transistor read buffer that discharges a single-ended read bitline, so
a read never touches the stored nodes. The whole macro, from address to
data, is built from nfet_01v8 and pfet_01v8 transistors.

A bench clock times the macro. While the clock is high the read bitlines
are precharged and the input latches are open. At the falling edge the
latches close, precharge stops and the selected wordline fires: WWL for a
write, with the cross-coupled write drivers on both write bitlines of every
column, or RWL for a read, where a cell that stores 1 pulls its read
bitline down through the read buffer and a skewed inverter senses the fall.
Two byte enables choose the bytes that a write takes: each row's write
wordline is split at the byte boundary into wwl_lo and wwl_hi, each with
its own driver, and each byte's write drivers have their own enable. A
replica row, built from the gates of a real row and loaded like a read
wordline, the slowest of a row's wordlines to fall, holds precharge and
the latches off until every wordline is down.

```
            clk  en  we  wmask[1:0]  addr[3:0]     din[15:0]
             |    |   |      |          |              |
        +---------+   |  +-----------------+  +--------------------+
        | control |---+--| latches         |  | latches, write     |
        | replica |      | predecode       |  | drivers, precharge |
        +---------+      +-----------------+  +--------------------+
          pc_n, le_n,      | 16 row drivers           | wbl, wblb (16 pairs)
          wl_en, rd_en,    |   rwl[15:0]              |
          wd_en_lo,        |   wwl_lo[15:0]           |
          wd_en_hi         |   wwl_hi[15:0]           |
                           +------> 16 x 16 array <---+
                                        | rbl (16)
                              keeper, skewed inverter,
                              output latch --> dout[15:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | high: precharge and input latches open; low: access |
| en | in | access enable; low keeps every wordline off and dout held |
| we | in | 1 writes, 0 reads |
| wmask[1:0] | in | byte enables of a write, wmask[0] for din[7:0] and wmask[1] for din[15:8]; ignored in a read |
| addr[3:0] | in | word address (addr0 to addr3 in the netlist) |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, valid after the read access time and held through write and idle cycles |
| vdd, vss | supply | 1.2 V to 1.8 V |

en, we, wmask, addr and din are captured at the falling clock edge. A
write with both byte enables low is an idle cycle. A 1 read
after a 1 drives dout low for a moment before the read bitline falls,
because the output latch opens first.

## Array layout

The 16 x 16 array is drawn by a Magic Tcl script (`layout/weyline_array.tcl`)
under the kit's ordinary logic design rules. A cell is 4.84 um by 3.535 um
(17.1 um2). Odd columns are mirrored sideways and odd rows upside down, so
neighbours share their rails, taps and n-well, and every row has its own
n-tap and p-tap row. Each half of the 6T core is its own diffusion island,
the same shape moved sideways, ending 0.265 um past its outer gates in
every cell, at the array's edges too, so both halves see the same
diffusion ends (`tests/layout/test_layout_halves.py` checks the extracted
areas and perimeters of an interior and an edge cell); only the read stack
shares its vss contact with the next column. The bitlines run vertically in
metal2 in the order vss, wbl, wblb, rbl, vss, so a vss line lies between
any two read bitlines, and the wordlines and rails run horizontally in
metal1, the read wordline below the write wordline, away from the stored
nodes' upper contacts. The metal1 write wordline of each row is cut between
columns 7 and 8 and serves the low byte as wwl_lo. wwl_hi runs in metal3
over the low byte, directly above wwl_lo, and drops through a via stack to
the high byte's metal1 segment at column 8, between its vss line and
wbl8. Each row's wwl_lo and rwl pins are in metal1 and its wwl_hi pin in
metal3, all on the left edge.

| Figure | Value |
|---|---|
| array outline | 78.94 um x 57.33 um |
| array area (weyline_array.area_um2) | 4525.6 um2 |
| area per bit | 17.7 um2 |
| extracted wiring capacitance (weyline_array.wiring_fF) | 1668 fF |
| wire capacitance of row 15's wwl_lo, wwl_hi and RWL, from the extraction of the CI run at 31d0b14 | 12.3 fF, 17.5 fF, 26.0 fF |
| wire capacitance of a read bitline in the low and the high byte (rbl0, rbl8) | 13.6 fF, 12.7 fF |

![The drawn array](doc/weyline_array.png)

The array passes the kit's KLayout DRC deck and Magic's full rules with no
error, and matches its schematic in LVS (2048 devices and 98 ports), in
`signoff run signoff/weyline_array.toml`. Its own row, array_leakage (every
wordline low, every bitline at vdd, ones and zeros stored), is 0.0030,
0.0019 and 0.0053 uA at tt, ss and ff, against a limit of 2 uA, from the
extracted array in that run. The pictures in doc/ are drawn from the built
GDS by `layout/picture.py` (`make layout-png`).

## Results

Every figure below comes from the whole sign-off run, `signoff run
signoff/weyline.toml`, as CI ran it on a clean clone at 362b8dd, which
took 119.8 CPU minutes of runs for both configurations against a
budget of 150; CI on a clean clone at 31d0b14 gave the same figures in
110.3 CPU minutes (the cost of earlier runs is in doc/failures.rst). Each
macro bench (checkerboard, rw50, read_access, disturb, end_of_write,
input_hold, write_after_idle, byte_write, standby), the leakage bench and the
transistor run of the model bench simulate the extracted array (Magic,
capacitance only) inside schematic periphery with estimated wire loads on
its control lines, and start every cell from a stored value. The keeper
and the factorial sampler are cell-level benches of the schematic. The
model bench takes the model's parameters from block simulations with the
extracted array as their load, and runs the model in Icarus. signoff
labels every row of this configuration "met on the schematic", because the
configuration is of kind models, but its `netlists/weyline_array.spice` is
the extraction. Corners are tt (1.8 V, 25 C), ss (1.2 V, 0 C), ff (1.8 V,
70 C), sf (1.2 V, 0 C) and fs (1.2 V, 70 C); a row's own supply or
temperature overrides them where shown.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| function_tt: bits right, writes and reads of all 16 words at 50 MHz | at least 256 | 256 | tt | rw50 | extracted array |
| checkerboard: bits right, checkerboard and inverse at 25 MHz | at least 512 | 512 | every corner | checkerboard | extracted array |
| read_access | at most 8 ns | 4.04 ns | ss, 1.2 V, 70 C, worst of 10 mismatch samples | read_access | extracted array |
| read_disturb: stored-node move during a read | at most 50 mV | 31.7 mV | ff | disturb | extracted array |
| hold_margin at 5 sigma | at least 200 mV | 337.9 mV | sf, 1.2 V, 0 C | factorial | schematic |
| write_margin at 5 sigma | at least 100 mV | 310.2 mV | fs, 1.2 V, 0 C | factorial | schematic |
| leakage: array and bitline periphery | at most 2 uA | 0.189 uA | ff | leakage | extracted array |
| supply_current at 50 MHz, every write flipping its word and every read toggling every dout | at most 0.5 mA | 0.147 mA | tt | rw50 | extracted array |
| vmin (stretch): supply for 99% yield of 4 kbit | at most 1.0 V | 0.8 V, a bound | tt | vmin | schematic |
| model_agreement: model read access against the transistors, worse of 1 and 0 | at most 15% | 0.24% | tt | model | model against extracted array |
| bist_bench: wrong verdicts of the self-test on a good and nine faulty memories | at most 0 | 0 | tt | bist | model |
| bist_reset: unknown outputs after reset | at most 0 | 0 | | bist_reset | Icarus, RTL |
| bist_setup_slack at 50 MHz, 5% derate | at least 0 ns | 0.555 ns | ss_n40C_1v28 and ff_n40C_1v95 | bist_flow | OpenROAD, routed |
| bist_hold_slack, 5% derate | at least 0 ns | 0.125 ns | ss_n40C_1v28 and ff_n40C_1v95 | bist_flow | OpenROAD, routed |
| bist_route: violations after detailed routing | at most 0 | 0 | | bist_flow | OpenROAD |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| end_of_write_precharge: last wordline of a whole-word write, a high-byte write and a read below 0.1 vdd before pc_n falls | at least 0 ns | 0.289 ns | ff | end_of_write |
| end_of_write_latch: the same before the latches reopen | at least 0 ns | 0.308 ns | ff | end_of_write |
| end_of_write_precharge_mismatch | at least 0 ns | 0.262 ns | ff, worst of 10 samples | end_of_write |
| end_of_write_latch_mismatch | at least 0 ns | 0.281 ns | ff, worst of 10 samples | end_of_write |
| end_of_write_high_byte_precharge: wwl_hi below 0.1 vdd before pc_n falls, high byte written alone | at least 0 ns | 0.271 ns | ff, worst of 10 samples | end_of_write |
| end_of_write_high_byte_latch: the same before the latches reopen | at least 0 ns | 0.290 ns | ff, worst of 10 samples | end_of_write |
| byte_write: bits right, the masks 10, 01, 00 and 11 each written over a known word and read back | at least 80 | 80 | every corner | byte_write |
| write_after_idle: every row right after the far row is written from both write bitlines high | at least 256 | 256 | ff and fs | write_after_idle |
| read_access_cold | at most 8 ns | 5.02 ns | ss, 1.2 V, 0 C, worst of 10 samples | read_access |
| output_hold: dout holding its old value after the falling edge of a read | at least 0 ns | 0.688 ns | ff (ss and ff judged) | read_access |
| read_disturb_cold | at most 50 mV | 28.6 mV | ff, 1.8 V, 0 C | disturb |
| input_hold: bits right with inputs changing 0.2 ns after the falling edge | at least 80 | 80 | ss and ff | input_hold |
| supply_round: bits right in the round of supply_current | at least 256 | 256 | tt | rw50 |
| keeper_ratio: worst 5-sigma read current over keeper current | at least 10 | 26.2 | ff, 70 C (ff, sf and fs judged) | keeper |
| keeper_hold: RBL above the trip point, clock stopped, selected cell storing 0 | at least 0 mV | 485 mV | fs, 70 C (ff, sf and fs judged) | keeper |
| read_margin: RBL fall budget less the worst 5-sigma fall time | at least 0 ns | 0.58 ns | ss, 1.2 V, 0 C | factorial |
| cell_yield: 4-kbit yield by the Poisson formula | at least 99% | 100% | every corner | factorial |
| model_access: the model's own read access | at most 8 ns | 3.81 ns | ss, 1.2 V, 70 C | model |
| model_terms: largest error of one term of the model against the same interval on transistors | at most 15% | 3.95% | tt | model |
| standby_current: whole macro, clock stopped high, en low | at most 2 uA | 0.693 uA | ff (every corner judged) | standby |

Byte writes are judged by two benches. byte_write writes the far row's
high byte alone right after an idle with both write bitlines of every
column high, then the near row's low byte alone while the disabled byte's
write bitlines hold the inverse of what that row stores, then a write
with both enables low and a whole-word write, and reads every word back
whole. end_of_write times a whole-word write, a write of the high byte
alone (wwl_hi is the longest write wordline) and a read, so that
precharge and the latches are shown to wait for whichever wordline falls
last. Every other macro bench drives both byte enables high.

The zero-margin radii of the cell lie between 25 and 55 sigma, far
beyond the range over which the kit's mismatch model was fitted, so the
yield figure says only that no mode comes near failing at 5 sigma. The
factorial Vmin holds every mode at 4.90 sigma, where the modes tie, so it
errs high. Every margin stays positive down to 0.8 V, the lowest supply
swept, which is therefore given as a bound. The leakage figure includes the
sixteen din latches and write drivers of the column periphery, and is the
worst of three stored patterns (fifteen rows of 0 against write bitlines
left at 1 leak most). The read access is slower cold, which the project
row read_access_cold holds to the same limit. rw50 checks its addresses in
a round of its own, in which it draws 0.116 mA at tt; the supply current
comes from its second round, where every write flips its word and every
read toggles every dout bit. The standby current is 0.693 uA at ff, 0.117
at fs, 0.0094 at tt, 0.0029 at sf and 0.0026 uA at ss (the last two upper
bounds, still falling by about 0.1 nA a microsecond).

Five planted faults are each caught in these runs: `address_alias`
(addr2 fed to the decoder's addr3 input) fails function_tt with 48 bits
right, `keeper_limiter_short` (the keeper limiter 0.15 um long instead of
1.5 um) takes keeper_ratio at fs from 27.0 to 8.36,
`sense_latch_input_long` (the output latch's input pull-up in the sense
stage 2.0 um long instead of 0.2 um) carries model_access at ss, 1.2 V,
70 C from 3.81 to 8.73 ns, `array_cross_coupled_break` (one cell's q strap
cut in the layout script) fails LVS in the array's own configuration, and
`march_counter_short` (the sequencer's address counter ending at word 14)
fails bist_bench. Design failures met on the way, and the step-halving
runs behind every transient bench, are in doc/failures.rst,
doc/design_review.rst keeps every finding of the design reviews with its
run, and doc/crossings.rst records each block's bench at the crossings of
supply, temperature and process that the locked corners leave out.

The datasheet, doc/datasheet.rst, gives the ports, timing, self-test and
electrical figures with the run behind each. Its plots are drawn by
`doc/plots.py` (`make plots`) from runs recorded in doc/records/. `make
shmoo` runs the model bench at tt, ss and ff over supply, and then the
model over clock period, and writes doc/shmoo.rst and doc/shmoo.csv, pass
and fail.

## Building and testing

```
make
make test
```

`make` netlists the schematics, rewrites the generated netlists and
stimuli, draws the array into `build/layout/` (`make layout`), and runs
the main job, the typical-corner `rw50` bench, printing its figures. `make
test` is the test command: it runs the project's own tests (the sampler,
the model bench, the self-test runners, the flow script's parsing and the
plots) and the whole sign-off of both configurations, `signoff run
signoff/weyline_array.toml` and `signoff run signoff/weyline.toml`. CI
prints the time of every run and their total in CPU minutes. `make plots`
and `make shmoo` are longer records, outside CI. In a fresh clone of 31d0b14 with
an empty HOME on an 8-core machine, `make` took 5 min 43 s of wall time,
and then `.ci/run`, which calls `make test`, took 24 min 34 s (110.5
minutes of user and system time), with SIGNOFF PASS for both
configurations.

The project needs these tools on the machine: xschem, ngspice, Magic,
netgen, KLayout, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`
with its yosys and OpenROAD, Tcl, Python 3 with NumPy, pytest and
Matplotlib, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off tool, which judges every row of the specification at its corners
and the drawn array's DRC and LVS. Only a run whose last line is `SIGNOFF
PASS` is signed off. Rows, cells and faults that are not met or not built
yet are listed in `signoff/pending`. A row of the specification or of the
project (a key with a colon, such as `weyline:spec:standby_current`) holds
the verdict at `SIGNOFF OPEN` while it stands. A key with no colon is the
project's own note of a part not built; signoff prints it but it holds back
no verdict, so `SIGNOFF PASS` can stand beside it. CI prints the pending
list beside both verdicts, and the verdict covers only the rows and checks
that signoff judges. The one row listed now, `weyline_macro:spec:read_access`,
is the locked row of the drawn macro's own configuration, which is not
built yet (the periphery is not drawn), so neither configuration that CI
runs judges it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics, one block a file |
| netlist | the SPICE levels above them; `weyline.tcl` writes the array, column, wire and macro netlists |
| layout | the Magic Tcl script that draws the array, and the script that draws its pictures |
| benches | ngspice testbenches, with `stimulus.tcl`, which writes their input waveforms into `benches/stimulus`, and the self-test's Icarus testbenches and runners in `benches/bist` |
| weyline_yield | the factorial yield sampler |
| model | the real-number SystemVerilog model, and the shmoo script |
| weyline_model | the model bench: block simulations, the transistors' read access, and the model's run in Icarus |
| rtl | the March C- self-test sequencer |
| flow | the sequencer's OpenROAD flow script, configuration and constraints |
| tests | the project's tests, their inputs, and planted faults |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| doc | datasheet, shmoo, design review, design failures, crossing runs, plots and their records, pictures of the layout |
