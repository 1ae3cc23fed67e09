#!/usr/bin/env python3
"""Characterise the real-number model at one corner and compare it with the transistors.

Run by signoff as a command bench: SIGNOFF_HEADER and SIGNOFF_NETLIST give the corner's models and
the blocks (the column extracted), SIGNOFF_DIR the run folder. The six read stages come from the
read-path blocks with their macro loads, the standby current from each block on its own supply, and
the sense offset from the extracted column's sense amplifier.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import macro_check  # noqa: E402
import macro_pattern as pattern  # noqa: E402


class CharacteriseError(Exception):
    pass


# stage: parameter name, trigger and target of the two reads (12 ns reads a 0 from row 0, Q falls;
# 22 ns reads a 1 from row 15, Q rises); each stage keeps the slower of the two
STAGES = (
    ("t_clk_latch_ns", "v(clk)", "v(xctrl.lat)"),
    ("t_latch_wlen_ns", "v(xctrl.lat)", "v(wlen)"),
    ("t_wlen_wl_ns", "v(wlen)", "WORDLINE"),
    ("t_rwl_done_ns", "v(xrep.rwlf)", "v(xctrl.done)"),
    ("t_done_sae_ns", "v(xctrl.done)", "v(saef)"),
    ("t_sae_q_ns", "v(saef)", "v(q)"),
)
READS = (("r0", 11, "v(wl0f)", "fall", "split0"), ("r1", 21, "v(wl15f)", "rise", "split1"))

# the design bounds the sense amplifier's offset sigma at 12 mV; the model reads X below the
# systematic offset plus 4.5 sigma, the worst cell among 272 that the margins are quoted for
OFFSET_SIGMA_MV = 12.0
OFFSET_SIGMAS = 4.5
OFFSET_STEPS = 8
OFFSET_SPAN_MV = 40.0

REGISTERS = 22
COLUMNS = 16
SUPPLIES = ("vcol", "vdec", "vctl", "vrep", "vreg")

PARAMETERS = ("vdd_v", "temp_c") + tuple(name for name, _, _ in STAGES) + ("swing_mv", "offset_mv", "leak_ua")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacteriseError(f"{name} is not set")
    return value


def rooted(text):
    """The deck's project paths made absolute, since ngspice runs in the run folder."""
    return re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}", text)


def body(path):
    """A deck without its title, control block and .end, its includes rooted."""
    lines = Path(path).read_text().splitlines()[1:]
    text = "\n".join(lines)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    return rooted(text)


def deck(title, header, netlist, text, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", text, ".control", *control,
                      "quit", ".endc", ".end", ""])


def failure_line(output):
    """The first line of an ngspice log that tells of a failure, or None. A warning that ngspice
    recovers from (a singular matrix left to gmin stepping) is none, since every figure must still
    be measured."""
    found = re.search(r"^(?!warning|note).*\b(error|aborted|no such vector|failed|singular|too small)\b.*$",
                      output, re.M | re.I)
    # an initial condition on a node that a block no longer has is only a warning in ngspice, and
    # the run then starts its latches from wherever the operating point puts them
    ignored = re.search(r"^.*\bnon-existent node\b.*$", output, re.M | re.I)
    found = found or ignored
    return found.group(0).strip() if found else None


def run_ngspice(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise CharacteriseError(f"cannot start ngspice: {error.strerror}") from None
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    failure = failure_line(output)
    if done.returncode != 0 or failure:
        line = failure or f"exit {done.returncode}"
        raise CharacteriseError(f"ngspice run {name} failed: {line}")
    return output


def measures(output, names):
    """Values of 'name = number' lines, each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if len(values) != 1:
            raise CharacteriseError(f"{name} printed {len(values)} times, once expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise CharacteriseError(f"{name} = {values[0]} is not a number") from None
    return found


def stage_control():
    lines = ["save all", "tran 10p 32.6n 0 50p", "let half = 0.5 * v(vdd)[0]",
             "let split1 = v(xcol.bl) - v(xcol.blb)", "let split0 = v(xcol.blb) - v(xcol.bl)"]
    for read, start, wordline, q_edge, split in READS:
        for name, trigger, target in STAGES:
            target = wordline if target == "WORDLINE" else target
            edge = q_edge if target == "v(q)" else "rise"
            lines.append(f"meas tran {name}_{read} trig {trigger} val=$&half rise=1 td={start}n"
                         f" targ {target} val=$&half {edge}=1 td={start}n")
        lines.append(f"meas tran clk_q_{read} trig v(clk) val=$&half rise=1 td={start}n"
                     f" targ v(q) val=$&half {q_edge}=1 td={start}n")
        lines.append(f"meas tran swing_{read} find {split} when v(saef)=$&half rise=1 td={start}n")
    return lines


def stage_figures(found):
    """Each stage's slower read in ns, the smaller swing in mV, and the direct clock to Q."""
    figures = {}
    for name, _, _ in STAGES:
        values = [found[f"{name}_{read}"] for read, *_ in READS]
        if min(values) <= 0:
            raise CharacteriseError(f"{name} is {min(values):g} s, not a delay after its trigger")
        figures[name] = max(values) * 1e9
    figures["swing_mv"] = min(found[f"swing_{read}"] for read, *_ in READS) * 1e3
    figures["clk_q_ns"] = max(found[f"clk_q_{read}"] for read, *_ in READS) * 1e9
    return figures


def stage_names():
    return [f"{name}_{read}" for read, *_ in READS for name, _, _ in STAGES] + \
        [f"{kind}_{read}" for read, *_ in READS for kind in ("clk_q", "swing")]


LEAK_CIRCUIT = """* one column and the shared blocks, each on its own supply, clock stopped low and CS low
vcol vcol 0 {vdd}
vdec vdec 0 {vdd}
vctl vctl 0 {vdd}
vrep vrep 0 {vdd}
vreg vreg 0 {vdd}
xctrl 0 0 0 rbl rwl wlen pch_b wen sae saeb iso clrb clkbuf vctl 0 sram_ctrl
xrowdec 0 0 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdec 0 sram_rowdec
xrep rwl pch_b rbl vrep 0 sram_replica
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wen sae saeb iso clrb 0 q vcol 0 sram_column
xreg 0 0 qr vreg 0 sram_dff
.ic v(xctrl.latb)={vdd} v(xctrl.x)=0 v(xctrl.saelb)={vdd} v(xctrl.hold)=0 v(xreg.s1)={vdd} v(xreg.s2)=0
.ic v(xcol.xsense_o)=0 v(xcol.xsense_ob)={vdd} v(xrep.xsense.o)=0 v(xrep.xsense.ob)={vdd}
"""


def stored_rows():
    """Cells hold alternate values by initial conditions: a cell left to resolve from its
    metastable point during the run couples into the bitlines."""
    return [f".ic v(xcol.xcell{row}_q)={'{vdd}' if row % 2 else 0} v(xcol.xcell{row}_qb)={0 if row % 2 else '{vdd}'}"
            for row in range(pattern.WORDS)]


def leak_deck(header, netlist):
    cells = stored_rows()
    text = rooted("\n".join([".include spice/sram_replica.spice", ".include spice/sram_precharge.spice",
                             ".include spice/sram_wdrv.spice", ".include spice/sram_sense.spice",
                             LEAK_CIRCUIT] + cells))
    control = ["tran 10p 20n 0 100p"]
    for supply in SUPPLIES:
        control += [f"meas tran i_{supply} avg i({supply}) from=15n to=20n"]
    return deck("isasram16x16 model, standby current of each block", header, netlist, text, control)


def leak_figure(found):
    """Standby current of the macro in uA: 16 columns, 22 registers and one of each other block."""
    shared = found["i_vdec"] + found["i_vctl"] + found["i_vrep"]
    total = -(COLUMNS * found["i_vcol"] + REGISTERS * found["i_vreg"] + shared) * 1e6
    if total <= 0:
        raise CharacteriseError(f"the standby current comes to {total:g} uA, not a drawn current")
    return total


OFFSET_CIRCUIT = """* the extracted column's sense amplifier on floating bitlines split by the initial conditions
vdd vdd 0 {vdd}
vpch pch_b 0 {vdd}
vsae saesrc 0 pwl(0 0 1n 0 1.1n {vdd})
vsaeb saebsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbsae sae saesrc vdd 0 sg13g2_buf_1
xbsaeb saeb saebsrc vdd 0 sg13g2_buf_1
xbiso iso saesrc vdd 0 sg13g2_buf_1
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b 0 sae saeb iso vdd 0 q vdd 0 sram_column
xload qload q vdd 0 sg13g2_buf_1
"""


def offset_deck(header, netlist, split_mv):
    # one line below VDD by the split, as a read leaves it
    bl, blb = max(0.0, -split_mv) / 1000, max(0.0, split_mv) / 1000
    text = rooted(OFFSET_CIRCUIT) + (
        f".ic v(xcol.bl)={{vdd - {bl:.6f}}} v(xcol.blb)={{vdd - {blb:.6f}}}\n"
        ".ic v(xcol.xsense_o)=0 v(xcol.xsense_ob)={vdd}\n" + "\n".join(stored_rows()) + "\n")
    return deck(f"isasram16x16 model, sense decision at a split of {split_mv:.3f} mV", header, netlist, text,
                ["tran 10p 3n 0 20p", "meas tran q_end find v(q) at=2.9n", "let ratio = q_end / v(vdd)[0]",
                 'echo "q_share = $&ratio"'])


def decision(output):
    share = measures(output, ["q_share"])["q_share"]
    if 0.1 < share < 0.9:
        raise CharacteriseError(f"Q ended at {share:.2f} of VDD, neither 0 nor 1")
    return share >= 0.9


def systematic_offset(run):
    """The split at which the decision turns, by bisection between -span and +span (mV); run(split)
    tells whether BL above BLB by split reads 1."""
    low, high = -OFFSET_SPAN_MV, OFFSET_SPAN_MV
    if run(low) or not run(high):
        raise CharacteriseError(f"the sense amplifier does not turn between {low:g} and {high:g} mV")
    for _ in range(OFFSET_STEPS):
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def write_params(path, corner, figures):
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise CharacteriseError(f"no figure for {', '.join(missing)}")
    lines = [f"# isasram16x16 model parameters at corner {corner}, written by model/characterise.py"]
    lines += [f"{name} {figures[name]:.6f}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params):
    """The model's own access time on a write and a read, from Icarus."""
    binary = Path(folder) / "tb_model.vvp"
    sources = [str(ROOT / "model" / "isasram16x16.sv"), str(ROOT / "model" / "tb_model.sv")]
    for command in (["iverilog", "-g2012", "-o", str(binary)] + sources,
                    ["vvp", "-n", str(binary), f"+params={params}"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise CharacteriseError(f"cannot start {command[0]}: {error.strerror}") from None
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            raise CharacteriseError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    (Path(folder) / "tb_model.log").write_text(done.stdout)
    found = measures(done.stdout, ["t_access_model", "read_ok"])
    if found["read_ok"] != 1:
        raise CharacteriseError("the model read back the wrong word")
    return found["t_access_model"]


def reference(folder, header, netlist, vdd):
    """Clock to Q of the write and read on the macro's transistors, and its bit errors."""
    # the generated deck whole, its control block included, behind the corner's header and blocks
    text = rooted("\n".join((ROOT / "benches" / "model_ref.sp").read_text().splitlines()[1:]))
    run_ngspice(folder, "reference", "\n".join(["isasram16x16 model reference on the macro",
                                                 f".include {header}", f".include {netlist}", text]))
    time, waves = macro_check.load(Path(folder) / "model_ref.dat", 1 + pattern.BITS)
    errors, access = macro_check.check(time, waves[0], waves[1:], pattern.model_cycles(), vdd,
                                       pattern.stored_checkerboard())
    return errors, access


def characterise(folder, header, netlist, corner, vdd, temp):
    figures = {"vdd_v": vdd, "temp_c": temp}
    output = run_ngspice(folder, "stages", deck("isasram16x16 model, read stages on the read-path blocks", header,
                                                netlist, body(ROOT / "benches" / "readpath.sp"), stage_control()))
    figures.update(stage_figures(measures(output, stage_names())))

    output = run_ngspice(folder, "leak", leak_deck(header, netlist))
    figures["leak_ua"] = leak_figure(measures(output, [f"i_{supply}" for supply in SUPPLIES]))

    steps = iter(range(OFFSET_STEPS + 2))

    def reads_one(split_mv):
        name = f"offset_{next(steps)}"
        return decision(run_ngspice(folder, name, offset_deck(header, netlist, split_mv)))

    figures["systematic_offset_mv"] = systematic_offset(reads_one)
    figures["offset_mv"] = abs(figures["systematic_offset_mv"]) + OFFSET_SIGMAS * OFFSET_SIGMA_MV

    params = Path(folder) / f"isasram16x16_{corner}.params"
    write_params(params, corner, figures)
    return figures, params


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params-only", action="store_true", help="write the parameter file, skip the reference")
    parser.add_argument("--out", help="folder for the decks and the parameter file, default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    folder = Path(options.out or environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))

    figures, params = characterise(folder, header, netlist, corner, vdd, temp)
    for name, _, _ in STAGES:
        print(f"{name[:-3]} = {figures[name]:.4f}")
    print(f"t_stage_sum = {sum(figures[name] for name, _, _ in STAGES):.4f}")
    print(f"t_clk_q_readpath = {figures['clk_q_ns']:.4f}")
    print(f"swing_model = {figures['swing_mv']:.1f}")
    print(f"offset_model = {figures['offset_mv']:.2f}")
    print(f"systematic_offset = {abs(figures['systematic_offset_mv']):.2f}")
    print(f"systematic_offset_signed = {figures['systematic_offset_mv']:.2f}")
    print(f"leak_model = {figures['leak_ua']:.4f}")
    if options.params_only:
        print(f"params = {params}")
        return

    model = run_model(folder, params)
    errors, access = reference(folder, header, netlist, vdd)
    print(f"t_access_model = {model:.4f}")
    print(f"t_access_reference = {access:.4f}")
    print(f"reference_errors = {errors}")
    print(f"access_error = {100 * abs(model - access) / access:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CharacteriseError, macro_check.MeasureError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
