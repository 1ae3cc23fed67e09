# March C- controller

`march_c_bist` runs March C- on the isasram16x16 macro and reports the first failing read. It is
synthesisable SystemVerilog for sg13g2_stdcell, and it is simulated against the real-number model
of the macro in Icarus. It issues one operation a clock cycle and runs the whole algorithm twice,
first with a solid background and then with a checkerboard.

## Ports

Every output is driven straight from a register. Every register is cleared by rst_n, which is
asserted asynchronously (active low). Its release is not synchronised inside the controller, so
it must be released away from the rising clk edge or through a reset synchroniser.

| Port | Direction | Width | Meaning | Reset value |
|---|---|---|---|---|
| clk | input | 1 | clock, the macro's CLK, 100 MHz | - |
| rst_n | input | 1 | asynchronous reset, active low | - |
| start | input | 1 | a level, sampled at the rising edge while busy is low; a one-cycle pulse starts one test, and a level held high starts a new test on the edge after done rises | - |
| busy | output | 1 | high from the edge that samples start until done rises | 0 |
| done | output | 1 | high from the end of a test until the next start | 0 |
| fail | output | 1 | a read has differed from the expected word since start | 0 |
| fail_addr | output | 4 | address of the first failing read | 0 |
| fail_bit | output | 4 | lowest failing bit of that read | 0 |
| sram_cs | output | 1 | to the macro's CS | 0 |
| sram_we | output | 1 | to the macro's WE | 0 |
| sram_a | output | 4 | to the macro's A | 0 |
| sram_d | output | 16 | to the macro's D | 0x0000 |
| sram_q | input | 16 | from the macro's Q | - |

fail, fail_addr and fail_bit are cleared by start and hold the first failure until the next
start. A test runs to its end after a failure, so done always follows start.

## Sequence

| Element | Order | Operations |
|---|---|---|
| 0 | ascending | w0 |
| 1 | ascending | r0, w1 |
| 2 | ascending | r1, w0 |
| 3 | descending | r0, w1 |
| 4 | descending | r1, w0 |
| 5 | ascending | r0 |

| Background | Word for 0, even address | Word for 0, odd address |
|---|---|---|
| solid | 0x0000 | 0x0000 |
| checkerboard | 0x5555 | 0xAAAA |

A 1 is the inverse word. Each column of the macro holds one bit of every word, so the checkerboard
alternates between neighbouring cells along both the wordline and the bitline.

An operation is driven on the outputs for one cycle and captured by the macro at the next rising
edge. The word of a read is compared at the edge after that, because Q is valid from the access
time after the macro's edge until the next read. A read bit that is unknown in simulation counts
as a failure, so a model read whose bitline swing is below the sense offset fails. A test is 320
operations, and done rises at the 323rd rising edge after the edge that samples start (3.23 us at
100 MHz).

## Testbenches

`tb/tb_march_c.sv` runs the controller against `model/isasram16x16.sv`, first on the clean model
and then once for each fault, each test from unknown words. The faults are forced by the
testbench on the model's stored words, or on its address for a decoder fault: stuck-at 0 and 1, a
bit that cannot rise and one that cannot fall, two decoder faults that map one address onto
another word, and the eight idempotent coupling faults between two words. Each is given with the
address and bit of its first failing read, worked out by hand. A test that misses its fault,
reports another address or bit, fails on the clean model, or does not reach done within 400
cycles is a wrong verdict, and the testbench prints their number as `failures`.

The coupling faults are placed so that each element whose order matters (1 to 4) is needed to
catch some of them. Their bits hold 0 under the checkerboard's 0, so the second background repeats
the same faults and cannot hide an element run the wrong way. With any one of elements 1 to 4
reversed, two coupling faults are missed (four with element 1, which also moves both decoder
faults), in runs of the testbench on `tests/cases/model_known.params`.

`tb/tb_reset.sv` starts with every input unknown and the clock running, holds rst_n low for two
cycles, releases it with start low, and prints as `reset_unknowns` the number of output bits that
are unknown or floating in the eight cycles after the release.

`tb/bist_bench.py` is the `bist` bench. It characterises the model at the bench's corner with
`model/characterise.py --params-only`, compiles and runs both testbenches with Icarus on that
parameter file, and prints `failures` and `reset_unknowns`. It exits non-zero when a compile or a
run fails or a figure is missing. `--params FILE` runs the testbenches on an existing parameter
file instead, with `--out DIR` in place of `$SIGNOFF_DIR`.

## Results

| Figure | Limit | Value | From |
|---|---|---|---|
| failures, wrong verdicts of the 15 tests | 0 | 0 | model at tt |
| reset_unknowns, output bits unknown after reset | 0 | 0 | controller alone |
| failures with `tests/faults/march_element_direction.patch` applied | above 0 | 2 | model, `tests/cases/model_known.params` |

The first two figures are from `signoff sim signoff/isasram16x16.toml bist --corner tt` on commit
31dcaff on 2026-12-26. The bench characterised the model at tt (access time 2.15 ns, bitline swing
1179 mV against a sense offset of 60 mV), and every test reached done within its 400 cycles. The third
is from `python3 tb/bist_bench.py --params tests/cases/model_known.params` on a patched copy of
the same commit. The planted fault has not yet been run by `signoff run --only faults`.
