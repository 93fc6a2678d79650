import pathlib

import pytest

from flushrail import logic

CASES = pathlib.Path(__file__).parent / "cases"
SEARCH, RESET = logic.TESTBENCHES


def output(name):
    return (CASES / f"logic_{name}.txt").read_text()


# COUNT LINES FOUND

def test_clean_search_output():
    assert logic.parse_output(output("clean"), SEARCH) == {"checks": 34658, "failures": 0}


def test_failures_are_counted_with_their_lines():
    assert logic.parse_output(output("two_failures"), SEARCH)["failures"] == 2


def test_clean_reset_output():
    assert logic.parse_output(output("reset_clean"), RESET) == {"reset_samples": 25248, "reset_unknowns": 0}


def test_unknowns_are_counted_with_their_lines():
    assert logic.parse_output(output("reset_unknown_done"), RESET)["reset_unknowns"] == 2


# BROKEN OUTPUT

@pytest.mark.parametrize("name, words", [
    ("no_failures_line", "no failures line"),
    ("repeated_failures", "more than once"),
    ("unparsed_value", "unparsed value"),
    ("stray_line", "unparsed line"),
    ("uncounted_failure", "against 1 lines"),
    ("no_finish", "0 $finish lines"),
    ("stopped", "unparsed line"),
    ("nothing_checked", "nothing was checked"),
])
def test_broken_search_output_fails(name, words):
    with pytest.raises(logic.LogicError, match=words.replace("$", r"\$")):
        logic.parse_output(output(name), SEARCH)


def test_search_figures_are_not_taken_from_the_reset_output():
    with pytest.raises(logic.LogicError, match="unparsed line"):
        logic.parse_output(output("clean"), RESET)


# COMPILING

def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n  initial begin\nendmodule\n")
    bench = logic.Testbench("broken_tb", str(source), "failures", "FAIL:", "checks")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.run_bench(bench, tmp_path)


def test_fatal_end_fails(tmp_path):
    source = tmp_path / "fatal_tb.sv"
    source.write_text('module fatal_tb;\n  initial $fatal(1, "model lost");\nendmodule\n')
    bench = logic.Testbench("fatal_tb", str(source), "failures", "FAIL:", "checks")
    with pytest.raises(logic.LogicError, match="vvp exited with 1"):
        logic.run_bench(bench, tmp_path)
