import pytest

from nipdrive import passives

NETLIST = """* cells
.subckt feedback drain gate vss
xrf drain mid vss sky130_fd_pr__res_high_po w=1.41 l=7.2
xcf mid gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends feedback

.subckt cg_bias cg_ref cg_gate vdd vss
xfilter vdd cg_ref sky130_fd_pr__res_generic_po w=10 l=2
xdecouple cg_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10
xcf cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cg_bias
"""


def test_finds_every_kit_passive_by_cell():
    found = [(cell, instance, model) for cell, instance, model, _ in passives.passives(NETLIST)]

    assert found == [("feedback", "xrf", "res_high_po"), ("feedback", "xcf", "cap_mim_m3_1"),
                     ("cg_bias", "xfilter", "res_generic_po"), ("cg_bias", "xdecouple", "cap_mim_m3_1"),
                     ("cg_bias", "xcf", "cap_mim_m3_1")]


def test_scaling_touches_one_instance_of_one_cell():
    print("passives: scale by the multiplier, appended or multiplied")
    text = passives.scaled(NETLIST, "feedback", "xcf", 1.125)
    text = passives.scaled(text, "cg_bias", "xdecouple", 1.1)

    assert "xcf mid gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1.125" in text
    assert "xcf cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n" in text
    assert "m=11" in text


def test_scaling_a_missing_cell_or_instance_fails():
    with pytest.raises(ValueError):
        passives.scaled(NETLIST, "mirror", "xcf", 1.1)
    with pytest.raises(ValueError):
        passives.scaled(NETLIST, "feedback", "xnone", 1.1)


def test_factor_raises_a_capacitor_and_lowers_a_resistor_multiplier():
    elements = [("feedback", "xrf", "res_high_po", ""), ("feedback", "xcf", "cap_mim_m3_1", "")]

    scale = passives.factors(elements, [1000.0, 1e-12], [1150.0, 1.125e-12])

    # A resistor 15% high needs a multiplier of 1/1.15, since m divides its resistance
    assert scale[("feedback", "xrf")] == pytest.approx(1 / 1.15)
    assert scale[("feedback", "xcf")] == pytest.approx(1.125)


def row(case, lower, upper):
    return {"case": case, "status": "ok", "imd3_lower_dbc": lower, "imd3_upper_dbc": upper, "imd3_dbc": max(lower, upper)}


def test_changes_are_against_typical_and_the_largest_in_the_corner_direction():
    print("passives: the group that moves IMD3 most the way the whole corner does, in both orders")
    rows = passives.changes([row("typical", -50.0, -49.0), row("high", -48.0, -47.5), row("r_f", -50.2, -49.1),
                             row("c_f", -49.6, -48.6), row("tune_drain", -51.9, -50.5)])

    assert rows[1]["imd3_lower_change_db"] == pytest.approx(2.0)
    assert rows[1]["imd3_change_db"] == pytest.approx(1.5)
    assert rows[3]["imd3_change_db"] == pytest.approx(0.4)
    assert passives.largest(rows)["case"] == "c_f"
    assert passives.largest(list(reversed(rows)))["case"] == "c_f"

    # A high corner that improves IMD3 names the group that improves it most
    better = passives.changes([row("typical", -50.0, -49.0), row("high", -51.0, -50.0), row("r_f", -50.2, -49.1), row("tune_drain", -51.9, -50.5)])
    assert passives.largest(better)["case"] == "tune_drain"


def test_no_group_that_ran_is_an_error():
    with pytest.raises(passives.MeasurementError):
        passives.largest([row("high", -48.0, -47.5) | {"imd3_change_db": 1.5}, {"case": "r_f", "status": "failed: ngspice stopped"}])
    with pytest.raises(passives.MeasurementError):
        passives.largest([row("r_f", -48.0, -47.5) | {"imd3_change_db": 1.5}])


SEGMENTED = NETLIST + """
.subckt mirror follow vss
xsink1 follow sink1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink2 sink1 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends mirror
"""


def test_segments_of_a_resistor_share_a_group(monkeypatch):
    print("passives: every element in exactly one group")
    monkeypatch.setattr(passives, "GROUPS", {
        "r_f": [("feedback", r"xrf")], "c_f": [("feedback", r"xcf"), ("cg_bias", r"xcf")],
        "cg": [("cg_bias", r"xfilter"), ("cg_bias", r"xdecouple")], "sink": [("mirror", r"xsink\d*")]})
    elements = passives.passives(SEGMENTED)

    passives.check_groups(elements)
    assert passives.members(elements, "sink") == [("mirror", "xsink1"), ("mirror", "xsink2")]

    monkeypatch.setitem(passives.GROUPS, "sink", [("mirror", r"xsink1")])
    with pytest.raises(ValueError):
        passives.check_groups(elements)
    monkeypatch.setitem(passives.GROUPS, "sink", [("mirror", r"xsink\d*"), ("mirror", r"xload")])
    with pytest.raises(ValueError):
        passives.check_groups(elements)
