import numpy as np
import pytest

from iqsar import characterise, model
from iqsar.bench import BenchError

UNIT = 3.6e-15
VREF = 1.0
OLD_ARRAY = {9: 92, 8: 16, 7: 8, 6: 4, 5: 4}     # edge units of the first drawn array
SHARED = {bit: 2 ** (bit - 3) for bit in range(3, 10)}


def table(edges, dummy=0, sides="pn"):
    rows = ["side net units edge_units"]
    for side in sides:
        rows += [f"{side} {bit} {2 ** bit} {edges.get(bit, 0)}" for bit in range(model.BITS)]
        rows.append(f"{side} dummy 1 {dummy}")
    return "\n".join(rows) + "\n"


def read(tmp_path, text):
    path = tmp_path / "cdac_edges.txt"
    path.write_text(text)
    return characterise.edge_units(path)


def ideal_run():
    bits = tuple(UNIT * 2**bit for bit in range(model.BITS))
    return characterise.Capacitances(bits, bits, 1024 * UNIT, 1024 * UNIT)


def edge_dnl(edges):
    run = characterise.with_edge_error(ideal_run(), edges, 0.005)
    dnl, _ = model.linearity(model.Cdac(run.bits_p, run.bits_n, run.total_p, run.total_n), VREF)
    return float(np.max(np.abs(dnl)))


# KNOWN ANSWERS

def test_edge_table_is_read(tmp_path):
    edges = read(tmp_path, table(OLD_ARRAY, dummy=1))
    assert edges["p"]["9"] == 92 and edges["n"]["5"] == 4
    assert edges["p"]["0"] == 0 and edges["n"]["dummy"] == 1


def test_edge_units_lose_their_share(tmp_path):
    run = characterise.with_edge_error(ideal_run(), read(tmp_path, table(OLD_ARRAY, dummy=1)), 0.005)
    assert run.bits_p[9] == pytest.approx(UNIT * (512 - 0.46))
    assert run.bits_n[4] == pytest.approx(UNIT * 16)
    assert run.total_p == pytest.approx(UNIT * (1024 - 0.005 * 125))


def test_msb_edge_excess_is_dnl(tmp_path):
    # 30 edge units over bit 9's share of 62, each 0.5 % small: about 60 d = 0.3 LSB
    assert edge_dnl(read(tmp_path, table(OLD_ARRAY))) == pytest.approx(0.30, abs=0.01)


def test_shared_edge_is_a_gain_error(tmp_path):
    assert edge_dnl(read(tmp_path, table(SHARED))) < 0.01


# BAD INPUT

def test_missing_edge_table_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        characterise.edge_units(tmp_path / "cdac_edges.txt")


@pytest.mark.parametrize("text, message", [
    ("", "does not start with"),
    (table(OLD_ARRAY).replace("edge_units", "edges"), "does not start with"),
    (table(OLD_ARRAY, sides="p"), "side n has no row for net 0"),
    (table(OLD_ARRAY).replace("p 9 512 92", "p 9 511 92"), "against 512 units"),
    (table(OLD_ARRAY).replace("p 9 512 92", "p 9 512 600"), "against 512 units"),
    (table(OLD_ARRAY).replace("p 9 512 92", "p 9 512 9.2"), "against 512 units"),
    (table(OLD_ARRAY).replace("p 9 512 92", "p 9 512"), "cannot read"),
    (table(OLD_ARRAY).replace("p 8 256 16", "p 9 512 16"), "listed twice"),
    (table(OLD_ARRAY).replace("n dummy", "x dummy"), "cannot read"),
])
def test_garbled_edge_table_fails(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        read(tmp_path, text)
