"""Tests of flow/flow_figures.py, which reads the stock flow's reports of the controller."""
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "flow" / "flow_figures.py"

SLACKS = """slow setup 4.0910
slow hold 0.2941
fast setup 4.6477
fast hold 0.1236
"""
ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 5}
FINAL = {"finish__timing__drv__max_slew": 7, "finish__timing__drv__max_cap": 11,
         "finish__timing__drv__max_fanout": 13}


def lyrdb(markers):
    items = "".join(f"<item><category>'M1.b'</category><values><value>edge-pair: x</value>"
                    f"</values></item>" for _ in range(markers))
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database><categories/>"
            f"<cells/><items>{items}</items></report-database>\n")


def make_reports(tmp, slacks=SLACKS, route=ROUTE, final=FINAL, drc=lyrdb(17)):
    logs, reports = tmp / "logs", tmp / "reports"
    logs.mkdir()
    reports.mkdir()
    if slacks is not None:
        (reports / "6_corner_slack.rpt").write_text(slacks)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if drc is not None:
        (tmp / "drc.lyrdb").write_text(drc)
    return logs, reports, tmp / "drc.lyrdb"


def run(logs, reports, drc):
    return subprocess.run([sys.executable, str(TOOL), "--logs", str(logs), "--reports",
                           str(reports), "--drc", str(drc)], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def test_worst_of_setup_and_hold_at_each_corner(tmp_path):
    r = run(*make_reports(tmp_path))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["slack_slow_ns"] == 0.2941
    assert f["slack_fast_ns"] == 0.1236
    assert set(f) == {"slack_slow_ns", "slack_fast_ns", "violations"}


def test_setup_worse_than_hold_and_lines_in_any_order(tmp_path):
    slacks = "fast hold 2.5\nslow hold 1.5\nfast setup -0.25\nslow setup 0.75\n"
    r = run(*make_reports(tmp_path, slacks=slacks))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["slack_slow_ns"] == 0.75
    assert f["slack_fast_ns"] == -0.25


def test_violations_sum_every_count(tmp_path):
    r = run(*make_reports(tmp_path))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["violations"] == 3 + 5 + 7 + 11 + 13 + 17


def test_clean_reports_give_zero_violations(tmp_path):
    zero = lambda d: {k: 0 for k in d}
    r = run(*make_reports(tmp_path, route=zero(ROUTE), final=zero(FINAL), drc=lyrdb(0)))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["violations"] == 0


def test_missing_corner_fails(tmp_path):
    slacks = "\n".join(l for l in SLACKS.splitlines() if l != "fast hold 0.1236")
    r = run(*make_reports(tmp_path, slacks=slacks))
    assert r.returncode != 0
    assert "fast hold" in r.stderr
    assert "slack_" not in r.stdout


def test_untimed_corner_fails(tmp_path):
    r = run(*make_reports(tmp_path, slacks=SLACKS.replace("0.1236", "1e+30")))
    assert r.returncode != 0


def test_garbled_slack_line_fails(tmp_path):
    r = run(*make_reports(tmp_path, slacks=SLACKS + "worst slack max 4.09\n"))
    assert r.returncode != 0
    case = tmp_path / "word"
    case.mkdir()
    r = run(*make_reports(case, slacks=SLACKS.replace("0.2941", "n/a")))
    assert r.returncode != 0


def test_missing_reports_fail(tmp_path):
    for i, missing in enumerate(("slacks", "route", "final", "drc")):
        case = tmp_path / str(i)
        case.mkdir()
        r = run(*make_reports(case, **{missing: None}))
        assert r.returncode != 0, missing
        assert "violations =" not in r.stdout


def test_missing_or_fractional_count_fails(tmp_path):
    route = dict(ROUTE)
    del route["detailedroute__antenna__violating__nets"]
    r = run(*make_reports(tmp_path, route=route))
    assert r.returncode != 0
    case = tmp_path / "fraction"
    case.mkdir()
    r = run(*make_reports(case, final=dict(FINAL, finish__timing__drv__max_cap=0.5)))
    assert r.returncode != 0


def test_garbled_drc_report_fails(tmp_path):
    r = run(*make_reports(tmp_path, drc="<report-database><items><item>"))
    assert r.returncode != 0
    case = tmp_path / "other"
    case.mkdir()
    r = run(*make_reports(case, drc="<?xml version='1.0'?>\n<something/>\n"))
    assert r.returncode != 0
