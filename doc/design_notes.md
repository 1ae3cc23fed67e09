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
