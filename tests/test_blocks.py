import pytest

from iqsar.blocks import SimulationError, _without_given_circuits

DECK = """whole converter
.include $ROOT/circuits/sar_core.spice
.include $ROOT/benches/evaluation_guard.spice
xcore a b sar_core
"""


def test_netlist_core_replaces_the_schematic(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".SUBCKT sar_core a b\nC1 a b 1f\n.ends\n.subckt comparator a b\n.ends\n")
    text = _without_given_circuits(DECK, netlist)
    assert "\n.include $ROOT/circuits/sar_core.spice" not in text
    assert "* .include $ROOT/circuits/sar_core.spice (given by the netlist)" in text
    assert ".subckt evaluation_guard" in text


def test_schematic_kept_without_the_core(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sampler a b\n.ends\n.subckt sar_core_spare a\n.ends\n")
    assert _without_given_circuits(DECK, netlist) == DECK


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        _without_given_circuits(DECK, tmp_path / "absent.spice")


def test_inner_nets_of_the_given_core_flattened(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sar_core a b\n.ends\n")
    deck = DECK.replace("xcore a b sar_core", "xcore a\n+ b sar_core\nxother c d sampler\n")
    deck += "save v(xcore.xsampler.xp.boot) v(xcore.topp) v(xother.xp.boot)\n"
    text = _without_given_circuits(deck, netlist)
    assert "v(xcore.xsampler_xp_boot) v(xcore.topp) v(xother.xp.boot)" in text


def test_shared_pieces_renamed_with_the_core(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sar_core a b\n.ends\n")
    text = _without_given_circuits(DECK + ".include $ROOT/benches/sampler_vmax.spice\n", netlist)
    assert ".include $ROOT/benches/sampler_vmax.spice" not in text
    assert "v(xcore.xsampler_xp_boot)" in text
    assert "xsampler.xp" not in text
