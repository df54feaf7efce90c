import subprocess
import sys

import klayout.db as db
import pytest

import printed
import leg_metal
from rules import LAYERS

WIDTH = 2.0
CONTACTS = 4


def strap(x, length, name):
    """A Metal1 strap of WIDTH from its label at y = 0 to a row of contacts over Activ at its far end."""
    shapes = [("Metal1", (x, 0, x + WIDTH, length)), ("Activ", (x, length - 1, x + WIDTH, length))]
    pitch = WIDTH / CONTACTS
    for k in range(CONTACTS):
        left = x + k * pitch + (pitch - 0.16) / 2
        shapes.append(("Cont", (left, length - 0.6, left + 0.16, length - 0.44)))
    return shapes, [("Metal1", name, x + WIDTH / 2, 0)]


def stacked(x, length, name):
    """A Metal2 strap down through four Via1 onto a Metal1 pad over the same contacts."""
    shapes, _ = strap(x, length + 1.5, name)
    shapes = [shape for shape in shapes if shape[0] != "Metal1"]
    shapes += [("Metal2", (x, 0, x + WIDTH, length)), ("Metal1", (x, length - 1, x + WIDTH, length + 1.5))]
    for k in range(CONTACTS):
        left = x + k * WIDTH / CONTACTS + 0.155
        shapes.append(("Via1", (left, length - 0.6, left + 0.19, length - 0.41)))
    return shapes, [("Metal2", name, x + WIDTH / 2, 0)]


def write_gds(path, lengths, draw=strap, skip=()):
    layout = db.Layout()
    top = layout.create_cell("core")
    for index, (name, length) in enumerate(lengths.items()):
        shapes, texts = draw(20 * index, length, name)
        for layer, box in shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        for layer, text, x, y in texts:
            if text not in skip:
                purpose = layout.layer(LAYERS[layer][0], leg_metal.TEXT_DATATYPE)
                top.shapes(purpose).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def figures(capsys, *argv):
    return printed.figures(leg_metal.main, capsys, *argv)


def equal_legs(length=100.0):
    return {leg: length for leg in leg_metal.LEGS}


def test_straight_strap_gives_its_squares(tmp_path, capsys):
    status, found = figures(capsys, write_gds(tmp_path / "legs.gds", equal_legs()))
    # label to the middle of the contact row, then four contacts in parallel
    expected = 0.110 * (100 - 0.52) / WIDTH + 17.0 / CONTACTS
    assert status == 0
    for leg in leg_metal.LEGS:
        assert found[f"leg_ohm_{leg}"] == pytest.approx(expected, rel=1e-3)
    assert found["leg_mismatch_ohm"] == pytest.approx(0, abs=1e-6)


def test_strap_through_a_via_row(tmp_path, capsys):
    status, found = figures(capsys, write_gds(tmp_path / "stacked.gds", equal_legs(50.0), draw=stacked))
    metal2 = 0.088 * (50 - 0.505) / WIDTH
    pad = 0.110 * (50.98 - 49.495) / WIDTH
    assert status == 0
    assert found["leg_ohm_S17"] == pytest.approx(metal2 + 9.0 / CONTACTS + pad + 17.0 / CONTACTS, rel=1e-3)


@pytest.mark.parametrize("longer", ["S17", "S3"])
def test_unequal_mirror_legs_in_either_order(tmp_path, capsys, longer):
    lengths = equal_legs()
    lengths[longer] = 120.0
    status, found = figures(capsys, write_gds(tmp_path / "unequal.gds", lengths))
    assert status == 0
    assert found["leg_mismatch_ohm"] == pytest.approx(0.110 * 20 / WIDTH, rel=1e-3)


@pytest.mark.parametrize("longer", ["T3_3", "T4_3"])
def test_unequal_switch_tracks_in_either_order(tmp_path, capsys, longer):
    lengths = equal_legs()
    lengths[longer] = 130.0
    status, found = figures(capsys, write_gds(tmp_path / "tracks.gds", lengths))
    assert status == 0
    assert found[f"leg_ohm_{longer}"] > found["leg_ohm_S3"]
    assert found["leg_mismatch_ohm"] == pytest.approx(0.110 * 30 / WIDTH, rel=1e-3)


def test_switch_tracks_pair_across_sides_only():
    values = dict.fromkeys(leg_metal.LEGS, 1.0)
    values["T17_3"] = values["T18_3"] = 1.4
    assert leg_metal.mismatch(values) == pytest.approx(0)
    values["T5_3"] = 0.8
    assert leg_metal.mismatch(values) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(1.0, 1.3), (1.3, 1.0)])
def test_mismatch_picks_the_worst_pair(first, second):
    values = dict.fromkeys(leg_metal.LEGS, 1.0)
    values["S5"], values["S6"] = first, second
    values["S4"] = 1.1
    assert leg_metal.mismatch(values) == pytest.approx(0.3)


@pytest.mark.parametrize("missing", ["S6", "T18_3"])
def test_missing_label_fails(tmp_path, capsys, missing):
    status, found = figures(capsys, write_gds(tmp_path / "no_label.gds", equal_legs(), skip={missing}))
    assert status != 0
    assert found == {}


def test_broken_layouts_fail(tmp_path, capsys):
    def no_contacts(x, length, name):
        shapes, texts = strap(x, length, name)
        return [shape for shape in shapes if shape[0] != "Cont"], texts

    def off_metal(x, length, name):
        shapes, texts = strap(x, length, name)
        return shapes, [(layer, text, x - 5, y) for layer, text, x, y in texts]

    def shorted(x, length, name):
        shapes, texts = strap(x, length, name)
        return shapes + [("Metal1", (x, 0, x + 20, 1))], texts

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("S17 S3 S5 S18 S4 S6\n")
    cases = [tmp_path / "absent.gds", garbled]
    for draw in (no_contacts, off_metal, shorted):
        cases.append(write_gds(tmp_path / f"{draw.__name__}.gds", equal_legs(), draw=draw))
    for gds in cases:
        status, found = figures(capsys, gds)
        assert status != 0, gds.name
        assert found == {}


def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "legs.gds", equal_legs())
    done = subprocess.run([sys.executable, leg_metal.__file__, str(gds)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[-2] == "leg_mismatch_ohm = 0.0000"


def test_every_leg_must_be_a_net_of_the_netlist():
    nets = {"xfirst_s17", "xfirst_s3", "xfirst_s5", "xfirst_s18", "xfirst_s4", "xfirst_s6", "vdd",
            "xfirst_t17_3", "xfirst_t3_3", "xfirst_t5_3", "xfirst_t18_3", "xfirst_t4_3", "xfirst_t6_3"}
    leg_metal.check_legs(nets)
    with pytest.raises(leg_metal.LayoutError):
        leg_metal.check_legs(nets - {"xfirst_s4"})
    with pytest.raises(leg_metal.LayoutError):
        leg_metal.check_legs(nets - {"xfirst_t6_3"})
    with pytest.raises(leg_metal.LayoutError):
        leg_metal.check_legs((nets - {"xfirst_s3"}) | {"xfirst_s33"})


def test_netlist_without_a_leg_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "legs.gds", equal_legs())
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core S17 S3 S5 S18 S4 S6 T17_3 T3_3 T5_3 T18_3 T4_3 T6_3\n.ends\n")
    status, found = figures(capsys, gds, "--netlist", netlist)
    assert status == 0
    netlist.write_text(".subckt core S17 S3 S5 S18 S4 S6 T17_3 T3_3 T5_3 T18_3 T4_3\n.ends\n")
    status, found = figures(capsys, gds, "--netlist", netlist)
    assert status != 0
    assert found == {}
