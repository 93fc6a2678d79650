"""The datasheet's electrical table, typed out from the bench logs of one signoff run."""

import math
import pathlib
import re
import statistics
import sys

from flushrail import measure

CORNERS = ("tt", "slow_cold", "fast_hot")
LOGS = ("run.log", "post.log", "command.log")
AREA = pathlib.Path(__file__).resolve().parent.parent / "layout" / "area.txt"
BEGIN = "<!-- electrical table: typed out by `make datasheet-table` from {run} -->"
END = "<!-- end of the electrical table -->"
RUN_NAME = re.compile(r"(<!-- run -->).*?(<!-- /run -->)", re.S)


def corner_of(folder):
    for corner in CORNERS:
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    return None


def corner_folders(run, bench):
    bench_folder = pathlib.Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise measure.MeasureError(f"{bench_folder}: no such bench folder")
    folders = [folder for folder in sorted(bench_folder.iterdir()) if folder.is_dir() and corner_of(folder)]
    if not folders:
        raise measure.MeasureError(f"{bench_folder}: no runs")
    return folders


def netlist_of(run, bench):
    """'extracted' or 'schematic', from the ota that the bench's runs simulated."""
    kinds = set()
    for folder in corner_folders(run, bench):
        paths = list(folder.glob("cells.spice")) + list(folder.glob("*/cells.spice"))
        if not paths:
            raise measure.MeasureError(f"{folder}: no cells.spice to tell the ota's netlist")
        for path in paths:
            text = path.read_text(errors="replace").lower()
            kinds.add("extracted" if "extracted by magic" in text else "schematic")
    if len(kinds) != 1:
        raise measure.MeasureError(f"{run}/spec/{bench}: runs on both the schematic and the extraction")
    return kinds.pop()


def figures(run, bench, name):
    """Every value of bench.name in the run, by corner, over samples and swept points."""
    found = {}
    for folder in corner_folders(run, bench):
        values = {}
        for log in LOGS:
            if (folder / log).is_file():
                values.update(measure.read_values(folder / log))
        if name not in values:
            raise measure.MeasureError(f"{folder}: no figure {name}")
        found.setdefault(corner_of(folder), []).append(values[name])
    return found


def sample_count(run, bench):
    folders = corner_folders(run, bench)
    return {corner: sum(corner_of(folder) == corner and "sample" in folder.name for folder in folders)
            for corner in CORNERS}


def number(value, digits):
    return f"{value:.{digits}g}"


# ROW KINDS

class Row:
    """One figure, or the worst of several that one bench prints, at each corner."""

    def __init__(self, parameter, condition, limit, figure, worst, unit, digits, source="{netlist}"):
        self.parameter, self.condition, self.limit = parameter, condition, limit
        self.bench, names = figure.split(".")
        self.names = names.split("+")
        self.worst, self.unit, self.digits, self.source = worst, unit, digits, source

    def gather(self, run):
        found = {}
        for name in self.names:
            for corner, values in figures(run, self.bench, name).items():
                found.setdefault(corner, []).extend(values)
        return found

    def cell(self, values, samples):
        runs = len(values) // len(self.names)
        if runs == 1:
            return number(self.worst(values), self.digits)
        counted = f"{samples} samples" if samples == runs else f"{runs} runs"
        return f"{number(self.worst(values), self.digits)} ({counted})"

    def corner_figure(self, values):
        return self.worst(values)

    def line(self, run, records=()):
        found = self.gather(run)
        samples = sample_count(run, self.bench)
        cells = {corner: self.cell(found[corner], samples[corner]) for corner in CORNERS if found.get(corner)}

        # corners that the run left out, from the records of the long runs
        for record in records:
            if not (pathlib.Path(record) / "spec" / self.bench).is_dir():
                continue
            extra = self.gather(record)
            counts = sample_count(record, self.bench)
            for corner in CORNERS:
                if corner not in cells and extra.get(corner):
                    found[corner] = extra[corner]
                    cells[corner] = self.cell(extra[corner], counts[corner]).replace(")", ", records)")
                    if "(" not in cells[corner]:
                        cells[corner] += " (records)"
        cells = [cells.get(corner, "not run") for corner in CORNERS]
        worst_corner = self.worst(found, key=lambda corner: self.corner_figure(found[corner]))
        worst = f"{number(self.corner_figure(found[worst_corner]), self.digits)} ({worst_corner})"
        source = self.source.format(netlist=netlist_of(run, self.bench))
        return (f"| {self.parameter} | {self.condition} | {self.limit} | " + " | ".join(cells)
                + f" | {worst} | {self.unit} | {source} |")


class Spread(Row):
    """Standard deviation over the mismatch samples of each corner."""

    def corner_figure(self, values):
        if len(values) < 2:
            raise measure.MeasureError(f"{self.bench}.{self.names[0]}: a spread needs two samples or more")
        return statistics.stdev(values)

    def cell(self, values, samples):
        return f"{number(self.corner_figure(values), self.digits)} ({len(values)} samples)"


class NoiseDensity(Row):
    """Input-referred noise density of the model bench's .noise run, at one frequency."""

    def __init__(self, parameter, condition, limit, index, frequency, digits=3):
        super().__init__(parameter, condition, limit, f"model.noise_{index}", max, "nV/rtHz", digits,
                         "{netlist}, .noise")
        self.index, self.frequency = index, frequency

    def gather(self, run):
        found = {}
        for folder in corner_folders(run, "model"):
            path = folder / "noise" / f"noise_{self.index}.txt"
            table = measure.read_table(path)
            if "frequency" not in table or "inoise_spectrum" not in table:
                raise measure.MeasureError(f"{path}: no frequency or inoise_spectrum column")
            found.setdefault(corner_of(folder), []).append(1e9 * density_at(table["frequency"],
                                                                             table["inoise_spectrum"],
                                                                             self.frequency))
        return found


def density_at(frequency, density, at):
    """Log-log interpolation of a noise density at one frequency inside the sweep."""
    for index in range(1, len(frequency)):
        f0, f1 = frequency[index - 1], frequency[index]
        if f0 <= at <= f1:
            d0, d1 = density[index - 1], density[index]
            if min(f0, f1, d0, d1) <= 0:
                raise measure.MeasureError("a noise density or frequency is not positive")
            share = math.log(at / f0) / math.log(f1 / f0) if f1 != f0 else 0.0
            return math.exp(math.log(d0) + share * math.log(d1 / d0))
    raise measure.MeasureError(f"{at:g} Hz lies outside the noise sweep")


class Area(Row):
    """An area of the channel from layout/area.txt, which no corner bears on."""

    def __init__(self, parameter, condition, label, source):
        super().__init__(parameter, condition, "not specified", "area.um2", max, "um2", 5, source)
        self.label = label

    def line(self, run):
        path = pathlib.Path(AREA)
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file (make area)")
        pattern = re.compile(rf"^{re.escape(self.label)}:.*?([\d.]+) um2$", re.M)
        match = pattern.search(path.read_text())
        if match is None:
            raise measure.MeasureError(f"{path}: no line '{self.label}'")
        cells = " | ".join(["no corner"] * len(CORNERS))
        return (f"| {self.parameter} | {self.condition} | {self.limit} | {cells} | "
                f"{float(match.group(1)):.0f} | {self.unit} | {self.source} |")


# ROWS
GAIN_ENDS = "gain.gain_1_1+gain_1_5+gain_0_1+gain_0_5"

ROWS = [
    Row("Settling time, fast range", "0.3 V to VDD - 0.3 V and back, to 5 mV, trim codes 0, 16, 31",
        "at most 6 us", "settle.fast_us", max, "us", 3),
    Row("Settling time, low-power range", "as above", "at most 40 us", "settle.lp_us", max, "us", 3),
    Row("Phase margin", "10 to 100 pF lumped, both ranges, output 0.3 V to VDD - 0.3 V, double injection",
        "at least 60 deg", "stability.pm_deg", min, "deg", 3),
    Row("Gain margin", "as above", "not specified", "stability.gm_db", min, "dB", 3),
    Row("Supply rejection, VDD to the column, fast range",
        "100 Hz to 1 MHz, 30 pF lumped, VIN at VDD/2 from an ideal source, lowest", "not specified",
        "stability.psrr_fast_db", min, "dB", 3),
    Row("Supply rejection, low-power range", "as above", "not specified",
        "stability.psrr_lp_db", min, "dB", 3),
    Row("Open-loop DC gain", "output 0.3 V to VDD - 0.3 V, both ranges, 30 pF lumped",
        "at least 60 dB (66 dB stretch)", "gain.min_db", min, "dB", 3),
    Row("Open-loop DC gain at 0.3 V and VDD - 0.3 V", "both ranges, 30 pF lumped", "at least 60 dB",
        GAIN_ENDS, min, "dB", 3),
    Row("Output swing, lowest level", "unity gain, static error within 1 mV of its value at VDD/2, both ranges",
        "not specified", "swing.low_v", max, "V", 3),
    Row("Output swing, highest level below VDD", "as above", "not specified",
        "swing.high_margin_v", max, "V", 3),
    Row("THD", "10 kHz, 2.4 Vpp about VDD/2, fast range, column", "at most -50 dBc",
        "thd.thd_dbc", max, "dBc", 3),
    NoiseDensity("Input noise density at 1 kHz, fast range", "closed loop into the column, VDD/2",
                 "not specified", 1, 1e3),
    NoiseDensity("Input noise density at 100 kHz, fast range", "as above", "not specified", 1, 1e5),
    NoiseDensity("Input noise density at 1 kHz, low-power range", "as above", "not specified", 0, 1e3),
    NoiseDensity("Input noise density at 100 kHz, low-power range", "as above", "not specified", 0, 1e5),
    Row("Offset after trim, fast range", "VDD/2, search by cal_sar in d_cosim, every sample",
        "at most 1.5 mV", "trim.offset_mv", max, "mV", 3),
    Row("Offset after trim, low-power range", "VDD/2, trimmed in the fast range, every sample",
        "at most 1.5 mV", "trim.lp_mv", max, "mV", 3),
    Row("Offset before trim", "VDD/2, mid-code, every sample", "printed", "trim.untrimmed_mv", max, "mV", 3),
    Spread("Offset before trim, standard deviation", "VDD/2, mid-code, over the samples", "printed",
           "trim.untrimmed_signed_mv", max, "mV", 3),
    Row("Offset at 0.3 V after trim", "PMOS pair alone, every sample", "printed", "trim.rail_low_mv", max, "mV", 3),
    Row("Offset at VDD - 0.3 V after trim", "NMOS pair alone, every sample", "printed",
        "trim.rail_high_mv", max, "mV", 3),
    Row("Offset after a forced-offset search, fast range", "-1.25 and +1.75 mV forced, last bit from each rail",
        "at most 1.5 mV", "trim_forced.offset_mv", max, "mV", 3),
    Row("Offset after a forced-offset search, low power", "as above", "at most 1.5 mV",
        "trim_forced.lp_mv", max, "mV", 3),
    Row("Trim step, fast range", "codes 16 and 17, unity-gain loop at VDD/2", "about 1 mV",
        "model.v_step_mv", max, "mV", 3),
    Row("Trim span, fast range", "code 0 to code 31, unity-gain loop at VDD/2", "32 mV (±16 mV) as described",
        "model.v_range_mv", min, "mV", 3),
    Row("Quiescent current, fast range", "VDD current plus IBIAS, switch closed, mid-code",
        "at most 130 uA (tt)", "iq.fast_ua", max, "uA", 4),
    Row("Quiescent current, low-power range", "as above", "at most 25 uA (tt)", "iq.lp_ua", max, "uA", 3),
    Row("Column error after calibration", "calibration with a RANGE edge, three steps in each range",
        "at most 5 mV", "system.error_mv", max, "mV", 3),
    Row("Start-up", "from cold, supplies together, VDDD first and VDD first, and a reset in a search, to 5 mV of VIN",
        "at most 50 us",
        "startup.settle_us", max, "us", 3),
    Row("Booster phase margin", "each booster's loop, both ranges, three output levels, 30 pF lumped",
        "at least 60 deg", "boost.pm_deg", min, "deg", 3),
    Row("Booster start-up", "regulated node against its twin after a 10 us ramp", "at most 10 mV",
        "boostup.start_mv", max, "mV", 3),
    Row("Settling time, model against transistors, fast", "codes 0, 16, 31, both edges, the larger",
        "at most 15%", "model.settle_err_fast_pct", max, "%", 2, "model and {netlist}"),
    Row("Settling time, model against transistors, low power", "as above", "at most 15%",
        "model.settle_err_lp_pct", max, "%", 2, "model and {netlist}"),
    Area("Area, ota", "outline of the drawn cell", "ota drawn", "drawn"),
    Area("Area, other analog cells", "sum of W x L of each cell's devices times the ota's ratio of outline to W x L",
         "undrawn cells, estimate", "estimate from the netlists"),
]


def table(run, records=()):
    lines = ["| Parameter | Condition | Limit | tt | slow_cold | fast_hot | Worst | Unit | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [row.line(run) if isinstance(row, Area) else row.line(run, records) for row in ROWS]
    return "\n".join(lines)


def splice(document, run, text):
    """Put the table between its markers, in place of the one there."""
    pattern = re.compile(re.escape(BEGIN.split("{run}")[0]) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(document)) != 1:
        raise measure.MeasureError("the datasheet must hold the table's markers exactly once")
    block = BEGIN.format(run=run) + "\n" + text + "\n" + END
    return pattern.sub(lambda match: block, document)


def name_run(document, run):
    """Write the run's name into every run marker of the captions."""
    if not RUN_NAME.search(document):
        raise measure.MeasureError("the datasheet holds no run marker for its captions")
    return RUN_NAME.sub(lambda match: match.group(1) + run + match.group(2), document)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python3 -m flushrail.sheet RUN_FOLDER RUN_NAME DATASHEET [RECORD_FOLDER,...]", file=sys.stderr)
        return 2
    run, name, path = pathlib.Path(argv[1]), argv[2], pathlib.Path(argv[3])
    records = [pathlib.Path(folder) for folder in argv[4].split(",") if folder] if len(argv) == 5 else []
    try:
        missing = [str(folder) for folder in records if not folder.is_dir()]
        if missing:
            raise measure.MeasureError("no such record folder: " + ", ".join(missing))
        path.write_text(name_run(splice(path.read_text(), name, table(run, records)), name))
    except (measure.MeasureError, OSError) as error:
        print(f"sheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
