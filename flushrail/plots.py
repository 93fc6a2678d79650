"""Datasheet curves, drawn from the bench folders of one signoff run.

    python3 -m flushrail.plots RUN_FOLDER OUT_FOLDER RUN_NAME [MODEL_RECORD]

RUN_FOLDER is a signoff out folder (build/signoff/flushrail for `signoff run`), whose spec/BENCH/CORNER
folders hold the tables that the decks wrote. RUN_NAME names that run on every plot. MODEL_RECORD is
the folder of `make model-record`.
"""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from flushrail import measure, sheet  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RANGES = {"1": "fast", "0": "low power"}
SUPPLY = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.6}  # V, the corners' vdd
LARGEST_FILE = 300e3  # bytes
DPI = 90


def bench_folder(run, bench, corner):
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such bench folder")
    return folder


def caption(figure, text):
    figure.suptitle(text, fontsize=8, x=0.01, horizontalalignment="left")


def bench_caption(figure, run, name, bench):
    caption(figure, f"{bench} bench, {name}, {sheet.netlist_of(run, bench)} ota")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_FILE:
        raise measure.MeasureError(f"{path}: {size} bytes, over {LARGEST_FILE:.0f}")
    print(f"{path}: {size} bytes")


# SETTLING

def settling(run, name, out):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.6), sharex="col")
    steps = (("fast", 10e-6, 21.9e-6), ("low power", 44e-6, 93.9e-6))
    for corner in CORNERS:
        table = measure.read_table(bench_folder(run, "settle", corner) / "column_16.txt")
        time = numpy.array(table["time"])
        column = numpy.array(table["v(col)"])
        for index, (speed, start, end) in enumerate(steps):
            keep = (time >= start - 1e-6) & (time <= end)
            final = numpy.interp(end, time, column)
            since = 1e6 * (time[keep] - start)
            axes[0][index].plot(since, column[keep], color=COLOURS[corner], label=corner, linewidth=1)
            axes[1][index].plot(since, 1e3 * (column[keep] - final), color=COLOURS[corner], linewidth=1)
            axes[0][index].set_title(f"{speed} range, rising step, code 16", fontsize=10)
    for index in range(2):
        axes[0][index].set_ylabel("column far end (V)")
        axes[1][index].set_ylabel("error (mV)")
        axes[1][index].set_ylim(-20, 20)
        axes[1][index].set_xlabel("time from the step (us)")
        for band in (-5, 5):
            axes[1][index].axhline(band, color="black", linewidth=0.6)
        for row in range(2):
            axes[row][index].grid(alpha=0.3)
    axes[0][0].legend(fontsize=8)
    bench_caption(figure, run, name, "settle")
    save(figure, out / "settling.png")


# LOOP GAIN

def loop_gain(run, name, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    styles = {"10p": "-", "100p": "--"}
    for corner in CORNERS:
        for load, style in styles.items():
            folder = bench_folder(run, "stability", corner)
            voltage = measure.read_table(folder / f"loop_1_{load}_2.txt")
            loop = numpy.array(measure.double_injected_loop(voltage, measure.read_table(folder / f"current_1_{load}_2.txt")))
            frequency = numpy.array(voltage["frequency"])
            label = f"{corner}, {load.replace('p', ' pF')}"
            magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(loop)), style,
                               color=COLOURS[corner], label=label, linewidth=1)
            # shown between -270 and 90 degrees, so a notch above crossover does not fold a curve
            degrees = numpy.degrees(numpy.angle(loop))
            degrees = (degrees + 270) % 360 - 270
            phase.semilogx(frequency, degrees, style, color=COLOURS[corner], linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("unity-gain loop, fast range, output at vdd/2")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.legend(fontsize=7, ncol=2)
    bench_caption(figure, run, name, "stability")
    save(figure, out / "loop_gain.png")


# DC GAIN

def dc_gain(run, name, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = bench_folder(run, "gain", corner)
        for range_key, style in (("1", "-o"), ("0", "--s")):
            levels, gains = [], []
            for index in range(1, 6):
                table = measure.read_table(folder / f"gain_{range_key}_{index}.txt")
                loop = measure.injected_loop(table)[0]
                levels.append(0.3 + (index - 1) * (SUPPLY[corner] - 0.6) / 4)
                gains.append(20 * math.log10(abs(loop)))
            axis.plot(levels, gains, style, color=COLOURS[corner], markersize=3, linewidth=1,
                      label=f"{corner}, {RANGES[range_key]}")
    axis.axhline(60, color="black", linewidth=0.6)
    axis.set_xlabel("output level (V)")
    axis.set_ylabel("open-loop DC gain (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    bench_caption(figure, run, name, "gain")
    save(figure, out / "dc_gain.png")


# THD SPECTRUM

def thd_spectrum(run, name, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    width = 0.25
    for offset, corner in zip((-width, 0, width), CORNERS):
        folder = bench_folder(run, "thd", corner)
        table = measure.read_table(folder / "column.txt")
        (tone,) = measure.need(measure.read_values(folder / "run.log"), "tone_hz")
        amplitudes = measure.harmonic_amplitudes(table["time"], table["v(col)"], tone)
        harmonics = numpy.arange(2, len(amplitudes) + 1)
        levels = 20 * numpy.log10(numpy.maximum(numpy.array(amplitudes[1:]), 1e-12) / amplitudes[0])
        thd = measure.thd_dbc(amplitudes)
        axis.bar(harmonics + offset, levels - (-140), bottom=-140, width=width, color=COLOURS[corner],
                 label=f"{corner}, THD {thd:.1f} dBc")
    axis.axhline(-50, color="black", linewidth=0.6)
    axis.set_xlabel("harmonic of 10 kHz")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-140, -40)
    axis.set_title("2.4 Vpp about vdd/2, fast range, 30 pF column")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    bench_caption(figure, run, name, "thd")
    save(figure, out / "thd_spectrum.png")


# TRIMMED OFFSET

def offset_spread(record, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    cases = (("trimmed", "at vdd/2 after the trim", "tab:blue"),
             ("rail_high", "at vdd - 0.3 V, trimmed at vdd/2", "tab:orange"))
    bins = numpy.linspace(-4, 4, 81)
    for name, label, colour in cases:
        path = pathlib.Path(record) / f"{name}_offsets.txt"
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such record")
        offsets = numpy.loadtxt(path, ndmin=1)
        axis.hist(1e3 * offsets, bins=bins, color=colour, alpha=0.6,
                  label=f"{label}, sigma {1e3 * numpy.std(offsets):.2f} mV")
    for limit in (-1.5, 1.5):
        axis.axvline(limit, color="black", linewidth=0.6)
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("draws")
    axis.set_title(f"model, {len(offsets)} mismatch draws, tt, fast range")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    caption(figure, f"model, make model-record into {record}")
    save(figure, out / "offset_spread.png")


def offset_across(run, name, record, out):
    path = pathlib.Path(record) / "offset_across.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such record")
    level, mean, sigma, low, high, worst, _ = numpy.loadtxt(path, ndmin=2).T
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.fill_between(level, 1e3 * low, 1e3 * high, color="tab:blue", alpha=0.25,
                      label="model, 0.135% to 99.865% of the draws")
    axis.plot(level, 1e3 * mean, color="tab:blue", linewidth=1, label="model, mean")
    axis.plot(level, 1e3 * worst, color="tab:blue", linewidth=0.8, linestyle=":", label="model, worst magnitude")
    axis.plot(level, -1e3 * worst, color="tab:blue", linewidth=0.8, linestyle=":")

    # the trim bench's own samples at its three levels, on transistors
    places = (("rail_low_signed_mv", 0.3), ("offset_signed_mv", SUPPLY["tt"] / 2),
              ("rail_high_signed_mv", SUPPLY["tt"] - 0.3))
    samples = sorted((pathlib.Path(run) / "spec/trim").glob("tt_sample_*/post.log"))
    if not samples:
        raise measure.MeasureError(f"{run}: no trim samples at tt")
    for index, path in enumerate(samples):
        values = measure.read_values(path)
        axis.plot([place for _, place in places], [values[name] for name, _ in places], "o", color="tab:red",
                  markersize=3, label=f"trim bench, {len(samples)} samples" if index == 0 else None)
    for limit in (-1.5, 1.5):
        axis.axhline(limit, color="black", linewidth=0.6)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("offset after the trim (mV)")
    axis.set_title("offset across the input range, tt, fast range, trimmed at vdd/2")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    caption(figure, f"model, make model-record into {record}; trim bench, {name}, {sheet.netlist_of(run, 'trim')} ota")
    save(figure, out / "offset_across.png")


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    run, out, name = pathlib.Path(argv[1]), pathlib.Path(argv[2]), argv[3]
    out.mkdir(parents=True, exist_ok=True)
    settling(run, name, out)
    loop_gain(run, name, out)
    dc_gain(run, name, out)
    thd_spectrum(run, name, out)
    if len(argv) == 5:
        record = argv[4]
        offset_spread(record, out)
        offset_across(run, name, record, out)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
