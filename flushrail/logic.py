import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ["rtl/cal_sar.sv"]
SIZES = (1, 8)  # flushrail's one channel and bank8's eight

COUNT_LINE = re.compile(r"(\w+) = (.*)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
NUMBER = re.compile(r"[0-9]+")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Testbench:
    top: str
    source: str
    count: str  # figure that must be zero, one report line each
    report: str  # prefix of those report lines
    total: str  # figure that must be above zero


TESTBENCHES = [
    Testbench("cal_sar_tb", "rtl/tb/cal_sar_tb.sv", "failures", "FAIL:", "checks"),
    Testbench("cal_sar_reset_tb", "rtl/tb/cal_sar_reset_tb.sv", "reset_unknowns", "UNKNOWN:", "reset_samples"),
]


# PARSING

def parse_output(text, bench):
    figures = {}
    reports = 0
    finishes = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if not line:
            continue
        if line.startswith(bench.report):
            reports += 1
            continue
        if FINISH_LINE.fullmatch(line):
            finishes += 1
            continue
        match = COUNT_LINE.fullmatch(line)
        if not match or match.group(1) not in (bench.count, bench.total, "channels"):
            raise LogicError(f"{bench.top}: unparsed line {number}: {line}")
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"{bench.top}: {name} printed more than once")
        if not NUMBER.fullmatch(value):
            raise LogicError(f"{bench.top}: unparsed value on line {number}: {line}")
        figures[name] = int(value)

    for name in (bench.count, bench.total):
        if name not in figures:
            raise LogicError(f"{bench.top}: no {name} line")
    if finishes != 1:
        raise LogicError(f"{bench.top}: {finishes} $finish lines, expected one")
    if reports != figures[bench.count]:
        raise LogicError(f"{bench.top}: {bench.count} = {figures[bench.count]} "
                         f"against {reports} lines starting {bench.report}")
    if figures[bench.total] == 0:
        raise LogicError(f"{bench.top}: {bench.total} = 0, nothing was checked")
    return figures


# RUNNING

def compile_bench(bench, folder, channels=1):
    name = f"{bench.top}_{channels}ch"
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / source) for source in DESIGN + [bench.source]]
    command = ["iverilog", "-g2012", "-s", bench.top, f"-P{bench.top}.CHANNELS={channels}",
               "-o", str(image)] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise LogicError(f"{name}: iverilog exited with {result.returncode}\n{result.stderr.strip()}")
    return image


def run_bench(bench, folder, channels=1):
    image = compile_bench(bench, folder, channels)
    name = image.stem

    # -N turns a $stop into exit code 1
    result = subprocess.run(["vvp", "-N", image.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    if result.returncode:
        raise LogicError(f"{name}: vvp exited with {result.returncode}, see {folder / (name + '.log')}")
    if result.stderr.strip():
        raise LogicError(f"{name}: vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")
    figures = parse_output(result.stdout, bench)

    # The testbench states its own size, so one that ignores CHANNELS is caught.
    if figures.pop("channels", None) != channels:
        raise LogicError(f"{name}: the testbench does not report channels = {channels}")
    return figures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise LogicError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for channels in SIZES:
        for bench in TESTBENCHES:
            counts = run_bench(bench, folder, channels)
            for name in (bench.count, bench.total):
                figures[f"{name}_{channels}ch"] = counts[name]

    # the locked figures cover every size
    for bench in TESTBENCHES:
        for name in (bench.count, bench.total):
            figures[name] = sum(figures[f"{name}_{channels}ch"] for channels in SIZES)
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name, figure in figures.items():
        print(f"{name} = {figure}")
