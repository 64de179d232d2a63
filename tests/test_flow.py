import json

import pytest

from measure import flow
from measure.records import MeasureError

TIMING = """OpenROAD 26Q2
port sw1[2] 5.18 4.27
port sw1[1] 4.98 4.33
port sw1[0] 5.00 4.27
port sw2[11] 4.86 4.30
port sw2[10] 4.87 4.29
port sw2[9] 4.89 4.30
port sw2[8] 4.86 4.29
port sw2[7] 4.86 4.31
port sw2[6] 4.89 4.27
port sw2[5] 5.36 4.25
port sw2[4] 4.96 4.28
port sw2[3] 5.17 4.27
port sw2[2] 4.95 4.29
port sw2[1] 5.09 4.28
port sw2[0] 4.79 4.38
setup_slack_slow 4.787
hold_slack_fast 4.248
setup_slack_fast 5.508
hold_slack_slow 4.600
Startpoint: g[2] (input port clocked by gain_clk)
slew_violations 0
capacitance_violations 1
"""


def make_flow(tmp_path, timing=TIMING, registers="latches 2\nflip_flops 1\n", route=None):
    (tmp_path / "timing.log").write_text(timing)
    (tmp_path / "registers.log").write_text("[INFO ODB-0227] LEF file\n" + registers)
    logs = tmp_path / "logs" / flow.RESULTS
    logs.mkdir(parents=True)
    metrics = {"detailedroute__route__drc_errors__iter:0": 9, flow.ROUTE_KEY: 3} if route is None else route
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return tmp_path


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines())


def test_known_figures(tmp_path, capsys):
    flow.main([str(make_flow(tmp_path))])
    values = figures(capsys.readouterr().out)
    assert values["setup_slack_ns"] == "4.787"
    assert values["hold_slack_ns"] == "4.248"
    assert values["setup_slack_fast_ns"] == "5.508"
    assert values["hold_slack_slow_ns"] == "4.6"
    assert values["route_violations"] == "3"
    assert values["sequential_cells"] == "3"
    assert values["latches"] == "2"
    assert values["capacitance_violations"] == "1"


def test_negative_slack_is_kept(tmp_path, capsys):
    flow.main([str(make_flow(tmp_path, TIMING.replace("hold_slack_fast 4.248", "hold_slack_fast -0.012")))])
    assert figures(capsys.readouterr().out)["hold_slack_ns"] == "-0.012"


@pytest.mark.parametrize("old, new, message", [
    ("port sw2[0] 4.79 4.38\n", "", r"no slack for output sw2\[0\]"),
    ("port sw2[11] 4.86 4.30\n", "", r"no slack for output sw2\[11\]"),
    ("port sw1[0] 5.00 4.27", "port sw1[0] INF INF", "unconstrained"),
    ("setup_slack_slow 4.787", "setup_slack_slow 1e+30", "not the slack"),
    ("hold_slack_fast 4.248\n", "", "hold_slack_fast"),
    ("slew_violations 0", "slew_violations many", "not a number"),
])
def test_garbled_timing_fails(tmp_path, capsys, old, new, message):
    with pytest.raises(MeasureError, match=message):
        flow.main([str(make_flow(tmp_path, TIMING.replace(old, new)))])


def test_missing_register_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="flip_flops"):
        flow.main([str(make_flow(tmp_path, registers="latches 0\n"))])


def test_missing_route_count_fails(tmp_path):
    with pytest.raises(MeasureError, match=flow.ROUTE_KEY):
        flow.main([str(make_flow(tmp_path, route={"detailedroute__route__drc_errors__iter:0": 0}))])


def test_missing_flow_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        flow.main([str(tmp_path)])
