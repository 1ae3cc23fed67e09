# isasram16x16 datasheet

isasram16x16 is a single-port synchronous SRAM of 16 words by 16 bits (256 bits) on IHP SG13G2.
It is built from 6T cells and sg13_lv devices only, and runs from one supply of 1.2 V nominal,
over 1.08 V to 1.32 V and -40 C to 125 C. Every access starts at the rising edge of CLK. The
wordline pulse is timed by a replica bitline. Three replica cells that hold a 0 discharge the dummy
bitline RBL while the selected row discharges the data bitlines, and a detector on RBL ends the
wordline and fires sense enable (SAE). There is no column multiplexer, so each of the 16 columns
holds one bit of every word and has its own precharge, write driver and latch-type sense
amplifier. The macro has no trim, and every figure below is untrimmed.

Every figure comes from ngspice on the kit's models. The whole-macro figures are taken with the
extracted layout of the data column (wiring capacitance only) in all 16 columns and the other
blocks as schematics with estimated wire loads. The cell margins are taken on the bitcell's
schematic alone. The runs that made the figures are listed under [Runs](#runs), and each table
names its run.

## Ports

| Port | Direction | Capacitance at tt (fF) | Description |
|---|---|---|---|
| CLK | input | 8.41 | every access starts at its rising edge |
| CS | input | 2.48 | high selects the macro for the cycle |
| WE | input | 2.48 | high writes D, low reads into Q |
| A[3:0] | input | 2.48 each | word address |
| D[15:0] | input | 2.48 each | write data |
| Q[15:0] | output | | read data, held until the next read |
| VDD | supply | | 1.2 V nominal, cells and periphery |
| VSS | ground | | substrate |

The capacitance of a pin is the charge that it draws over a full swing from a kit
`sg13g2_buf_2`, divided by the swing, taking the larger of the rising and the falling swing
(`pins` run at tt, with CS low so that no access starts; the column at ss was not rerun on this
design). CLK drives one clock buffer in the control, whose output clocks all 22 input registers
and the pulse generator, and about 2 fF of wire. Driven by a `sg13g2_buf_2`, the rising CLK edge
at the pin takes 39 ps at tt from 10% to 90% of the supply. Each of the other inputs drives one
long-channel inverter in its register, which delays the data as the clock buffer delays the
clock, so they are alike. Every characterisation loads each Q with a kit `sg13g2_buf_1` and
10 fF of wire.

The SPICE subcircuit `isasram16x16` has its ports in the order
`CLK CS WE A0 A1 A2 A3 D0 .. D15 Q0 .. Q15 VDD VSS`.

## Operation

A, D, CS and WE are captured by edge-triggered registers at the rising edge of CLK and held for
the cycle. On a read (CS high, WE low) the control releases the precharge, raises the addressed
wordline and the dummy wordline together, and fires SAE when RBL has fallen past the detector's
threshold. The sense amplifiers resolve and set their output latches, which drive Q. Q then holds
the word until the next read. On a write (CS and WE high) the write drivers pull one line of each
bitline pair low for the length of the same replica-timed pulse. SAE stays low, so Q keeps the
last word read. A cycle with CS low starts no pulse and changes neither the cells nor Q.

With CLK stopped the macro is in standby, with every wordline low and every bitline precharged.
No reset is needed, because a timing latch that powers up set is cleared by the first clock
edge, or by the replica within one pulse. Every edge resets the timing latch and turns the
precharge on, so a done that comes late or never cannot carry a wordline or a write into the next
cycle (`dead_replica` bench).

| Parameter | Min | Max | Unit |
|---|---|---|---|
| clock period | 10 | | ns |
| setup of A, D, CS and WE to CLK rising | 0.4 | | ns |
| hold of A, D, CS and WE after CLK rising | 0.05 | | ns |
| CLK rising to Q valid on a read | | 2.56 | ns |

Setup and hold are taken at the pins against CLK at half supply, and the macro bench switches its
inputs at these limits. The clock buffer delays every register's clock against its data pin, and
the register's first data inverter (0.5 um long) delays the data by about as much, so the hold at
the pins stays within 0.05 ns for CLK edges up to 150 ps and the setup stays well inside 0.4 ns.
A slower CLK edge delays the buffer more and moves the hold out, as the table shows for the near
and the far register of the clock net together (`pin_timing` bench, `signoff sim
signoff/isasram16x16.toml pin_timing --corner ss,ff --at tclk=50p,150p,300p,600p`, on the design
of commit 555aa89, a data edge of about 40 ps at the pins). A negative hold means the data may
change that long before the clock edge.

| CLK edge, 10 to 90% | setup at ss | hold at ss | setup at ff | hold at ff |
|---|---|---|---|---|
| 50 ps | 240 ps | -23 ps | 86 ps | 1 ps |
| 150 ps | 203 ps | 9 ps | 60 ps | 32 ps |
| 300 ps | 150 ps | 56 ps | 31 ps | 55 ps |
| 600 ps | 74 ps | 126 ps | -4 ps | 84 ps |

The macro benches drive CLK from a kit `sg13g2_buf_2`, a 39 ps edge at tt. The hold lies below
the clock-to-output delay of the kit's fastest standard-cell flip-flop for edges up to 150 ps, so
a controller on the same clock needs no hold buffers against a zero-skew clock. The clock was run
at 100 MHz with a 50% duty cycle.

## Read access

The access time is the largest delay from CLK at half supply to the last crossing of Q through
half supply, over every read and every bit that changes in the `macro` bench (a checkerboard and
its inverse written and read over 72 cycles at 100 MHz). Figures are from the CI run of a8a07bd
on the extracted column tile where its `macro` runs finished; the runs at tt, ff and sf were
stopped at the bench's 45-minute limit with other simulations beside them, and the model's
transistor reference (one write and one read on the same macro) is given for every corner.

| Corner | Process | VDD | Temperature | Access, `macro` (ns) | Access, model reference (ns) | Limit (ns) |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | stopped by the limit | 1.562 | 5 |
| ss | ss | 1.08 V | 125 C | 2.561 | 2.538 | 5 |
| ff | ff | 1.32 V | -40 C | stopped by the limit | 1.020 | 5 |
| sf | sf | 1.08 V | -40 C | stopped by the limit | 1.964 | 5 |
| fs | fs | 1.08 V | 125 C | 2.017 | 2.002 | 5 |

The output latch is driven both ways through enables on SAE and SAEB, so Q falls as fast as it
rises, and SAE to Q at ss is 0.470 ns against 1.229 ns before. The plots below
(`access_corners.png`, `read_ss.png`) were made on commit 57dc422, before the column tile and the
four sense lines, and were not remade in this round.

![access time at each corner](access_corners.png)

![reads of a 1 and a 0 at ss](read_ss.png)

The bitline differential at SAE is 448 mV in the worst sample of the CI run (sf), against the
specification's 80 mV. The 16-cell bitline falls faster than the replica loop's fixed latency, so
the swing is not set by the replica, and the wide margin is paid for in bitline energy.

## Power

| Figure | Value | Corner | Run |
|---|---|---|---|
| energy of a read cycle, every Q toggling | 4.43 pJ | tt | `energy`, a8a07bd |
| energy of a write cycle, every cell of the row flipping | 3.75 pJ | tt | `energy`, a8a07bd |
| energy of a deselected cycle (CS low, CLK running) | 0.57 pJ | tt | `energy`, a8a07bd |
| power at 100 MHz, reads and writes alternating | 390.7 uW, over the 300 uW row | tt | CI, a8a07bd |
| power at 100 MHz, reads and writes alternating, 1.32 V | 480.3 uW | tt, 1.32 V | `power --at vdd=1.32`, a8a07bd |
| standby current, CLK stopped | 8.77 uA | ff, 1.32 V, 125 C | CI, a8a07bd |

Energies are those drawn from VDD over one cycle, from a rising edge of CLK to the next,
averaged over four reads, four writes or two deselected cycles. The energy spent by the drivers
on the input pins is not included; behind the clock buffer the CLK pin takes 8.4 fF. The power
figure comes from eight writes and eight reads with changing address and data, which flip fewer
bits than the energy run. It is over the specification's 300 uW at tt and stands on the open list:
the column tile's shields put 23.7 fF on each bitline where the column alone showed 9.7 fF, the
control lines' runs to the column's bottom edge add about 38 fF a column, and the clock buffer and
the clear pulse now draw from VDD (the design notes give the attempts). The standby current is
averaged over 10 ns from 20 ns after the clock stops, with every word stored and one read made
first.

## Noise margins and bitline differential

Each margin was drawn 30 times at each corner with the kit's mismatch models and fixed seeds
(CI run). The read static noise margin is the side of the smaller square in the butterfly with
WL, BL and BLB at VDD, at 1.08 V. The write margin is the wordline voltage below VDD at which
the cell flips against BL at 0, the smaller of the two sides, at 1.08 V. The hold margin is the
butterfly with WL at 0 at 0.7 V. These three are taken on the bitcell's schematic. The worst of
30 samples says little about the weakest of the macro's 272 cells (256 data cells and 16 replica
cells), so each of them is also given at the mean less 4.5 sigma.

The bitline differential is taken on the extracted far column of the `readpath` bench when SAE
passes half supply, signed towards the stored value. It is given as the worst sample alone, from
the CI run of a8a07bd (sf, sample 7): that run's samples are not kept with the project, so no
mean, sigma or mean less 4.5 sigma is given for it.

| Margin | Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample | Mean less 4.5 sigma (mV) |
|---|---|---|---|---|---|---|---|
| read_snm | tt, 1.08 V | 30 | 232.7 | 7.2 | 212.1 | 26 | 200.4 |
| read_snm | ss, 1.08 V | 30 | 223.7 | 7.4 | 201.7 | 26 | 190.4 |
| read_snm | ff, 1.08 V | 30 | 231.8 | 7.2 | 211.3 | 26 | 199.2 |
| read_snm | sf, 1.08 V | 30 | 271.2 | 6.9 | 252.9 | 26 | 239.9 |
| read_snm | fs, 1.08 V | 30 | 167.3 | 7.9 | 143.3 | 26 | 131.6 |
| read_snm | ff, 1.08 V, 125 C | 30 | 159.5 | 8.1 | 134.5 | 26 | 123.0 |
| write_margin | tt, 1.08 V | 30 | 394.0 | 11.2 | 369.6 | 2 | 343.6 |
| write_margin | ss, 1.08 V | 30 | 406.9 | 11.4 | 382.6 | 2 | 355.8 |
| write_margin | ff, 1.08 V | 30 | 399.5 | 11.2 | 375.6 | 2 | 349.3 |
| write_margin | sf, 1.08 V | 30 | 312.2 | 11.2 | 287.6 | 2 | 261.7 |
| write_margin | fs, 1.08 V | 30 | 496.0 | 11.2 | 471.7 | 2 | 445.5 |
| hold_snm | tt, 0.7 V | 30 | 288.2 | 5.3 | 280.4 | 18 | 264.6 |
| hold_snm | ss, 0.7 V | 30 | 274.6 | 5.8 | 265.1 | 26 | 248.5 |
| hold_snm | ff, 0.7 V | 30 | 298.7 | 4.6 | 291.2 | 23 | 278.2 |
| hold_snm | sf, 0.7 V | 30 | 302.7 | 4.1 | 294.2 | 23 | 284.4 |
| hold_snm | fs, 0.7 V | 30 | 235.6 | 6.9 | 223.1 | 26 | 204.4 |

| Margin | Specification | Worst sample | Mean less 4.5 sigma |
|---|---|---|---|
| read SNM, 1.08 V | at least 120 mV | 134.5 mV (ff, 1.08 V, 125 C) | 123.0 mV |
| write margin, 1.08 V | at least 250 mV | 287.6 mV (sf) | 261.7 mV |
| hold SNM, 0.7 V (stretch) | above 0 | 223.1 mV (fs) | 204.4 mV |
| bitline differential at SAE | at least 80 mV | 448.0 mV (sf) | not given |

The rows named ff at 1.08 V and 125 C come from the project's own row `read_snm_ff_hot`, the
worst read point of the ranges. The read butterfly there, without mismatch, is shown below
(`datasheet` run).

![read butterfly at ff, 1.08 V, 125 C](read_butterfly.png)

## Sizing for the supply and temperature range

The low supply with high temperature and fast NMOS (ff or fs, 1.08 V, 125 C) is the worst point
for read stability. The low supply when cold with weak NMOS and strong PMOS (sf, 1.08 V,
-40 C) is the worst point for writing. The slow corner (ss, 1.08 V, 125 C) sets the read current
and the access time, and the fast cold corner (ff, 1.32 V, -40 C) sets the races of the pulse
generator.

| Block | Sizes, W/L in um | Reason |
|---|---|---|
| bitcell | pull-down 0.84/0.13, pass gate 0.30/0.14, pull-up 0.15/0.25 | The smallest cell of a 495-cell search at ss (`make sizing`, the design notes give its grid) that keeps its nominal read margin at fs and at ff, 1.08 V, 125 C above 120 mV plus 5.6 sigma, and its write margin at sf and at ff, 1.08 V, -40 C above 250 mV plus 5.2 sigma. The read margin at ff and 125 C and the write margin at sf set the choice. The cell ratio is 3.02, the read current 48.4 uA at ss against 18 uA needed, and the active area 1.403 um². |
| bitcell pull-up | 0.15/0.25 | Lengthened so that the pass gate writes the cell against a strong cold PMOS at sf under mismatch. A longer pull-up costs read margin. |
| bitcell pass gate | 0.30/0.14 | Narrower pass gates mismatch too much for the read margin. |
| replica | 3 of 16 replica cells on RWL | Three cells pull RBL, which carries the drawn bitline's 23.7 fF, from VDD to the detector's trip in time for RWL to done to stay inside its 0.5 ns budget at ss (0.408 ns). Two cells gave 0.529 ns on the drawn tile. |
| replica detector | PMOS 2.4/0.13, NMOS 1.2/0.13 | PMOS-heavy, so that it trips early on the falling RBL, and strong enough to drive the SAE latch's 8 um set stack. |
| clock buffer | 1.0/2.0, then 16/4 (PMOS/NMOS widths) | Skewed for the rising edge, so CLK to CLKBUF is about 0.1 ns at ss, with the pin at 8.4 fF. |
| clock delay chain | 6 inverters, stages 2 to 5 at L = 0.2 um | CLK to timing latch set must exceed register and predecoder settling by 30% at every corner, so that no wrong row is selected. WLEN reaches the row gates 1.32 times as late after CLKBUF as the predecoder outputs come within 10% of their rails at sf, where the ratio is least, and CLK to latch set is 0.890 ns at ss against the 0.9 ns design budget. |
| set pulse | 7 stages (CK7 to CK13) | Long enough to set the timing latch under mismatch at ff, 1.32 V, -40 C, where five stages gave an 80 ps pulse that failed. Shorter than the fastest replica loop, so the latch cannot be set twice in a cycle. |
| timing latch | LATB pull-down 1.5, pull-ups 1.2 | LATB carries about 6 um of gates and must fall well inside the set pulse at ff. |
| sense amplifier | cross-coupled NMOS 1.2/0.26 and PMOS 0.6/0.26, tail 2.0/0.13, isolation PMOS 0.6/0.13, restore PMOS 1.2/0.13, output latch enables NMOS 0.8 and PMOS 1.2 | Long and wide pairs for an offset sigma under 12 mV. The sense-node buffers have a low threshold, so that the common-mode dip at SAE does not fire both. The output latch is driven both ways through enables on SAE and SAEB, so Q falls as fast as it rises and holds through writes. The four lines come from the control, so the column holds no gates for them. |
| sense output driver | PMOS 2.4/0.13, NMOS 1.2/0.13 | Drives a `sg13g2_buf_1` and 10 fF of wire. |
| SAE latch | one and-or-invert gate, set stack 8/0.13, clear PMOS 2.4/0.13 | Set straight from DONE on a read in one gate and held through its own inverter until the clear pulse. DONE to SAE is 0.194 ns at ss on the drawn tile, over its 0.15 ns budget. |
| SAE, SAEB, ISO and CLRB drivers | SAE 20/5, SAEB 6/3, ISO a NAND of 4/3, CLRB 6/3 (PMOS/NMOS widths) | SAE drives 16 tails, 32 output-latch enables and 6.7 fF of wire a column. ISO stays high from SAE through the clear pulse after a read, so the resolved node never reaches its bitline. CLRB comes four stages after the clear pulse, so SAE is down before the pull-ups turn on. |
| PCH_B and WEN drivers | PCH_B 12/4, WEN 8/4 (PMOS/NMOS widths) | 17 precharges and 11.7 fF of wire a column on PCH_B, 32 um of write-driver gates and 8.3 fF a column on WEN. The precharge is released before WEN rises, so the write drivers do not fight it. |
| wordline driver | row gate PMOS stack 1.0, predriver 0.6/1.0, driver NMOS 1.6 and PMOS 3.2 | 16 cells and their Metal3 strap, about 30 fF. WLEN to the far end of a wordline takes 0.449 ns at ss on the drawn tile, against a budget of 0.45 ns. |
| write driver | pull-down stacks 1.0/0.13, keepers 0.15/0.13 | Pulls BL or BLB below 0.1 VDD within 0.3 ns at ss against a cell pull-up. |
| precharge | PMOS 0.6/0.13, equaliser 0.3/0.13 | Restores a full write swing on about 30 fF well inside 1 ns at ss. |
| input register | clock inverter 0.4/0.7, first data inverter 0.15/0.3 at L = 0.5 um (NMOS/PMOS widths) | The long data inverter delays the data as the clock buffer delays the clock, so the hold at the pins stays within 0.05 ns for CLK edges up to 150 ps. |

## Area

The drawn data column is a tile of 2.77 um by 85.17 um with its wells, 235.9 um² (area row of
`signoff/column.toml`). Its bitcell is 2.56 um by 3.135 um (8.03 um²), the columns tile at the
2.56 um pitch with a VSS shield on Metal2 at each edge, and the wordlines run on Metal3 straps
across the row. The decoder, control, registers and replica column are not drawn, so the macro's
area is estimated from the device area of their netlists by `scripts/area.py` (run on commit
a8a07bd). The device area of a transistor is its gate area plus its source and drain areas, as
given in the netlist or by the kit's rule. Logic blocks are scaled by the ratio of drawn area to
device area of the column's drawn periphery (precharge, write driver and sense amplifier), which
is 3.82. The replica column is scaled by that of the whole column, which is 4.96.

| Block | Count | Device area each (um²) | Area (um²) | Basis |
|---|---|---|---|---|
| data column (`sram_column`) | 16 | 47.57 | 3774.7 | drawn |
| replica column (`sram_replica`) | 1 | 52.56 | 260.7 | column density |
| input register (`sram_dff`) | 22 | 8.73 | 733.4 | periphery density |
| row decoder (`sram_rowdec`) | 1 | 151.98 | 580.0 | periphery density |
| control (`sram_ctrl`) | 1 | 190.43 | 726.8 | periphery density |
| macro | | | 6076 | sum |

The estimate counts 16 whole columns with their wells, which overlap when the columns tile. It
leaves out the wiring between blocks, the pins and the power straps.

## Real-number model

`model/isasram16x16.sv` is a real-number SystemVerilog model of the macro for logic simulation.
It has the macro's ports, stores 16 words, and reads its corner's figures from a parameter file
named by the plusarg `+params=FILE`. A write stores D at the rising edge. A read holds Q until the
access time after the edge and then drives the word as it was at the edge, or X when the bitline
swing at SAE is below the sense offset. A write or a deselected cycle leaves Q alone, and an
unknown CS, WE or write address makes the words that it may have hit unknown. The access time is
the sum of the six read stages, each measured on the read-path blocks with the load it has in the
macro.

| Parameter | Unit | Meaning |
|---|---|---|
| vdd_v, temp_c | V, C | the corner's supply and temperature |
| t_clk_latch_ns | ns | CLK to timing latch set |
| t_latch_wlen_ns | ns | latch to WLEN at the row gates |
| t_wlen_wl_ns | ns | WLEN to the far end of the wordline |
| t_rwl_done_ns | ns | far end of RWL to DONE, detector included |
| t_done_sae_ns | ns | DONE to SAE at the far column |
| t_sae_q_ns | ns | SAE to Q, loaded by a `sg13g2_buf_1` and 10 fF |
| swing_mv | mV | bitline differential at SAE, the smaller of a read of 0 and of 1 |
| offset_mv | mV | sense offset: the extracted column's systematic offset plus 4.5 times the design's 12 mV bound on its sigma |
| leak_ua | uA | standby current, 16 columns, 22 registers, decoder, control and replica each on its own supply |

The `model` bench writes the file at each corner from its block decks, runs the model in Icarus on
a write and a read of the inverse word, and runs the same write and read on the macro's
transistors with the extracted column. `make model-params` writes the five corners' files into
`build/model/`. Each stage is the slower of a read of a 1 from row 15 and a read of a 0 from
row 0. The figures below are from the `model` bench in the CI run of a8a07bd, on the extracted
column tile.

| Corner | CLK to latch | latch to WLEN | WLEN to WL | RWL to DONE | DONE to SAE | SAE to Q | model access | transistors | error | swing | offset | standby |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.555 | 0.080 | 0.279 | 0.236 | 0.119 | 0.291 | 1.561 | 1.562 | 0.07% | 652.9 | 58.2 | 0.0387 |
| ss | 0.890 | 0.127 | 0.449 | 0.408 | 0.194 | 0.470 | 2.536 | 2.538 | 0.08% | 587.9 | 58.2 | 0.1924 |
| ff | 0.371 | 0.053 | 0.181 | 0.146 | 0.078 | 0.188 | 1.017 | 1.020 | 0.33% | 682.6 | 57.9 | 0.0749 |
| sf | 0.691 | 0.104 | 0.344 | 0.309 | 0.145 | 0.368 | 1.961 | 1.964 | 0.16% | 534.7 | 57.9 | 0.0058 |
| fs | 0.711 | 0.102 | 0.356 | 0.301 | 0.157 | 0.369 | 1.995 | 2.002 | 0.35% | 626.7 | 58.2 | 1.8599 |
| ss budget | 0.9 | 0.15 | 0.45 | 0.5 | 0.15 | 0.5 | 2.65 | | | | | |

Delays are in ns, swing and offset in mV and the standby current in uA. The transistors' access is the slowest changing bit of Q on the same write and read on the macro with the extracted column, with no bit error at any corner. The model's standby current is taken with every block at the corner's own temperature, so at ff it is the cold figure; the specification's standby limit is held by the `leak` row at ff, 1.32 V and 125 C.

The model's access time agrees with the transistors within 15% at every corner, as the
specification requires (`model_access`), and its own access stays under 5 ns (`model_t_access`).
The design budgets each stage at ss for a read of 2.65 ns, and own rows hold each stage to its
budget there. Five of the six meet it, CLK to latch and WLEN to WL with 10 ps and 1 ps to spare.
DONE to SAE is 0.194 ns against 0.15 ns: SAE drives 16 tails and 32 output-latch enables, and the
drawn tile puts 6.72 fF of SAE wire in every column, most of it on its run to the bottom edge. It
stays on the open list with its attempts. The model's access at ss, 2.536 ns, stays within the
specification's 5 ns. The sense offset is the extracted column's systematic offset (4.22 mV at
tt, over its own 2 mV row) plus 4.5 times the design's 12 mV bound on its sigma.

## Self-test controller

`rtl/march_c_bist.sv` runs March C- on the macro, {⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1);
⇓(r1,w0); ⇕(r0)}, first with a solid background and then with a checkerboard (0x5555 on even
addresses, 0xAAAA on odd ones). It drives CS, WE, A and D from registers, compares Q at the edge
after each read, and reports done, fail and the first failing address and bit. Its reset is
asynchronous and active low. `rtl/README.md` gives its port table.

| Figure | Value | Run |
|---|---|---|
| wrong verdicts of the testbench, clean model and 14 forced faults | 0 | CI, `bist` at tt |
| outputs unknown after two cycles of reset from an all-X start | 0 | CI, `bist` at tt |
| cells after synthesis, registers | 352 instances routed, 38 registers | `make flow`, 229a1f7 |
| routing violations | 0 | CI, `flow` |
| worst setup slack, slow and fast with 5% derate | 2.586 ns (slow) | CI, `flow` |
| worst hold slack, slow and fast with 5% derate | 0.095 ns (fast) | CI, `flow` |

The forced faults are stuck-at 0 and 1, a bit that cannot rise and one that cannot fall, two
address-decoder faults that map one address onto another word, and the eight idempotent coupling
faults between two words. The testbench runs against the model characterised at tt by the `bist`
bench itself. The controller is placed and routed by the kit's stock OpenROAD flow at 100 MHz
(`flow/run.sh`). Its constraints hold the macro's pins: the outputs to the macro meet its 0.4 ns
setup and 0.05 ns hold, and Q arrives 5 ns after the clock edge, the macro's access limit.

## Runs

The plots are generated by `scripts/plots.py` through `make datasheet`, which also prints the
margin statistics of `scripts/margins.py` and the area estimate of `scripts/area.py`.

| Run | Command and configuration | Corners | Commit | Date |
|---|---|---|---|---|
| CI | `.ci/run` on a clean clone: `signoff run signoff/column.toml` and `signoff run signoff/isasram16x16.toml`, 30 mismatch samples at each corner of the mismatch rows | tt, ss, ff, sf, fs | 57dc422 | 2026-12-26 |
| `pins` | `signoff sim signoff/isasram16x16.toml pins --corner tt,ss --samples 0 -j 2` | tt, ss | 57dc422 | 2026-12-26 |
| `energy` | `signoff sim signoff/isasram16x16.toml energy --corner tt --samples 0` | tt | 57dc422 | 2026-12-26 |
| `datasheet` | `make datasheet` with `VALUES` set to the CI run's `spec/values.csv`: `signoff sim signoff/isasram16x16.toml snm --corner ff --at vdd=1.08 --at temp=125 --samples 0` (96ded21; the cell has not changed since) and `signoff sim signoff/isasram16x16.toml readpath --corner ss --samples 0` (57dc422) | ff at 1.08 V and 125 C, ss | 96ded21, 57dc422 | 2026-12-26 |
