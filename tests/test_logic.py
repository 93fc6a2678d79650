import pathlib

import pytest

from flushrail import logic

CASES = pathlib.Path(__file__).parent / "cases"
SEARCH, RESET = logic.TESTBENCHES


def output(name):
    return (CASES / f"logic_{name}.txt").read_text()


# COUNT LINES FOUND

def test_clean_search_output():
    assert logic.parse_output(output("clean"), SEARCH) == {"channels": 1, "checks": 34681, "failures": 0}


def test_clean_search_output_of_eight_channels():
    assert logic.parse_output(output("clean_8ch"), SEARCH) == {"channels": 8, "checks": 48400, "failures": 0}


def test_failures_are_counted_with_their_lines():
    assert logic.parse_output(output("two_failures"), SEARCH)["failures"] == 2
    assert logic.parse_output(output("three_channel_failures_8ch"), SEARCH)["failures"] == 3


def test_clean_reset_output():
    assert logic.parse_output(output("reset_clean"), RESET) == {
        "channels": 1, "reset_samples": 25248, "reset_unknowns": 0}
    assert logic.parse_output(output("reset_clean_8ch"), RESET) == {
        "channels": 8, "reset_samples": 98888, "reset_unknowns": 0}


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


def test_testbench_of_another_size_fails(tmp_path):
    source = tmp_path / "fixed_tb.sv"
    source.write_text('module fixed_tb #(parameter int CHANNELS = 1);\n'
                      '  initial begin\n'
                      '    $display("channels = 1");\n'
                      '    $display("checks = 1");\n'
                      '    $display("failures = 0");\n'
                      '    $finish;\n'
                      '  end\n'
                      'endmodule\n')
    bench = logic.Testbench("fixed_tb", str(source), "failures", "FAIL:", "checks")
    assert logic.run_bench(bench, tmp_path, 1) == {"checks": 1, "failures": 0}
    with pytest.raises(logic.LogicError, match="channels = 8"):
        logic.run_bench(bench, tmp_path, 8)


def test_testbench_without_its_size_fails(tmp_path):
    source = tmp_path / "silent_tb.sv"
    source.write_text('module silent_tb #(parameter int CHANNELS = 1);\n'
                      '  initial begin\n'
                      '    $display("checks = 1");\n'
                      '    $display("failures = 0");\n'
                      '    $finish;\n'
                      '  end\n'
                      'endmodule\n')
    bench = logic.Testbench("silent_tb", str(source), "failures", "FAIL:", "checks")
    with pytest.raises(logic.LogicError, match="channels = 1"):
        logic.run_bench(bench, tmp_path)


def test_testbench_without_the_size_parameter_fails(tmp_path):
    source = tmp_path / "fixed_tb.sv"
    source.write_text('module fixed_tb;\n  initial $finish;\nendmodule\n')
    bench = logic.Testbench("fixed_tb", str(source), "failures", "FAIL:", "checks")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.run_bench(bench, tmp_path, 8)


def test_fatal_end_fails(tmp_path):
    source = tmp_path / "fatal_tb.sv"
    source.write_text('module fatal_tb #(parameter int CHANNELS = 1);\n  initial $fatal(1, "model lost");\nendmodule\n')
    bench = logic.Testbench("fatal_tb", str(source), "failures", "FAIL:", "checks")
    with pytest.raises(logic.LogicError, match="vvp exited with 1"):
        logic.run_bench(bench, tmp_path)
