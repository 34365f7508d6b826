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
A replica row, built from the gates of a real row and loaded like a write
wordline, holds precharge and the latches off until every wordline is
down.

```
            clk  en  we  addr[3:0]                 din[15:0]
             |    |   |      |                         |
        +---------+   |  +-----------+        +--------------------+
        | control |---+--| latches   |        | latches, write     |
        | replica |      | predecode |        | drivers, precharge |
        +---------+      +-----------+        +--------------------+
          pc_n, le_n,      | 16 row drivers           | wbl, wblb (16 pairs)
          wl_en, rd_en,    |   rwl[15:0] wwl[15:0]    |
          wd_en            |                          |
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
| addr[3:0] | in | word address (addr0 to addr3 in the netlist) |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, valid after the read access time and held through write and idle cycles |
| vdd, vss | supply | 1.2 V to 1.8 V |

en, we, addr and din are captured at the falling clock edge. A 1 read
after a 1 drives dout low for a moment before the read bitline falls,
because the output latch opens first.

## Results

Every figure below comes from the whole sign-off run, `signoff run
signoff/weyline.toml`, on the schematic netlists with estimated wire
loads. Nothing is drawn or extracted yet, so the rows that the
specification judges on an extracted column are judged here on the
schematic, and the real-number model does not exist yet. Corners are tt
(1.8 V, 25 C), ss (1.2 V, 0 C), ff (1.8 V, 70 C), sf (1.2 V, 0 C) and fs
(1.2 V, 70 C); a row's own supply or temperature overrides them where
shown.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| function_tt: bits right, alternating writes and reads at 50 MHz | at least 256 | 256 | tt | rw50 | schematic |
| checkerboard: bits right, checkerboard and inverse at 25 MHz | at least 512 | 512 | every corner | checkerboard | schematic |
| read_access | at most 8 ns | 3.74 ns | ss, 1.2 V, 70 C, worst of 10 mismatch samples | read_access | schematic |
| read_disturb: stored-node move during a read | at most 50 mV | 35.2 mV | ff | disturb | schematic |
| hold_margin at 5 sigma | at least 200 mV | 337.9 mV | sf, 1.2 V, 0 C | factorial | schematic |
| write_margin at 5 sigma | at least 100 mV | 310.2 mV | fs, 1.2 V, 0 C | factorial | schematic |
| leakage: array and bitline periphery | at most 2 uA | 0.83 uA | ff | leakage | schematic |
| supply_current at 50 MHz | at most 0.5 mA | 0.101 mA | tt | rw50 | schematic |
| vmin (stretch): supply for 99% yield of 4 kbit | at most 1.0 V | 0.893 V | tt | vmin | schematic |
| model_agreement | at most 15% | not built | tt | | model |
| March self-test rows | | not built | | | |

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| end_of_write_precharge: last WWL below 0.1 vdd before pc_n falls | at least 0 ns | 0.26 ns | ff | end_of_write |
| end_of_write_latch: last WWL below 0.1 vdd before the latches reopen | at least 0 ns | 0.28 ns | ff | end_of_write |
| input_hold: bits right with inputs changing 0.2 ns after the falling edge | at least 80 | 80 | ss and ff | input_hold |
| keeper_ratio: 5-sigma read current over keeper current | at least 10 | 27.0 | fs | keeper |
| keeper_hold: RBL above the trip point, clock stopped, 16 cells leaking | at least 0 mV | 685 mV | sf, 70 C | keeper |
| read_margin: RBL fall budget less the worst 5-sigma fall time | at least 0 ns | 1.02 ns | ss, 1.2 V, 70 C | factorial |
| cell_yield: 4-kbit yield by the Poisson formula | at least 99% | 100% | every corner | factorial |

The zero-margin radii of the cell lie between 25 and 55 sigma, far
beyond the range over which the kit's mismatch model was fitted, so the
yield figure says only that no mode comes near failing at 5 sigma. The
leakage figure includes the sixteen din latches of the column
periphery. Read access at ss is slower cold than at the 70 C that the
row names (4.34 ns at 1.2 V, 0 C without mismatch, from `signoff sim
signoff/weyline.toml read_access --corner ss --samples 0`).

## Building and testing

`make` netlists the schematics, rewrites the generated netlists and
stimuli, and runs the main job, the typical-corner `rw50` bench, printing
its figures. `make test` is the test command: it runs the sampler's tests
and the whole sign-off, `signoff run signoff/weyline.toml`.

The project needs these tools on the machine: xschem, ngspice, Tcl,
Python 3 with NumPy and pytest, GNU make, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool, which judges every row of
the specification at its corners. Only a run whose last line is
`SIGNOFF PASS` is signed off. Rows, cells and faults that are not met or
not built yet are listed in `signoff/pending`, and while any stands the
verdict is at best `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics, one block a file |
| netlist | the SPICE levels above them; `weyline.tcl` writes the array, column, wire and macro netlists |
| benches | ngspice testbenches; `stimulus.tcl` writes their input waveforms into `benches/stimulus` |
| weyline_yield | the factorial yield sampler |
| tests | the sampler's tests, their inputs, and planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design failures |
