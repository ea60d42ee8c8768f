"""Figures of the flow bench from the flow's metrics and the report script's output."""
from pathlib import Path

import pytest

from benzol import flow
from benzol.model import ModelError, read_figures

CASES = Path(__file__).parent / "cases" / "flow"


def timing(setup_s, hold_s, slew=0, capacitance=0, fanout=0, unclocked=0, unconstrained=0):
    return {"setup_slack_s": setup_s, "hold_slack_s": hold_s, "max_slew_violations": slew,
            "max_capacitance_violations": capacitance, "max_fanout_violations": fanout,
            "unclocked_endpoints": unclocked, "unconstrained_endpoints": unconstrained}


# Routing metrics

def test_route_clean():
    figures = flow.route_figures(flow.metrics(CASES / "route_clean.json", flow.ROUTE_KEYS))
    assert figures == {"drc_errors": 0, "antenna_violations": 0}


def test_route_counts_drc_and_antenna_apart():
    figures = flow.route_figures(flow.metrics(CASES / "route_dirty.json", flow.ROUTE_KEYS))
    assert figures == {"drc_errors": 3, "antenna_violations": 3}


@pytest.mark.parametrize("name", ["route_no_drc.json", "route_garbled.json", "route_truncated.json", "absent.json"])
def test_route_bad_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.metrics(CASES / name, flow.ROUTE_KEYS)


# Report script output

def test_report_read_in_seconds_printed_in_ns():
    slow = read_figures((CASES / "report_slow.log").read_text(), flow.TIMING_KEYS, "slow")
    figures = flow.timing_figures({"slow": slow, "fast": timing(198.4e-9, 0.101e-9)})
    assert figures["setup_slack_slow_ns"] == pytest.approx(196.52, abs=0.01)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3129, abs=1e-4)
    assert figures["setup_slack_ns"] == pytest.approx(196.52, abs=0.01)
    assert figures["hold_slack_ns"] == pytest.approx(0.101, abs=1e-4)


@pytest.mark.parametrize("name", ["report_garbled.log", "report_no_hold.log"])
def test_report_bad_output_fails(name):
    with pytest.raises(ModelError):
        read_figures((CASES / name).read_text(), flow.TIMING_KEYS, name)


def test_missing_delays_fail_and_unconstrained_endpoints_are_counted():
    text = (CASES / "report_unconstrained.log").read_text()
    warnings = flow.constraint_warnings(text)
    assert warnings == ["Warning: There is 1 output port missing set_output_delay."]
    figures = flow.timing_figures({"slow": read_figures(text, flow.TIMING_KEYS, "slow"), "fast": timing(1e-7, 1e-10)})
    assert (figures["unconstrained_endpoints"], figures["unclocked_endpoints"]) == (9, 0)
    assert flow.constraint_warnings((CASES / "report_slow.log").read_text()) == []


@pytest.mark.parametrize("slow_first", [True, False])
def test_endpoint_counts_worst_corner(slow_first):
    slow, fast = timing(1e-7, 1e-10, unclocked=3), timing(1e-7, 1e-10, unclocked=1, unconstrained=2)
    corners = {"slow": slow, "fast": fast} if slow_first else {"fast": fast, "slow": slow}
    figures = flow.timing_figures(corners)
    assert (figures["unclocked_endpoints"], figures["unconstrained_endpoints"]) == (3, 2)


# Worst of the two corners, in both orders

@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_slack_either_corner(slow_first):
    slow, fast = timing(150e-9, 0.4e-9), timing(190e-9, -0.02e-9)
    corners = {"slow": slow, "fast": fast} if slow_first else {"fast": fast, "slow": slow}
    figures = flow.timing_figures(corners)
    assert (figures["setup_slack_ns"], figures["setup_corner"]) == (pytest.approx(150), "slow")
    assert (figures["hold_slack_ns"], figures["hold_corner"]) == (pytest.approx(-0.02), "fast")


@pytest.mark.parametrize("slow_first", [True, False])
def test_electrical_violations_worst_corner(slow_first):
    slow, fast = timing(1e-7, 1e-10, slew=2, fanout=1), timing(1e-7, 1e-10, capacitance=1)
    corners = {"slow": slow, "fast": fast} if slow_first else {"fast": fast, "slow": slow}
    assert flow.timing_figures(corners)["electrical_violations"] == 3


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_figures({"slow": timing(1e-7, 1e-10)})


def test_no_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main([]) == 1


# Clock-to-Q delay in the cell models of the gate-level runs

LIBRARY = """`timescale 1ns/10ps
module sg13g2_dfrbpq_1 (Q, D, RESET_B, CLK);
\tihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
\tbuf (Q, int_fwire_IQ);
endmodule
module sg13g2_buf_1 (X, A);
\tbuf (X, A);
endmodule
module sg13g2_dfrbp_1 (Q, Q_N, D, RESET_B, CLK);
\tbuf (Q, int_fwire_IQ);
\tbuf (Q_N, int_fwire_IQN);
endmodule
"""


def test_clock_to_q_on_flip_flops_only():
    text = flow.with_clock_to_q(LIBRARY)
    assert text.count("buf #0.1 (Q, int_fwire_IQ);") == 2
    assert "buf #0.1 (Q_N, int_fwire_IQN);" in text
    assert "\tbuf (X, A);" in text


def test_clock_to_q_without_flip_flops_fails():
    with pytest.raises(flow.FlowError):
        flow.with_clock_to_q(LIBRARY.split("module sg13g2_buf_1")[0].replace("dfrbpq_1", "nand2_1")
                             + "module sg13g2_buf_1 (X, A);\nendmodule\n")
