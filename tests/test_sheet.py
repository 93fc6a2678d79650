import math
import pathlib
import shutil
import statistics

import pytest

from flushrail import measure, sheet

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RUN = CASES / "sheet_run"


def write_run(root, bench, runs, cells="* ota, extracted by Magic\n"):
    for folder, lines in runs.items():
        path = root / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
        (path / "cells.spice").write_text(cells)


def row_line(lines, parameter):
    found = [line for line in lines if line.startswith(f"| {parameter} |")]
    assert len(found) == 1, parameter
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.fixture
def lines(monkeypatch):
    monkeypatch.setattr(sheet, "AREA", CASES / "sheet_area.txt")
    return sheet.table(RUN).splitlines()


# GATHERING

def test_figures_gather_samples_by_corner(tmp_path):
    write_run(tmp_path, "trim", {"tt_sample_1": {"offset_mv": 0.4}, "tt_sample_2": {"offset_mv": 0.9},
                                 "fast_hot_sample_1": {"offset_mv": 0.6}})
    found = sheet.figures(tmp_path, "trim", "offset_mv")
    assert found == {"tt": [0.4, 0.9], "fast_hot": [0.6]}


def test_table_takes_the_worst_in_either_direction(tmp_path):
    for order in ((3.1, 3.7), (3.7, 3.1)):
        root = tmp_path / str(order[0])
        write_run(root, "settle", {"tt": {"fast_us": order[0], "lp_us": 20}, "slow_cold": {"fast_us": 3.0, "lp_us": 21},
                                   "fast_hot": {"fast_us": order[1], "lp_us": 19}})
        cells = sheet.ROWS[0].line(root).strip("|").split("|")
        assert cells[6].strip() == ("3.7 (fast_hot)" if order[1] == 3.7 else "3.7 (tt)")
        lowest = sheet.Row("x", "", "", "settle.fast_us", min, "us", 3).line(root)
        assert "| 3 (slow_cold) |" in lowest


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, "iq", {"tt": {"fast_ua": 115.0}})
    with pytest.raises(measure.MeasureError):
        sheet.figures(tmp_path, "iq", "lp_ua")
    with pytest.raises(measure.MeasureError):
        sheet.figures(tmp_path, "gain", "min_db")


def test_the_netlist_is_read_from_the_run(tmp_path):
    write_run(tmp_path / "x", "thd", {"tt": {"thd_dbc": -70}})
    write_run(tmp_path / "s", "thd", {"tt": {"thd_dbc": -70}}, cells="* The cells of bench thd\n.subckt ota INP\n")
    assert sheet.netlist_of(tmp_path / "x", "thd") == "extracted"
    assert sheet.netlist_of(tmp_path / "s", "thd") == "schematic"

    write_run(tmp_path / "s", "thd", {"fast_hot": {"thd_dbc": -69}})
    with pytest.raises(measure.MeasureError):
        sheet.netlist_of(tmp_path / "s", "thd")

    (tmp_path / "x/spec/thd/tt/cells.spice").unlink()
    with pytest.raises(measure.MeasureError):
        sheet.netlist_of(tmp_path / "x", "thd")


# THE CASE RUN

def test_every_row_is_typed_from_the_case_run(lines):
    assert len(lines) == 2 + len(sheet.ROWS)
    assert all(line.count("|") == 10 for line in lines)


def test_offsets_are_the_worst_sample_at_each_corner(lines):
    cells = row_line(lines, "Offset before trim")
    assert cells[3:7] == ["2.57 (3 samples)", "not run", "2.82 (3 samples)", "2.82 (fast_hot)"]
    cells = row_line(lines, "Offset after trim, low-power range")
    assert cells[3] == "0.87 (3 samples)" and cells[6] == "0.87 (tt)"


def test_spread_is_the_sample_deviation(lines):
    cells = row_line(lines, "Offset before trim, standard deviation")
    tt = statistics.stdev([-1.20, -2.57, 0.15])
    fast_hot = statistics.stdev([-2.82, 0.92, -1.05])
    assert cells[3] == f"{tt:.3g} (3 samples)"
    assert cells[6] == f"{max(tt, fast_hot):.3g} (fast_hot)"


def test_swept_runs_are_counted_as_runs(lines):
    cells = row_line(lines, "Offset after a forced-offset search, fast range")
    assert cells[3:7] == ["not run", "not run", "0.28 (2 runs)", "0.28 (fast_hot)"]


def test_iq_is_printed_at_every_corner(lines):
    cells = row_line(lines, "Quiescent current, fast range")
    assert cells[3:7] == ["115.2", "113.9", "116.4", "116.4 (fast_hot)"]


def test_gain_at_the_ends_takes_the_lowest_at_either_end(lines):
    cells = row_line(lines, "Open-loop DC gain at 0.3 V and VDD - 0.3 V")
    # the low-power top end of each corner is 0.7 dB under the other ends
    assert cells[3:7] == ["85.3", "89.3", "82.3", "82.3 (fast_hot)"]


def test_swing_rows_take_the_narrowest_corner(lines):
    assert row_line(lines, "Output swing, lowest level")[3:7] == ["0.16", "0.15", "0.18", "0.18 (fast_hot)"]
    assert row_line(lines, "Output swing, highest level below VDD")[3:7] == ["0.15", "0.13", "0.17",
                                                                             "0.17 (fast_hot)"]


# RECORDS OF THE LONG RUNS

def test_records_fill_a_corner_that_the_run_left_out(tmp_path):
    write_run(tmp_path / "run", "trim", {"tt_sample_1": {"offset_mv": 0.4}, "tt_sample_2": {"offset_mv": 0.9},
                                         "fast_hot_sample_1": {"offset_mv": 0.6}})
    write_run(tmp_path / "record", "trim", {"slow_cold_sample_1": {"offset_mv": 1.1},
                                            "slow_cold_sample_2": {"offset_mv": 0.2},
                                            "tt_sample_1": {"offset_mv": 7.0}})
    row = sheet.Row("x", "", "", "trim.offset_mv", max, "mV", 3)
    cells = [cell.strip() for cell in row.line(tmp_path / "run", [tmp_path / "record"]).strip("|").split("|")]
    # the record's tt sample is not taken, because the run has tt
    assert cells[3:7] == ["0.9 (2 samples)", "1.1 (2 samples, records)", "0.6", "1.1 (slow_cold)"]
    cells = [cell.strip() for cell in row.line(tmp_path / "run").strip("|").split("|")]
    assert cells[3:7] == ["0.9 (2 samples)", "not run", "0.6", "0.9 (tt)"]


def test_a_missing_record_folder_fails(tmp_path, monkeypatch):
    document = tmp_path / "sheet.md"
    document.write_text("x")
    assert sheet.main(["sheet", str(RUN), "a run", str(document), str(tmp_path / "none")]) == 1


def test_trim_span_is_the_lowest_and_step_the_highest(lines):
    assert row_line(lines, "Trim span, fast range")[6] == "24.2 (slow_cold)"
    assert row_line(lines, "Trim step, fast range")[6] == "1.18 (fast_hot)"


def test_noise_density_is_read_from_the_noise_table(lines):
    fast = row_line(lines, "Input noise density at 1 kHz, fast range")
    assert fast[3:7] == ["100", "90", "110", "110 (fast_hot)"]
    assert fast[8] == "extracted, .noise"
    low_power = row_line(lines, "Input noise density at 100 kHz, low-power range")
    assert low_power[3] == "20"


def test_area_rows_come_from_the_area_file(lines):
    assert row_line(lines, "Area, ota")[6] == "20000"
    assert row_line(lines, "Area, other analog cells")[6] == "3500"


def test_the_source_names_the_model_and_the_netlist(lines):
    assert row_line(lines, "Settling time, model against transistors, fast")[8] == "model and extracted"


# FAILURES

def test_density_at_a_known_slope():
    frequency = [10 ** (1 + index / 10) for index in range(41)]
    density = [1e-6 / math.sqrt(f) for f in frequency]
    assert sheet.density_at(frequency, density, 2e3) == pytest.approx(1e-6 / math.sqrt(2e3), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        sheet.density_at(frequency, density, 1e6)
    with pytest.raises(measure.MeasureError):
        sheet.density_at(frequency, [0.0] * len(frequency), 2e3)


def test_a_missing_or_garbled_noise_table_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN / "spec/model", run / "spec/model")
    row = sheet.ROWS[[r.parameter for r in sheet.ROWS].index("Input noise density at 1 kHz, fast range")]
    (run / "spec/model/tt/noise/noise_1.txt").write_text("frequency inoise_spectrum\n1e3 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        row.line(run)
    (run / "spec/model/tt/noise/noise_1.txt").unlink()
    with pytest.raises(measure.MeasureError):
        row.line(run)


def test_a_spread_needs_two_samples(tmp_path):
    write_run(tmp_path, "trim", {"tt_sample_1": {"untrimmed_signed_mv": -1.0}})
    with pytest.raises(measure.MeasureError):
        sheet.Spread("x", "", "", "trim.untrimmed_signed_mv", max, "mV", 2).line(tmp_path)


def test_a_missing_area_file_or_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "AREA", tmp_path / "none.txt")
    with pytest.raises(measure.MeasureError):
        sheet.ROWS[-1].line(RUN)
    (tmp_path / "area.txt").write_text("ota drawn: 1 x 1 um = 1 um2\n")
    monkeypatch.setattr(sheet, "AREA", tmp_path / "area.txt")
    with pytest.raises(measure.MeasureError):
        sheet.ROWS[-1].line(RUN)


def test_the_case_run_fails_without_a_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "AREA", CASES / "sheet_area.txt")
    shutil.copytree(RUN, tmp_path / "run")
    shutil.rmtree(tmp_path / "run/spec/trim_forced")
    with pytest.raises(measure.MeasureError):
        sheet.table(tmp_path / "run")


def test_splice_needs_its_markers_once():
    document = "text\n" + sheet.BEGIN.format(run="old") + "\n| old |\n" + sheet.END + "\nmore\n"
    spliced = sheet.splice(document, "commit abc", "| new |")
    assert "| new |" in spliced and "| old |" not in spliced and "commit abc" in spliced
    with pytest.raises(measure.MeasureError):
        sheet.splice("no markers", "x", "| new |")


def test_captions_name_the_run():
    document = "Settling (settle bench, <!-- run -->old<!-- /run -->).\nGain (<!-- run --><!-- /run -->).\n"
    named = sheet.name_run(document, "run of abc")
    assert named.count("<!-- run -->run of abc<!-- /run -->") == 2 and "old" not in named
    with pytest.raises(measure.MeasureError):
        sheet.name_run("no marker", "x")
