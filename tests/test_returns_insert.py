import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "returns"))

import insert  # noqa: E402

CASES = ROOT / "tests" / "cases"


def subckt(case, name):
    return insert.Subcircuit((CASES / case).read_text(), name)


def element(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_degeneration_pair_takes_the_path_at_its_vss_ends():
    cell = subckt("returns_gain_degenerated.spice", "gain_stage")
    insert.gain_emitters(cell, 2.0, 40e-12)
    text = cell.text()
    # two resistors in parallel, each through twice the path
    first, second = element(text, "xr1"), element(text, "xr2")
    assert first[1:3] == ["n_e", "gain_emitter_1"]
    assert second[1:3] == ["gain_emitter_2", "n_e"]
    assert element(text, "rret_gain_emitter_1")[1:] == ["gain_emitter_1", "gain_emitter_1_l", "4"]
    assert element(text, "lret_gain_emitter_2")[1:] == ["gain_emitter_2_l", "vss", "8e-11"]
    # the replica's emitter and the body ties stay on vss
    assert element(text, "xq3")[3:5] == ["vss", "vss"]
    assert text.index("rret_gain_emitter_1") < text.index(".ends")


def test_bare_emitters_take_the_path_themselves():
    text = (CASES / "returns_gain_degenerated.spice").read_text().replace("n_e vss npn13G2", "vss vss npn13G2")
    cell = insert.Subcircuit(text, "gain_stage")
    insert.gain_emitters(cell, 3.0, 30e-12)
    lines = cell.text()
    assert element(lines, "xq1")[3] == "gain_emitter_1"
    assert element(lines, "rret_gain_emitter_2")[-1] == "6"


def test_receive_shunt_found_from_rx_not_the_transmit_shunt():
    cell = subckt("returns_switch.spice", "trx_switch")
    insert.shunt_return(cell, 1.5, 20e-12)
    text = cell.text()
    assert element(text, "xm4")[1] == "rx_shunt_1"
    assert element(text, "xm6")[3] == "vss"
    assert element(text, "lret_rx_shunt_1")[2:] == ["vss", "2e-11"]


def test_transmit_shunt_found_from_tx():
    cell = subckt("returns_switch.spice", "trx_switch")
    insert.shunt_return(cell, 1.0, 10e-12, signal="tx")
    assert element(cell.text(), "xm6")[3] == "tx_shunt_1"
    assert element(cell.text(), "xm4")[1] == "vss"


def test_decoupling_in_series_with_the_supply_cap_only():
    cell = subckt("returns_gain_degenerated.spice", "gain_stage")
    insert.decoupling(cell, 0.2, 5e-12, label="gain_decap")
    text = cell.text()
    assert element(text, "xc1")[1:3] == ["gain_decap_1", "vss"]
    assert element(text, "xc2")[1:3] == ["d2", "out"]


def test_series_port_renames_the_inside_net_only():
    text = (".subckt komet_rx_core ant tx rx e1 vdd vss\n"
            "xsw ant tx rx vdd vss trx_switch\nxlna rx e1 vdd vss lna\n.ends komet_rx_core\n")
    cell = insert.Subcircuit(text, "komet_rx_core")
    insert.series_port(cell, "e1", 0.5, 25e-12, label="lna_emitters")
    lines = cell.text()
    assert lines.splitlines()[0] == ".subckt komet_rx_core ant tx rx e1 vdd vss"
    assert element(lines, "xlna")[2] == "e1_inner"
    assert element(lines, "rret_lna_emitters")[1:] == ["e1", "e1_l", "0.5"]
    assert element(lines, "lret_lna_emitters")[1:] == ["e1_l", "e1_inner", "2.5e-11"]


def test_missing_places_fail():
    cell = subckt("returns_switch.spice", "trx_switch")
    with pytest.raises(insert.NetlistError):
        insert.gain_emitters(cell, 1.0, 1e-12)
    with pytest.raises(insert.NetlistError):
        insert.decoupling(cell, 1.0, 1e-12)
    with pytest.raises(insert.NetlistError):
        insert.series_port(cell, "e1", 1.0, 1e-12, label="x")
    with pytest.raises(insert.NetlistError):
        subckt("returns_switch.spice", "lna")


def test_garbled_netlist_and_values_fail():
    with pytest.raises(insert.NetlistError):
        subckt("returns_garbled.spice", "gain_stage")
    cell = subckt("returns_switch.spice", "trx_switch")
    with pytest.raises(insert.NetlistError):
        insert.shunt_return(cell, 0.0, 1e-12)
    with pytest.raises(insert.NetlistError):
        insert.shunt_return(cell, 1.0, -1e-12)
