import pytest

from doc import noise_table

CELLS = """\
.subckt lna b1 base e1 o1 ibias pc1 pchg vdd vss
X15 vdd o1 vss rppd l=2.85u w=12u b=0
X19 o1 feedback vss rppd l=4.8u w=2u b=0
xq1 o1 base e1 vss npn13G2 Nx=5
xq2 o1 base e1 vss npn13G2 Nx=5
.ends
"""


def listing(values):
    # output noise densities in V/sqrt(Hz); the total is their root sum of squares
    total = sum(value**2 for value in values.values()) ** 0.5
    lines = [f"onoise_{name} = {value:.10e}" for name, value in values.items()]
    return "\n".join(lines + [f"onoise_spectrum = {total:.10e}"]) + "\n"


def run_folder(tmp_path, values):
    (tmp_path / "noise.txt").write_text(listing(values))
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def shares(text):
    rows = [line.strip("* -").strip() for line in text.splitlines() if line.startswith("   * -") or line.startswith("     -")]
    return {(rows[index], rows[index + 1]): float(rows[index + 2]) for index in range(3, len(rows), 3)}


def test_elements_are_grouped_and_shared(tmp_path):
    # the source gives 1, the two HBTs 1 each and the load 2 (powers), so the added noise is 6
    values = {
        "rs": 1.0,
        "q.xdut.xcore.xlna.xq1.qnpn13g2": 1.0,
        "q.xdut.xcore.xlna.xq2.qnpn13g2": 1.0,
        "n.xdut.xcore.xlna.x15.nr1": 2.0,
        "n.xdut.xlb.r1": 0.0,
    }
    text = noise_table.table(run_folder(tmp_path, values), 16.85, "test")
    found = shares(text)
    assert found[("lna", "npn13G2 on o1, base, e1")] == pytest.approx(100 * 2 / 6, abs=0.05)
    assert found[("lna", "rppd on o1")] == pytest.approx(100 * 4 / 6, abs=0.05)
    # at 290 K, F = 1 + 6/1
    assert "noise figure 8.45 dB" in text


def test_an_unknown_instance_or_a_garbled_listing_fails(tmp_path):
    with pytest.raises(ValueError):
        noise_table.table(run_folder(tmp_path, {"rs": 1.0, "n.xdut.xcore.xlna.x99.nr1": 1.0}), 16.85, "test")
    (tmp_path / "noise.txt").write_text("onoise_rs = 1e-9\nonoise_spectrum = not a number\n")
    with pytest.raises(ValueError):
        noise_table.table(tmp_path, 16.85, "test")
