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
 | sequencing |  | RWL driver  |==>| output latch                 |==>| 2 of 16    |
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

RESULTS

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

The setup comes from the register's 196 ps at ss in the `dff` bench, with margin for the skew of
the clock net across the 22 registers. The hold is below the clock-to-output delay of the fastest
flip-flop of the kit's standard cells (about 0.12 ns at the fast corner in its Liberty), so a
controller on the same clock needs no hold buffers against a zero-skew clock. The macro deck
switches its inputs at these limits.

## Operation

A clock edge loads the registers, and the first stages of the pulse generator clear SAE while the
precharge is still on. After a delay chain that covers register and predecoder settling, a set
pulse sets the timing latch if CS was registered high. The latch releases the precharge and then
raises WLEN, so one wordline and the dummy wordline RWL rise through matched decoder paths. The
selected cells pull one line of each bitline pair down while two replica cells, which hold a fixed
0, pull down the replica bitline RBL. When RBL crosses the detector threshold the latch is reset,
which ends the wordlines, and on a read SAE fires. Each sense amplifier resolves and sets its
output latch, which drives Q. The precharge returns only after SAE has passed 90% and RWL has
fallen. SAE stays high until the next edge.

A write uses the same pulse. WEN rises with the latch when WE was registered high and is released
after RWL has fallen. SAE stays low, and the output latches are set and reset only through devices
gated by SAE, so Q keeps its last read value. A cycle with CS low starts no pulse and leaves the
cells and Q unchanged. With CLK stopped the macro is in standby, with every wordline low and every
bitline precharged. A timing latch that powers up set is cleared by the replica within one pulse.

## Blocks

Each block is one SPICE subcircuit under `spice/`. The regular netlists are typed out by short
scripts beside them and say so in their first line.

| Block | Subcircuit | Source |
|---|---|---|
| Bitcell | `sram_bitcell BL BLB WL VDD VSS` | hand-written |
| Precharge | `sram_precharge BL BLB PCH_B VDD` | hand-written |
| Write driver | `sram_wdrv BL BLB D WEN VDD VSS` | hand-written |
| Sense amplifier | `sram_sense BL BLB SAE Q VDD VSS` | hand-written |
| Register | `sram_dff D CLK Q VDD VSS` | hand-written |
| Control | `sram_ctrl CLK CS WE RBL RWL WLEN PCH_B WEN SAE VDD VSS` | hand-written |
| Row decoder | `sram_rowdec A0 .. A3 WLEN WL0 .. WL15 RWL VDD VSS` | `scripts/gen_rowdec.py` |
| Column | `sram_column WL0 .. WL15 PCH_B WEN SAE D Q VDD VSS` | `scripts/gen_arrays.py` |
| Replica column | `sram_replica RWL PCH_B RBL VDD VSS` | `scripts/gen_arrays.py` |
| Macro | `isasram16x16` | `scripts/gen_arrays.py` |

Wire loads on the long nets (wordlines, bitlines, PCH_B, WEN, SAE and CLK) are estimates, written
as the kit's `Rparasitic` and `cparasitic` devices. No layout is drawn yet.

## Benches

| Bench | Holds and runs | Figures |
|---|---|---|
| `macro` | whole macro, checkerboard and inverse written and read, deselected cycles between | `bit_errors`, `t_access` (ns) |
| `address` | whole macro, word i written with bit i alone and all words read, at tt | `bit_errors` |
| `power` | whole macro, 16 writes and a read, then 8 writes and 8 reads alternating | `p_avg` (uW) |
| `leak` | whole macro, every word written and one read, then CLK stopped | `i_standby` (uA) |
| `readpath` | far column with replica, control, decoder and registers, other columns as gate loads, under mismatch | `dv_sae` (mV), `sense_errors`, `sae_to_pch` (ps) |
| `snm` | one bitcell, read butterfly | `read_snm` (mV) |
| `wm` | one bitcell, DC sweep of the wordline from each stored state | `write_margin` (mV) |
| `hold` | one bitcell, butterfly with WL at 0 | `hold_snm` (mV) |
| `rowdec`, `dff` | the decoder and the register alone | delays and decode errors |

Every macro deck drives its inputs through kit `sg13g2_buf_2` cells on a supply of their own and
loads each Q with a kit `sg13g2_buf_1` and 10 fF. The macro, address, power and leak decks and
their stimulus are typed out by `scripts/macro_pattern.py`. `scripts/macro_check.py`,
`scripts/readpath_check.py` and `scripts/butterfly.py` take the figures from the waveforms, and
their tests are in `tests/`.

## Running

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command
`signoff`, which judges every row of the specification. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. Until every part is built it ends with SIGNOFF OPEN, and the rows
and parts still open are listed in `signoff/pending`, which it prints.

```
make sim     # macro bench at typical, prints bit_errors and t_access
make test    # what CI runs: script tests, then signoff run on each configuration in signoff/
```

`make BENCH CORNER=ss` runs one bench at one corner without mismatch, for each bench in the table
above. `.ci/run` installs what it needs and calls `make test`.

RUNTIMES
