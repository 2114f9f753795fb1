import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "rules" / "cases.toml").read_text())["case"]

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LAYERS = {  # the kit's layer map
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
VIOLATION = re.compile(r"^(\S+)\s+(\S+) \((-?[\d.]+), (-?[\d.]+)\) um (?:tie at|space) (none|[\d.]+(?= um))")
SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")


# DRAWING
def draw_shapes(layout, cell, rows):
    for name, x1, y1, x2, y2 in rows:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))


def draw(path, case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["name"])
    draw_shapes(layout, top, case.get("shapes", []))
    if "child" in case:
        child = layout.create_cell(case["name"] + "_child")
        draw_shapes(layout, child, case["child"]["shapes"])
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*case["child"]["at"]))))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          timeout=120)


def parse(output):
    violations, summaries = [], {}
    for line in output.splitlines():
        if match := SUMMARY.match(line):
            counts = dict(item.rsplit(" ", 1) for item in match.group(3).split(", "))
            summaries[match.group(1)] = (match.group(2), {rule: int(count) for rule, count in counts.items()})
        elif match := VIOLATION.match(line):
            rule, cell, x, y, value = match.groups()
            violations.append((rule, cell, float(x), float(y), value))
        else:
            raise AssertionError(f"unparsed line: {line!r}")
    return violations, summaries


# DRAWN CASES
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(tmp_path, case):
    path = draw(tmp_path / f"{case['name']}.gds", case)
    result = run(path)
    violations, summaries = parse(result.stdout)
    expected = {rule: case["expect"].get(rule, 0) for rule in RULES}
    assert set(case["expect"]) <= set(RULES)

    cell, counts = summaries[str(path)]
    assert cell == case["name"]
    assert list(counts) == RULES
    assert counts == expected
    assert result.returncode == (1 if any(expected.values()) else 0)

    for rule in RULES:
        found = [violation for violation in violations if violation[0] == rule]
        assert len(found) == expected[rule]
        assert all(violation[1] == case["name"] for violation in found)
        if rule in case.get("values", {}):
            assert sorted(violation[4] for violation in found) == case["values"][rule]
    if "where" in case:
        places = sorted((x, y) for _, _, x, y, _ in violations)
        for place, point in zip(places, sorted(tuple(point) for point in case["where"]), strict=True):
            assert place == pytest.approx(point, abs=1e-3)


def test_every_rule_has_a_failing_case():
    failing = {rule for case in CASES for rule, count in case["expect"].items() if count}
    assert failing == set(RULES)


# FILES THAT CANNOT BE CHECKED
def write_layout(path, build):
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    layout.write(str(path))
    return path


def assert_refused(result, message):
    assert result.returncode == 2
    assert message in result.stdout
    assert ": LU.b" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert_refused(run(tmp_path / "absent.gds"), "no such file")


def test_empty_cell_fails(tmp_path):
    path = write_layout(tmp_path / "empty.gds", lambda layout: layout.create_cell("empty"))
    assert_refused(run(path), "has no shapes")


def test_text_only_fails(tmp_path):
    def build(layout):
        cell = layout.create_cell("labels")
        cell.shapes(layout.layer(8, 25)).insert(db.DText("vbg", 0, 0))
    assert_refused(run(write_layout(tmp_path / "labels.gds", build)), "has no shapes")


def test_no_cell_fails(tmp_path):
    path = write_layout(tmp_path / "nothing.gds", lambda layout: None)
    assert_refused(run(path), "0 top cells")


def test_two_top_cells_fail(tmp_path):
    def build(layout):
        for name in ("first", "second"):
            draw_shapes(layout, layout.create_cell(name), [["Metal1", 0, 0, 1, 1]])
    assert_refused(run(write_layout(tmp_path / "two.gds", build)), "2 top cells")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_refused(run(path), "cannot read")


def test_no_arguments_fail():
    result = run()
    assert result.returncode == 2
    assert "usage" in result.stdout


# SEVERAL FILES
def test_every_file_is_reported(tmp_path):
    cases = {case["name"]: case for case in CASES}
    clean = draw(tmp_path / "clean.gds", cases["clean"])
    failing = draw(tmp_path / "failing.gds", cases["m2e_space_under"])
    for paths in ((clean, failing), (failing, clean)):
        result = run(*paths)
        _, summaries = parse(result.stdout)
        assert result.returncode == 1
        assert summaries[str(clean)][1]["M2.e"] == 0
        assert summaries[str(failing)][1]["M2.e"] == 1


def test_unreadable_file_among_clean_ones_fails(tmp_path):
    clean = draw(tmp_path / "clean.gds", next(case for case in CASES if case["name"] == "clean"))
    result = run(clean, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stdout
