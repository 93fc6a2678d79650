import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
OUTPUTS = ("logs", "objects", "reports", "results")
VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
SIZES = (1, 8)  # flushrail's one channel and bank8's eight
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT PARSERS

def count_drc(text):
    """Markers in the detailed router's DRC report; an empty report is a clean route."""
    box = rf"\(\s*{NUMBER},\s*{NUMBER}\s*\)"
    count, placed = 0, True
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if re.fullmatch(r"violation type:\s*\S.*", stripped) and placed:
            count, placed = count + 1, False
        elif stripped.startswith("srcs:") and not placed:
            continue
        elif re.fullmatch(rf"bbox = {box} - {box} on Layer \S+", stripped) and not placed:
            placed = True
        else:
            raise FlowError(f"DRC report, line {number}: unread line: {stripped!r}")
    if not placed:
        raise FlowError("DRC report: the last marker has no box")
    return count


def final_route_count(text):
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if "Complete detail routing" not in text or not counts:
        raise FlowError("route log: no final violation count of the detailed router")
    return int(counts[-1])


def read_figures(text, names):
    """Values of 'name = number' lines; each name must appear exactly once, as a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"not printed: {', '.join(missing)}")
    return found


def partial_drivers(text):
    """Drivers whose loads OpenSTA does not all find in the SPEF."""
    match = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if not match:
        raise FlowError("timing log: no count of partially annotated drivers")
    return int(match.group(1))


def read_spef(text):
    """Each net of a SPEF as its name, pins and resistors, with the name map applied."""
    names, nets, net, section = {}, [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0] if re.fullmatch(r"\*[A-Z_]+", words[0]) else None
        if keyword == "*D_NET":
            if net is not None or len(words) != 3:
                raise FlowError(f"SPEF line {number}: unread net: {line.strip()!r}")
            net = {"name": words[1], "pins": [], "edges": []}
            nets.append(net)
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise FlowError(f"SPEF line {number}: {keyword} outside a net")
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise FlowError(f"SPEF line {number}: *END outside a net")
            net, section = None, None
        elif net is None:
            if keyword:
                section = keyword
            elif section == "*NAME_MAP" and len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = words[1]
        elif section == "*CONN" and words[0] in ("*P", "*I") and len(words) >= 3:
            net["pins"].append(words[1])
        elif section == "*RES" and len(words) == 4 and re.fullmatch(NUMBER, words[3]):
            net["edges"].append((words[1], words[2]))
        elif section != "*CAP":
            raise FlowError(f"SPEF line {number}: unread line: {line.strip()!r}")
    if net is not None:
        raise FlowError(f"SPEF: net {net['name']} has no *END")
    if not nets:
        raise FlowError("SPEF: no nets")

    def node(token):
        head, colon, tail = token.partition(":")
        return names.get(head, head) + colon + tail

    return [{"name": node(net["name"]),
             "pins": [node(pin) for pin in net["pins"]],
             "edges": [(node(one), node(other)) for one, other in net["edges"]]} for net in nets]


def open_nets(nets):
    """Nets whose resistor network leaves one of their listed pins unreached."""
    broken = []
    for net in nets:
        parent = {}

        def root(item):
            parent.setdefault(item, item)
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for one, other in net["edges"]:
            parent[root(one)] = root(other)
        if len({root(pin) for pin in net["pins"]}) > 1:
            broken.append(net["name"])
    return broken


def worst(figures):
    return min(figures["setup_ns"], figures["hold_ns"])


# RUNNING THE TOOLS

def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{command[0]} stopped with {result.returncode}, see {log}:\n{tail}")
    return text


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path.read_text(errors="replace")


def flow_variables(make, work):
    text = run(make + [f"print-{name}" for name in VARIABLES], work / "variables.log", work)
    values = {}
    for name in VARIABLES:
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"the flow does not give {name}")
        values[name] = match.group(1).strip()
    return values


def openroad(script, log, work, **variables):
    env = dict(os.environ, **variables)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / script)]
    return run(command, log, work, env)


def run_flow(work, channels, flow_home):
    """The stock flow and the checks for one size of cal_sar; its figures, named as for one channel."""
    # STOCK FLOW
    # make only reruns what it sees as stale, and it can't see a change of
    # the configuration, so every run starts empty.
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1", f"CHANNELS={channels}"]
    run(make + ["finish"], work / "flow.log", work)
    variables = flow_variables(make, work)
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    odb, spef = results / "6_final.odb", results / "6_final.spef"

    # VIOLATIONS
    drc = count_drc(read(reports / "5_route_drc.rpt"))
    routed = final_route_count(read(logs / "5_2_route.log"))
    if drc != routed:
        raise FlowError(f"the DRC report holds {drc} markers, the route log ends at {routed}")
    checks = read_figures(
        openroad("checks.tcl", work / "checks.log", work, ROUTED_ODB=str(odb),
                 ANTENNA_REPORT=str(work / "antennas.rpt")),
        ("antenna_nets", "unrouted_nets", "routed_nets", "cells", "core_width_um", "core_height_um"))
    nets = read_spef(read(spef))
    if len(nets) < checks["routed_nets"]:
        raise FlowError(f"the SPEF holds {len(nets)} nets of {int(checks['routed_nets'])} routed")
    opens = open_nets(nets)
    for name in opens:
        print(f"open: {name}", file=sys.stderr)

    # TIMING
    slacks, partial = {}, 0
    for corner in ("slow", "fast"):
        text = openroad("timing.tcl", work / f"timing_{corner}.log", work, ROUTED_ODB=str(odb),
                        ROUTED_SPEF=str(spef), CAL_SAR_SDC=str(FLOW / "cal_sar.sdc"),
                        CORNER_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
        slacks[corner] = read_figures(text, ("setup_ns", "hold_ns"))
        partial = max(partial, partial_drivers(text))

    # A driver whose loads are not all in its extracted network is an open net as well.
    counts = {
        "drc_markers": drc,
        "antenna_nets": int(checks["antenna_nets"]),
        "unrouted_nets": int(checks["unrouted_nets"]),
        "open_nets": len(opens) + partial,
    }
    figures = [(name, str(count)) for name, count in counts.items()]
    for corner, corner_slacks in slacks.items():
        figures.append((f"setup_{corner}_ns", f"{corner_slacks['setup_ns']:.4f}"))
        figures.append((f"hold_{corner}_ns", f"{corner_slacks['hold_ns']:.4f}"))
    figures += [
        ("violations", str(sum(counts.values()))),
        ("slack_slow_ns", f"{worst(slacks['slow']):.4f}"),
        ("slack_fast_ns", f"{worst(slacks['fast']):.4f}"),
        ("cells", str(int(checks["cells"]))),
        ("core_width_um", f"{checks['core_width_um']:.2f}"),
        ("core_height_um", f"{checks['core_height_um']:.2f}"),
    ]
    return figures


def sized(name, channels):
    """A figure's name for a size: as it is for one channel, with _8ch before any unit for eight."""
    if channels == 1:
        return name
    head, unit = (name.rsplit("_", 1) if name.endswith(("_ns", "_um")) else (name, ""))
    return f"{head}_{channels}ch" + (f"_{unit}" if unit else "")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    flow_home = os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    bench = os.environ.get("SIGNOFF_DIR")

    # one work folder a size: flushrail's one channel, then bank8's eight
    base, folder = (Path(bench), "orfs") if bench else (ROOT / "build", "flow")
    for channels in SIZES:
        work = (base / (folder if channels == 1 else f"{folder}{channels}")).resolve()
        start = cpu_seconds()
        figures = run_flow(work, channels, flow_home)
        print(f"flow: {channels} channel(s) in {work}, {cpu_seconds() - start:.1f} CPU-s", file=sys.stderr)
        for name, value in figures:
            print(f"{sized(name, channels)} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
