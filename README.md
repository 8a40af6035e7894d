# Andret

Andret is a 256-bit embedded DRAM macro for IHP SG13G2, organised as 16 words of 16 bits. It is the calibration and
event buffer of an automotive sensor-interface chip and runs from −40 to 125 °C, VDD 1.08 to 1.32 V and VPP 3.0 to
3.6 V, with a 50 MHz clock.

## 1 Design

Each bit is a three-transistor gain cell. A thick-oxide write transistor (sg13_hv_nmos) connects the write bitline
WBL to the storage node SN, which is the gate of an sg13_lv_nmos read transistor. A read-select device connects the
read transistor to the read bitline RBL, which a PMOS precharges to VDD. A stored one discharges RBL, and a clocked
StrongARM sense amplifier compares RBL against VREF, so a read does not disturb the cell. The write wordline is
level-shifted to VPP, so the write transistor passes a full core-level one and leaks little when hot. The price is
a coupling step on SN when the write wordline falls by VPP. A kit MIM capacitor is placed over each cell to hold SN
against the read transistor's gate current.

```
   A[3:0] D[15:0] WE RE   CLK                             SAE        VREF
        |                  |                               |           |
   +----v-------------+ +--v-------------------------+     |           |
   | input registers  |>| control: strobe replica,   |<----+           |
   +--+---------+-----+ | RDEN WREN PCHB WDEN SAEG   |                 |
      |A        |D,WE   +----------------------------+                 |
   +--v--------+ |    +---------------------------------------------+  |
   | 2 x 2:4   | |    | 16 x 16 cells   RWL[r] (VDD)  WWL[r] (VPP)  |  |
   | predecode | |    |                 WBL[c]        RBL[c]        |  |
   +--+--------+ |    +------^--------------^-----------+-----------+  |
      | PA PB    |           |              |           |              |
   +--v--------------+  write driver x16  precharge x16 |              |
   | 16 rows: NAND3, |       ^                     sense amp x16 <-----+ (local MIM per column)
   | INV, level shift|       D                          |
   +-----------------+                                Q[15:0]
```

Inputs are captured at CLK rise. The control block delays CLK through a replica of the register and predecoder
path before it opens a wordline, so no row sees a stale address. The read wordline is high during the high clock
phase, and the bitlines are precharged during the low phase. The external SAE is gated with the registered read
(RE and not WE), so only a read cycle fires the sense amplifiers, and an SR latch holds Q through write and idle
cycles. Every sense amplifier takes VREF through an always-on PMOS of about 20 kΩ onto a local 3.0 × 3.0 µm MIM (about 14 fF by the kit's capacitance per area), which keeps the
kickback of 16 amplifiers off the shared line. The write drivers are enabled while the strobe is high or the clock is
low, so they release WBL at every CLK rise and hold it through a stopped clock. Each data bit is a master latch closed
at CLK rise and a slave latch that opens only once the driven WDEN line has fallen, so a driver's data never moves
while it drives. Both are the project's own latch (`andret_data_latch`, 10 transistors on enable pairs shared by the 16
bits, against 18 in the kit's latch with its own enable buffers). WBL floats outside write cycles and keeps the last written data while the clock is stopped.

With SELF_TIMED high, the sense amplifiers are fired by a replica column in place of the SAE pin. The replica sits at
the far end of the wordlines, and two of its 16 cells, with their read transistors held on, discharge a replica
bitline that a skewed inverter watches. The choice is made inside the SAE gate itself (an AND-OR in place of the
NAND2), so the SAE pin's path keeps its delay. SELF_TIMED is registered at CLK rise, and the replica's wordline is
gated by it, so the replica stays idle in the SAE-pin mode. Section 3.3 of `doc/datasheet.rst` gives the timing of
both modes at every corner.

The ports are listed in the following table.

| Port    | Direction | Function                                                               |
|---------|-----------|------------------------------------------------------------------------|
| CLK     | input     | clock, high phase accesses, low phase precharges                       |
| A[3:0]  | input     | word address, registered at CLK rise                                   |
| D[15:0] | input     | write data, registered at CLK rise                                     |
| WE      | input     | write enable, registered, has priority over RE                         |
| RE      | input     | read enable, registered                                                |
| SAE     | input     | sense-enable phase, 3 ns after CLK rise at every corner                |
| SELF_TIMED | input  | sense-enable source, registered, low for SAE and high for the replica column |
| VREF    | input     | sense reference, VDD − 150 mV through 1 kΩ                             |
| Q[15:0] | output    | read data, latched at SAE, unchanged by write and idle cycles          |
| VDD     | supply    | core, 1.08 to 1.32 V                                                   |
| VPP     | supply    | write wordline, 3.0 to 3.6 V                                           |
| VSS     | ground    | substrate and wells                                                    |

The blocks are one SPICE subcircuit each in `cells/`. The storage node is a port of `andret_bitcell` and the sense
amplifier's local reference a port of `andret_sense_amp`, so both are named nets of the column (`sn0` to `sn15`,
`vrefl`) that benches can probe in the extracted netlist. `andret_array` (everything but the control block),
`andret_macro` (the array and the control block) and `andret_slice` are generated by `scripts/netlists.tcl`, and most testbench decks in `benches/` are generated by `benches/decks.tcl`. The generated
files are committed beside their generators, and CI regenerates them and fails if they differ.

## 2 Layout

The whole array is drawn by `layout/array_layout.py` (KLayout's Python with the kit's PCells) into
`build/layout/andret_array.gds`, by abutment and straps with no router, and `layout/lef.py` writes its LEF abstract
from that GDS. Each block is drawn by a script of its own and checked alone before the array steps it.

The following table lists the drawn blocks, with the bounding boxes of the GDS drawn by the CI run of section 3.

| Block               | Drawn by                 | Size (µm)       | Contents                                                    |
|---------------------|--------------------------|-----------------|-------------------------------------------------------------|
| bit cell            | `layout/column.py`       | 3.24 × 4.08     | MW, MR, MS, the 1.8 × 2.2 µm MIM with SN on its bottom plate |
| andret_column_core  | `layout/column.py`       | 3.24 × 76.03    | 16 cells, precharge above, write driver below               |
| andret_sense_pair   | `layout/sense_tier.py`   | 6.48 × 60.78    | two sense amplifiers in two tiers over a column pair        |
| andret_rows         | `layout/row_pair.py`     | 49.02 × 65.86   | 8 bands of two rows side by side, buses on Metal5 over them |
| andret_replica      | `layout/replica.py`      | 3.24 × 82.14    | replica column, its half driver and detector above it       |
| andret_predecoder   | `layout/predecoder.py`   | 23.38 × 6.22    | one 2-to-4 predecoder, two in the array                     |
| andret_array        | `layout/array_layout.py` | 104.10 × 136.81 | 16 columns, replica, 16 rows, predecoders                   |

Each storage node is a Metal5 island, the bottom plate of its cell's MIM, and the top plates are joined in one VSS
sheet on TopMetal1. A Metal4 VSS shield lies over each cell's wordlines, and a grounded Metal5 strip runs between the
islands of neighbouring rows. Without that strip, writing both neighbours of a held zero to one lifted it by 155 mV;
with it the lift is 6.4 mV (design runs at tt on the extracted column), at the cost of 0.44 µm of cell height (`doc/failures.rst`, note 25). Cells are stepped
in mirrored pairs that share their bitline contacts and substrate ties, and columns abut unmirrored at 3.24 µm.

The sense amplifiers stand in two tiers over each pair of columns, 6.48 µm wide with their n-wells and tap rails
running to both edges, so neighbouring pairs share them and the kit's NBL.b holds. The right column's RBL passes the
lower amplifier on its axis, so an odd column's RBL carries about 6 fF more wire than an even one's. The slice's drawn
column has its amplifier straight above its core, as an even column has, so the margin rows measure the lighter
bitline. Design runs of the slice on the circuits of commit 2c80f85 (column extracted, not kept), with 6 fF added to
its RBL, read every bit right and moved access time and window by under 0.01 ns, and the worst input, a zero's, grew:
99.9 to 127.2 mV in the read bench at ss_cold and −40 °C, 133.6 to 173.2 mV at ff_hot, and 136.8 to 166.8 mV in the
retention bench at ff_hot after 10 µs. A heavier RBL falls less before the strobe while it holds a zero, and a one's
input stayed above 700 mV. The lighter bitline is thus the worse one for these rows at these corners; the odd columns
themselves are read only in the pattern and array-alone benches. The amplifier's input pair is a cross-coupled common
centroid with dummies, and RBL and VREFL carry the same wiring capacitance (4.874 and 4.869 fF in signoff's extraction
of the amplifier alone, note 27). The row buses stand about 1 µm apart and the sense enable runs on one track on the
amplifier's axis, which keeps the switched wire load within the power limit (note 30). A row is two cell heights tall,
so the two rows of a pair stand side by side, the outer row's wordlines crossing the inner row on Metal4 (note 26).
The control block stays schematic, and its place is the free corner above the predecoders, beside the sense tier (46.8
× 48.4 µm, against the 1,890 µm² estimated for it at a placement density of 0.7).

`signoff/array.toml` holds the array with the kit's DRC deck, LVS, extraction, the LEF check, one row on the array
alone (two words of opposite data written and read at tt, ss_cold and ff_hot) and the project's kit-rule figures
from `layout/rules.py` (LU.b and wide-metal spacing). `signoff/slice.toml` holds `andret_column` (a core with one
amplifier above it) and `andret_row` for the slice's benches. The array is shown below (`layout/picture.py`, from the
GDS drawn by the same script as the CI run of section 3), the row stack on the left, the predecoders above it and the
two-tier sense block above the columns.

![drawn array](doc/array_layout.png)

The array's area and the comparisons are given in the following table, from signoff's `andret_array.area_um2` in the
CI run of section 3. The kit's smallest SRAM macro is RM_IHPSG13_1P_256x8_c3 (236.8 × 74.1 µm in its LEF, 2,048 bits).

| Layout                                         | Area (µm²) | Bits  | µm² a bit |
|------------------------------------------------|------------|-------|-----------|
| andret_array, drawn (macro with its control)   | 14,242     | 256   | 55.6      |
| latch array of the kit's smallest latch        | 14,515     | 256   | 56.7      |
| kit's smallest SRAM macro                      | 17,547     | 2,048 | 8.6       |

At 16 words the periphery dominates, and the cells take 3,380 µm² of the array. The macro is 2% below the latch
array, which is the area goal of `signoff/array.toml`. The first floor plan was 15,986 µm² (note 29).

Every bench that instantiates `andret_array`, `andret_column`, `andret_row`, `andret_replica`, `andret_predecoder` or
`andret_sense_amp` simulates its netlist extracted by signoff (capacitance only). The pattern, power and powerup
benches simulate the macro as the extracted array and the schematic control block, with estimated wires between the
two. What stays schematic in the slice's benches is the control block, the slice's 15 load columns (row-0 cells,
precharges and write drivers, with extracted amplifiers) and the estimated wires between drawn blocks.

## 3 Results

Every figure below was made by one run of `.ci/run` in a fresh clone of commit f5ccce1 on 2026-12-26, with HOME
empty: `make check`, then `signoff run` on `signoff/andret.toml`, `signoff/array.toml` and `signoff/slice.toml` side
by side. It ended SIGNOFF PASS for all three, with 200 passed and 0 failed. It took 216.4 CPU-minutes and 29 min 5 s on 8 cores, against the plan's 210
CPU-minutes and 30 minutes. The pattern, power and powerup benches simulated the macro as the
drawn array extracted by signoff (capacitance only) and the schematic control block, with estimated wires between
the two. The read, write, retention, mismatch, spread and model benches simulated the slice, whose column, rows,
replica, predecoders and sense amplifiers were extracted from their own drawn layouts. The amplifier's offset comes
from the extracted amplifier alone, and the model rows from the model with tables from the extracted column. The
rows are listed in the following table, and every row at every corner, with its margin, is in section 4 of
`doc/datasheet.rst`. The rows from `sense_window` on are the project's own.

| Row                  | Limit          | Figure                                  | Corner                               |
|----------------------|----------------|-----------------------------------------|--------------------------------------|
| pattern_typical      | 0 bit errors   | 0 of 1392 bits | tt |
| pattern              | 0 bit errors   | 0, 0, 0, 0, 0 of 1392 bits | tt, ss_cold, ff_hot, sf_cold, fs_hot |
| retention            | 0 read errors  | 0 | ff_hot, 10 µs |
| retention_40us       | 0 read errors  | 0 (stretch) | ff_hot, 40 µs |
| read_access          | ≤ 4 ns         | 2.47 ns (2.46 ns at 125 °C) | ss_cold, −40 °C |
| read_access_stretch  | ≤ 2.5 ns       | 2.47 ns (stretch) | ss_cold, −40 °C |
| write_one_settle     | ≤ 60 mV        | 0.004 mV | ss_cold |
| column_mismatch      | 0 read errors  | 0 and 0 in 30 samples each | ff_hot, ss_cold |
| power                | ≤ 200 µW       | 190.5 µW (172.9 VDD, 17.6 VPP); 47.4 µW with refresh only | tt, SAE-pin mode |
| model_droop          | ≤ 25 mV        | 0.236 mV (worst) | every corner, model against extracted column |
| refresh_bench        | 0 errors       | 0 | model, Icarus |
| refresh_reset        | 0 unknown outputs | 0 | Icarus |
| flow_slack_slow      | ≥ 0 ns         | 0.370 ns | slow library, 5% derate |
| flow_slack_fast      | ≥ 0 ns         | 0.112 ns | fast library, 5% derate |
| flow_violations      | 0              | 0 | routed controller |
| sense_window         | ≥ 1.5 ns       | 1.85 ns | ss_cold, −40 and 125 °C |
| sense_window_long    | ≤ 2.6 ns       | 2.49 ns | tt, ff_hot, sf_cold, fs_hot |
| strobe_ratio (_slow) | ≥ 1.3          | 1.62 (worst) | every corner |
| wbl_release (_slow)  | ≤ 50 mV        | 32.9 mV (worst) | every corner |
| sense_input (_slow)  | ≥ 59 mV        | 99.9 mV (worst) | every corner |
| sense_offset         | within ±29 mV  | −25.0 to +21.1 mV (3σ about the mean, 30 samples) | tt, extracted amplifier |
| sense_input_hold     | ≥ 59 mV        | 136.8 mV | ff_hot, 10 µs |
| zero_kick            | ≥ 50 mV        | 174.5 mV | ff_hot, 10 µs |
| powerup_wordlines    | ≤ 100 mV       | 13.0 mV (worst) | tt, ss_cold, both orders, from the first clock with both supplies up |
| powerup_access       | 0 read errors  | 0 | tt, ss_cold, both orders |
| refresh_margin       | ≥ 0 µs         | 0.4 µs | ff_hot, fs_hot, model |
| wwl_unselected       | ≤ 250 mV       | 160.1 mV (worst) | every corner, ff_hot worst |
| data_setup           | ≤ 0.5 ns       | −0.0025 ns (worst) | ss_cold, ff_hot, schematic |
| data_hold            | ≤ 0.5 ns       | 0.151 ns (worst) | ss_cold, ff_hot, schematic |
| selftimed_read (_slow) | 0 read errors | 0 | every corner, ss_cold at −40 and 125 °C |
| selftimed_input (_slow) | ≥ 59 mV     | 101.8 mV (worst) | every corner, ss_cold at −40 and 125 °C |
| selftimed_clk_to_q   | ≤ 3.0 ns       | 1.79 ns (1.30 ns at ff_hot) | tt, ff_hot |
| selftimed_spread     | ≥ 59 mV        | 110.3 mV (137.8 mV at ff_hot) | ss_cold, ff_hot |
| selftimed_power      | ≤ 200 µW       | 194.3 µW | tt, self-timed mode |
| array_reads          | 0 read errors  | 0 | tt, ss_cold, ff_hot, drawn array alone |
| column_reads         | 0 read errors  | 0 | tt, ss_cold, ff_hot |
| column_input         | ≥ 59 mV        | 104.3 mV (worst) | tt, ss_cold, ff_hot |
| row_wwl_rise         | ≤ 1 ns         | 0.30 ns (worst) | tt, ss_cold, ff_hot |
| kit_rule_latchup     | ≤ 20 µm        | 13.52 µm (array and column), 3.21 µm (row) | drawn GDS |
| kit_rule_wide_metal  | 0 violations   | 0 | drawn GDS |

The drawn array, column and row have no DRC error in the kit's deck and match their schematics in LVS, and the
array's LEF passes signoff's check. The array's area is 14,242 µm², within the goal of 14,300 µm² set from its
tiles and below the latch array's 14,515 µm². The three planted faults of `signoff/andret.toml`
(`row_driver_on_vdd`, `mw_thin_oxide`, `row_counter_wraps`) and the layout fault of `signoff/slice.toml` and
`signoff/array.toml` (`turned_bit_cell`) were each caught by the check they name. The benches also print the
figures behind the review's findings, given in the following table from the same run.

| Figure                                   | Value      | Corner          | Bench      |
|------------------------------------------|------------|-----------------|------------|
| highest unselected RWL                   | 74 mV | ff_hot (worst) | pattern |
| highest unselected WWL                   | 160 mV | ff_hot (worst) | pattern |
| VREF sag at SAE                          | 167 mV | ff_hot (worst) | pattern |
| one's droop over a 10 µs hold            | 60.2 mV | ff_hot | retention |
| zero's rise over a 10 µs hold            | 48.2 mV | ff_hot | retention |
| zero's peak SN while RWL is high         | 7.0 mV | ff_hot, 10 µs | retention |
| MR's threshold (100 nA × W/L, VDS = VDD) | 232 mV | ff_hot | retention |
| one's droop over a 40 µs hold            | 179 mV | ff_hot | retention |
| CLK 50% to Q 50%, SAE-pin mode           | 3.40 to 3.93 ns | ff_hot to ss_cold, −40 °C | read |
| CLK 50% to Q 50%, self-timed             | 1.30 to 2.90 ns | ff_hot to ss_cold, −40 °C | read |
| worst zero margin at SAEG                | 114 mV | ff_hot, SAE-pin mode | read |
| worst column input differential, 30 samples | 133.4 mV (102.9 mV) | ff_hot (ss_cold) | column_mc |
| replica's RDEN-to-DONE spread (σ), 30 samples | 2.1 ps (7.9 ps) | ff_hot (ss_cold) | spread |
| C_SN at 0 V and at 1.2 V                 | 10.03 and 10.23 fF | tt | model (extracted column) |
| WWL-fall step on a one and on a zero     | −80.8 and −78.4 mV | tt | model (extracted column) |
| neighbour coupling, same pair and across | 0.10% and 0.40% of C_SN | tt | model (extracted column) |

The bit cell's storage node is 10.0 to 10.2 fF, against 9.3 to 9.5 fF in the earlier layout, because the grounded
Metal5 strips and the Metal4 shield add to the MIM. Writing a neighbour moves a held node by 0.1 to 0.4% of the
neighbour's swing, against 3.5% in the earlier layout, so the model's coupling table is all but empty. The unselected
WWL peak comes in each row's own read as its RWL rises, through the 0.43 µm between the two lines on Metal3, and it
costs a stored one about 5 µV a read through MW's leakage (`doc/failures.rst`, note 16).

The self-timed mode reads correctly at every corner and gives 1.0 to 2.1 ns less CLK to Q than the SAE-pin mode. At
the power bench's pattern it draws 194.3 µW against the SAE-pin mode's 190.5 µW, the difference being mostly the
replica's wordline, bitline and DONE, which swing on every read. The drawn array first took the macro to 202.0 and
206.2 µW (`signoff run` in a fresh clone of e253b92, extracted array), until the row buses were spread and the sense enable moved onto one track (note 30). The read deck prints
the self-timed reads' input differentials but not their margins at SAEG.

The CPU time of each bench in that run is given in the following table, as the sum of the wall times of its
single-thread runs (from each run's folder file times), against the plan's budget for one run. The three
configurations ran side by side on the 8 cores, so a run's wall time may exceed its CPU time where more than 8 ran
at once.

| Bench      | Runs | Each (min) | All (min) | Budget each (min) |
|------------|------|------------|-----------|-------------------|
| pattern    |    5 |      24.24 |     121.2 |                20 |
| power      |    1 |       6.01 |       6.0 |                 4 |
| retention  |    2 |       6.09 |      12.2 |                 6 |
| read       |    6 |       2.79 |      16.7 |                 2 |
| write      |    1 |       0.87 |       0.9 |                 2 |
| powerup    |    4 |       1.50 |       6.0 |                 1 |
| column_mc  |   60 |       0.60 |      35.8 |               0.4 |
| spread     |    2 |       1.49 |       3.0 |               2.5 |
| sa_offset  |   30 |       0.06 |       1.7 |                   |
| setup      |    2 |       0.36 |       0.7 |                   |
| model      |    5 |       1.24 |       6.2 |                 3 |
| refresh    |    1 |       0.23 |       0.2 |                   |
| flow       |    1 |       1.07 |       1.1 |                   |
| array_alone (array) | 3 | 1.80 |     5.4 |                   |
| rules (array) |   1 |       0.66 |       0.7 |                   |
| column_alone (slice) | 3 | 0.77 |     2.3 |                   |
| row_alone (slice) |  3 |       0.40 |       1.2 |                   |

The run is within the plan's 30 minutes but 6.4 CPU-minutes over its 210 CPU-minutes, which stands in
`signoff/pending` as `bench_budgets` with the benches above their own budget. Every fresh-clone run of the present
circuits is given in the following table. All eight passed (200 passed, 0 failed, SIGNOFF PASS for andret, array and
slice), and those of 76b86a2 and fcd33e3 wrote the same `values.csv` in every configuration.

| Commit  | Change against the row above                              | CPU (min) | Wall        |
|---------|-----------------------------------------------------------|-----------|-------------|
| f5ccce1 | (first run of these circuits, CI of record)               |     216.4 | 29 min 5 s  |
| edbd506 | documents only                                            |     226.5 | 30 min 26 s |
| 6794879 | layout scripts drawing the same geometry (checked by XOR) |     256.8 | 34 min 13 s |
| 4d16ab5 | a comment in the row netlist, documents                   |     315.0 | 42 min 26 s |
| 76b86a2 | documents only                                            |     298.3 | 40 min 20 s |
| fcd33e3 | KLU on the slice, drawn-array and drawn-column decks      |     277.2 | 37 min 12 s |
| ddc3fd2 | documents only                                            |     379.4 | 51 min 6 s  |
| 2fa6935 | documents and the pending list only                       |     371.4 | 49 min 53 s |

The same circuits thus took 216 to 379 CPU-minutes on this machine. In the run of 4d16ab5 each of the five pattern
runs took 33 to 35 minutes, and in that of ddc3fd2 40 to 44, against 24 in that of f5ccce1 (from the runs' folder file
times), so most of the spread is the machine's. Between the runs of 76b86a2 and fcd33e3, made on the same day, KLU
took the read bench from 23.6 to 18.9 CPU-minutes, retention from 19.6 to 14.5, array_alone from 9.1 to 4.5 and
column_alone from 3.8 to 2.9, while the pattern bench, whose deck did not change, went from 163.3 to 155.1. Against
the CI run of commit 1a5d93c (199.9 CPU-minutes, 26 min 50 s, on the earlier layout) the drawn array added the array
configuration (about 7 CPU-minutes with its checks), the powerup bench's move from the slice to the whole macro (1.7
CPU-minutes more), and about 5% on the pattern bench and 10% on the mismatch bench, whose 14 load amplifiers are now
extracted. A 1 ns step limit on the pattern deck in place of its 0.5 ns was run at all five corners (design runs on
the circuits of commit d8a04c2) and stopped by hand at 22.5 CPU-minutes a run, unfinished, against 23.7 for the whole
tt run at 0.5 ns. It saves at most 5%, so it was not taken, because the deck's step history has stopped it before
(`doc/failures.rst`, note 9). No two-core run was made of the present tree. At 216.4 CPU-minutes it needs at least 108
minutes against CI's 120, at 277.2 at least 139, and at 379.4 at least 190.

The sense amplifier's offset is untrimmed. The range crossings were run outside CI, on the circuits of commit 0549715
(before the self-timed mode and the drawn array), and are recorded in `doc/crossings.rst`; none failed.

## 4 Model and refresh

`model/andret_macro.sv` is a real-number SystemVerilog model of the macro with its ports, except SELF_TIMED: it models
the SAE-pin mode only. Each storage node is a real,
stepped by dV/dt = −(I_MW(SN, WBL) + I_G(SN)) / C_SN(SN) from tables against SN, every 10 ns in the 10 µs holds and every 50 ns in the retention search. A write sets the row to
the corner's written level plus its WWL-fall step, and moves the cells beside it and the rest of its column by the
coupling that the extracted column shows. A read resolves Q against the corner's two read thresholds after the
corner's CLK-to-Q time, and a level between them reads as X. Every number comes from a table file that the model bench
(`benches/model.tcl`) writes at each corner from short runs of the extracted column. The bench then holds a one and a
zero for 10 µs with WBL opposite in the model (Icarus) and on the extracted column (ngspice), and prints the
difference of their droops (row `model_droop`). It also prints the model's retention with the write transistor's
leakage at 3σ of the kit's mismatch, and the margin min(retention / 2, 10 µs) − P, which the own row
`refresh_margin` holds at 0 or more at the hot corners. The 10 µs is the longest hold that the transistor rows cover
(`retention` and `column_mismatch` at ff_hot, extracted), because the model's retention search stops at 200 µs and
would otherwise pass any period up to 100 µs. `model/tables_tt.txt` is written by `make tables` from the bench's tt run.

`rtl/andret_refresh.sv` sits between the user and the macro on the same clock. Its period P is `PERIOD = 480`
cycles, 9.6 µs at 50 MHz, so a row falls due every 30 cycles, on a free-running timer. A due refresh takes two
consecutive cycles, a read of the row and its write-back with the macro's Q through the controller's multiplexer,
while `ready` is low. A user request waits at most two cycles, and 2 cycles in 30 (6.7%) go to refresh. User read
data is held in `user_q`, which a refresh read never changes. Every row is written back exactly P apart whatever
the user does, which is below the 10 µs hold that the retention and mismatch rows cover.

PERIOD is checked when the controller is elaborated. It must be a multiple of the 16 rows, give each row at least
3 cycles (a read, a write-back and one user cycle), and PERIOD × 20 ns must be at most 10 µs. Any other value stops
elaboration with an error, so the longest period is 496 cycles (9.92 µs) and the shortest 48.

The controller has two asynchronous resets, active low, listed in the following table.

| Port    | Clears                                          | Refresh during the reset            |
|---------|-------------------------------------------------|-------------------------------------|
| `por_n` | the refresh schedule (timer and row) and the user side | stopped, and restarted at row 0 |
| `rst_n` | the user side only (`user_q` and a read in flight) | goes on, with `ready` low        |

`por_n` is asserted once, at power-up, while the macro holds no data. A restart of the schedule leaves the rows
behind the restart point up to twice P without a write-back, so `por_n` must never be used to reset a running
system that keeps its data. `rst_n` is the reset for that. The two may be asserted and released in either order.
The user must present a request and hold it until `ready` is high at a rising edge. A request presented while
`ready` is low, in a refresh cycle or in a reset, is not taken and must be presented again.

A stopped clock stops refresh too, and lengthens the interval of every row by the length of the stop. The clock may
therefore stop for at most 10 µs − P, 0.4 µs (20 cycles), where 10 µs is the hold of the `retention` row (ff_hot,
extracted), the longest that a transistor row covers. A longer stop relies on the model's retention alone (at least
200 µs at every corner with the 3σ leakage, the longest hold the bench searches; model, CI run of section 3), which no
transistor row covers, so the data should be written again after it.

The controller has a self-checking testbench around the model in Icarus (`tb/refresh_tb.sv`: seeded random traffic
over more than three periods, every user read checked against a reference memory, every row's write-back interval
checked to be exactly P, and a user write asked for between a refresh read and its write-back). User resets fall in
each phase of a refresh (the read, the write-back and a user cycle), within one cycle, across one rising edge (from a
read into its write-back) and across three, with a write presented that the macro must never see. Two power-on resets
release `por_n` and `rst_n` in either order. The model's leakage is scaled in that bench so that a zero left for
1.75 P reads wrongly, so a missed refresh loses data that the bench sees. A reset test fails on any unknown output,
with `por_n` alone, both resets, and `rst_n` alone while refresh runs. `tests/period.test` elaborates PERIOD = 512,
500, 32 and 16, each of which must fail, and 480, 496 and 48, which must pass.

`flow/run.tcl` takes the controller through the kit's stock OpenROAD flow on ihp-sg13g2 with the slow and fast
libraries and a 5% derate, with the macro's clock to Q, multiplexer and input setup constrained as one path. The hold
at the macro's inputs is the slow library's worst register hold (0.31 ns) plus the macro's own clock path to its
input registers and latches, rounded up to 0.1 ns. The script times that path with OpenSTA at the slow library
before each run (`flow/macro_clock.tcl`). It gave 0.224 ns, so a hold of 0.6 ns, and slacks of 0.370 ns (slow) and
0.112 ns (fast) with `por_n` added, in a design run of the flow bench on commit 126adca (1.2 CPU-minutes).

## 5 Building and testing

The project needs these tools on PATH: `signoff` (the sign-off command, installed with the machine), ngspice 45 with
the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, the Python named by `$PYTHON_EXE` with the
`klayout` module, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, `tclsh` with tcltest, `make` and `git`. `.ci/run` installs Tcl and make when they are missing, and
checks for the rest. `make plots`, outside CI, also needs gnuplot (Debian `gnuplot-nox`).

The commands are listed in the following table.

| Command          | What it does                                                                        |
|------------------|-------------------------------------------------------------------------------------|
| `make pattern`   | main job, the pattern bench on the whole macro at typical                           |
| `make check`     | test command: draws every block and the array, writes the array's LEF, regenerates netlists and decks, runs `tests/`, then `signoff run` on every configuration in `signoff/` (`andret`, `array`, `slice`), side by side, each log printed whole once all have ended, then the checks that did not pass and the verdicts |
| `make crossings` | outside CI: each block's shortest bench at the range crossings of `benches/crossings.toml`, logs in `build/crossings/` |
| `make logic`     | the refresh controller's reset test and self-checking bench in Icarus, then its OpenROAD flow |
| `make tables`    | the model bench at tt, and its table file copied to `model/tables_tt.txt` for the controller's bench |
| `klayout -zz -r layout/picture.py` | outside CI: renders the drawn array to `doc/array_layout.png` |
| `make plots`     | outside CI: reruns the write and read benches at ss_cold and the model bench at ff_hot, and draws the datasheet's plots into `doc/` |

Only a run whose last line is SIGNOFF PASS is signed off. A failing item of signoff's own that is listed in
`signoff/pending` (a key such as `andret:spec:ROW`) turns the last line into SIGNOFF OPEN. The project's own open
items stand in the same file under keys with no colon. signoff does not judge them, so they leave
the last line as it is, and `.ci/run` prints the whole list.
