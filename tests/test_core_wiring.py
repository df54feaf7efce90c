import pytest

import core_wiring

NETLIST = """* extracted
.subckt cmff_core VDD VSS DA DB
C0 DA VSS 60f
C1 DB VSS 0.03p
C2 DA DB
+ 5e-15
C3 VDD VSS 1p
.ends
"""


def test_known_netlist():
    da, db, between = core_wiring.wiring(core_wiring.capacitors(NETLIST))
    assert da == pytest.approx(65)
    assert db == pytest.approx(35)
    assert between == pytest.approx(5)


@pytest.mark.parametrize("first, second", [("40f", "90f"), ("90f", "40f")])
def test_worst_side_in_either_order(tmp_path, capsys, first, second):
    path = tmp_path / "core.spice"
    path.write_text(f"C0 DA VSS {first}\nC1 DB VSS {second}\n")
    assert core_wiring.main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wiring_ff"]) == pytest.approx(90)
    assert float(figures["between_ff"]) == 0


@pytest.mark.parametrize("text", ["", "M1 D G S B nmos\n", "C0 DA VSS sixty\n", "C0 DA\n"])
def test_schematic_or_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    assert core_wiring.main([str(path)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert core_wiring.main([str(tmp_path / "none.spice")]) == 1
