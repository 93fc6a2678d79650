from pathlib import Path

import pytest

from flushrail import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


# DETAILED ROUTER

def test_clean_drc_report_counts_nothing():
    assert flow.count_drc(case("drc_clean")) == 0


def test_every_drc_marker_counts_once():
    assert flow.count_drc(case("drc_violations")) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc(case("drc_garbled"))


def test_drc_marker_without_its_box_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc("violation type: Short\n\tsrcs: net:_062_ net:_063_\n")


def test_route_log_gives_the_last_iteration():
    assert flow.final_route_count(case("route_clean")) == 0


def test_route_log_that_stops_early_fails():
    with pytest.raises(flow.FlowError):
        flow.final_route_count(case("route_missing"))


# CHECKS ON THE ROUTED BLOCK

def test_checks_on_the_routed_block():
    figures = flow.read_figures(case("checks_clean"), ("antenna_nets", "unrouted_nets", "routed_nets"))
    assert figures == {"antenna_nets": 0, "unrouted_nets": 0, "routed_nets": 133}


def test_size_of_the_routed_block():
    figures = flow.read_figures(case("checks_clean"), ("cells", "core_width_um", "core_height_um"))
    assert figures == {"cells": 130, "core_width_um": pytest.approx(72.96), "core_height_um": pytest.approx(71.82)}


# FIGURE NAMES BY SIZE

def test_one_channel_keeps_the_locked_names():
    for name in ("violations", "slack_slow_ns", "slack_fast_ns", "drc_markers", "cells"):
        assert flow.sized(name, 1) == name


def test_eight_channels_name_the_size_before_the_unit():
    assert flow.sized("violations", 8) == "violations_8ch"
    assert flow.sized("slack_slow_ns", 8) == "slack_slow_8ch_ns"
    assert flow.sized("slack_fast_ns", 8) == "slack_fast_8ch_ns"
    assert flow.sized("hold_fast_ns", 8) == "hold_fast_8ch_ns"
    assert flow.sized("core_width_um", 8) == "core_width_8ch_um"


def test_timing_figures_keep_their_sign():
    figures = flow.read_figures(case("timing_clean"), ("setup_ns", "hold_ns"))
    assert figures == {"setup_ns": pytest.approx(4.3715), "hold_ns": pytest.approx(-0.025)}


def test_missing_timing_figure_fails():
    with pytest.raises(flow.FlowError, match="hold_ns"):
        flow.read_figures(case("timing_missing"), ("setup_ns", "hold_ns"))


def test_garbled_timing_figure_fails():
    with pytest.raises(flow.FlowError, match="hold_ns"):
        flow.read_figures(case("timing_garbled"), ("setup_ns", "hold_ns"))


def test_figure_printed_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("setup_ns = 1.0\nsetup_ns = 2.0\n", ("setup_ns",))


def test_worst_slack_is_the_lower_in_either_order():
    assert flow.worst({"setup_ns": 4.37, "hold_ns": 0.11}) == 0.11
    assert flow.worst({"setup_ns": -0.3, "hold_ns": 0.11}) == -0.3


def test_partially_annotated_drivers_are_counted():
    assert flow.partial_drivers(case("timing_clean")) == 0
    assert flow.partial_drivers(case("timing_garbled")) == 1


def test_timing_log_without_the_annotation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.partial_drivers(case("timing_missing").replace("Found 0 partially", "Found some partially"))


# EXTRACTED NETS

def test_spef_nets_take_their_names_from_the_map():
    nets = flow.read_spef(case("spef_clean"))
    assert [net["name"] for net in nets] == ["busy", "_006_"]
    assert nets[1]["pins"] == ["_067_:Y", "busy$_DFF_PN0_:D", "sw_fb$_DFF_PN1_:D"]


def test_connected_spef_has_no_open_net():
    assert flow.open_nets(flow.read_spef(case("spef_clean"))) == []


def test_pin_off_the_resistor_network_is_an_open_net():
    assert flow.open_nets(flow.read_spef(case("spef_open"))) == ["_006_"]


def test_garbled_spef_fails():
    with pytest.raises(flow.FlowError):
        flow.read_spef(case("spef_garbled"))


def test_spef_cut_short_fails():
    text = case("spef_clean")
    with pytest.raises(flow.FlowError):
        flow.read_spef(text[:text.rindex("*END")])
