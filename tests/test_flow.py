import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE = {
    "detailedroute__route__net": 31,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 2,
    "detailedroute__antenna__violating__pins": 5,
}
FINAL = {
    "finish__timing__setup__tns": 0,
    "finish__timing__hold__tns": 0,
    "finish__timing__setup__ws": 39.3264,
    "finish__timing__hold__ws": 0.211889,
    "finish__timing__fmax": 16481600.0,
}
REPORT_LOG = """\
[INFO ORD-0030] Using 2 thread(s).
read_liberty -corner slow /pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast /pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db /work/results/6_1_fill.odb
"""
FINAL_SDC = """\
create_clock -name tclk -period 100.0000 [get_ports {tclk}]
set_propagated_clock [get_clocks {tclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
UNROUTED = "OpenROAD 26Q2\nunrouted nets 1\n"


def made(tmp_path, route=ROUTE, final=FINAL, log=REPORT_LOG, sdc=FINAL_SDC, unrouted=UNROUTED):
    paths = flow.folders(tmp_path)
    for path in paths.values():
        path.mkdir(parents=True)
    files = {
        paths["logs"] / "5_2_route.json": route if isinstance(route, str) else json.dumps(route),
        paths["logs"] / "6_report.json": final if isinstance(final, str) else json.dumps(final),
        paths["logs"] / "6_report.log": log,
        paths["results"] / "6_final.sdc": sdc,
        paths["reports"] / "unrouted_nets.rpt": unrouted,
    }
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    return tmp_path


def without(table, key):
    return {name: value for name, value in table.items() if name != key}


# KNOWN ANSWER

def test_figures_read_back(tmp_path):
    result = flow.figures(made(tmp_path))
    assert result == {"violations": 6, "setup_slack_ns": 39.3264, "hold_slack_ns": 0.211889}


def test_negative_slack_is_kept(tmp_path):
    final = dict(FINAL, **{"finish__timing__hold__ws": -0.042})
    assert flow.figures(made(tmp_path, final=final))["hold_slack_ns"] == -0.042


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main([str(made(tmp_path)), "--read-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6", "setup_slack_ns = 39.3264", "hold_slack_ns = 0.2119"]


# MISSING AND GARBLED REPORTS

@pytest.mark.parametrize("case", [
    {"route": None},
    {"final": None},
    {"log": None},
    {"sdc": None},
    {"unrouted": None},
    {"route": without(ROUTE, "detailedroute__route__drc_errors")},
    {"route": without(ROUTE, "detailedroute__antenna__violating__nets")},
    {"final": without(FINAL, "finish__timing__setup__ws")},
    {"final": without(FINAL, "finish__timing__hold__ws")},
    {"route": json.dumps(ROUTE)[:40]},
    {"final": "finish__timing__setup__ws 39.3"},
    {"final": dict(FINAL, **{"finish__timing__hold__ws": "0.21"})},
    {"final": dict(FINAL, **{"finish__timing__hold__ws": None})},
    {"final": json.dumps(FINAL).replace("0.211889", "NaN")},
    {"final": dict(FINAL, **{"finish__timing__setup__ws": 1e30})},
    {"route": dict(ROUTE, **{"detailedroute__route__drc_errors": -1})},
    {"route": dict(ROUTE, **{"detailedroute__route__drc_errors": 2.5})},
    {"unrouted": "OpenROAD 26Q2\n"},
    {"unrouted": "unrouted nets 0\nunrouted nets 0\n"},
    {"log": REPORT_LOG.replace("-corner fast", "-corner typical")},
    {"sdc": FINAL_SDC.replace("-early 0.9500", "-early 0.9700")},
    {"sdc": FINAL_SDC.replace("set_timing_derate -late 1.0500\n", "")},
], ids=lambda case: next(iter(case)))
def test_bad_reports_fail(tmp_path, case):
    with pytest.raises(flow.FlowError):
        flow.figures(made(tmp_path, **case))


def test_main_fails_without_figures(tmp_path, capsys):
    assert flow.main([str(made(tmp_path, final=None)), "--read-only"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "6_report.json" in output.err


def test_failed_flow_prints_no_figure(tmp_path, capsys, monkeypatch):
    work = made(tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow.main([str(work)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "the flow failed" in output.err
