import subprocess
import sys

import klayout.db as db
import pytest

import printed
import rules

TIE = [("Activ", (0, 0, 2, 2)), ("pSD", (-0.2, -0.2, 2.2, 2.2))]

CLEAN = [
    *TIE,
    ("Activ", (16, 0, 20, 2)),
    ("Activ", (40, 0, 42, 2)), ("pSD", (39.8, -0.2, 42.2, 2.2)), ("NWell", (38, -2, 44, 4)),
    ("Activ", (80, 0, 82, 2)), ("NWell", (78, -2, 84, 4)),
    ("Metal1", (0, 10, 1, 15)), ("Metal1", (1.22, 10, 1.42, 15)),
    ("Metal1", (5, 10, 5.3, 15)), ("Metal1", (5.5, 10, 5.7, 15)),
    ("Metal2", (0, 10, 0.5, 15)), ("Metal2", (0.74, 10, 0.94, 15)),
    ("Metal2", (5, 10, 5.5, 11)), ("Metal2", (5.71, 10, 6.21, 11)),
    ("Metal5", (0, 20, 12, 40)), ("Metal5", (12.6, 20, 24.6, 40)),
    ("Metal5", (30, 20, 42, 32)), ("Metal5", (42.3, 22, 54.3, 34)),
    ("TopMetal2", (0, 50, 6, 110)), ("TopMetal2", (11, 50, 17, 110)),
    ("TopMetal2", (30, 50, 36, 100)), ("TopMetal2", (39, 50, 45, 100)),
]

# one violation each: (shapes, latchup_violations, wide_metal_violations)
VIOLATIONS = {
    "lu_b": ([*TIE, ("Activ", (10, 0, 25, 2))], 1, 0),
    "metal1": ([("Metal1", (0, 10, 1, 15)), ("Metal1", (1.2, 10, 1.4, 15))], 0, 1),
    "metal3": ([("Metal3", (0, 10, 0.5, 15)), ("Metal3", (0.72, 10, 1.22, 15))], 0, 1),
    "metal4_10um": ([("Metal4", (0, 0, 12, 20)), ("Metal4", (12.4, 0, 24.4, 20))], 0, 1),
    "topmetal2": ([("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 16, 60))], 0, 1),
}


def shifted(shapes, dx, dy):
    return [(name, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for name, (x1, y1, x2, y2) in shapes]


def write_gds(path, shapes, cells=("core",)):
    layout = db.Layout()
    for cell in cells:
        top = layout.create_cell(cell)
        for name, box in shapes:
            top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures(capsys, *argv):
    return printed.figures(rules.main, capsys, *argv)


def test_clean_case_has_no_violation(tmp_path, capsys):
    status, found = figures(capsys, write_gds(tmp_path / "clean.gds", CLEAN))
    assert status == 0
    assert found == {"latchup_violations": 0, "latchup_worst_um": pytest.approx(18, abs=0.02),
                     "wide_metal_violations": 0}


@pytest.mark.parametrize("case", list(VIOLATIONS))
def test_one_violation_of_each_rule(tmp_path, capsys, case):
    shapes, latchup, wide = VIOLATIONS[case]
    status, found = figures(capsys, write_gds(tmp_path / f"{case}.gds", CLEAN + shifted(shapes, 200, 200)))
    assert status == 0
    assert found["latchup_violations"] == latchup
    assert found["wide_metal_violations"] == wide


def test_violations_add_up(tmp_path, capsys):
    shapes = list(CLEAN)
    for index, (extra, _, _) in enumerate(VIOLATIONS.values()):
        shapes += shifted(extra, 200 * (index + 1), 200)
    status, found = figures(capsys, write_gds(tmp_path / "all.gds", shapes))
    assert status == 0
    assert found["latchup_violations"] == 1
    assert found["wide_metal_violations"] == 4


def test_partly_covered_region_fails_with_its_far_end(tmp_path, capsys):
    shapes, _, _ = VIOLATIONS["lu_b"]
    status, found = figures(capsys, write_gds(tmp_path / "strip.gds", shapes))
    assert found["latchup_violations"] == 1
    assert found["latchup_worst_um"] == pytest.approx(23, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_distance_in_either_order(tmp_path, capsys, order):
    strips = [("Activ", (10, 0, 25, 2)), ("Activ", (-26, 0, -10, 2))][::order]
    status, found = figures(capsys, write_gds(tmp_path / "two.gds", TIE + strips))
    assert found["latchup_violations"] == 2
    assert found["latchup_worst_um"] == pytest.approx(26, abs=0.02)


def test_no_tie_at_all(tmp_path, capsys):
    status, found = figures(capsys, write_gds(tmp_path / "untied.gds", [("Activ", (0, 0, 2, 2))]))
    assert found["latchup_violations"] == 1
    assert "latchup_worst_um" not in found


def test_unreadable_inputs_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    clean = write_gds(tmp_path / "clean.gds", CLEAN)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(clean.read_bytes()[:100])
    empty = write_gds(tmp_path / "empty.gds", [])
    two_tops = write_gds(tmp_path / "two_tops.gds", CLEAN, cells=("core", "spare"))
    for argv in ([tmp_path / "absent.gds"], [garbled], [truncated], [empty], [two_tops],
                 [clean, "--cell", "absent"]):
        status, found = figures(capsys, *argv)
        assert status != 0
        assert found == {}


def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", CLEAN)
    done = subprocess.run([sys.executable, rules.__file__, str(gds), "--cell", "core"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "wide_metal_violations = 0" in done.stdout.split("\n")
    done = subprocess.run([sys.executable, rules.__file__, str(tmp_path / "absent.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_netlist_must_hold_the_top_cell(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core VDD VSS xfirst_s17\nM1 a b c d nmos w=1u\nC1 a VSS 1f\n.ends\n")
    assert {"a", "xfirst_s17"} <= rules.netlist_nets(netlist, "core")
    with pytest.raises(rules.LayoutError):
        rules.netlist_nets(netlist, "spare")
    with pytest.raises(rules.LayoutError):
        rules.netlist_nets(tmp_path / "absent.spice", "core")


def test_command_line_checks_the_netlist(tmp_path, capsys):
    gds = write_gds(tmp_path / "clean.gds", CLEAN)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    status, found = figures(capsys, gds, "--cell", "core", "--netlist", netlist)
    assert status != 0
    assert found == {}
