import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_rows"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_rows  # noqa: E402


def build(tmp_path, run=CASES / "runs" / "demo"):
    out = tmp_path / "rows.rst"
    code = datasheet_rows.main(["--configs", str(CASES / "configs"), "--run", "demo run",
                                "--out", str(out), str(run)])
    return code, out


def line_of(out, name):
    """Cells of one table line, cut at the columns of the table's rule."""
    lines = out.read_text().splitlines()
    rule = next(line for line in lines if line.startswith("="))
    spans, start = [], 0
    for width in (len(part) for part in rule.split(" ")):
        spans.append((start, start + width))
        start += width + 1
    line = next(line for line in lines if line.startswith(name))
    return [line[begin:end].strip() for begin, end in spans]


def test_known_table(tmp_path):
    code, out = build(tmp_path)
    assert code == 0
    assert line_of(out, "demo: swing") == ["demo: swing", "at most 1.5 V", "1.2", "1.6", "0.9",
                                           "transistors", "missed"]
    assert "demo OPEN" in out.read_text()


def test_worst_of_each_corner(tmp_path):
    code, out = build(tmp_path)
    assert line_of(out, "demo: margin")[2:] == ["", "90", "", "transistors", "missed (stretch)"]
    assert line_of(out, "demo: offset")[1:3] == ["at least -3, at most 3 %", "-2.5"]


def test_goal_from_report(tmp_path):
    code, out = build(tmp_path)
    assert line_of(out, "goal: total") == ["goal: total", "at most 2", "1.25", "", "",
                                           "spec.swing + spec.offset", "met"]


def copy_run(tmp_path):
    run = tmp_path / "demo"
    shutil.copytree(CASES / "runs" / "demo", run)
    return run


def test_missing_values_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    assert build(tmp_path, run)[0] == 1


def test_missing_row_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("offset")))
    assert build(tmp_path, run)[0] == 1


def test_garbled_value_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("1.2,V", "1.2x,V"))
    assert build(tmp_path, run)[0] == 1


def test_unknown_corner_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fast,0.9", "hot,0.9"))
    assert build(tmp_path, run)[0] == 1


def test_missing_goal_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").write_text('{"verdict": "OPEN", "checks": {}}')
    assert build(tmp_path, run)[0] == 1
