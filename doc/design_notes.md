# Design notes

Each failure met while the first cut was built, with its cause and the fix. Figures are from the
bench named, at the corner named, on the schematic.

## Bitcell write margin at sf

The first-cut cell gave a write margin of 177 mV in the `wm` bench at sf, 1.08 V, against a limit
of 250 mV. A strong PMOS at sf fights the pass gate. The pull-up was made long and narrow (0.2/0.5),
the pass gate 0.3/0.3 and the pull-down 0.9/0.13, which keeps the read margin through the beta
ratio. The margin is now 434 mV at sf
nominal and 413 mV worst of five mismatch samples.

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
sets the error, but the deck keeps the 50 ps cap of the plan. The decks run at 2e-4, the loosest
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

## Column schematic without its blocks

With the bitcell, precharge, write driver and sense amplifier off the macro's list of cells, the
extraction of the column stopped with "the schematic of sram_column has no .subckt sram_bitcell".
The column's file now includes the four block files, so it holds its whole schematic, and the
decks that use a block alone (the cell benches, the replica) include that block's file.
