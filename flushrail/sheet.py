"""The datasheet's electrical table, typed out from the bench logs of one signoff run."""

import pathlib
import re
import sys

from flushrail import measure

CORNERS = ("tt", "slow_cold", "fast_hot")
LOGS = ("run.log", "post.log", "command.log")
BEGIN = "<!-- electrical table: typed out by `make datasheet-table` from {run} -->"
END = "<!-- end of the electrical table -->"


class Row:
    def __init__(self, parameter, condition, limit, figure, worst, unit, digits, source="extracted"):
        self.parameter, self.condition, self.limit = parameter, condition, limit
        self.bench, self.name = figure.split(".")
        self.worst, self.unit, self.digits, self.source = worst, unit, digits, source


# ROWS
ROWS = [
    Row("Settling time, fast range", "0.3 V to VDD - 0.3 V and back, to 5 mV, trim codes 0, 16, 31",
        "at most 6 us", "settle.fast_us", max, "us", 3),
    Row("Settling time, low-power range", "as above", "at most 40 us", "settle.lp_us", max, "us", 3),
    Row("Phase margin", "10 to 100 pF, both ranges, output 0.3 V to VDD - 0.3 V, double injection",
        "at least 60 deg", "stability.pm_deg", min, "deg", 3),
    Row("Gain margin", "as above", "not specified", "stability.gm_db", min, "dB", 3),
    Row("Supply rejection, VDD to the column, fast range", "100 Hz to 1 MHz, 30 pF, VDD/2, lowest",
        "not specified", "stability.psrr_fast_db", min, "dB", 3),
    Row("Supply rejection, low-power range", "as above", "not specified",
        "stability.psrr_lp_db", min, "dB", 3),
    Row("Open-loop DC gain", "output 0.3 V to VDD - 0.3 V, both ranges", "at least 60 dB (66 dB stretch)",
        "gain.min_db", min, "dB", 3),
    Row("THD", "10 kHz, 2.4 Vpp about VDD/2, fast range, column", "at most -50 dBc",
        "thd.thd_dbc", max, "dBc", 3),
    Row("Offset after trim, fast range", "VDD/2, search by cal_sar in d_cosim, every sample",
        "at most 1.5 mV", "trim.offset_mv", max, "mV", 2),
    Row("Offset after trim, low-power range", "VDD/2, trimmed in the fast range, every sample",
        "at most 1.5 mV", "trim.lp_mv", max, "mV", 2),
    Row("Offset before trim", "VDD/2, mid-code, every sample", "printed", "trim.untrimmed_mv", max, "mV", 2),
    Row("Offset at 0.3 V after trim", "PMOS pair alone, every sample", "printed", "trim.rail_low_mv", max, "mV", 2),
    Row("Offset at VDD - 0.3 V after trim", "NMOS pair alone, every sample", "printed",
        "trim.rail_high_mv", max, "mV", 2),
    Row("Offset after a forced-offset search, fast range", "-1.25 and +1.75 mV forced, last bit from each rail",
        "at most 1.5 mV", "trim_forced.offset_mv", max, "mV", 2),
    Row("Offset after a forced-offset search, low power", "as above", "at most 1.5 mV",
        "trim_forced.lp_mv", max, "mV", 2),
    Row("Quiescent current, fast range", "VDD current plus IBIAS, switch closed, mid-code",
        "at most 130 uA (tt)", "iq.fast_ua", max, "uA", 4),
    Row("Quiescent current, low-power range", "as above", "at most 25 uA (tt)", "iq.lp_ua", max, "uA", 3),
    Row("Column error after calibration", "calibration with a RANGE edge, three steps in each range",
        "at most 5 mV", "system.error_mv", max, "mV", 2),
    Row("Start-up", "supply ramp with the logic in reset, to 5 mV of VIN", "at most 50 us",
        "startup.settle_us", max, "us", 3),
    Row("Booster phase margin", "each booster's loop, both ranges, three output levels", "at least 60 deg",
        "boost.pm_deg", min, "deg", 3),
    Row("Booster start-up", "regulated node against its twin after a 10 us ramp", "at most 10 mV",
        "boostup.start_mv", max, "mV", 3),
    Row("Settling time, model against transistors, fast", "codes 0, 16, 31, both edges, the larger",
        "at most 15%", "model.settle_err_fast_pct", max, "%", 2, "model and extracted"),
    Row("Settling time, model against transistors, low power", "as above", "at most 15%",
        "model.settle_err_lp_pct", max, "%", 2, "model and extracted"),
]


def corner_of(folder):
    for corner in CORNERS:
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    return None


def figures(run, bench, name):
    """Every value of bench.name in the run, by corner, over samples and swept points."""
    bench_folder = pathlib.Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise measure.MeasureError(f"{bench_folder}: no such bench folder")
    found = {}
    for folder in sorted(bench_folder.iterdir()):
        corner = corner_of(folder)
        if corner is None or not folder.is_dir():
            continue
        values = {}
        for log in LOGS:
            if (folder / log).is_file():
                values.update(measure.read_values(folder / log))
        if name not in values:
            raise measure.MeasureError(f"{folder}: no figure {name}")
        found.setdefault(corner, []).append(values[name])
    if not found:
        raise measure.MeasureError(f"{bench_folder}: no runs")
    return found


def number(value, digits):
    return f"{value:.{digits}g}"


def table(run):
    lines = ["| Parameter | Condition | Limit | tt | slow_cold | fast_hot | Worst | Unit | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in ROWS:
        found = figures(run, row.bench, row.name)
        cells = []
        for corner in CORNERS:
            values = found.get(corner)
            if not values:
                cells.append("not run")
            elif len(values) == 1:
                cells.append(number(values[0], row.digits))
            else:
                cells.append(f"{number(row.worst(values), row.digits)} ({len(values)} runs)")
        worst_corner = row.worst(found, key=lambda corner: row.worst(found[corner]))
        worst = f"{number(row.worst(found[worst_corner]), row.digits)} ({worst_corner})"
        lines.append(f"| {row.parameter} | {row.condition} | {row.limit} | " + " | ".join(cells)
                     + f" | {worst} | {row.unit} | {row.source} |")
    return "\n".join(lines)


def splice(document, run, text):
    """Put the table between its markers, in place of the one there."""
    pattern = re.compile(re.escape(BEGIN.split("{run}")[0]) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(document)) != 1:
        raise measure.MeasureError("the datasheet must hold the table's markers exactly once")
    block = BEGIN.format(run=run) + "\n" + text + "\n" + END
    return pattern.sub(lambda match: block, document)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m flushrail.sheet RUN_FOLDER RUN_NAME DATASHEET", file=sys.stderr)
        return 2
    run, name, path = pathlib.Path(argv[1]), argv[2], pathlib.Path(argv[3])
    try:
        path.write_text(splice(path.read_text(), name, table(run)))
    except (measure.MeasureError, OSError) as error:
        print(f"sheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
