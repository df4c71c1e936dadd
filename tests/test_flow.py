import json

import pytest

from sarbench import flow

CLEAN_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/><items/></report-database>
"""

ROUTE_VIOLATION = """violation type: Metal Spacing
	srcs: net:net7 net:VSS
	bbox = (42.1600, 13.3300) - (42.2400, 13.4150) on Layer met2
"""


def flow_reports(work, route="", route_errors=0, antenna="", antenna_nets=0, drc=CLEAN_DRC):
    reports = work / "reports" / flow.STAGES
    logs = work / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(route)
    (reports / "drt_antennas.log").write_text(antenna)
    (reports / "6_drc.lyrdb").write_text(drc)
    route_metrics = {"detailedroute__route__drc_errors": route_errors,
                     "detailedroute__antenna__violating__nets": antenna_nets}
    (logs / "5_2_route.json").write_text(json.dumps(route_metrics))
    (logs / "5_3_fillcell.json").write_text(json.dumps({"design__violations": 0}))
    return reports


def test_clean_reports(tmp_path):
    flow_reports(tmp_path)
    assert flow.violations(tmp_path) == 0


def test_every_source_adds_up(tmp_path):
    antenna = "Net net50  _264_/B2 (sky130_fd_sc_hd__a222oi_1)    met3    PAR:   43.13* Ratio:   15.15\n"
    drc = CLEAN_DRC.replace("<items/>", "<items><item><category>'m1.2'</category></item></items>")
    flow_reports(tmp_path, route=ROUTE_VIOLATION * 2, route_errors=2, antenna=antenna, antenna_nets=1,
                 drc=drc)
    assert flow.violations(tmp_path) == 4


def test_route_report_against_metric_fails(tmp_path):
    flow_reports(tmp_path, route=ROUTE_VIOLATION, route_errors=3)
    with pytest.raises(flow.FlowError, match="against 3"):
        flow.violations(tmp_path)


def test_unknown_report_format_fails(tmp_path):
    flow_reports(tmp_path, antenna="net50 violates met3\n", antenna_nets=1)
    with pytest.raises(flow.FlowError, match="lists no violation"):
        flow.violations(tmp_path)


def test_missing_report_fails(tmp_path):
    reports = flow_reports(tmp_path)
    (reports / "drt_antennas.log").unlink()
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.violations(tmp_path)


def test_truncated_drc_database_fails(tmp_path):
    flow_reports(tmp_path, drc=CLEAN_DRC[:60])
    with pytest.raises(flow.FlowError, match="does not parse"):
        flow.violations(tmp_path)


def test_missing_flow_scripts_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("TMPDIR", "/tmp")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert captured.out == ""
