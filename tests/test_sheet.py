import pytest

from flushrail import measure, sheet


def write_run(root, bench, runs):
    for folder, lines in runs.items():
        path = root / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))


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
        row = sheet.ROWS[0]
        found = sheet.figures(root, row.bench, row.name)
        assert max(max(values) for values in found.values()) == 3.7
        assert min(found, key=lambda corner: min(found[corner])) == "slow_cold"


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, "iq", {"tt": {"fast_ua": 115.0}})
    with pytest.raises(measure.MeasureError):
        sheet.figures(tmp_path, "iq", "lp_ua")
    with pytest.raises(measure.MeasureError):
        sheet.figures(tmp_path, "gain", "min_db")


def test_splice_needs_its_markers_once():
    document = "text\n" + sheet.BEGIN.format(run="old") + "\n| old |\n" + sheet.END + "\nmore\n"
    spliced = sheet.splice(document, "commit abc", "| new |")
    assert "| new |" in spliced and "| old |" not in spliced and "commit abc" in spliced
    with pytest.raises(measure.MeasureError):
        sheet.splice("no markers", "x", "| new |")
