from pathlib import Path

import pytest

from nipdrive import junctions

CASES = Path(__file__).parent / "cases"
SCHEMATIC = [CASES / "junctions_schematic.spice"]


def test_matching_pair_passes(capsys):
    assert junctions.check(CASES / "junctions_extracted.spice", SCHEMATIC, cell="cell")
    printed = capsys.readouterr().out
    assert "mid" in printed and "PASS" in printed


def test_net_fifteen_percent_short_fails(capsys):
    assert not junctions.check(CASES / "junctions_extracted_short.spice", SCHEMATIC, cell="cell")
    assert "FAIL on 0" in capsys.readouterr().out


def test_missing_extraction_fails(tmp_path, capsys):
    assert not junctions.check(tmp_path / "absent.spice", SCHEMATIC, cell="cell")
    assert "missing" in capsys.readouterr().out


def test_net_on_one_side_only_fails():
    rows = junctions.compare({"out": (1.0, 4.0)}, {"out": (1.0, 4.0), "mid": (2.0, 6.0)})
    assert [row["net"] for row in rows if not row["ok"]] == ["mid"]


def test_transistor_without_areas_fails():
    text = ".subckt cell a b\nxm a b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends cell\n"
    with pytest.raises(junctions.JunctionError, match="ad"):
        junctions.sums([text], "cell")
