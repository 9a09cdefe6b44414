import klayout.db as db
import pytest

from nipdrive import gdscheck

HEADER = "path,part,layer,x1,y1,x2,y2,least,idle_ma,p1db_ma\n"
STRAP = "feed,via2,via2,20,-10,21,-9,4,0.2,0.4\nfeed,strap,met2,19.5,-7,21.5,-7,1,0.2,0.4\n"


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def ring(x1, y1, x2, y2, width=0.5):
    return db.Region(box(x1, y1, x2, y2)) - db.Region(box(x1 + width, y1 + width, x2 - width, y2 - width))


def build(path, cuts=4, strap_um=1.0, floating_ring=False, ndiff_x=None, strip_cuts=()):
    """A small GDS: a tap ring wired to a vss label, a met2 to met3 drop and optional faults."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    def paint(name, shapes):
        layer = layout.layer(*gdscheck.LAYERS[name])
        top.shapes(layer).insert(shapes)

    # Draw a p-tap ring with li1, contacts and metal1 to a vss label
    wired = ring(0, 0, 10, 10)
    for name in ("tap", "psdm", "li1", "met1"):
        paint(name, wired)
    paint("licon", db.Region(box(0.15, 4.0, 0.32, 4.17)))
    paint("mcon", db.Region(box(0.15, 4.0, 0.32, 4.17)))
    top.shapes(layout.layer(68, 5)).insert(db.Text("vss", db.Trans(db.Point(250, 2000))))

    # Draw a second ring with no metal, if asked
    if floating_ring:
        loose = ring(-20, 0, -12, 8)
        paint("tap", loose)
        paint("psdm", loose)

    # Draw an n-diffusion inside the ring, and one more at ndiff_x
    paint("diff", db.Region(box(3, 3, 7, 7)))
    paint("nsdm", db.Region(box(2.8, 2.8, 7.2, 7.2)))
    if ndiff_x is not None:
        paint("diff", db.Region(box(ndiff_x, 4, ndiff_x + 1, 5)))
        paint("nsdm", db.Region(box(ndiff_x - 0.2, 3.8, ndiff_x + 1.2, 5.2)))

    # Draw a met2 strap down to met3 through square via2 cuts
    paint("met2", db.Region(box(20, -10, 20 + strap_um, -4)))
    paint("met3", db.Region(box(19.9, -11, 21.1, -9)))
    for index in range(cuts):
        x = 20.2 + (index % 2) * 0.4
        y = -9.8 + (index // 2) * 0.4
        paint("via2", db.Region(box(x, y, x + 0.2, y + 0.2)))
    # Draw a 7.5 um metal1 strip with via1 cuts at the listed heights
    paint("met1", db.Region(box(29.885, 0, 30.115, 7.5)))
    for y in strip_cuts:
        paint("via1", db.Region(box(29.925, y, 30.075, y + 0.15)))
    layout.write(str(path))
    return path


def table(tmp_path, text=STRAP):
    path = tmp_path / "straps.csv"
    path.write_text(HEADER + text)
    return path


def test_two_by_two_drop_passes(tmp_path, capsys):
    gds = build(tmp_path / "core.gds", cuts=4)
    assert gdscheck.check(gds, table(tmp_path))
    assert "via2 4.000 cuts" in capsys.readouterr().out


def test_single_cut_fails(tmp_path, capsys):
    gds = build(tmp_path / "core.gds", cuts=1)
    assert not gdscheck.check(gds, table(tmp_path))
    assert "via2 1.000 cuts, under 4" in capsys.readouterr().out


def test_narrow_strap_fails(tmp_path, capsys):
    gds = build(tmp_path / "core.gds", strap_um=0.5)
    assert not gdscheck.check(gds, table(tmp_path))
    assert "met2 0.500 um, under 1" in capsys.readouterr().out


def test_current_over_allowance_fails(tmp_path, capsys):
    # 1 um of met2 holds 0.79 mA; twice the current must fail
    gds = build(tmp_path / "core.gds")
    assert gdscheck.check(gds, table(tmp_path, "feed,strap,met2,19.5,-7,21.5,-7,1,0.2,0.7\n"))
    assert not gdscheck.check(gds, table(tmp_path, "feed,strap,met2,19.5,-7,21.5,-7,1,0.2,1.4\n"))
    assert "over its allowance of 0.790 mA" in capsys.readouterr().out


def test_floating_ring_fails(tmp_path, capsys):
    gds = build(tmp_path / "core.gds", floating_ring=True)
    assert not gdscheck.check(gds, table(tmp_path))
    assert "tap at (-20.00, 0.00) to (-12.00, 8.00) has no metal path" in capsys.readouterr().out


def test_ndiff_16_um_from_tap_fails(tmp_path, capsys):
    gds = build(tmp_path / "core.gds", ndiff_x=26.0)
    assert not gdscheck.check(gds, table(tmp_path))
    assert "lies 17.0 um from the nearest wired tap" in capsys.readouterr().out


def test_ndiff_14_um_from_tap_passes(tmp_path):
    gds = build(tmp_path / "core.gds", ndiff_x=23.0)
    assert gdscheck.check(gds, table(tmp_path))


def test_missing_gds_fails(tmp_path, capsys):
    assert not gdscheck.check(tmp_path / "absent.gds", table(tmp_path))
    assert "missing" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, capsys):
    gds = build(tmp_path / "core.gds")
    assert not gdscheck.check(gds, table(tmp_path, "feed,strap,met2,19.5,-7,wide,-7,1,0.2,0.4\n"))
    assert "garbled" in capsys.readouterr().out


def test_table_allowing_a_single_cut_fails(tmp_path):
    with pytest.raises(gdscheck.CheckError, match="single cut"):
        gdscheck.read_table(table(tmp_path, "feed,via2,via2,20,-10,21,-9,1,0.2,0.4\n"))


HALF = (4.25, 4.57, 4.89, 5.21, 5.53, 5.85, 6.17, 6.49, 6.81)
BANDS = (0.375, 0.695, 1.015, 2.875, 3.195, 3.515, 5.375, 5.695, 6.015)


def test_strip_with_cuts_in_one_half_fails(tmp_path, capsys):
    # Cuts from 4.25 to 6.96 um leave 4.25 um of metal1 below them: 0.182 mA x 7.5 / 4.25 = 0.321 mA
    gds = build(tmp_path / "core.gds", strip_cuts=HALF)
    assert not gdscheck.check(gds, table(tmp_path, "strip,strip,strip,30,0,30,7.5,0.23,0.3,0.6\n"))
    assert "longest run past via1 4.250 um" in capsys.readouterr().out


def test_strip_with_cuts_in_three_bands_passes(tmp_path, capsys):
    # Runs of 0.375 and 1.335 um at the ends, gaps of 1.71 um between bands: 0.182 mA x 7.5 / 1.335 = 1.02 mA
    gds = build(tmp_path / "core.gds", strip_cuts=BANDS)
    assert gdscheck.check(gds, table(tmp_path, "strip,strip,strip,30,0,30,7.5,0.23,0.3,0.6\n"))
    assert "longest run past via1 1.335 um" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(0.5, 2.0), (2.0, 0.5)])
def test_weakest_part_sets_the_path(order):
    rows = [{"path": "feed", "part": f"part{index}", "layer": "met2", "allowance_ma": value, "idle_ma": 0.1,
             "p1db_ma": 0.25} for index, value in enumerate(order)]
    entry, = gdscheck.paths(rows)
    assert entry["allowance_ma"] == 0.5 and entry["margin"] == pytest.approx(1.0)


def test_parallel_rows_add():
    rows = [{"path": "bus", "part": "bus", "layer": layer, "allowance_ma": value, "idle_ma": 1.0, "p1db_ma": 2.0}
            for layer, value in (("met2", 1.0), ("met3", 3.0))]
    entry, = gdscheck.paths(rows)
    assert entry["allowance_ma"] == 4.0 and entry["margin"] == pytest.approx(1.0)
