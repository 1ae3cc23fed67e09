# Design notes

These notes hold the basis of the bitcell sizes and each failure met while the design was built,
with its cause and the fix. Figures are from the bench named, at the corner named, on the
schematic unless a note names the extracted column.

## Bitcell sizes

The bitcell sizes are chosen by `scripts/sizing.py`, run as the `sizing` bench at ss (1.08 V,
125 C). It types out each candidate from kit `sg13_lv_nmos` and `sg13_lv_pmos` devices with the
instance form and junction rule of `spice/sram_bitcell.spice`, and simulates it through the
corner's header. The grid holds 495 cells: the pass gate 0.15 to 0.35 um wide in 0.05 um steps
and 0.13, 0.14 or 0.15 um long, the pull-down 0.13 um long with 2.5, 2.75 or 3 times the pass
gate's W/L (its width rounded up to the 10 nm grid), and the pull-up 0.15 um wide and 0.13 to
0.6 um long. The size of a cell is its active area, the gate and junction areas of its six
devices. The cells are taken in order of rising area, and the first that meets every target is
chosen. The margins are found only for cells that meet the read current and cell ratio, in
batches of 60.

| Target | Condition | Value | Reason |
|---|---|---|---|
| read current | ss, pass gate and pull-down in series, BL and WL at VDD, QB held at VDD (operating point) | at least 18 uA | two replica cells must pull RBL (19.6 fF) from VDD to 0.36 V, where DONE rises, within 0.4 ns, which leaves 0.1 ns of the 0.5 ns budget from far-end RWL to done for the wordline edge |
| cell ratio | (W/L) of the pull-down over (W/L) of the pass gate, from the drawn sizes | at least 2.5 | read stability, the design's lower bound |
| read margin, nominal devices | fs at 1.08 V and 125 C, and ff at 1.08 V and 125 C, the butterfly of the `snm` bench | 120 mV + 5.6 sigma | the mean less 4.5 sigma meets the specification's 120 mV, and the mean lies 1.1 sigma below the nominal figure |
| write margin, nominal devices | sf and ff at 1.08 V and -40 C, the wordline sweep of the `wm` bench | 250 mV + 5.2 sigma | the mean less 4.5 sigma meets the specification's 250 mV, and the mean lies 0.7 sigma below the nominal figure |

RBL's load and the level at which DONE rises come from the `replica_load` bench at ss (20 uA
into RBL with every replica cell off, `signoff sim signoff/isasram16x16.toml sizing replica_load
--corner ss`, 2026-12-25). The level includes the detector's delay at that slope. The margins at
fs, sf and ff are simulated by the search itself, with the MOS model sections and temperature of
those corners put into the header of its own corner.

A margin's sigma falls as one over the square root of the active area A. Sigma times the square
root of A is taken as 9.9 mV um for the read margin and 15.3 mV um for the write margin, the
largest of the seven cells below. Each was run with 30 mismatch samples of the `snm` bench at fs and
the `wm` bench at sf (`signoff sim ... snm wm --corner fs,sf`, 2026-12-25, with the cell file set to
the sizes shown). The nominal figures are the search's.

| Pull-down W/L (um) | Pass gate W/L (um) | Pull-up W/L (um) | A (um2) | Read sigma at fs (mV) | Read mean below nominal (sigma) | Write sigma at sf (mV) | Write mean below nominal (sigma) |
|---|---|---|---|---|---|---|---|
| 0.33/0.13 | 0.15/0.15 | 0.15/0.30 | 0.745 | 11.5 | 1.10 | 15.6 | 0.56 |
| 0.45/0.13 | 0.15/0.13 | 0.15/0.25 | 0.846 | 10.7 | 1.07 | 16.6 | 0.60 |
| 0.52/0.13 | 0.20/0.14 | 0.15/0.30 | 0.987 | 9.6 | 1.04 | 13.8 | 0.62 |
| 0.65/0.13 | 0.25/0.15 | 0.15/0.25 | 1.162 | 8.6 | 1.02 | 11.9 | 0.70 |
| 0.75/0.13 | 0.25/0.13 | 0.15/0.35 | 1.284 | 8.6 | 0.99 | 12.9 | 0.56 |
| 0.84/0.13 | 0.30/0.14 | 0.15/0.25 | 1.403 | 7.9 | 0.99 | 11.2 | 0.62 |
| 0.90/0.13 | 0.30/0.13 | 0.15/0.30 | 1.473 | 7.9 | 0.99 | 11.7 | 0.62 |

The search chose the cell below (`make sizing`, 2026-12-25). Its active area is 1.403 um²,
against 1.738 um² for the first cut (0.9/0.13, 0.3/0.3, 0.2/0.5).

| Device | W (um) | L (um) |
|---|---|---|
| pull-down | 0.84 | 0.13 |
| pass gate | 0.30 | 0.14 |
| pull-up | 0.15 | 0.25 |

| Figure at the search's corners | Value | Target |
|---|---|---|
| read current at ss | 48.4 uA | at least 18 uA |
| cell ratio | 3.02 | at least 2.5 |
| read margin at fs | 175.2 mV | at least 166.8 mV |
| read margin at ff, 1.08 V, 125 C | 167.5 mV | at least 166.8 mV |
| write margin at sf | 319.2 mV | at least 317.2 mV |
| write margin at ff, 1.08 V, -40 C | 407.3 mV | at least 317.2 mV |

The read current target does not bind on this grid, since its smallest cell draws 27.7 uA. The
read margin at ff and 125 C and the write margin at sf set the choice. A longer pull-up raises
the write margin and lowers the read margin, and a narrow pass gate mismatches too much for the
read margin.

With these sizes the cell rows gave the following, 30 samples a corner
(`signoff sim signoff/isasram16x16.toml snm wm hold --corner tt,ss,ff,sf,fs -j 2`, 2026-12-25,
schematic). Read and write margins are at 1.08 V, the hold margin at 0.7 V. The last line is the
own row `read_snm_ff_hot`.

| Corner | read_snm worst, mean, sigma (mV) | write_margin worst, mean, sigma (mV) | hold_snm worst (mV) |
|---|---|---|---|
| tt | 212.1, 232.7, 7.2 | 369.6, 394.0, 11.2 | 280.4 |
| ss | 201.7, 223.7, 7.4 | 382.6, 406.9, 11.4 | 265.1 |
| ff | 211.3, 231.8, 7.2 | 375.6, 399.5, 11.2 | 291.2 |
| sf | 252.9, 271.2, 7.0 | 287.6, 312.2, 11.2 | 294.2 |
| fs | 143.3, 167.3, 7.9 | 471.7, 496.0, 11.2 | 223.1 |
| ff, 125 C | 134.5, 159.5, 8.1 | not run | not run |

At the worst points the mean less 4.5 sigma is 123.0 mV for the read margin (ff, 125 C) and
261.7 mV for the write margin (sf).

## Bitcell write margin at sf

The first-cut cell gave a write margin of 177 mV in the `wm` bench at sf, 1.08 V, against a limit
of 250 mV. A strong PMOS at sf fights the pass gate. The pull-up was made long and narrow (0.2/0.5),
the pass gate 0.3/0.3 and the pull-down 0.9/0.13, which keeps the read margin through the beta
ratio. The margin became 434 mV at sf
nominal and 413 mV worst of five mismatch samples. These sizes were later replaced by those of the
sizing search.

## Write margin read off a slow ramp

A transient wordline ramp of 20 ns read the write margin about 35 mV low, because the cell flipped
late and the ramp had moved on. The `wm` bench became a DC sweep of the wordline with `.nodeset` on
the stored state, once for each side, taking the smaller margin.

## Replica discharging the bitline to the rail

With four active replica cells (k = 4) the replica loop was slower than the data bitline at tt, so
the data bitline reached the rail before SAE, and a weak cell under mismatch had no margin left in
the delay. The replica now has k = 2. The data swing at SAE is still close to the full rail at tt
(1184 mV in `readpath`), because a 16-cell bitline is short next to the replica's detector and SAE
driver. The swing limit is met, and the extra swing costs power.

## Sense inverters of SAE and RWL too weak

With the first sizes of the high-threshold SAE sense and the low-threshold RWL sense in `sram_ctrl`,
PCH_B came back about 0.5 ns after SAE had risen. Both were widened, and `sae_to_pch` is now about
0.41 ns at tt.

## Clock to timing latch 1.15 ns at tt

The delay chain of eight inverters had 0.4 um channels and took 1.15 ns from CLK to the latch at
tt, which ate into the read access. The chain must stay at least 1.3 times the register and
predecoder settling, so only its length was cut, to 0.25 um, giving about 0.67 ns.

## Set pulse too short under mismatch

The set pulse of three fast inverters did not set the timing latch in two of three tt mismatch
samples of `readpath`, so the wordline never rose and every read failed. The pulse now comes from
five stages (CK9 to CK13). It stays shorter than the replica loop at ff, so the latch still cannot
be set twice in one cycle.

## Register clock to output 183 ps

The first register had a clock-to-Q of 183 ps at tt in the `dff` bench. Q now comes from the slave node s1
through one inverter, with a wider slave transmission gate, giving 137 ps at tt and 224 ps at ss.

## Bench vectors lost across runs

ngspice `let` vectors did not survive `tran` and `reset` in one control block, so the bench printed
stale figures. Values kept between runs are now `set` variables. A failed `meas` voided the whole
run, so figures that may be absent are taken with `find ... at` and `max` of a vector.

## Clock edges rounded away after 100 ns

The PWL sources of the macro, power and leak decks printed times with four significant digits, so
after 100 ns both corners of a 0.1 ns edge rounded to the same time (104.95 ns and 105.05 ns both
to 105 ns) and ngspice warned of non-increasing PWL points. The clock and the inputs then stepped
in zero time. Times are now printed with three decimals, and the generator refuses a PWL whose
times do not rise.

## Timing latch not set at ff

At ff, 1.32 V and -40 C, the set pulse of five stages was about 80 ps wide and the `readpath`
bench with its 50 ps step cap never set the timing latch. LATB carries about 6 um of gates (the
latch output inverter, the precharge and write-enable NANDs and the latch's own NAND) and was
pulled down by a stack of two 0.6 um NMOS, so it was still near mid-rail when SETB returned and
the latch fell back. The LATB stack is now 1.5 um, its pull-ups 1.2 um, X's pull-ups 1.2 um, and
the set pulse has seven stages (CK9 to CK15). The ff run then read and wrote without error.

## Set pulse lost to the solver's tolerance, not the circuit

After the pulse was widened, 20 of 30 mismatch samples of `readpath` at ff still never set the
timing latch on the first cycle. A rerun of sample 1 with more nodes saved showed the cause in the
numerics: at reltol 1e-3 with the 50 ps step cap, CK8 rose 19 ps late and CK15 fell 27 ps early
against a run at reltol 1e-4 and a 10 ps step, so the set pulse was 71 ps wide in place of 117 ps
and SETB reached only 0.48 V. At reltol 1e-4, or 3e-4, with the same 50 ps cap, the pulse came
within 10 ps of the fine run and the latch set. The readpath, macro, address, power and leak decks
now run at a tighter reltol, chosen in the next note, and the step check compares the macro
deck's figures with a fine run.

## Reference run stopped on a breakpoint

The step check's reference deck at a 10 ps step cap stopped at ss on the fifth clock edge with
"timestep too small" (1.25e-23 s) on the VIO source. Changing reltol, abstol or the method did
not move it, and every run stopped at the same step: the steps all sat at the cap, and the 10 ps
grid from the previous breakpoint came to rest 1e-23 s short of the clock's breakpoint at
44.95 ns. A cap of 9.9 ps (or 9.7 ps) runs through; the reference deck uses 9.9 ps.

## Solver tolerance of the macro decks

On the first 24 macro cycles at ss, with the 50 ps cap, t_access against a reference at a 9.9 ps
cap and reltol 1e-4 (3.367 ns) came out as follows (ngspice alone on one core, same deck):

| reltol | t_access | above the reference | wall time |
|---|---|---|---|
| 1e-3 | 3.450 ns | 2.5% | 462 s |
| 3e-4 | 3.437 ns | 2.1% | not taken alone |
| 2e-4 | 3.419 ns | 1.5% | 639 s |
| 1e-4 | 3.395 ns | 0.8% | 810 s |

At 3e-4 and a 20 ps cap it was 3.382 ns (0.5%) in 883 s, so the cap, not only the tolerance,
sets the error, but the deck keeps its 50 ps cap. The decks run at 2e-4, the loosest
of these within 2%. The error is in the slow direction: CLK to SAE was 2.393 ns at 2e-4 against
2.345 ns in the reference.

## Read-path bench ahead of the macro

Against the macro deck's first 24 cycles at ss and fs, the `readpath` bench fired SAE 11 to 15 ps
early from CLK, while DONE to SAE, SAE to the precharge's return and the far column's split at
SAE agreed within 9 ps and 4 mV. The readpath bench stood for the 15 other data registers with
plain gate loads on the clock wire, which carry no Miller charge. With 15 whole registers in their
place, CLK to SAE agrees within 6.3 ps at ss and 4.9 ps at fs; a readpath run takes about 45% longer.

## Differential measure on hierarchical nets

The first `step50` run ended with "no such vector as v(xdut.xcol15.blb,xdut.xcol15.bl)": in a
control-block `meas ... find`, ngspice did not take the two-node form on hierarchical names. The
decks now form the split as a `let` vector (`split0`, `split1`) and measure that.

## Power-up bench with no closing edge

The first power-up deck ended with an idle cycle after its last read, and the read measure
stopped on it: the read's figures close on the next release of the precharge, and a cycle with
CS low never releases it. The deck now ends with a write of 1 to the same word, whose cycle
releases the precharge once more and gives the last read its closing edge.

## Locked limits not copied again

After the locked limits file was reordered (same rows and limits, long single runs first),
`rsync -rl` left the project's copy as it was. The reordered file has exactly the old size, and
rsync skips a file on its size and modification time unless `-c` asks it to compare contents.
The file was copied with `cp`, and a copy is now checked with `cmp` afterwards.

## KLU in the transient decks

Every transient deck runs with `.options klu` from the configuration's options. On the step
check at ss (`signoff sim signoff/isasram16x16.toml step50 --corner ss`, 2026-12-25), `t_access`
came out at 3.417 ns against 3.419 ns with the default Sparse solver, and CLK to SAE at 2.395 ns
against 2.393 ns, in 452 s of wall time against 639 s. The power bench at tt, whose stored words
are now set by initial conditions, gave 201.7 uW as before.

## Column layout

The first drawn column, and its redraw for the resized bitcell (pull-down 0.84/0.13, pass gate
0.3/0.14, pull-up 0.15/0.25), failed the kit's rules, LVS or its own matching in these places:

| Failure | Cause | Fix |
|---|---|---|
| Gat.d at the cell's shared contact | the 0.3 um pass gate's poly end cap came 0.04 um from the wider pull-down diffusion (0.07 um needed) | pass gate and pull-down on separate diffusions |
| Gat.a at the inverter gate | a 0.03 um jog from the pull-down gate to the pull-up gate left a 0.117 um neck | the join drawn as one 0.16 um block |
| M1.d on the shared bitline contact | its Metal1 pad was under 0.09 um² and squeezed by the wordline | a side tab on the pad, and the cell pitch grew by 0.01 um to 2.56 um |
| pSD.b between tiled columns | the PCells' pSD left gaps of 0.02 to 0.30 um to the neighbour's (0.31 um needed) | pSD drawn to the pitch edge |
| BL and BLB 2.2% apart | single PCH_B contacts on the left and WEN contacts on the right loaded one bitline more | contacts on both sides, 0.5% apart |
| wide-line spacing on Metal3 | lines 0.4 um wide at 0.23 um, under the 0.24 um beside a line wider than 0.39 um, which the kit's deck does not flag | lines 0.38 um wide |
| column bench figures void | in a control block `>` was read as output redirection | comparisons written with `gt` and `lt` |
| M1.b at the wordline contact | the 0.14 um pass gate brought its drain strip 0.16 um lower, 0.095 um from the wordline's Metal1 pad | contact moved 0.035 um inwards and 0.125 um down on a tall narrow pad, the pull-downs raised 0.055 um so their gates clear its poly, and the bitline pad's side tab replaced by a taller pad |
| M1.b, M1.d and LVS at the pull-up drain | the shorter pull-up, still sharing the VDD contact, left its drain strip as a small island 0.105 um from the storage-node line | a Metal1 bridge from the drain strip to the storage-node line |

## Column as an array tile

The column is drawn as a tile that abuts its neighbours at a 2.56 um pitch. The bitcell is
2.56 um by 3.135 um (8.03 um²) with its device sizes unchanged (pull-down 0.84/0.13, pass gate
0.30/0.14, pull-up 0.15/0.25). A VSS shield on Metal2, 0.2 um wide and centred on each column
edge, stands between one column's bitlines and the next one's. The wordline is a 0.3 um Metal3
strap across every cell, 0.24 um from the 0.4 um VSS rail, and is contacted to both pass gates of
every cell. The bitlines step in to 0.48 um from the shields away from the wordline contact. The
pitch was settled first on a pair of shielded columns, four rows tall, which was DRC clean at
2.56 um, so the pitch did not grow.

The periphery below the array holds the precharge, the write driver and the sense amplifier. The
Metal4 straps (VSS at -0.55 um, VDD at +0.55 um) narrow from 0.38 um to 0.2 um below the array and
run to the bottom edge with the tracks of PCH_B (0), WEN (-1.0 um) and D (+1.0 um). The sense
amplifier (`sram_sense BL BLB SAE SAEB ISO CLRB Q VDD VSS`, 27 devices) takes its four control
lines from the control and holds no gates of its own for them. Its pairs, isolation devices,
restore pull-ups, buffers and output latch are mirror images about the centre line. SN and SNB
cross once on the centre line, SN over Metal3 and SNB on Metal1, with a Metal3 stub on SNB in place
of SN's crossing. The tail is one strip of two 1 um fingers with TAIL on the centre line. Its
substrate tie is the write driver's tie row, within 6.5 um of the tail's far end, so no tie lies
between the tail and the isolation's well, which starts 0.32 um below the tail.

Each control line is joined to the next column's where its gates are and goes down to the bottom
edge on a line of its own.

| Net | Across the column | To the bottom edge |
|---|---|---|
| SAE | Metal3 under the tail | Metal3 on the centre line, also to the output latch's NMOS enables |
| ISO | Metal3 from both isolation gate contacts to the edges | Metal2 on the centre line |
| CLRB | Metal3 from both pull-up gate contacts to the edges | Metal3 at +1.0 um |
| SAEB | the poly bar of the output latch's PMOS enables, edge to edge | Metal3 at -0.41 um, from a contact at the bar's left end |
| Q | none | Metal2 at -0.87 um |

| Figure | Value |
|---|---|
| column, bounding box | 2.77 um x 85.17 um, 235.9 um² (at most 240 um²) |
| array, periphery | 50.9 um, 34.6 um (sense amplifier 25.6 um) |
| bitline match, sense-node match | 0.31%, 1.14% |
| tile, middle column's BL against BLB | 0.27% |
| tile, middle column against the column alone | 0.43% |
| column bench, dv_sae at tt, ss, ff | 609, 319, 966 mV, no wrong decision |
| LU.b tie distance, wide-line spacing (`layout/rules.py`) | 6.38 um, 0, on the column and on the tile |

The figures are from `signoff run signoff/column.toml -j 2` on commit 7d6432b, which passed. The
column bench drives SAE, SAEB, ISO and CLRB from kit buffers. At each 10 ns edge ISO rises, SAE
falls and SAEB rises, CLRB is low for 0.5 ns, and ISO falls 1.3 ns before the wordline. A read
raises SAE and ISO together at 12.5 ns, and SAEB falls 0.1 ns later.

The area took two attempts.

| Attempt | Sense amplifier | Column | Area |
|---|---|---|---|
| commit 77bac30 | 43 devices, with CLRB, SENB, SEN and ISO made in the column from CLR and SAE, and a clear device in series with the tail | 2.77 um x 98.41 um | 272.6 um², over the limit |
| commit 7d6432b | 27 devices on four control lines | 2.77 um x 85.17 um | 235.9 um² |

In the first attempt the clear logic took 9.8 um of height and the clear device in series with the
tail 3.0 um. The same drawing with the sense amplifier on the earlier schematic (20 devices,
commit d3908d3) was 217.0 um².

### Wiring capacitance

Each figure is the sum of the capacitors on the net in `build/extracted/sram_column.spice`
(`signoff extract signoff/column.toml sram_column` on 7d6432b, read with
`python3 scripts/column_match.py --report`), and for the middle column of the tile in
`build/extracted/sram_column_tile.spice`, where a shared net's total is divided by three.

| Net | Column alone (fF) | Middle of three columns (fF) |
|---|---|---|
| BL | 23.64 | 23.74 |
| BLB | 23.71 | 23.80 |
| WL (any row) | 1.80 | 1.78 per column |
| PCH_B | 11.66 | 11.63 per column |
| WEN | 8.27 | 10.28 per column |
| SAE | 6.72 | 6.65 per column |
| SAEB | 3.22 | 3.28 per column |
| ISO | 5.40 | 5.38 per column |
| CLRB | 3.53 | 3.74 per column |
| SN | 6.29 | 6.58 |
| SNB | 6.22 | 6.47 |

PCH_B and WEN are Metal4 tracks from their gates to the bottom edge, 33.4 um and 26.8 um long, and
carry most of their load below the array. In the first attempt they ran 46.6 um and 40.0 um and
carried 20.08 and 12.94 fF. The shorter periphery brought them to 14.84 and 9.30 fF (extraction on
commit ac345c7), and the narrower straps with WEN and D moved in to 11.66 and 8.27 fF. In the tile
WEN also sees the neighbour's D track. The tracks can be no shorter while PCH_B and WEN have their
pins at the bottom edge. Both nets also cross the column on Metal3 at their gates, so pins at the
column's edge on those lines would take the tracks away.

SAE's contact pad at the output latch's NMOS enables faces SNB on Metal2, and a Metal2 stub on SAE
faces SN across the centre line. SAE rises as sensing starts, and with the stub SN and SNB couple
0.24 and 0.25 fF to it, where they coupled 0.08 and 0.25 fF without it (extraction on commit
b48fb44). The stub adds 0.07 fF to SN, which took the sense-node match from 0.60% to 1.14%.

### Wordline resistance

The Metal3 strap is 0.3 um wide, so one column is 8.53 squares. From the kit's layer tables
(`parasitics/itf/sg13g2_typ.itf`, and the high corner of `magic/ihp-sg13g2-extract.tech`), Metal3
is 0.088 ohm per square (0.103 at the high corner), Via1 and Via2 9 ohm each (20 ohm), and a
contact on poly 15 ohm (20 ohm). Across 16 data columns and the replica (43.5 um, 145 squares) the
strap comes to 12.8 ohm (14.9 ohm). Each pass gate hangs off the strap through its own Via2,
Via1 and poly contact, 33 ohm (60 ohm), and about 1.9 squares of poly (13 ohm) to the middle of
its gate. These branches do not add along the row, so the far cell's pass gate sees 12.8 ohm of
strap and 46 ohm of its own (14.9 and 73 ohm at the high corner).

### Failures met on the tile

| Failure | Cause | Fix |
|---|---|---|
| 0.36 fF between one column's BL and the next one's BLB | the write driver's bitline contacts sat at the column edges | the NMOS stacks redrawn with the bitline contacts inside and VSS at the edges, 0.06 fF |
| Gat.b at the write driver | the precharge's equaliser came within 0.18 um of a gate contact | the write driver placed 0.1 um lower |
| Cnt.b and M1.b between abutted columns | VSS contacts on both sides of the edge | the gates moved 0.02 um inwards so that the edge contacts merge |
| SN and SNB 9.2% apart | SN crossed to its gate over the tail and SNB did not | one crossing on the centre line with a Metal3 stub on SNB, 0.5% |
| LVS, SN shorted to SENB | the SENB poly bar under the output latch touched the end cap of the SNB gate | the bar 0.18 um lower and drawn to both sides |
| LVS, two NT nets | the stacked tail joined its upper and lower halves on each side only | a Metal2 bar across the tail joins both sides |
| LVS, the output latch's well floating | its well tie had no via to the VDD strap | a via stack from the tie to the strap |
| NW.c at the clear logic | the rows' Activ came 0.18 um from the well edge at the column edge | rows moved in, with 0.11 um between contact and gate except beside a taller contact column (0.14 um) |
| pSD.b between tiled columns at the keepers | the transistor cells' pSD reached 0.045 um past the drawn pSD | the drawn pSD widened to cover it |
| M3.b and M3.d at the isolation's well tie | its Metal3 pads lay 0.195 um from SAE on the centre line and were 0.06 um² | pads from 0.31 um outwards and 0.4 um tall, with the Via2 and Via3 0.1 um below the tie |
| V1.c1 at the isolation's well tie | its Via1 at 0.45 um left 0.045 um of Metal1 at the tie's ends | the vias at 0.44 um |
| M3.c1 at SAE's stub facing SN | the Via2 had 0.005 um of Metal3 on every side | the Metal3 drawn 0.05 um past it |

## Column schematic without its blocks

With the bitcell, precharge, write driver and sense amplifier off the macro's list of cells, the
extraction of the column stopped with "the schematic of sram_column has no .subckt sram_bitcell".
The column's file now includes the four block files, so it holds its whole schematic, and the
decks that use a block alone (the cell benches, the replica) include that block's file.

## Read stability worst at ff, low supply and high temperature

The first cell of the sizing search (0.75/0.13, 0.25/0.13, 0.15/0.35) was checked for read margin
at fs only. At the crossing of ff with 1.08 V and 125 C (`make crossings`, 2026-12-25) its read
SNM was 123.9 mV in the worst of 30 samples, against 135.1 mV at fs, and the mean less 4.5 sigma
was 111.6 mV. The ff corner of the rows is cold, so no row covered this point. The search now
also holds the read margin at ff, 1.08 V and 125 C, which chose a larger cell, and the own row
`read_snm_ff_hot` holds the specification's 120 mV there in CI.

## Cell ratio of 3 with a minimum pass gate

The first targets of the sizing search held only the cell ratio for read stability. The cell it
chose, with a 0.15/0.15 um pass gate, a 0.33/0.13 um pull-down and a 0.15/0.30 um pull-up (cell
ratio 2.54), gave a read SNM of 92 mV at fs in the worst of 30 samples, and a cell ratio of 3 with
a 0.15/0.13 um pass gate gave 117 mV. Narrow devices mismatch more, and the read margin is the
smaller of two eyes, so its mean lies about one sigma below the nominal figure. The search now
also holds the nominal read margin at fs to 120 mV plus 5.6 sigma.

## Wordline sweeps of many cells in one deck

The sizing search first swept the wordline of 60 candidate cells side by side in one deck. Every
cell flipped at the same wordline voltage, because when one cell lost its state the solver's
recovery moved every other cell to its written state too. The search now sweeps one cell at a
time, with its sizes set by `alterparam`, which takes about 50 ms a sweep.

## Bitline dip after a read on the drawn column

On the extracted column, `bl_dip` rose from about 20 mV to 92 mV at ss, 1.08 V, -40 C (readpath
of the crossings configuration, 2026-12-25), and to 107 mV once the SAE driver was sized up, and
only in reads that follow a read. As SAE clears
at the next clock edge, the isolation devices turn on and the sense node that was pulled to VSS
shares its charge, now with 2.26 fF of extracted wire, with its bitline. The precharge is still
on and restores the line, and `bl_dip` counts from the latch set, 0.1 ns into that recovery. The
waveform shows the line back at 1.083 V when PCH_B passes half the supply and before the
wordline rises, so the read starts from a full precharge and nothing was changed.

## Read-path bench against the macro on the drawn column

With the extracted column in both benches, the comparison of the read-path bench with the macro
deck's first cycles (first reads of a 0 and a 1 in the far column, no mismatch, 2026-12-25) came
out as below, in ps, readpath minus macro, the larger of the two reads.

| Case | Corner | CLK to SAE | DONE to SAE | SAE to precharge | split at SAE |
|---|---|---|---|---|---|
| gate stand-ins with the extracted wire, 50 ps cap | ss | 23.3 | 36.9 | -17.4 | 1.1 mV |
| gate stand-ins with the extracted wire, 50 ps cap | fs | 9.6 | 17.6 | -6.8 | 0.2 mV |
| whole sense amplifiers on SAE, 50 ps cap | ss | 15.8 | 26.8 | -6.7 | 0.5 mV |
| whole sense amplifiers on SAE, 50 ps cap | fs | 10.0 | 15.4 | -5.1 | 0.6 mV |
| gate stand-ins, 9.9 ps cap, reltol 1e-4 | ss | 37.3 | 37.5 | -14.4 | 1.2 mV |
| whole sense amplifiers, 9.9 ps cap, reltol 1e-4 | ss | 27.4 | 27.7 | -5.1 | 0.5 mV |
| whole sense amplifiers, 9.9 ps cap, reltol 1e-4 | fs | 15.3 | 16.2 | 3.2 | 0.5 mV |

| SAE driver doubled, whole sense amplifiers, 50 ps cap | ss | 3.4 | 15.6 | 3.9 | 0.4 mV |
| SAE driver doubled, whole sense amplifiers, 50 ps cap | fs | 3.4 | 8.9 | 2.5 | -0.4 mV |

The macro figures are from `step50` and `step10`, the 9.9 ps fs case from the `step50` deck at
the `step10` settings, and readpath's at a finer step from its own deck at the same settings.
Gate-only stand-ins for the other columns' sense amplifiers hold every isolation device on and
the tail in triode, and they loaded SAE about 8 ps more than whole sense amplifiers, so readpath
now carries 15 whole sense amplifiers with their bitlines at the rails. The rest of the gap was in
DONE to SAE (CLK to DONE agreed within 1 ps) and did not close at the finer step. The SAE driver
then carried about 130 fF of extracted wire besides the gates of 16 sense amplifiers, against the
80 fF it was sized for, and its slow edge made DONE to SAE 530 to 560 ps at ss. Its output stage
is now 12 um and 5 um wide and the pull-down of the SAE latch twice as wide, which brought DONE to
SAE at ss from 542 to 447 ps and `t_access` at ss in the step check from 3.724 to 3.602 ns. CLK to
SAE then agrees within 3.4 ps at ss, but readpath's DONE leads by about 12 ps and its DONE to SAE
lags by up to 15.6 ps, so the gap stays listed in `signoff/pending`. The bitline is at its rail by
SAE in both benches, so the split and the sense decisions agree within 1.2 mV.

## Sizing bench without its cell

Once the bitcell left the macro's list of cells, the `sizing` bench stopped with "sram_bitcell is
not in library.cells and has no [[cell]] entry", since a command bench names a listed cell. The
bench now names `sram_column` and reads its extraction: besides the sizes in the cell's file it
counts the sizes that the drawn cells lack (`drawn_size_changes`), finding each cell's devices by
the storage nodes on their terminals, since the extraction renumbers devices.

## Sense offset deck with cells left unset

The model bench finds the extracted column's systematic sense offset by bisection, with the
bitlines split by initial conditions and SAE raised at 1 ns. At ff it stopped with "the sense
amplifier does not turn between -40 and 40 mV": a 40 mV split with BL low read 1. The cells had no
initial conditions, so the operating point left all 16 at their metastable point, and as they
resolved between 0.5 and 0.8 ns their coupling through the pass gates lifted BL by 45 mV and
pulled BLB down by 25 mV before SAE. The cells now hold alternate values from the start, as in the
leakage deck, and at ff the decision turns between 0 and 5 mV. The split also lowers one line
below VDD, as a read does, in place of raising the other above it.

## Model testbench waiting on an unchanged Q

A parameter file with the swing below the sense offset makes the model read X twice in a row, so
Q never changes on the second read and the testbench's wait on Q never ended. The wait is now
bounded by one clock period, after which the read counts as wrong.

## Recovered solver warnings taken as failures

At sf the standby-current deck printed "Warning: singular matrix" on a noise node of the detector
and then finished by gmin stepping with every figure measured, but the bench's log scan stopped at
the word singular. Lines that ngspice marks as warnings or notes are no failure now, since a run
that really fails still lacks its measured figures and stops the bench.

## Planted model fault that moved no stage past its bound

Two slips in the replica detector were tried on a copy at ss before the planted fault was chosen.
The detector's PMOS typed 0.12 um wide in place of 1.2 um moved far-end RWL to done from 0.319 to
0.527 ns, only 5% past its 0.5 ns budget, and its NMOS typed 3 um in place of 0.3 um moved it to
0.393 ns, inside the budget. The planted slip types the lengths of the replica's two discharging
pass gates as 1.4 um in place of 0.14 um, which moved far-end RWL to done to 0.852 ns while the
model's access stayed at 4.16 ns, under the 5 ns limit.

## Shorter delay chain pulled the precharge release in

With the clock delay chain cut from eight to six long stages, and the old SAE latch, the
precharge was released earlier after the next edge, and SAE cleared to precharge release fell to
151 ps at ff, under the 0.2 ns rule, while the bitline dip reached 276 mV at sf. A faster SAE
clear (next note) and the clear-pulse NAND widened on its clock side (2.4 um, 0.9 um on the tap
side) brought it to 273 ps at ff.

## A read that failed inside the 0.2 ns clear rule

With the SAE latch set by DONE in one and-or-invert gate, held by SAE and cleared through a series
PMOS, SAE fell only 0.875 ns after CLK at ss. The sense amplifier's tail stays on until SAE drops
below the NMOS threshold, so the sense nodes began to recover well after SAE's 50% point and
were still low when the precharge let go, and Q never changed, although SAE clear to release was
249 ps and passed the rule. The latch is now held through its own inverter and cleared through
one 4.8 um PMOS, so SAE falls 0.51 ns after CLK.

## Initial condition on a removed node

The new SAE latch has no node Y, and the decks' initial condition on it became an ngspice warning
that the model bench only logged, so its latch started from the operating point, while signoff
failed the readpath bench on the same warning. The decks now set the latch's hold node, and the
model bench fails any run that warns of an initial condition on a node that does not exist.

## Clear pulse tied to the chain's tap

In a scratch run with six stages at 0.2 um and the old latch, the SAE clear pulse was 346 ps long
at ss and the latch's node never fell, so SAE stayed high into the next read. The clear pulse's
length follows the tap of the delay chain that ends it, so every change of the chain was checked
for the clear at ss and ff.

## Slow fall of Q

Reads of a 0 set the access time at every corner: at ss the far column's Q rose 2.77 ns after CLK
and fell 3.61 ns after it (readpath, before the read stages' attempts). On a read of a 0 the
output latch pulls O low through its SAE-gated stack, but OB, which drives Q through the output
inverter, rises only through the 0.15/0.39 um keeper PMOS, 1.0 ns of SAE to Q at ss. SAE-gated
pull-ups on O and OB brought SAE to Q at ss from 1.024 to 0.408 ns on a schematic sense amplifier
driven by the read path, but they change the drawn column, so they wait for its redraw and the
stage stays listed in `signoff/pending`.

## Bigger SAE driver brought nothing

An SAE driver of 20/8 um in place of 12/5 um made DONE to SAE 10 ps slower at ss, since its larger
gate slowed the latch stage before it, and gained 7 ps of SAE to Q. It was not kept.

## Controller's first element from a fixed address

Element 0 of the March C- controller started at address 0 whatever its direction bit, while the
later elements took their start from the direction mask, so a descending element 0 would have
written address 0 alone. One function now gives every element's first address.

## Unknown reads that passed

With a plain `!=` compare, a read of X passed in simulation, because `if (x)` is false. The
controller compares with `!==` bit by bit, so a model read below the sense offset fails.

## Checkerboard pass hiding a wrong direction

A coupling fault missed in the solid pass could be caught in the checkerboard pass at the same
address and bit, so a controller with an element run the wrong way still gave the right verdict.
The coupling bits now sit where the word and bit indices add up to an odd number, which hold 0
under the checkerboard's 0, so the second pass repeats the first one's faults. With any one of
elements 1 to 4 reversed, the testbench counts 2 wrong verdicts (4 for element 1).

## Constant selects in the controller's always blocks

Icarus printed "sorry: constant selects in always_* processes" for two bit selects in the
controller. The selects moved to continuous assignments, and Icarus and Yosys read the file
without a warning.

## Whole run past its cap

A rehearsal of `.ci/run` on 510a621, with the model, bist and flow benches added and up to two
cores busy with other simulations, took 63.3 minutes against the 60-minute cap. signoff starts
the runs of its own rows only after the 150 readpath runs, so the address check, one run of 32
cycles at tt, went on alone for its last 13 minutes, and the faults' runs come after every row.
The address check is now two runs of 16 and 17 cycles side by side, the writes read back from the
cells and the reads from words set by initial conditions, about 8.5 minutes each, and the model's
transistor reference has three cycles in place of four. The run of 57dc422 then took 58.4
minutes, with nothing else on the machine.

## Model parameter target stopped on a missed row

`make model-params` stopped after the five model runs, because `signoff sim` exits non-zero
while the two stage rows at ss are missed, and the parameter files were never copied. The target
now goes on past the simulation and fails unless all five parameter files exist.

## Macro deck stepped at the cap only where it switches

One 72-cycle `macro` run at ss took 27.0 minutes beside two to four other simulations
(`signoff sim signoff/isasram16x16.toml macro --corner ss --samples 0` on ee655fb), with 19,466
time points. Its first 24 cycles, stopped at each edge and 4 ns after it to read ngspice's
`rusage`, spent 27,317 Newton iterations and 541 s: about 700 iterations and 16 s a cycle in the
4 ns after the rising edge, and 410 iterations and 9 s in the 6 ns after them, where the 50 ps cap
set every step except around the falling clock edge. Device evaluation took 91% of the time and
the KLU factorisation 4%, so time follows iterations.

ngspice takes the step cap from TSTEP when no TMAX is given, unless the variable
`nostepsizelimit` is set, and reads it again on every `resume`. The `macro` and `step50` decks
therefore stop at the edges of each quiet span and resume with the variable set or unset, so the
cap holds from 0.25 ns before each edge of an input or the clock to 3.5 ns after a rising edge
and 1.75 ns after a falling one, and the truncation error alone sets the step in between. No
source or element is added to the circuit. The `option` command between stops did not change the
running analysis, so tolerances cannot be switched the same way.

The settings below were tried on the step pattern (24 cycles), with iterations from `rusage` on a
copy of the signoff run deck and the figures from `signoff sim signoff/isasram16x16.toml step50
--corner ss` and `--corner ff` on the worktree of this change. The reference `step10` gave
`t_access` 3.1554 ns at ss and 1.2232 ns at ff, and a set pulse of 308.9 ps at ss and 123.1 ps
at ff, with 22 set pulses and no bit errors at either corner.

| Settings | Iterations at ss | `t_access` at ss | `t_access` at ff | set pulse at ff |
|---|---|---|---|---|
| gear, cap throughout (before) | 27,317 | 3.1837 ns (+0.90%) | 1.2271 ns (+0.32%) | 123.7 ps |
| gear, cap lifted from 4 ns after the rising edge to 0.6 ns before the next, falling edge uncapped | 24,654 | 3.1834 ns | not run | not run |
| trapezoidal, cap lifted from 3.5 ns, falling edge uncapped | 17,945 | 3.1738 ns (+0.58%) | 1.2276 ns (+0.36%) | 130.3 ps |
| trapezoidal, cap lifted from 3.5 ns, falling edge capped | 18,380 | not run | not run | not run |
| gear, cap lifted from 3.5 ns, falling edge capped | 24,779 | 3.1834 ns (+0.89%) | 1.2271 ns (+0.32%) | 123.5 ps |
| the same with trtol 14 | 19,486 | 3.2029 ns (+1.51%) | 1.2348 ns (+0.95%) | 123.7 ps |
| the same with vntol 1e-4 | 23,655 | not run | 1.2272 ns (+0.33%) | 123.5 ps |
| the same with trtol 14 and vntol 1e-4 (kept) | 18,742 | 3.2028 ns (+1.50%) | 1.2348 ns (+0.95%) | 123.7 ps |

Every run had no bit error and 22 set pulses. The set pulse with the cap throughout at ff is from
a hand-run copy of the `step50` run deck, since the deck of ee655fb did not save SETB.
Trapezoidal integration lagged the pulse chain at ff: SETB fell 5 ps and rose 14 ps later than in
the reference, with steps of 17 to 26 ps where the reference took 7 to 10 ps, so the pulse came
out 7 ps wide of it and the method is not used. The kept settings loosen the truncation error's
margin only, which moves the slow read at ss (CLK to SAE 1.979 ns against 1.928 ns) more than the
fast pulse chain.

Screens of the first 6 cycles at ss with the cap throughout gave 7,149 iterations with gear, the
same with `itl4=30` (no time point had run out of Newton iterations, so the 266 rejected points
were all rejected on the truncation error) and with `maxord=3` (ngspice raises gear's order to 2
at most), 5,902 with trtol 14, and 5,663 with trapezoidal integration, which went to 5,317 with
trtol 14, 5,200 with chgtol 1e-13, 5,344 with vntol 1e-4 and 5,663 with abstol 1e-10. The decks
already save only CLK, Q and the compared nets, so fewer saved nodes is no lever.

## Sense amplifier on four lines from the control

The clear line first reached each column as one input, CLR, and each sense amplifier made its own
enable (SAE with the clear taken out), its isolation gate (SAE or the clear) and the pull-ups'
gate from it, with a clear device in series with the tail. That sense amplifier had 43 devices,
and the column came to 272.6 um² against its 240 um² row. The control now makes the four lines
once, and the sense amplifier holds 27 devices. SAE drives the tail and the output latch's NMOS
enables, SAEB its PMOS enables, ISO the isolation devices and CLRB the restore pull-ups on SN and
SNB. ISO is a NAND of SAEB and the gated clear: after a read it stays high from SAE through the
clear pulse (the clear term comes two stages after the edge, SAEB rises three stages after it),
so the resolved node never reaches its bitline. CLRB is four stages from the clear pulse, so SAE
is down before the pull-ups turn on and they never fight the tail. A read flag, set while SAE is
high and held through the clear pulse that follows, limits CLRB and the clear part of ISO to the
edge after a read, since a write or a deselected cycle
leaves the sense nodes with the precharged bitlines.

## Dead replica and the precharge between two pulses

With the timing latch reset by the clear pulse alone, the `dead_replica` bench flipped the two
read rows at ss (2 cells, schematic column with the drawn wire). The pulse that only the edge
ended released its wordline 0.75 ns after the edge, and the set pulse of the next access came
0.15 ns later, so the precharge never turned on between them: BLB was at 0.23 V when the next
wordline rose. The clear pulse now turns the precharge on as well (an OR term in the precharge
gate), and the bench counts no cell in error at tt, ss and ff.

Once the clear pulse restored the bitlines, the first pattern of the bench (a write and two reads)
counted no error with the edge reset removed either, at tt, ss and ff, because a held wordline
only reads the next rows. The pattern now has a deselected cycle with WE high between the reads:
a pulse that no edge ends keeps its write enable, and the held wordline writes the 1 into row 9
there. On a scratch copy of the control without the edge reset (the latch's done side without
the clear pulse), the bench counted 1 cell in error at tt and at ss
(`signoff sim signoff/isasram16x16.toml dead_replica --corner tt,ss` on a copy with the schematic
column and the drawn wire), and 0 with the reset.

## Hold at the pins behind the clock buffer

The clock buffer delays every register's clock against its data pin. With the register as it was,
the hold at the pins came to 63 ps at ff and 138 ps at ss with 50 ps CLK edges, and 182 ps and
309 ps with 600 ps edges, against the 0.05 ns of the port table (`pin_timing`, the control's clock
buffer with all 22 registers on its output and the near and far registers timed). The register's
first data inverter is now 0.5 um long: at ss with 150 ps edges the hold went from about 170 ps
to 67 ps and the setup from about 20 ps to 138 ps (0.3 um gave 124 ps and 34 ps). The table in
the datasheet gives setup and hold at ss and ff for CLK edges of 50 to 600 ps.

## Stages on the drawn tile

The tile's wire moved two read stages past their budgets at ss once its extracted figures were
put on the schematic column: WLEN to the far wordline 0.453 ns (1.80 fF of wordline a column
against 0.65 fF) and RWL to DONE 0.529 ns (23.7 fF on each bitline against 9.7 fF). The row
drivers went from 1.2/2.4 um to 1.6/3.2 um, the replica from two to three cells on RWL and the
detector from 1.2/0.3 um to 2.4/1.2 um. On the extracted column at ss the stages are then 0.449 ns
and 0.408 ns.

Three replica cells took the write window at ff to 246 ps against the 300 ps row, because the
pulse ended earlier while the write drivers need 0.24 ns to pull a 24 fF bitline below 0.1 VDD.
Sizing the WEN driver (8/4 um) and the PCH_B driver (12/4 um) for the drawn columns' wire gave
323 ps. The latch's done side now takes DONE two slow stages later on a write only, through a
complex gate with the registered WE, which gives 458 ps at ff without slowing any read stage
(`signoff sim signoff/isasram16x16.toml readpath --corner ff --samples 0`).

## SAE on the drawn tile

DONE to SAE was 0.144 ns on the schematic column with a local enable in every sense amplifier
and 1 fF of SAE wire a column, but that sense amplifier did not fit the column's area. With SAE
driven from the control to 16 tails and 32 output-latch enables, the stage took 0.185 ns with a
12/4 um driver and 2.1 fF of wire a column, and 0.160 ns with an 8 um set stack, a 20/5 um
driver and a 2.4/0.6 um detector; a 12 um stack and a 28/6 um driver gave 0.162 ns. The drawn
SAE carries 6.72 fF a column, most of it on its run to the column's bottom edge, and the stage
is 0.194 ns on the extracted column at ss. It stays on the open list. Moving the output latch's
enables from SAE to ISO made the stage 0.188 ns and SAE to Q 0.645 ns, so it was not kept.

## Systematic offset on the mirrored sense amplifier

The model bench gives a systematic offset of 4.22 mV at tt and at ss on the redrawn column, the
same as on the column before it, whose sense nodes differed by 0.04 fF towards TAIL. The mirrored
drawing did not move it, so the offset comes from something the drawing does not set, such as
the output latch's state at SAE or the order of the isolation and the tail in the bench. It
stays on the open list.

## Power on the drawn tile

Power at tt rose from 221.5 uW (CI run of 57dc422) to 395.2 uW on the extracted column tile with
the four sense lines, against the specification's 300 uW (`signoff sim
signoff/isasram16x16.toml power --corner tt`). The `energy` bench at tt gives the split by cycle.

| Cycle, `energy` at tt | ee655fb | schematic column, local clear logic, 9.7 fF bitlines | extracted tile, clear after a read only |
|---|---|---|---|
| read, every Q toggling | 2.49 pJ | 3.96 pJ | 4.43 pJ |
| write, every cell of the row flipping | 2.17 pJ | 3.15 pJ | 3.75 pJ |
| deselected | 0.34 pJ | 1.21 pJ | 0.57 pJ |

The deselected cycle now pays for the clock buffer, whose load the bench's pin driver carried
before, and for the clear pulse. Every access pays for the tile's wire: 23.7 fF on each bitline
against 9.7 fF, since the bitlines now see their shields (the column alone saw no neighbour), and
11.7, 8.3, 6.7, 3.2, 5.4 and 3.5 fF a column on PCH_B, WEN, SAE, SAEB, ISO and CLRB, most of it
on their runs to the column's bottom edge. Three changes were tried on the schematic column with
the drawn wire put on as estimates, each a `power` run at tt:

| Attempt | Power at tt |
|---|---|
| the four lines with the clear pulse on every edge (extracted tile) | 395.2 uW |
| the same on the schematic column with the drawn wire | 392.2 uW |
| the clear only after a read (kept) | 375.1 uW |
| the control lines' wire cut to 3, 2, 3, 2, 5 and 2.5 fF a column, as side-edge pins would leave it (not drawn) | 355.4 uW |

The clear after a read only is kept. Pins at the column's side edges would save about 37 uW but
would give up the bottom-edge pins of the column tile, and the two together still leave the
macro near 335 uW, so the row stays on the open list with the figure of the final design.

## Clock buffer of 0.3 ns at ss

A first buffer of 0.6/0.3 um driving 6/3 um took 314 ps from CLK to CLKBUF at ss, and CLK to
latch set became 1.14 ns. The first stage is now as large as the pin allows and both stages are
skewed for the rising edge (1.0/2.0 um, then 16/4 um), which gives 101 ps at sf and about 50 ps
at ff. The registers are clocked from CLKBUF too, so the chain's margin over register and
predecoder settling is unchanged by the buffer, but CLK to latch set at ss grows by the buffer's
delay. The chain's stages 2 to 5 went from 0.22 to 0.2 um long, which took CLK to latch set at ss
from 0.925 to 0.880 ns on the schematic column (0.890 ns on the extracted tile).

## Readpath figures that must fail

Each new readpath figure was run once on a scratch copy of the circuit where it must fail, on the
sense amplifier with one clear input (before the clear logic moved into the control), schematic
column with the drawn wire of the first tile, no mismatch:

| Scratch change | Corner | Figure | Value | Limit |
|---|---|---|---|---|
| the far column's clear input tied to VSS | tt | sense_restore | -0.014 | at least 0.9 |
| the same | tt | bitline_residual | 341 mV | at most 20 mV |
| the precharge hold's SAES input tied to VSS and the SAE driver's PMOS 0.4 um | tt | sae_to_pch | -394 ps | at least 50 ps |
| the write driver's four pull-down devices 0.2 um wide | ff | write_window | 0 ps | at least 300 ps |

With the clear tied off, the resolved sense node sits at 0 V until SAE falls and then shares its
charge with the bitline after the precharge has let go. The measurements are the same on the
four-line sense amplifier, which takes ISO in place of the isolation gate and the clear input.

## Planted replica fault on three cells

With three replica cells on RWL the planted fault types the length of all three discharging pass
gates as 1.4 um. Run once on a scratch configuration holding only `stage_rwl_done`, the `model`
bench at ss and the fault (`signoff run ... --only faults`), it was caught with RWL to done at
1.067 ns against 0.5 ns.
