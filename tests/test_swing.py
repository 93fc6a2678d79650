import pytest

from flushrail import measure


def write_sweep(path, levels, errors):
    lines = ["v-sweep error"] + [f"{level:.12e} {error:.12e}" for level, error in zip(levels, errors)]
    path.write_text("\n".join(lines) + "\n")


def levels(vdd, step=0.02):
    count = int(round((vdd - 0.04) / step)) + 1
    return [0.02 + step * index for index in range(count)]


def error_with_edges(low, high, offset=-0.7e-3):
    """An error flat at offset, bending away by 10 mV a volt outside low and high."""
    def error(level):
        if level < low:
            return offset + 10e-3 * (low - level) / 0.1
        if level > high:
            return offset - 10e-3 * (level - high) / 0.1
        return offset
    return error


def write_bench(folder, vdd, edges):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"vddc = {vdd}\n")
    for speed, (low, high) in edges.items():
        error = error_with_edges(low, high)
        middle = vdd / 2
        down = [middle - 0.02 * index for index in range(int((middle - 0.02) / 0.02) + 1)]
        up = [middle + 0.02 * index for index in range(int((vdd - 0.02 - middle) / 0.02) + 1)]
        write_sweep(folder / f"swing_{speed}_down.txt", down, [error(level) for level in down])
        write_sweep(folder / f"swing_{speed}_up.txt", up, [error(level) for level in up])


@pytest.mark.parametrize("bound, overshoot", [(1e-3, 0.01), (5e-3, 0.05)])
def test_swing_edges_of_a_known_error_follow_the_bound(bound, overshoot):
    # the error bends away by 10 mV for each 0.1 V beyond 0.2 V and 3.1 V
    sweep = levels(3.3)
    error = [error_with_edges(0.2, 3.1)(level) for level in sweep]
    low, high = measure.swing_edges(sweep, error, 1.65, bound=bound)
    assert low == pytest.approx(0.2 - overshoot, abs=1e-6)
    assert high == pytest.approx(3.1 + overshoot, abs=1e-6)


def test_swing_takes_the_narrower_range_in_both_orders(tmp_path):
    for name, edges, low, margin in (("fast_worse", {1: (0.25, 3.0), 0: (0.15, 3.2)}, 0.24, 0.29),
                                     ("lp_worse", {1: (0.15, 3.2), 0: (0.25, 3.0)}, 0.24, 0.29)):
        folder = tmp_path / name
        write_bench(folder, 3.3, edges)
        figures = measure.swing(folder)
        assert figures["low_v"] == pytest.approx(low, abs=1e-6)
        assert figures["high_margin_v"] == pytest.approx(margin, abs=1e-6)


def test_swing_refuses_an_error_that_never_leaves_the_bound():
    sweep = levels(3.3)
    with pytest.raises(measure.MeasureError):
        measure.swing_edges(sweep, [-0.7e-3] * len(sweep), 1.65)


def test_swing_refuses_a_sweep_without_mid_supply():
    sweep = [0.02 * index for index in range(1, 50)]
    with pytest.raises(measure.MeasureError):
        measure.swing_edges(sweep, [0.0] * len(sweep), 1.65)


def test_swing_refuses_a_missing_range(tmp_path):
    write_bench(tmp_path, 3.3, {1: (0.2, 3.1)})
    with pytest.raises(measure.MeasureError):
        measure.swing(tmp_path)
