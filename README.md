# isasram16x16

isasram16x16 is a single-port synchronous SRAM macro of 16 words by 16 bits (256 bits) on IHP
SG13G2, built from 6T cells and sg13_lv devices only, and supplied at 1.2 V (1.08 V to 1.32 V,
-40 C to 125 C). Every access starts at the rising clock edge. The wordline pulse is ended by a
replica bitline, so the bitline swing at sense enable follows the cell current over process,
supply and temperature. There is no column multiplexer, so each of the 16 columns holds one bit of
every word and has its own precharge, write driver and sense amplifier.

```
        CLK CS WE A[3:0]                        D[15:0]
          |  |  |   |                              |
   +------v--v--v---v------+         +-------------v--------------+
   | 6 input registers     |         | 16 input registers         |
   +---+-------------+-----+         +-------------+--------------+
       |             |                             |
 +-----v------+  +---v---------+   +---------------v--------------+   +------------+
 | control    |  | row decoder |WL | 16 data columns              |   | replica    |
 | pulse gen, |  | NAND-NOR,   |==>| 16 cells, precharge, write   |==>| dummy row  |
 | latch,     |  | WL drivers, |RWL| driver, sense amplifier and  |RWL| on RWL,    |
 | sequencing |  | RWL driver  |==>| output latch                 |==>| 3 of 16    |
 +--+--^---^--+  +------^------+   +------^--------------+--------+   | cells on   |
    |  |   |            |                 |              |            | RBL        |
    |  |   +--- WLEN ---+   PCH_B, SAE, WEN              v            +--+------+--+
    |  |                                              Q[15:0]            |      |
    |  +----------------------- RBL (done) ------------------------------+      |
    +-------------------------- RWL sensed at the far end ----------------------+
```

The macro contains no feedback amplifier and no self-biased block. The sense amplifiers are
clocked latches and every other block is static CMOS logic, so there is no loop to stabilise and
no bias point to start up.

## Results

Figures from one `.ci/run` on a clean clone of commit a8a07bd on 2026-12-26 (`signoff run` of
both configurations), with 30 mismatch samples at each corner where the row has samples. The
corners are tt (1.2 V, 27 C), ss (1.08 V, 125 C), ff (1.32 V, -40 C), sf (1.08 V, -40 C) and
fs (1.08 V, 125 C). Every bench of the macro runs on the extracted column tile: the 16 data
columns of the macro, address, power, leak, pins and model reference benches, and the far column
of readpath, powerup, dead_replica and the model's stage deck. The cell benches run the bitcell's
schematic alone, and the other blocks (decoder, control, registers, replica) are schematics with
estimated wire loads. The run's verdict was SIGNOFF FAIL, because three of the five `macro`
runs were stopped at the bench's 45-minute limit with other simulations beside them (see Run
times); the limit is now 90 minutes. Every other row is met except power, DONE to SAE and the
systematic offset, which are on the open list with their attempts, and the column's configuration
gave SIGNOFF PASS.

| Row | Limit | Value | Worst corner | Bench | From | Run |
|---|---|---|---|---|---|---|
| function_tt, bit errors of checkerboard and inverse at 100 MHz | 0 | not established: stopped at 674 ns of 725 ns by the 45-minute limit | tt | `macro` | transistors, extracted tile | CI, a8a07bd |
| function, the same at every corner | 0 | 0 at ss and fs; tt, ff and sf stopped by the limit | - | `macro` | transistors, extracted tile | CI, a8a07bd |
| access, CLK to valid Q | at most 5 ns | 2.56 ns (fs 2.02); tt, ff and sf stopped by the limit, model reference 1.56, 1.02, 1.96 | ss | `macro` | transistors, extracted tile | CI, a8a07bd |
| read_snm at 1.08 V | at least 120 mV | 143.3 mV | fs, sample 26 | `snm` | schematic cell | CI, a8a07bd |
| read_snm_ff_hot (own row), at ff, 1.08 V, 125 C | at least 120 mV | 134.5 mV | ff, sample 26 | `snm` | schematic cell | CI, a8a07bd |
| write_margin at 1.08 V | at least 250 mV | 287.6 mV | sf, sample 2 | `wm` | schematic cell | CI, a8a07bd |
| bitline_swing, differential at SAE | at least 80 mV | 448.0 mV | sf, sample 7 | `readpath` | transistors, extracted tile | CI, a8a07bd |
| sense, wrong decisions | 0 | 0 in all 150 samples | - | `readpath` | transistors, extracted tile | CI, a8a07bd |
| sense_restore (own row), lower sense node over VDD as the isolation turns on | at least 0.9 | 0.976 | sf, sample 27 | `readpath` | transistors, extracted tile | CI, a8a07bd |
| bitline_residual (own row), magnitude of the split as the next wordline rises | at most 20 mV | 18.9 mV | sf, sample 27 | `readpath` | transistors, extracted tile | CI, a8a07bd |
| write_window (own row) | at least 300 ps | 437.9 ps | ff, sample 25 | `readpath` | transistors, extracted tile | CI, a8a07bd |
| sae_to_pch (own row) | at least 50 ps | 542.6 ps | ff, sample 11 | `readpath` | transistors, extracted tile | CI, a8a07bd |
| leakage, standby current | at most 20 uA | 8.77 uA | ff, 125 C | `leak` | transistors, extracted tile | CI, a8a07bd |
| power at 100 MHz | at most 300 uW | 390.7 uW, unmet, on the open list | tt | `power` | transistors, extracted tile | CI, a8a07bd |
| retention, hold SNM at 0.7 V (stretch) | at least 1 mV | 223.1 mV | fs, sample 26 | `hold` | schematic cell | CI, a8a07bd |
| model_access, model against the transistors | at most 15% | 0.35% (tt 0.07, ss 0.08, ff 0.33, sf 0.16) | fs | `model` | model, and transistors with the extracted tile | CI, a8a07bd |
| model_t_access (own row), the model's access | at most 5 ns | 2.536 ns | ss | `model` | model | CI, a8a07bd |
| stage rows (own), CLK to latch, latch to WLEN, WLEN to WL, RWL to DONE, SAE to Q at ss | at most 0.9, 0.15, 0.45, 0.5, 0.5 ns | 0.890, 0.127, 0.449, 0.408, 0.470 ns | ss | `model` | model stage deck, extracted tile | CI, a8a07bd |
| stage_done_sae (own row) | at most 0.15 ns | 0.194 ns, unmet, on the open list | ss | `model` | model stage deck, extracted tile | CI, a8a07bd |
| systematic_offset (own row), magnitude | at most 2 mV | 4.22 mV, unmet, on the open list | tt | `model` | extracted tile | CI, a8a07bd |
| bist_bench, wrong verdicts of the March C- testbench | 0 | 0 | tt | `bist` | model characterised at tt | CI, a8a07bd |
| bist_reset, outputs unknown after reset | 0 | 0 | tt | `bist` | controller RTL | CI, a8a07bd |
| flow_route, flow_setup, flow_hold, with 5% derate | 0, at least 0 ns, at least 0 ns | 0, 2.586 ns, 0.095 ns | slow (setup), fast (hold) | `flow` | routed controller | CI, a8a07bd |
| address_writes_tt, address_reads_tt (own rows) | 0 | 0, 0 (access of the address reads 1.56 ns) | tt | `address_write`, `address_read` | transistors, extracted tile | CI, a8a07bd |
| powerup (own row), bit errors of the first write and read | 0 | 0 at tt, ss and ff | - | `powerup` | transistors, extracted tile | CI, a8a07bd |
| dead_replica (own row), cells in error with the replica cut | 0 | 0 at tt, ss and ff | - | `dead_replica` | transistors, extracted tile | CI, a8a07bd |
| cin_clk (own row), CLK pin charge over its swing | at most 10 fF | 8.41 fF | tt | `pins` | transistors, extracted tile | CI, a8a07bd |
| cell_sizes, drawn_cell_sizes (own rows) | 0 | 0 | ss | `sizing` | cell file, extracted tile | CI, a8a07bd |
| column: area | at most 240 um² | 235.9 um² | - | layout | layout | CI, a8a07bd |
| column: dv_sae, wrong decisions (own rows) | at least 80 mV, 0 | 318.6 mV, 0 | ss | `column` | transistors, extracted tile | CI, a8a07bd |
| column: bitline match, sense-node match (own rows) | at most 2% | 0.31%, 1.14% | - | `match` | extracted tile | CI, a8a07bd |
| column: tile middle column BL against BLB, against the column alone (own rows) | at most 2% | 0.27%, 0.43% | - | `match` | extracted three-column tile | CI, a8a07bd |
| LU.b tie distance, wide-line spacing (`make rules`, column and tile) | at most 20 um, 0 | 6.38 um, 0 | - | `layout/rules.py` | layout | CI, a8a07bd |

| Planted fault | Caught by | Figure on the patched copy | Run |
|---|---|---|---|
| bitcell_pullup_wide, the cell's pull-up as wide as its pull-down | write_margin | 98.6 mV at sf, sample 2 | CI, a8a07bd |
| replica_pass_gate_length, the three replica cells' discharging pass gates at 1.4 um in place of 0.14 um | stage_rwl_done | 1.067 ns at ss | CI, a8a07bd |
| march_element_direction, element 3 of March C- stepping up | bist_bench | 2 wrong verdicts | CI, a8a07bd |
| column_bitline_via, both periphery bitline vias on BLB | the column's LVS | caught | CI, a8a07bd |

The bitline differential at SAE is 0.5 to 0.7 V at every corner, far over the 80 mV limit. A
16-row bitline falls faster than the replica loop's fixed latency, so no replica can set a small
swing at this height, and the margin is paid in bitline power. The sizing search chose the bitcell (pull-down 0.84/0.13 um, pass
gate 0.30/0.14 um, pull-up 0.15/0.25 um) for its read and write margins with room for mismatch;
the design notes give its targets, and `doc/crossings.md` the crossings of the ranges.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | every access starts at its rising edge |
| CS | input | high selects the macro for the cycle |
| WE | input | high writes D, low reads into Q |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD | supply | 1.2 V nominal, cells and periphery |
| VSS | ground | substrate |

A, D, CS and WE are captured by edge-triggered registers at the rising edge of CLK. Q changes only
after a read. The SPICE subcircuit `isasram16x16` has its ports in the order
`CLK CS WE A0 A1 A2 A3 D0 .. D15 Q0 .. Q15 VDD VSS`.

| Input timing at the pins, against CLK rising at mid-swing | Value |
|---|---|
| setup of A, D, CS and WE | 0.4 ns |
| hold of A, D, CS and WE | 0.05 ns |

The limits hold for CLK edges up to 150 ps (10 to 90%) at the pins. The `pin_timing` bench,
with the control's clock buffer and all 22 registers, gives at most 240 ps of setup and 32 ps of
hold at ss and ff for edges of 50 and 150 ps. Slower edges delay the clock buffer and move the
hold out, to 56 ps at 300 ps and 126 ps at 600 ps (ss); the datasheet gives the table. The hold is
below the clock-to-output delay of the fastest flip-flop of the kit's standard cells (about 0.12 ns
at the fast corner in its Liberty), so a controller on the same clock with edges up to 150 ps needs
no hold buffers against a zero-skew clock. The macro deck switches its inputs at these limits.

## Operation

The CLK pin drives one clock buffer in the control, whose output CLKBUF clocks the 22 registers
and the pulse generator. A clock edge loads the registers, and the first stage of the pulse
generator starts the clear pulse while the precharge is still on. The clear pulse clears SAE,
resets the timing latch through its done side and turns the precharge on, so a pulse that only the
edge ended still gets its bitlines restored. After a read it also raises ISO, which holds the sense
amplifiers' isolation devices off, and then lowers CLRB, which pulls both sense nodes up by their
own devices once SAE is down. After a delay chain that covers register and predecoder settling, the
clear pulse ends, the isolation devices turn on again with the sense nodes at VDD, and a set pulse
sets the timing latch if CS was registered high. The latch releases the precharge and then raises
WLEN, so one wordline and the dummy wordline RWL rise through matched decoder paths. The selected
cells pull one line of each bitline pair down while three replica cells, which hold a fixed 0,
pull down the replica bitline RBL. When RBL crosses the detector threshold the latch is reset,
which ends the wordlines, and on a read SAE fires together with ISO. Each sense amplifier resolves
and drives both nodes of its output latch, through NMOS enables on SAE and PMOS enables on SAEB,
and the latch drives Q. The precharge returns only after SAE has passed 90% and RWL has fallen. SAE
stays high until the next edge.

A write uses the same pulse. WEN rises with the latch when WE was registered high and is released
after RWL has fallen. On a write the latch takes done two slow stages later, so the far cell has
more time on its wordline. SAE stays low, and the output latches are set and reset only through
the enabled devices, so Q keeps its last read value. A cycle with CS low starts no pulse and
leaves the cells and Q unchanged. With CLK stopped the macro is in standby, with every wordline low
and every bitline precharged. A timing latch that powers up set is cleared by the first edge, or
by the replica within one pulse.

## Blocks

Each block is one SPICE subcircuit under `spice/`. The regular netlists are typed out by short
scripts beside them and say so in their first line.

| Block | Subcircuit | Source |
|---|---|---|
| Bitcell | `sram_bitcell BL BLB WL VDD VSS` | hand-written, sizes from `scripts/sizing.py` |
| Precharge | `sram_precharge BL BLB PCH_B VDD` | hand-written |
| Write driver | `sram_wdrv BL BLB D WEN VDD VSS` | hand-written |
| Sense amplifier | `sram_sense BL BLB SAE SAEB ISO CLRB Q VDD VSS` | hand-written |
| Register | `sram_dff D CLK Q VDD VSS` | hand-written |
| Control | `sram_ctrl CLK CS WE RBL RWL WLEN PCH_B WEN SAE SAEB ISO CLRB CLKBUF VDD VSS` | hand-written |
| Row decoder | `sram_rowdec A0 .. A3 WLEN WL0 .. WL15 RWL VDD VSS` | `scripts/gen_rowdec.py` |
| Column | `sram_column WL0 .. WL15 PCH_B WEN SAE SAEB ISO CLRB D Q VDD VSS` | `scripts/gen_arrays.py` |
| Replica column | `sram_replica RWL PCH_B RBL VDD VSS` | `scripts/gen_arrays.py` |
| Macro | `isasram16x16` | `scripts/gen_arrays.py` |

The column is drawn by `layout/column.py` as a tile at a 2.56 um pitch, 85.2 um tall (235.9 um²
with its wells), with a 2.56 um by 3.135 um bitcell (8.03 um²). VSS shields on Metal2 lie on the
column edges, the wordlines are Metal3 straps contacted in every cell, and every control line
(PCH_B, WEN and the sense amplifier's SAE, SAEB, ISO and CLRB) joins the next column's and reaches
the bottom edge. `make layout` writes `build/gds/sram_column.gds`, three abutted columns in
`build/gds/sram_column_tile.gds` and the picture `doc/column_layout.png`. Every bench of the macro
simulates the column's extraction (wiring capacitance only), so the column's schematic carries no
wire estimates. The wordlines keep the 15 ohm of their Metal3 strap across 16 columns and the
replica, PCH_B, WEN, SAE, SAEB, ISO and CLRB an estimated 50 ohm, and their capacitance is that
of the drawn columns. The clock wire and the replica column are
estimates, written as the kit's `Rparasitic` and `cparasitic` devices, and the replica's RWL and
bitline capacitance is taken from the extracted column.

`signoff/column.toml` (kind analog) holds the DRC and LVS of the column and of the three-column
tile, the column's area, the match of its extracted bitline and sense-node capacitance, the match
of the tile's middle column, and a write and read of its extracted netlist at tt, ss and ff
(bench `column`). `make rules` measures LU.b and the wide-line spacing rule on the column and on
the tile with `layout/rules.py`, and fails where either is broken.

![column layout](doc/column_layout.png)

## Benches

| Bench | Holds and runs | Figures |
|---|---|---|
| `macro` | whole macro, checkerboard and inverse written and read, deselected cycles between | `bit_errors`, `t_access` (ns) |
| `address_write` | whole macro, cleared words, word i written with bit i alone, at tt; the cells are read at the end | `bit_errors` |
| `address_read` | whole macro, word i holding bit i alone by initial conditions, every word read, at tt | `bit_errors`, `t_access` (ns) |
| `power` | whole macro, 16 writes and a read, then 8 writes and 8 reads alternating | `p_avg` (uW) |
| `leak` | whole macro, every word written and one read, then CLK stopped | `i_standby` (uA) |
| `readpath` | far column with replica, control, decoder and registers, the other columns' pass-gate and precharge gates, write-driver gates and whole sense amplifiers with their wire on WL, PCH_B, WEN, SAE, SAEB, ISO and CLRB, the other data registers on the buffered clock; cells and latches set by initial conditions, a write of 1 to row 15, reads of a 0 (row 0) and a 1 (row 15) each against the Q before it, and a write of 0 to row 9 with Q strobed, under mismatch | `dv_sae` (mV), `sense_errors`, `sae_to_pch` (ps), `bl_dip` (mV), `write_window` (ps), `sense_restore` (lower sense node over VDD as the isolation turns on again after a read), `bitline_residual` (magnitude of BL minus BLB in mV as the wordline passes 10% of VDD, after a read of the opposite value) |
| `dead_replica` | the read-path circuit with the replica's cells cut from RWL in the bench's own copy of the replica (`benches/dead_replica_replica.inc`, typed out by `scripts/gen_arrays.py`), every cell holding 0: a write of 1 to row 15, a read of row 0, a deselected cycle with WE high and row 9 addressed, a read of row 9 and an idle cycle | `cell_errors`, cells outside row 15 that no longer hold 0; `written_errors` |
| `pin_timing` | the control's clock buffer with all 22 registers and the clock wire, the near and the far register timed from their pins, CLK edges set by `tclk` (10 to 90%) | `setup`, `hold` (ps, data edge against CLK at mid-swing at the pins), `clk_to_q` (ps), `capture_errors` |
| `powerup` | the read-path circuit with VDD ramped from 0, CLK low and no reset, then a write and read of one word | `bit_errors`, `wordline_high_ns`, `dv_sae` (mV) |
| `snm` | one bitcell, read butterfly | `read_snm` (mV) |
| `wm` | one bitcell, DC sweep of the wordline from each stored state | `write_margin` (mV) |
| `hold` | one bitcell, butterfly with WL at 0 | `hold_snm` (mV) |
| `sizing` | operating-point search over kit device sizes of the bitcell at ss, with its own fs, sf and ff runs | the chosen sizes (um), `read_current` (uA), `cell_ratio`, the margins (mV), `size_changes`, `drawn_size_changes` |
| `model` | read stages on the read-path blocks (the `readpath` circuit without mismatch, reads of a 0 from row 0 and a 1 from row 15), standby current of each block, the extracted column's sense offset by bisection, the real-number model in Icarus on a write and a read, and the same write and read on the macro | the six stage delays `t_clk_latch`, `t_latch_wlen`, `t_wlen_wl`, `t_rwl_done`, `t_done_sae`, `t_sae_q` (ns), `swing_model`, `offset_model` (mV), `leak_model` (uA), `t_access_model`, `t_access_reference` (ns), `access_error` (%) |
| `bist` | the model characterised at the bench's corner, the March C- controller against it with 14 forced faults, and its reset test, in Icarus | `failures`, `reset_unknowns` |
| `replica_load` | replica column and control, RBL discharged by a 20 uA test current | `c_rbl` (fF), `rbl_trip` (mV) |
| `column` | the extracted column alone, a 0 and a 1 written and read with its lines driven by kit buffers (column configuration) | `dv_sae` (mV), `wrong_decisions` |
| `match` | the column's extracted netlist (column configuration) | `bl_mismatch_pct`, `sn_mismatch_pct` (%) |
| `rowdec`, `dff` | the decoder and the register alone | delays and decode errors |
| `pins` | whole macro, one pin of each kind (CLK, CS, WE, A0, D0) raised and lowered by a kit buffer with CLK and CS low | `cin_clk`, `cin_cs`, `cin_we`, `cin_a`, `cin_d` (fF), the larger charge of a rising and a falling swing, divided by the swing; `clk_rise_ps`, `clk_fall_ps`, the CLK edges at the pin, 10% to 90% |
| `energy` | whole macro, stored words set by initial conditions, one read, then 4 reads that toggle every Q, 4 writes that flip every cell of their row and 2 deselected cycles | `e_read`, `e_write`, `e_idle` (pJ) from VDD, each cycle from its rising edge to the next |
| `flow` | the March C- controller through the stock OpenROAD flow, then timed at slow and fast | `route_violations`, `setup_slack` (ns), `hold_slack` (ns) |
| `step50`, `step10` | whole macro, first 24 cycles of `macro` with the `macro` deck's numerics and at a 9.9 ps cap with reltol 1e-4, with far-column read timing | `bit_errors`, `t_access`, CLK to SAE, DONE to SAE, SAE to precharge, bitline split, `set_pulses` (22 expected) and `set_width` (narrowest set pulse at mid-supply, ps) |

The macro decks and `readpath` run at reltol 2e-4 with a 50 ps step cap. The `macro` and `step50`
decks hold the cap only where the circuit switches, from 0.25 ns before each edge of an input or
the clock to 3.5 ns after a rising clock edge and 1.75 ns after a falling one, and run between
those spans on the truncation error alone, with trtol 14 and vntol 0.1 mV. The step check at ss
puts their `t_access` 1.5% above a run at a 9.9 ps cap and reltol 1e-4, and at ff their set pulse
within 1 ps of it (the design notes give the study). `step50`, `step10`, `rowdec`, `dff`,
`replica_load`, `pin_timing` and `energy` have no row and are not run by `signoff run`;
`make step50 CORNER=ss` runs one. `pins` runs at tt for the own row `cin_clk`. The own row `cell_sizes` holds the number of
bitcell sizes that differ from the search's choice at 0, so a cell edited by hand fails, as does
`drawn_cell_sizes` for the drawn cells of the extracted column, and the
own row `read_snm_ff_hot` holds the specification's read_snm limit at ff, 1.08 V and 125 C, the
worst read point of the ranges.

Every macro deck drives its inputs through kit `sg13g2_buf_2` cells on a supply of their own and
loads each Q with a kit `sg13g2_buf_1` and 10 fF. The macro, address, model reference, power, energy, pins and leak decks
and their stimulus are typed out by `scripts/macro_pattern.py`. They share one harness,
`benches/macro_harness.inc` (the supplies, the macro and the output loads), and the decks that
start from stored words include them as initial conditions from `benches/checkerboard_state.inc`,
`cleared_state.inc` or `one_hot_state.inc`, so a deck holds only its stimulus and its analysis. `scripts/macro_check.py`,
`scripts/readpath_check.py` and `scripts/butterfly.py` take the figures from the waveforms, and
their tests are in `tests/`.

## Controller flow

The March C- controller (`rtl/march_c_bist.sv`) is placed and routed on sg13g2_stdcell by the
stock OpenROAD flow scripts, run by `flow/run.sh` with `flow/config.mk` and
`flow/constraint.sdc`. The flow repairs timing against the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty together. The script then times the routed design once for each corner,
with that corner's Liberty alone, on the flow's SPEF (OpenRCX with the platform's rules, one RC
set for both corners) and with a 5% derate early and late on cells and nets. It prints the
detailed router's violation count and the worst setup and hold slack of the two corners, taken
by `scripts/flow_report.py`, and exits non-zero when the flow fails, a report is missing or a
figure cannot be read.

The clock clk runs at 100 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty. Once the
tree is built, port delays count from the mean clock arrival at the registers, because the macro
and the host are expected on the same balanced tree. Inputs are driven by `sg13g2_buf_4` and
every output is loaded with 10 fF.

| Ports | Input delay, min and max | Output delay, min and max | Reason |
|---|---|---|---|
| sram_cs, sram_we, sram_a, sram_d | - | -0.05 ns, 0.4 ns | the macro's hold and setup at its pins |
| sram_q | 0, 5.0 ns | - | valid by the 5 ns access limit, and Q changes no earlier than the clock edge |
| start, rst_n | 0, 3.0 ns | - | host registers, 30% of the period outside |
| busy, done, fail, fail_addr, fail_bit | - | 0, 3.0 ns | host registers |

The release of rst_n is timed like start (recovery and removal), since the host releases it
through a reset synchroniser. Figures from `make flow` on commit 229a1f7 on 2026-12-26:

| Figure | slow | fast | Worst |
|---|---|---|---|
| route violations | - | - | 0 |
| setup slack | 2.586 ns | 3.876 ns | 2.586 ns |
| hold slack | 0.322 ns | 0.095 ns | 0.095 ns |

The worst setup path runs from sram_q, arriving at 5 ns, into the register of fail_addr. The
worst hold is the macro's 0.05 ns hold at sram_cs. The routed block has 352 instances (4977 um²,
49% of a 99.8 by 102.1 um core on a 135.4 by 139.9 um die) and 38 registers. Synthesis merges
equal registers, so the even bits of sram_d come from one register and the odd bits from another,
each through its own output buffer.

## Running

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command
`signoff`, which judges every row of the specification. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. Until every part is built it ends with SIGNOFF OPEN, and the rows
and parts still open are listed in `signoff/pending`, which it prints.

```
make sim        # macro bench at typical, prints bit_errors and t_access
make layout     # column GDS and its picture
make test       # what CI runs: script tests, then signoff run on each configuration in signoff/
make sizing     # the sizing search at ss, then the write margin at ff and sf under mismatch
make crossings  # each block's shortest bench at ss, -40 C and at ff, 125 C, both at 1.08 V
make datasheet  # the datasheet's plots, margin statistics and area estimate
make flow       # the controller through the stock flow, prints route_violations, setup_slack and hold_slack
```

`make BENCH CORNER=ss` runs one bench at one corner without mismatch, for each bench in the table
above. `.ci/run` installs what it needs and calls `make test`. `make datasheet` runs the `snm` and
`readpath` benches into `build/datasheet` and writes the plots of `doc/datasheet.md` with
`scripts/plots.py`. Its access plot and margin statistics read the `spec/values.csv` of an earlier
`signoff run`, given as `VALUES` and named in the plot by `VALUES_RUN`. The crossings are corners of
`crossings/isasram16x16.toml`, outside `signoff/`, so CI does not run them. Their figures are in
`doc/crossings.md`.

## Run times

Measured on this machine's 8 cores, with one ngspice thread a run, in one `.ci/run` on a clean
clone of a8a07bd with an empty HOME (script tests, layout, rule measures, `signoff run` of the
column's and the macro's configurations with their faults). Each run's wall time is taken from
its run folder (the deck's creation to the log's last write), and a bench's core-minutes are the
sum over its runs. This run is not a clean measure: for its first 50 minutes up to four other simulations ran
beside it on the same 8 cores, so every figure below is inflated, and three of the five `macro`
runs (tt, ff and sf) reached the bench's 45-minute limit at 614 to 674 ns of their 725 ns and
were stopped, which made that run's verdict SIGNOFF FAIL on the function and access rows. The
limit is now 90 minutes. A rerun of those three corners on their own (`signoff sim
signoff/isasram16x16.toml macro --corner tt,ff,sf` on the same design) gave 0 bit errors and
1.57 ns at tt and 0 and 1.98 ns at sf; the ff run had not finished when this was written.

| Bench | Runs | Core-minutes | Longest run | Ended, minutes into the macro's configuration |
|---|---|---|---|---|
| `readpath` | 150 | 221.0 | 2.5 min | 63.2 |
| `macro` | 5 | 218.8 | 45.0 min (stopped) | 45.0 |
| `model` | 5 | 31.4 | 7.1 min | 19.1 |
| `power` | 1 | 18.4 | 18.4 min | 18.4 |
| `powerup` | 3 | 7.1 | 2.5 min | 65.4 |
| `leak` | 1 | 4.1 | 4.1 min | 4.1 |
| `dead_replica` | 3 | 3.4 | 1.2 min | 65.4 |
| `flow` | 1 | 3.0 | 3.0 min | 21.4 |
| `bist` | 1 | 2.2 | 2.2 min | 18.6 |
| `snm`, `wm`, `hold` | 480 | 4.5 | under 0.1 min | 63.1 |
| `sizing` | 1 | 1.2 | 1.2 min | 64.3 |
| `address_write`, `address_read` | 2 | 21.2 | 10.8 min | 73.7 |
| `pins` | 1 | 4.2 | 4.2 min | 68.5 |

The whole run took 80 minutes of wall time (74 of them in the macro's configuration, and 197 s of
that in its three faults) and exited non-zero on the stopped macro runs. The simulations add up to about 540 core-minutes in this
contended run (readpath 221, macro 219 with three runs cut short), far over the 200 that a
two-core machine needs to finish inside CI's 120 minutes. The readpath runs (150 of about 1.5 minutes each beside
the other simulations) and the five macro runs take most of it. The macro and step50 decks now
hold the 50 ps step cap only around the edges, which took the step pattern at ss from 27,317 to
18,742 Newton iterations (design notes), and readpath runs five cycles from initial conditions,
which halved its ngspice time in a run side by side with others (54 s against 103 s at tt). The
aim of 30 minutes on 8 cores and 200 core-minutes was not reached, and no clean whole run was
timed in this round, so where the run stands against it is not known.
