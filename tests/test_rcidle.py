import pytest

from nipdrive import rcidle

CONFIGURATION = '''include = "signoff/nipdrive.limits.toml"

[[cell]]
name = "nipdrive_core"
layout = "build/layout/nipdrive_core.mag"
parasitics = "c"

[[cell]]
name = "balun_in"
schematic = "circuit/balun.spice"
parasitics = "c"

[[bench]]
name = "idle"
deck = "benches/idle.sp"
as_printed = ["ring_mv"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"
'''

PRINTOUT = """idle tt: ivdd=0.010747, power_mw=20.216, ring_mv=2.2826e-10, ratio_p=11.906, ratio_n=12.3, vds_error_mv=-1.0491, iref_headroom_v=0.38601
row dc_power, met on the schematic: 20.2157 mW (at most 25) at tt
row replica_ratio_p, missed on the schematic: 11.906 (at least 10.45, at most 11.55) at tt
row replica_ratio_n, missed on the schematic: 12.3 (at least 10.45, at most 11.55) at tt
row replica_vds, met on the schematic: -1.0491 mV (at least -20, at most 20) at tt
"""


def test_only_the_core_gets_rc():
    print("rc-idle: the core's parasitics become rc, the other cell's stay c, and only idle gets more time")
    text = rcidle.rc_configuration(CONFIGURATION)

    core, balun = text.split("[[cell]]")[1:3]
    idle, loop = text.split("[[bench]]")[1:]
    assert 'parasitics = "rc"' in core
    assert 'parasitics = "c"' in balun.split("[[bench]]")[0]
    assert f"minutes = {rcidle.BENCH_MINUTES}" in idle and "minutes" not in loop
    assert f'deck = "{rcidle.DECK}"' in idle and 'deck = "benches/loop.sp"' in loop
    restored = text.replace(f'deck = "{rcidle.DECK}"', 'deck = "benches/idle.sp"')
    assert restored.replace('"rc"', '"c"', 1).replace(f"minutes = {rcidle.BENCH_MINUTES}\n", "") == CONFIGURATION


def test_core_loses_its_merged_netlist():
    print("rc-idle: the core's extracted key goes, so that signoff extracts it with resistance")
    merged = CONFIGURATION.replace('parasitics = "c"\n', 'parasitics = "c"\nextracted = "build/extracted/nipdrive_core_merged.spice"\n', 1)
    core = rcidle.rc_configuration(merged).split("[[cell]]")[1]
    assert "extracted" not in core and 'parasitics = "rc"' in core


def test_configuration_without_the_core_fails():
    print("rc-idle: a configuration without the core's parasitics key is refused")
    with pytest.raises(ValueError, match="nipdrive_core"):
        rcidle.rc_configuration(CONFIGURATION.replace('name = "nipdrive_core"', 'name = "other"'))


def test_figures_and_missed_rows_of_a_corner():
    print("rc-idle: figures and the rows that signoff missed, from its printout")
    row = rcidle.parse(PRINTOUT, "tt")

    assert row["ratio_p"] == pytest.approx(11.906)
    assert row["vds_error_mv"] == pytest.approx(-1.0491)
    assert row["iref_headroom_v"] == pytest.approx(0.38601)
    assert row["rows_missed"] == "replica_ratio_p replica_ratio_n"


def test_corner_without_figures_fails():
    print("rc-idle: a corner whose run printed an error fails with it")
    with pytest.raises(ValueError, match="fatal error"):
        rcidle.parse("idle ss_cold: ngspice: ERROR: fatal error in ngspice\n", "ss_cold")
    with pytest.raises(ValueError, match="power_mw"):
        rcidle.parse(PRINTOUT.replace("power_mw=20.216, ", ""), "tt")


def test_deck_steps_coarser_once():
    print("rc-idle: the deck copy changes only the idle bench's maximum step, and a deck without it is refused")
    deck = "* idle\n.control\ntran 20p 2.5u 0 20p\n.endc\n"
    assert rcidle.rc_deck(deck) == "* idle\n.control\ntran 1n 2.5u 0 1n\n.endc\n"
    with pytest.raises(ValueError):
        rcidle.rc_deck(deck.replace("20p 2.5u", "10p 2.5u"))
