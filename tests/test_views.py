from pathlib import Path

import pytest

from nipdrive import kit, netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TOP = "xdut rf_in rf_out iref enable vdd 0 nipdrive\n"


def schematic_texts():
    names = ["nipdrive_core", "cascode_pair", "rcg", "mirror", "balun", "feedback", "cg_bias", "nipdrive"]
    return [(ROOT / "circuit" / f"{name}.spice").read_text() for name in names]


def test_extracted_core_stands_in_for_its_schematic():
    found = {device.path: device for device in netlist.transistors([(CASES / "extracted_core.spice").read_text(), *schematic_texts(), TOP])}

    core = sorted(path for path in found if path.startswith("xdut.xcore."))
    assert core == [f"xdut.xcore.x{index}" for index in range(6)]
    assert found["xdut.xcore.x3"] == netlist.Transistor("xdut.xcore.x3", "xdut.drain_p", "xdut.cg_gate", "xdut.source_p", "0")
    assert found["xdut.xcore.x5"].source == "xdut.xcore.xmirror_follow"


def test_schematic_core_when_nothing_is_extracted():
    found = [device.path for device in netlist.transistors([*schematic_texts(), TOP])]

    assert "xdut.xcore.xpair.xcs_p1" in found
    assert "xdut.xcore.xmirror.xfollow" in found
    assert not any(path.startswith("xdut.xcore.x0") for path in found)


def test_first_definition_wins_either_way():
    first = ".subckt cell a b\nxm a a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    second = ".subckt cell a b\nxq b b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"

    assert [device.path for device in netlist.transistors([first, second, "x1 n1 n2 cell"])] == ["x1.xm"]
    assert [device.path for device in netlist.transistors([second, first, "x1 n1 n2 cell"])] == ["x1.xq"]


def project(tmp_path, cells, drawn):
    """A small project root with the configuration and files that kit reads."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "circuit").mkdir()
    (tmp_path / "benches").mkdir()
    entries = "".join(f'\n[[cell]]\nname = "{cell}"\nlayout = "build/layout/{cell}.gds"\n'
                      f'schematic = ["circuit/{cell}.spice", "circuit/leaf.spice"]\n' for cell in drawn)
    (tmp_path / "signoff" / "nipdrive.toml").write_text(f"[library]\ncells = {cells!r}\n".replace("'", '"') + entries)
    for name in [*cells, "leaf", "nipdrive"]:
        (tmp_path / "circuit" / f"{name}.spice").write_text(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n")
    (tmp_path / "benches" / "fixture.spice").write_text("* fixture\n")
    (tmp_path / "benches" / "amplifier.spice").write_text(
        "".join(f".include $ROOT/circuit/{name}.spice\n" for name in ["other", "nipdrive_core", "nipdrive"]))
    return tmp_path


def test_extracted_view_puts_the_extracted_core_first(tmp_path):
    root = project(tmp_path, ["nipdrive_core", "other"], ["nipdrive_core"])
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "nipdrive_core.spice").write_text(".subckt nipdrive_core a b\n* extracted\n.ends\n")

    text = kit.netlist_text(root, "extracted")

    assert text.index("* extracted") < text.index(".subckt other")
    assert "r1 a b 1k\n.ends nipdrive_core" not in text
    assert ".subckt leaf" not in text


def test_extracted_view_takes_the_configured_netlist(tmp_path):
    root = project(tmp_path, ["nipdrive_core", "other"], ["nipdrive_core"])
    configuration = root / "signoff" / "nipdrive.toml"
    configuration.write_text(configuration.read_text() + 'extracted = "build/extracted/nipdrive_core_merged.spice"\n')
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "nipdrive_core.spice").write_text(".subckt nipdrive_core a b\n* per finger\n.ends\n")
    (root / "build" / "extracted" / "nipdrive_core_merged.spice").write_text(".subckt nipdrive_core a b\n* merged\n.ends\n")

    text = kit.netlist_text(root, "extracted")

    assert "* merged" in text
    assert "* per finger" not in text


def test_schematic_view_holds_each_file_once(tmp_path):
    root = project(tmp_path, ["nipdrive_core", "other"], ["nipdrive_core"])

    text = kit.netlist_text(root, "schematic")

    assert text.count(".subckt leaf") == 1
    assert text.count(".subckt nipdrive_core") == 1
    assert text.count(".subckt other") == 1


def test_upper_levels_leave_out_listed_cells(tmp_path):
    root = project(tmp_path, ["nipdrive_core", "other"], ["nipdrive_core"])

    assert [path.name for path in kit.upper_levels(root)] == ["fixture.spice", "nipdrive.spice"]


def test_extracted_view_without_extraction_fails(tmp_path):
    root = project(tmp_path, ["nipdrive_core"], ["nipdrive_core"])

    with pytest.raises(kit.SetupError, match="make extract"):
        kit.netlist_text(root, "extracted")


def test_unknown_view_fails(tmp_path):
    root = project(tmp_path, ["nipdrive_core"], [])

    with pytest.raises(kit.SetupError, match="no view"):
        kit.netlist_text(root, "layout")
