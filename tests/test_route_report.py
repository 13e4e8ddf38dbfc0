import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ROUTE = {"detailedroute__route__drc_errors__iter:0": 30, "detailedroute__route__drc_errors": 3}
FINAL = {"finish__design__instance__count__stdcell": 206, "finish__design__die__area": 19600}


def report(folder, route, final):
    route_path = folder / "5_2_route.json"
    final_path = folder / "6_report.json"
    for path, content in ((route_path, route), (final_path, final)):
        if content is not None:
            path.write_text(content if isinstance(content, str) else json.dumps(content))
    return subprocess.run([sys.executable, "flow/route_report.py", str(route_path), str(final_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_figures_come_from_the_final_count(tmp_path):
    result = report(tmp_path, ROUTE, FINAL)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["route_violations = 3", "cell_count = 206", "die_area_um2 = 19600"]


def test_missing_route_metrics_fail(tmp_path):
    result = report(tmp_path, None, FINAL)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_missing_count_fails(tmp_path):
    route = {"detailedroute__route__drc_errors__iter:0": 30}
    result = report(tmp_path, route, FINAL)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_garbled_metrics_fail(tmp_path):
    assert report(tmp_path, "{\"detailedroute__route__drc", FINAL).returncode != 0
    result = report(tmp_path, {"detailedroute__route__drc_errors": "N/A"}, FINAL)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_garbled_size_prints_nothing(tmp_path):
    final = {"finish__design__instance__count__stdcell": None, "finish__design__die__area": 19600}
    result = report(tmp_path, ROUTE, final)
    assert result.returncode != 0
    assert result.stdout == ""
