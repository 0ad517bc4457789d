import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", Path(__file__).resolve().parent.parent / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)

TIMING = """Warning 1212: a.lib line 13156, timing group from output port.
setup_slack_ps = 89.75
hold_slack_ps = 28.15
clocks = 2
Startpoint: edge_count[0]$_DFF_PN0_
"""

LIBRARIES = """SLOW_LIB_FILES: /lib/a_SS.lib.gz /lib/b_SS.lib
FAST_LIB_FILES: /lib/a_FF.lib.gz
"""


def test_timing_known_answer():
    assert flow_bench.parse_timing(TIMING) == (89.75, 28.15)
    assert flow_bench.parse_timing(TIMING.replace("= 28.15", "= -3.5")) == (89.75, -3.5)


@pytest.mark.parametrize("text", [
    TIMING.replace("hold_slack_ps = 28.15\n", ""),
    TIMING.replace("setup_slack_ps = 89.75", "setup_slack_ps = INF ps"),
    TIMING + "setup_slack_ps = 12.0\n",
    TIMING.replace("clocks = 2", "clocks = 1"),
    "",
])
def test_timing_missing_or_garbled_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_timing(text)


def test_worst_in_ns_either_order():
    # setup worst at slow, hold worst at fast, and the other way round
    assert flow_bench.worst({"slow": (89.75, 64.0), "fast": (212.5, 28.25)}) == pytest.approx((0.08975, 0.02825), abs=1e-9)
    assert flow_bench.worst({"slow": (212.5, 28.25), "fast": (89.75, 64.0)}) == pytest.approx((0.08975, 0.02825), abs=1e-9)
    assert flow_bench.worst({"slow": (-12.0, 5.0), "fast": (40.0, -1.5)}) == pytest.approx((-0.012, -0.0015), abs=1e-9)


def test_worst_needs_both_corners():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst({"slow": (89.75, 64.0)})


def test_libraries_known_answer():
    assert flow_bench.parse_libraries(LIBRARIES) == {"slow": ["/lib/a_SS.lib.gz", "/lib/b_SS.lib"],
                                                     "fast": ["/lib/a_FF.lib.gz"]}


@pytest.mark.parametrize("text", [
    LIBRARIES.splitlines()[0],
    LIBRARIES.replace("/lib/a_FF.lib.gz", ""),
    LIBRARIES + LIBRARIES.splitlines()[1],
])
def test_libraries_missing_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_libraries(text)


def test_metric(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text(json.dumps({"finish__power__total": 0.000986, "flag": True, "text": "n/a"}))
    assert flow_bench.metric(report, "finish__power__total") == 0.000986
    for key in ("detailedroute__route__drc_errors", "flag", "text"):
        with pytest.raises(flow_bench.BenchError):
            flow_bench.metric(report, key)
    report.write_text("{\"finish__power__total\": ")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.metric(report, "finish__power__total")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.metric(tmp_path / "none.json", "finish__power__total")


def test_flow_cpu(tmp_path):
    (tmp_path / "1_synth.log").write_text("Elapsed time: 0:17.66[h:]min:sec. CPU time: user 17.42 sys 0.70 (102%).\n")
    (tmp_path / "5_2_route.log").write_text("x\nElapsed time: 6:38. CPU time: user 1480.5 sys 3.5 (370%).\n")
    assert flow_bench.flow_cpu_seconds(tmp_path) == pytest.approx(1502.12)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.flow_cpu_seconds(tmp_path / "empty")


CROSSING = """crossing gray_count paths = 14 slack_ps = 612.30
crossing ps_request paths = 1 slack_ps = 3720.05
crossing ps_ack paths = 1 slack_ps = 3698.41
crossing ps_code paths = 5 slack_ps = 3655.90
crossing_unlimited = 0
"""


def test_crossings_known_answer():
    assert flow_bench.parse_crossings(TIMING + CROSSING) == (612.30, 21)
    # the worst is taken wherever it lies in the report
    late = CROSSING.replace("612.30", "4010.00").replace("3698.41", "-41.25")
    assert flow_bench.parse_crossings(late) == (-41.25, 21)


@pytest.mark.parametrize("text", [
    CROSSING.replace("crossing ps_ack paths = 1 slack_ps = 3698.41\n", ""),
    CROSSING.replace("ps_code paths = 5 slack_ps = 3655.90", "ps_code paths = 0 slack_ps = none"),
    CROSSING.replace("slack_ps = 612.30", "slack_ps = INF"),
    CROSSING + "crossing gray_count paths = 14 slack_ps = 700.0\n",
    CROSSING.replace("gray_count", "gray"),
    CROSSING.replace("crossing_unlimited = 0", "crossing_unlimited = 2"),
    CROSSING.replace("crossing_unlimited = 0\n", ""),
    "",
])
def test_crossings_missing_garbled_or_empty_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_crossings(text)


def test_worst_crossing_either_order():
    assert flow_bench.worst_crossing({"slow": (612.3, 21), "fast": (805.0, 20)}) == pytest.approx((0.6123, 20))
    assert flow_bench.worst_crossing({"slow": (805.0, 20), "fast": (612.3, 21)}) == pytest.approx((0.6123, 20))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_crossing({"fast": (612.3, 21)})


def crossing_limits(path):
    """Each set_max_delay of an SDC file as (limit variable, launching clock, pins)."""
    found = re.findall(r"^set_max_delay -ignore_clock_latency \$(\w+) -from \[get_clocks (\w+)\] -to \[get_pins \{(.+)\}\]$",
                       path.read_text(), re.MULTILINE)
    return {pins: (limit, clock) for limit, clock, pins in found}


@pytest.mark.parametrize("path", [ROOT / "flow" / "pll_ctrl.sdc", ROOT / "benches" / "flow_signoff.sdc"])
def test_crossing_limits(path):
    # the staged codes can be taken two div_clk periods after the request, so they get one div_clk period
    assert crossing_limits(path) == {
        "gray_meta*/D": ("div_period", "div_clk"),
        "ps_request_sync[0]*/D": ("ref_period", "ref_clk"),
        "ps_ack_sync[0]*/D": ("ref_period", "div_clk"),
        "p[*]*/D s[*]*/D": ("div_period", "ref_clk"),
    }
    assert re.search(r"^set div_period 934\.6$", path.read_text(), re.MULTILINE)
