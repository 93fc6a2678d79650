"""Loop gain of the two output-cascode boosters, run as a command bench.

Each loop is broken at its booster's sensing input, in a copy of the ota that carries a series
source between the sensed node (brk_out) and the input gate (brk_in). The sensed node is driven
from the cascode's source, far lower in impedance than the gate, so the injection is valid up to
the booster's crossover. At the booster's output the gate capacitance of the cascode would load
the source side instead.
"""

import math
import os
import pathlib
import subprocess
import sys

from flushrail import measure

# sensed node, and the booster output that the sensing device drives
BOOSTERS = {
    "bottom": ("itrn", "gbn"),
    "top": ("foldr", "gbp"),
}

DECK = pathlib.Path("benches/boost_loop.sp")
LEVELS = 3
RANGES = 2


class BenchError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ota_copy(netlist, name, edit, closing):
    """A copy of subcircuit ota, named name.

    edit(words, lower) may change each device line's words in place. closing() gives the lines
    added before .ends, and raises if the edits missed what they were for.
    """
    body = None
    copy = []
    for line in logical_lines(netlist):
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", "ota"]:
            body = [" ".join([".subckt", name] + words[2:])]
            continue
        if body is None:
            continue
        if lower[:1] == [".ends"]:
            copy = body + closing() + [".ends " + name]
            body = None
            continue
        if words and words[0][0] in "XxMm":
            edit(words, lower)
        body.append(" ".join(words) if words else line)
    if not copy:
        raise BenchError("the netlist holds no complete subcircuit ota")
    return "\n".join(copy) + "\n"


def break_loop(netlist, sensed, output, name="ota_break"):
    """A copy of subcircuit ota, named name, whose booster input on sensed is broken."""
    cuts = []

    def edit(words, lower):
        nodes = lower[1:5]
        if len(nodes) == 4 and nodes[1] == sensed and output in (nodes[0], nodes[2]):
            words[2] = "brk_in"
            cuts.append(words[0])

    def closing():
        if not cuts:
            raise BenchError(f"no device with its gate on {sensed} drives {output}")
        return ["Vloop brk_in brk_out dc 0 ac 1", f"Vtap brk_out {sensed} dc 0"]

    return ota_copy(netlist, name, edit, closing), len(cuts)


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_loop(folder, header, netlist, booster):
    sensed, output = BOOSTERS[booster]
    broken, cut = break_loop(netlist, sensed, output)
    work = folder / booster
    work.mkdir(exist_ok=True)
    spiceinit(work)
    title, rest = DECK.read_text().split("\n", 1)
    (work / "cells.spice").write_text(netlist + "\n" + broken)
    deck = f"{title}\n.include {header}\n.include cells.spice\n{rest}"
    (work / "run.sp").write_text(deck)
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise BenchError(f"ngspice failed on the {booster} loop, see {work / 'run.log'}")
    return work, cut


def loop_figures(work, booster):
    figures = {}
    margins, gains = [], []
    for speed in range(RANGES):
        for index in range(1, LEVELS + 1):
            table = measure.read_table(work / f"loop_{speed}_{index}.txt")
            loop = [-out / gate for out, gate in zip(table["v(xota.brk_out)"], table["v(xota.brk_in)"])]
            case = f"{booster}_{speed}_{index}"
            figures[f"pm_{case}"] = measure.phase_margin(table["frequency"], loop)
            figures[f"gain_{case}_db"] = 20 * math.log10(abs(loop[0]))
            margins.append((case, figures[f"pm_{case}"]))
            gains.append((case, figures[f"gain_{case}_db"]))
    return figures, margins, gains


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    figures, margins, gains = {}, [], []
    for booster in BOOSTERS:
        work, cut = run_loop(folder, header, netlist, booster)
        figures[f"cut_{booster}"] = cut
        more, booster_margins, booster_gains = loop_figures(work, booster)
        figures.update(more)
        margins += booster_margins
        gains += booster_gains
    figures["pm_deg"] = measure.lowest(margins)[1]
    figures["gain_db"] = measure.lowest(gains)[1]
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"boost: {error}", file=sys.stderr)
        sys.exit(1)
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
