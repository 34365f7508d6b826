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

RESULTS_TABLE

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
