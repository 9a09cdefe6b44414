import pytest

from nipdrive import rcg

CELL = """* other cell
.subckt other a b
xr a b sky130_fd_pr__res_generic_po w=2 l=50
.ends other

.subckt rcg cg_ref cg_gate
* comment
xr cg_ref cg_gate sky130_fd_pr__res_generic_po w=2 l=8.1
.ends rcg
"""


def test_finds_the_resistor_of_the_rcg_cell_only():
    cell = rcg.body(CELL)[0]
    found = rcg.RESISTOR.search(cell)

    assert cell.startswith(".subckt rcg")
    assert found[2] == "8.1"


def test_netlist_without_rcg_raises():
    with pytest.raises(rcg.RcgError):
        rcg.body(".subckt other a b\n.ends other\n")
