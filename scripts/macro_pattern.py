#!/usr/bin/env python3
"""Cycle tables of the macro benches and the PWL stimulus written from them.

Run as a script it types out the macro, address_write, address_read, step, power, energy, pins and leak decks and the
stimulus they include.
"""
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
SETUP_NS = 0.4
HOLD_NS = 0.05
# the CLK pin lags its source a little more than a data pin does, since it carries 8.4 fF behind
# the clock buffer against 2.5 fF (pins at tt); 75 ps for the 66 fF more that the pin once
# carried puts the difference near 7 ps, so the data sources move that much later
CLOCK_SKEW_NS = 0.007
EDGE_NS = 0.1
WORDS = 16
BITS = 16
CHECKER = 0x5555
MASK = (1 << BITS) - 1
ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Cycle:
    """One clock cycle: what the inputs hold at its rising edge.

    The inputs change HOLD_NS after the previous edge, or SETUP_NS before this one when early is
    false or true, so every register is exercised at one of the two limits of the port table.
    """
    cs: int
    we: int
    address: int
    data: int
    early: bool = False


def write(address, data, early=False):
    return Cycle(1, 1, address, data, early)


def read(address, data_bus=0, early=False):
    return Cycle(1, 0, address, data_bus, early)


def idle(we, address, data, early=False):
    return Cycle(0, we, address, data, early)


def checker(address, inverse=False):
    word = CHECKER if address % 2 == 0 else CHECKER ^ MASK
    return word ^ MASK if inverse else word


def macro_cycles():
    """Checkerboard and its inverse, with deselected cycles between."""
    cycles = []
    # the checkerboard changes its inputs at the hold limit, the inverse at the setup limit
    for inverse in (False, True):
        early = inverse
        cycles += [write(address, checker(address, inverse), early) for address in range(WORDS)]
        # deselected writes of the opposite data must leave every word alone
        cycles += [idle(1, 0, checker(0, not inverse), early), idle(1, 1, checker(1, not inverse), early)]
        cycles += [read(address, early=early) for address in range(WORDS)] + [read(0, early=early)]
        # a deselected read must leave Q alone
        cycles.append(idle(0, 5, checker(5, not inverse), early))
    return cycles


def one_hot_words():
    """Word i holds bit i alone, so no two addresses can share a row unseen."""
    return [1 << address for address in range(WORDS)]


def address_write_cycles():
    """Word i written with bit i alone into cleared words, then a deselected cycle; the stored
    words are read from the cells at the end."""
    return [write(address, word) for address, word in enumerate(one_hot_words())] + [idle(0, 0, 0)]


def address_read_cycles():
    """Every word read from cells that hold bit i alone in word i."""
    return [read(address, early=True) for address in range(WORDS)]


def step_cycles():
    """The first 24 cycles of the macro pattern: 16 writes, 2 deselected writes, 6 reads."""
    return macro_cycles()[:24]


def power_cycles():
    """One read of the stored checkerboard, then 8 writes and 8 reads alternating."""
    cycles = [read(0)]
    for step in range(8):
        address = (5 * step + 3) % WORDS
        cycles.append(write(address, (0x9A5C * (step + 1)) & MASK))
        cycles.append(read((address + 7) % WORDS))
    return cycles


def energy_cycles():
    """One read of the stored checkerboard, 4 reads, 4 writes and 2 deselected cycles.

    Each read returns the complement of the word before it, so every Q toggles, and each write
    stores the complement of the word that it replaces, so every cell of the row flips.
    """
    cycles = [read(0)] + [read(address) for address in range(1, 5)]
    cycles += [write(address, checker(address, inverse=True)) for address in range(5, 9)]
    cycles += [idle(1, 8, checker(8, inverse=True))] * 2
    return cycles


def leak_cycles():
    """One read of the stored checkerboard, before the clock stops."""
    return [read(0)]


def model_cycles():
    """The model's reference on the transistors: a read that sets Q, a write of the inverse word
    and its read, on which every bit of Q changes, 8 rising and 8 falling."""
    return [read(0), write(0, checker(0, inverse=True)), read(0)]


def stored_checkerboard():
    return [checker(address) for address in range(WORDS)]


def edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def expected(cycles, initial=None):
    """Q after each cycle, or None while no read has happened yet, and the stored words."""
    memory = list(initial) if initial is not None else [None] * WORDS
    last = None
    result = []
    for cycle in cycles:
        if cycle.cs and cycle.we:
            memory[cycle.address] = cycle.data
        elif cycle.cs:
            if memory[cycle.address] is None:
                raise ValueError(f"read of word {cycle.address} before it was written")
            last = memory[cycle.address]
        result.append(last)
    return result, memory


def pins(cycle):
    values = {"CS": cycle.cs, "WE": cycle.we}
    values.update({f"A{bit}": (cycle.address >> bit) & 1 for bit in range(4)})
    values.update({f"D{bit}": (cycle.data >> bit) & 1 for bit in range(BITS)})
    return values


def nanoseconds(time):
    """Fixed three decimals, so that no two corners of a 0.1 ns edge round together."""
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def change_ns(cycles, index):
    """Start of the source edge that moves the pins from cycle index - 1 to cycle index."""
    if cycles[index].early:
        return edge_ns(index) + CLOCK_SKEW_NS - SETUP_NS - EDGE_NS / 2
    return edge_ns(index - 1) + CLOCK_SKEW_NS + HOLD_NS - EDGE_NS / 2


def pwl(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise")
    return " ".join(f"{nanoseconds(time)} {level}" for time, level in points)


def stimulus(cycles, clock_cycles):
    """PWL sources for the pins, each through a kit buf_2 on the bench's own supply VIO."""
    lines = []
    names = list(pins(cycles[0]))
    for name in names:
        level = lambda index: "{vdd}" if pins(cycles[index])[name] else "0"
        points = [(0, level(0))]
        for index in range(1, len(cycles)):
            if pins(cycles[index])[name] != pins(cycles[index - 1])[name]:
                start = change_ns(cycles, index)
                points += [(start, level(index - 1)), (start + EDGE_NS, level(index))]
        lines.append(f"VS{name} S{name} 0 PWL({pwl(points)})")
        lines.append(f"XB{name} {name} S{name} VIO 0 sg13g2_buf_2")
    clock = [(0, "0")]
    for index in range(clock_cycles):
        rise = edge_ns(index) - EDGE_NS / 2
        fall = rise + PERIOD_NS / 2
        clock += [(rise, "0"), (rise + EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS, "0")]
    lines.append(f"VSCLK SCLK 0 PWL({pwl(clock)})")
    lines.append("XBCLK CLK SCLK VIO 0 sg13g2_buf_2")
    return lines


def write_stimulus(name, cycles, clock_cycles):
    text = ["* generated by scripts/macro_pattern.py, do not edit by hand"]
    text += [f"* {len(cycles)} cycles of {PERIOD_NS:g} ns, first rising edge at {FIRST_EDGE_NS:g} ns",
             f"* inputs reach mid-swing at the pins {HOLD_NS:g} ns after an edge or {SETUP_NS:g} ns before one"]
    text += stimulus(cycles, clock_cycles)
    (ROOT / "benches" / f"{name}_stimulus.inc").write_text("\n".join(text) + "\n")


BANNER = "* generated by scripts/macro_pattern.py, do not edit by hand"
OUTPUTS = " ".join(f"Q{bit}" for bit in range(BITS))
INPUTS = " ".join(f"D{bit}" for bit in range(BITS))
SAVED_OUTPUTS = " ".join(f"v(q{bit})" for bit in range(BITS))


# reltol 2e-4 in place of the configuration's 1e-4: on the first 24 cycles at ss, t_access came
# 1.5% above a 9.9 ps-step run at 1e-4, against 2.1% at 3e-4 and 2.5% at 1e-3, in 79% of the
# time taken at 1e-4; at 1e-3 the steps also jumped the set-pulse chain at ff under mismatch
DECK_OPTIONS = ".options method=gear reltol=2e-4"


# the macro and step50 decks keep reltol 2e-4 and the 50 ps cap where the circuit switches, and
# double the truncation error's margin (trtol 7 to 14) and take node voltages to 0.1 mV: with the
# cap lifted between edges this cut the Newton iterations of the step check by 31% at ss, and put
# t_access 1.5% above the 9.9 ps reference at ss and the set pulse at ff within 1 ps of it.
# Trapezoidal integration cut as many and widened the set pulse at ff by 7 ps, so it is not used
MACRO_OPTIONS = ".options method=gear reltol=2e-4 trtol=14 vntol=1e-4"
STEP_CAP_PS = 50
# the cap is lifted from QUIET_AFTER_NS after each rising edge, when the read or write and the
# precharge's return are over at ss, and from QUIET_AFTER_FALL_NS after each falling edge, when
# the registers and the pulse chain have settled, until QUIET_MARGIN_NS before the next edge of
# any source
QUIET_AFTER_NS = 3.5
QUIET_AFTER_FALL_NS = 1.75
QUIET_MARGIN_NS = 0.25


def quiet_windows(cycles):
    """(start, end) in ns of the spans without a step cap, two a cycle: from the end of the rising
    edge's activity to the falling clock edge, and from the end of the falling edge's activity to
    the next edge, or to the next cycle's inputs where they change at their setup limit."""
    windows = []
    for index in range(len(cycles)):
        rise = edge_ns(index)
        fall = rise + PERIOD_NS / 2
        following = edge_ns(index + 1) - EDGE_NS / 2
        if index + 1 < len(cycles) and change_ns(cycles, index + 1) > fall:
            following = min(following, change_ns(cycles, index + 1))
        for start, end in ((rise + QUIET_AFTER_NS, fall - EDGE_NS / 2), (fall + QUIET_AFTER_FALL_NS, following)):
            if end - QUIET_MARGIN_NS > start:
                windows.append((start, end - QUIET_MARGIN_NS))
    return windows


def stepped_tran(stop, windows):
    """A transient to stop ns at the deck's step cap, with the cap lifted inside each window.

    ngspice takes the cap from TSTEP unless nostepsizelimit is set, and reads it again on every
    resume, so the run stops at each window's edges and resumes with the variable set or unset.
    """
    lines = []
    for start, end in windows:
        lines += [f"stop when time = {nanoseconds(start)}", f"stop when time = {nanoseconds(end)}"]
    lines += [f"tran {STEP_CAP_PS}p {stop:g}n",
              f"repeat {len(windows)}",
              "  set nostepsizelimit",
              "  resume",
              "  unset nostepsizelimit",
              "  resume",
              "end"]
    return lines


def node(instance, net):
    """A net inside the macro, by the instance path below XDUT."""
    return f"v(xdut.{instance}.{net})"


# every cell's Q, word by word, bit by bit
CELL_NODES = [node(f"xcol{column}", f"xcell{row}_q") for row in range(WORDS) for column in range(BITS)]


def initial_state(memory):
    """.ic lines that store the words and clear every register, latch and output latch, so no
    bistable starts the run at its metastable point."""
    lines = ["* stored words, registers, timing and SAE latches and output latches set by initial conditions"]
    for row, word in enumerate(memory):
        for column in range(BITS):
            bit = (word >> column) & 1
            # the extracted column is flat: cell 3's Q is xcell3_q
            column_path, cell = f"xcol{column}", f"xcell{row}"
            lines.append(f".ic {node(column_path, cell + '_q')}={'{vdd}' if bit else 0} "
                         f"{node(column_path, cell + '_qb')}={0 if bit else '{vdd}'}")
    registers = [f"xrega{bit}" for bit in range(4)] + ["xregcs", "xregwe"] + [f"xregd{bit}" for bit in range(BITS)]
    for register in registers:
        lines.append(f".ic {node(register, 's1')}={{vdd}} {node(register, 's2')}=0")
    lines.append(f".ic {node('xctrl', 'latb')}={{vdd}} {node('xctrl', 'x')}=0 "
                 f"{node('xctrl', 'saelb')}={{vdd}} {node('xctrl', 'hold')}=0")
    for column in range(BITS):
        lines.append(f".ic {node(f'xcol{column}', 'xsense_o')}=0 {node(f'xcol{column}', 'xsense_ob')}={{vdd}}")
    lines.append(f".ic {node('xreplica.xsense', 'o')}=0 {node('xreplica.xsense', 'ob')}={{vdd}}")
    return lines


SPICE_INCLUDES = [".include spice/isasram16x16.spice",
                  ".include spice/sram_replica.spice",
                  ".include spice/sram_precharge.spice",
                  ".include spice/sram_wdrv.spice",
                  ".include spice/sram_sense.spice"]


def harness():
    """The macro on VDD, and the output loads on the bench's own VIO, for every macro deck."""
    lines = [BANNER,
             "VDD VDD 0 {vdd}",
             "VIO VIO 0 {vdd}",
             f"XDUT CLK CS WE A0 A1 A2 A3 {INPUTS} {OUTPUTS} VDD 0 isasram16x16",
             "",
             "* output loads"]
    for bit in range(BITS):
        lines += [f"XLOAD{bit} QL{bit} Q{bit} VIO 0 sg13g2_buf_1", f"XWIRE{bit} Q{bit} 0 cparasitic c=10f"]
    return lines


def write_state(name, memory):
    (ROOT / "benches" / f"{name}_state.inc").write_text("\n".join([BANNER] + initial_state(memory)) + "\n")


def deck(title, name, control, options=DECK_OPTIONS, stimulus=None, state=None):
    """A macro deck: the netlists, the shared harness, its own stimulus and stored state, and its
    analysis. The harness comes after the stimulus, so every deck keeps the element order that
    it had with the harness typed out in full."""
    lines = [title, BANNER, *SPICE_INCLUDES,
             f".include benches/{stimulus or name}_stimulus.inc",
             ".include benches/macro_harness.inc"]
    if state:
        lines.append(f".include benches/{state}_state.inc")
    # the deck's .options line overrides the configuration's, which comes first
    lines += ["", options, ".control"] + control + [".endc", ".end", ""]
    (ROOT / "benches" / f"{name}.sp").write_text("\n".join(lines))


# the timing latch's set pulse, active low, whose width the step check compares at ff
SET_PULSE = "v(xdut.xctrl.setb)"

# the far column's nets, for the comparison with the readpath bench
COMPARED = ("v(vdd)", "v(xdut.saef)", "v(xdut.pch_bf)", "v(xdut.xctrl.done)", "v(xdut.xcol15.bl)", "v(xdut.xcol15.blb)")


def comparison(cycles):
    """Clock to SAE, done to SAE, SAE to the precharge's return and the far column's signed
    bitline split at SAE, on the first reads of a 0 and of a 1 in column 15, as meas lines."""
    lines = ["* far-column read timing, compared with the readpath bench's reads of a 0 and a 1",
             "let half = 0.5 * v(vdd)[0]",
             "let split1 = v(xdut.xcol15.bl) - v(xdut.xcol15.blb)",
             "let split0 = v(xdut.xcol15.blb) - v(xdut.xcol15.bl)"]
    reads = [index for index, cycle in enumerate(cycles) if cycle.cs and not cycle.we]
    stored = expected(cycles)[1]
    for value in (0, 1):
        index = next(i for i in reads if (stored[cycles[i].address] >> (BITS - 1)) & 1 == value)
        edge = nanoseconds(edge_ns(index) - 1)
        lines += [
            f"meas tran clk_sae_r{value} trig v(clk) val=$&half rise=1 td={edge}"
            f" targ v(xdut.saef) val=$&half rise=1 td={edge}",
            f"meas tran done_sae_r{value} trig v(xdut.xctrl.done) val=$&half rise=1 td={edge}"
            f" targ v(xdut.saef) val=$&half rise=1 td={edge}",
            f"meas tran sae_pch_r{value} trig v(xdut.saef) val=$&half rise=1 td={edge}"
            f" targ v(xdut.pch_bf) val=$&half fall=1 td={edge}",
            # signed in the direction of the stored value: BLB falls on a 1, BL on a 0
            f"meas tran dv15_r{value} find split{value} when v(xdut.saef)=$&half rise=1 td={edge}"]
    return lines


# pins whose input charge the pins deck takes, one of each kind, and the figure of each
MEASURED_PINS = (("CLK", "clk"), ("CS", "cs"), ("WE", "we"), ("A0", "a"), ("D0", "d"))
PIN_START_NS = 4.0
PIN_SWING_NS = 3.0


def pin_stimulus():
    """Every pin through a kit buf_2; the measured ones through a 0 V source that counts charge.

    The measured pins rise and fall one after another with CLK low and CS low, so no access
    starts and each register's master latch is open.
    """
    lines = [BANNER, "* each measured pin rises and falls once, the others stay low"]
    measured = dict(MEASURED_PINS)
    pins_in_order = ["CLK"] + list(pins(read(0)))
    for name in pins_in_order:
        if name in measured:
            index = [pin for pin, _ in MEASURED_PINS].index(name)
            rise = PIN_START_NS + 2 * index * PIN_SWING_NS
            fall = rise + PIN_SWING_NS
            points = [(0, "0"), (rise, "0"), (rise + EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS, "0")]
            lines.append(f"VS{name} S{name} 0 PWL({pwl(points)})")
            lines.append(f"XB{name} B{name} S{name} VIO 0 sg13g2_buf_2")
            lines.append(f"VM{name} B{name} {name} 0")
        else:
            lines.append(f"VS{name} S{name} 0 0")
            lines.append(f"XB{name} {name} S{name} VIO 0 sg13g2_buf_2")
    (ROOT / "benches" / "pins_stimulus.inc").write_text("\n".join(lines) + "\n")


def pin_measures():
    """Charge into each measured pin over its rising and its falling swing, over the swing, and
    the edges of CLK at the pin, 10% to 90%."""
    lines = ["let edge_low = 0.1 * v(vdd)[0]", "let edge_high = 0.9 * v(vdd)[0]",
             "meas tran clk_rise_time trig v(clk) val=$&edge_low rise=1 targ v(clk) val=$&edge_high rise=1",
             "meas tran clk_fall_time trig v(clk) val=$&edge_high fall=1 targ v(clk) val=$&edge_low fall=1",
             "let clk_rise_ps = clk_rise_time * 1e12",
             "let clk_fall_ps = clk_fall_time * 1e12",
             'echo "clk_rise_ps = $&clk_rise_ps"',
             'echo "clk_fall_ps = $&clk_fall_ps"']
    for index, (name, figure) in enumerate(MEASURED_PINS):
        rise = PIN_START_NS + 2 * index * PIN_SWING_NS
        fall = rise + PIN_SWING_NS
        before, high, after = rise - 0.1, fall - 0.1, fall + PIN_SWING_NS - 0.1
        pin = name.lower()
        lines += [
            f"meas tran q_{figure}_rise integ i(vm{pin}) from={before:g}n to={high:g}n",
            f"meas tran q_{figure}_fall integ i(vm{pin}) from={high:g}n to={after:g}n",
            f"meas tran v_{figure}_low find v({pin}) at={before:g}n",
            f"meas tran v_{figure}_high find v({pin}) at={high:g}n",
            f"let cin_{figure}_rise = 1e15 * q_{figure}_rise / (v_{figure}_high - v_{figure}_low)",
            f"let cin_{figure}_fall = -1e15 * q_{figure}_fall / (v_{figure}_high - v_{figure}_low)",
            f"let cin_{figure} = cin_{figure}_rise",
            f"if cin_{figure}_fall gt cin_{figure}_rise",
            f"  let cin_{figure} = cin_{figure}_fall",
            "end",
            f'echo "cin_{figure}_rise = $&cin_{figure}_rise"',
            f'echo "cin_{figure}_fall = $&cin_{figure}_fall"',
            f'echo "cin_{figure} = $&cin_{figure}"']
    return lines


def energy_measures(cycles):
    """Energy drawn from VDD in each cycle, edge to edge, averaged over each kind of cycle."""
    lines = ["let power = -v(vdd) * i(vdd)"]
    kinds = {"read": [], "write": [], "idle": []}
    for index in range(1, len(cycles)):
        cycle = cycles[index]
        kind = "idle" if not cycle.cs else "write" if cycle.we else "read"
        name = f"e_cycle{index}"
        kinds[kind].append(name)
        lines.append(f"meas tran {name} integ power from={edge_ns(index):g}n to={edge_ns(index + 1):g}n")
    for kind, names in kinds.items():
        lines.append(f"let e_{kind} = 1e12 * ({' + '.join(names)}) / {len(names)}")
        lines.append(f'echo "e_{kind} = $&e_{kind}"')
    return lines


def main():
    (ROOT / "benches" / "macro_harness.inc").write_text("\n".join(harness()) + "\n")
    write_state("cleared", [0] * WORDS)
    write_state("one_hot", one_hot_words())
    write_state("checkerboard", stored_checkerboard())

    cycles = macro_cycles()
    write_stimulus("macro", cycles, len(cycles))
    stop = edge_ns(len(cycles)) + 0.5
    deck("isasram16x16 macro bench, checkerboard and inverse at 100 MHz", "macro",
         [f"save v(clk) {SAVED_OUTPUTS}",
          *stepped_tran(stop, quiet_windows(cycles)),
          f"wrdata macro.dat v(clk) {SAVED_OUTPUTS}"], MACRO_OPTIONS)

    # the address check in two runs side by side: the writes read back from the cells, the reads
    # from stored words
    cycles = address_write_cycles()
    write_stimulus("address_write", cycles, len(cycles))
    stop = edge_ns(len(cycles)) + 0.5
    cells = " ".join(CELL_NODES)
    deck("isasram16x16 address bench, one bit a word written at 100 MHz", "address_write",
         ["* the cells are kept for the last nanosecond only",
          f"save {cells}",
          f"tran 10p {stop:g}n {stop - 1:g}n 50p",
          f"wrdata address_write.dat {cells}"], state="cleared")
    cycles = address_read_cycles()
    write_stimulus("address_read", cycles, len(cycles))
    stop = edge_ns(len(cycles)) + 0.5
    deck("isasram16x16 address bench, one bit a word read at 100 MHz", "address_read",
         [f"save v(clk) {SAVED_OUTPUTS}",
          f"tran 10p {stop:g}n 0 50p",
          f"wrdata address_read.dat v(clk) {SAVED_OUTPUTS}"], state="one_hot")

    # the step check: the macro deck's numerics against a 9.9 ps cap at the configuration's
    # reltol 1e-4 and method gear, on the first 24 cycles, which hold 5 reads that change Q
    cycles = step_cycles()
    stop = edge_ns(len(cycles)) + 0.5
    write_stimulus("step", cycles, len(cycles))
    saved = f"v(clk) {SAVED_OUTPUTS} {SET_PULSE}"
    deck("isasram16x16 step check, first 24 macro cycles with the macro deck's numerics", "step50",
         [f"save {saved} {' '.join(COMPARED)}",
          *stepped_tran(stop, quiet_windows(cycles)),
          f"wrdata step50.dat {saved}"] + comparison(cycles), MACRO_OPTIONS, "step")
    # 9.9 ps, as a 10 ps grid met a clock breakpoint 1e-23 s short at ss and ngspice stopped
    # with its timestep too small
    deck("isasram16x16 step check, first 24 macro cycles at a 9.9 ps maximum step", "step10",
         [f"save {saved} {' '.join(COMPARED)}",
          f"tran 10p {stop:g}n 0 9.9p",
          f"wrdata step10.dat {saved}"] + comparison(cycles),
         "* the configuration's reltol 1e-4 and method gear", "step")

    # power and leak start from stored words by initial conditions and read once before they measure
    cycles = power_cycles()
    write_stimulus("power", cycles, len(cycles))
    start, stop = edge_ns(len(cycles) - 16), edge_ns(len(cycles))
    deck("isasram16x16 power at 100 MHz, alternating writes and reads", "power",
         [f"* averaged over the 16 alternating cycles, {start:g} ns to {stop:g} ns",
          "save v(vdd) i(vdd)",
          f"tran 10p {stop + 0.5:g}n 0 50p",
          f"meas tran supply avg i(vdd) from={start:g}n to={stop:g}n",
          f"meas tran rail avg v(vdd) from={start:g}n to={stop:g}n",
          "let p_avg = -supply * rail * 1e6",
          'echo "p_avg = $&p_avg"'], state="checkerboard")

    # the model's transistor reference, from the stored checkerboard
    cycles = model_cycles()
    write_stimulus("model_ref", cycles, len(cycles))
    stop = edge_ns(len(cycles)) + 0.5
    deck("isasram16x16 model reference, a write and a read of the inverse word", "model_ref",
         ["save v(clk) " + SAVED_OUTPUTS,
          f"tran 10p {stop:g}n 0 50p",
          f"wrdata model_ref.dat v(clk) {SAVED_OUTPUTS}"], state="checkerboard")

    cycles = energy_cycles()
    write_stimulus("energy", cycles, len(cycles))
    stop = edge_ns(len(cycles))
    deck("isasram16x16 energy of read, write and deselected cycles at 100 MHz", "energy",
         ["* energy from VDD in each cycle from its rising edge to the next",
          "save v(vdd) i(vdd)",
          f"tran 10p {stop + 0.5:g}n 0 50p"] + energy_measures(cycles), state="checkerboard")

    # input charge of one pin of each kind, at the configuration's reltol and a 10 ps cap
    pin_stimulus()
    stop = PIN_START_NS + 2 * len(MEASURED_PINS) * PIN_SWING_NS
    deck("isasram16x16 input capacitance of the pins", "pins",
         ["save v(vdd) " + " ".join(f"v({name.lower()}) i(vm{name.lower()})" for name, _ in MEASURED_PINS),
          f"tran 1p {stop:g}n 0 10p"] + pin_measures(),
         "* the configuration's reltol 1e-4 and method gear", "pins", "checkerboard")

    # the clock stops low after the read
    cycles = leak_cycles()
    write_stimulus("leak", cycles, len(cycles))
    stopped = edge_ns(len(cycles))
    deck("isasram16x16 standby current with the clock stopped low", "leak",
         [f"* averaged over 10 ns from 20 ns after the edge that would have come at {stopped:g} ns",
          "save i(vdd)",
          f"tran 10p {stopped + 30.5:g}n 0 50p",
          f"meas tran standby avg i(vdd) from={stopped + 20:g}n to={stopped + 30:g}n",
          "let i_standby = -standby * 1e6",
          'echo "i_standby = $&i_standby"'], state="checkerboard")


if __name__ == "__main__":
    main()
