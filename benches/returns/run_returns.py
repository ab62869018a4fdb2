"""Record run of the drawn returns: sp, noise and iso on the blocks as extracted, and again
with each RF path's estimated R and L put into a copy of the same netlist.

A command bench (`signoff sim signoff/komet_rx.toml returns --corner tt`), because signoff
takes no extracted netlist that holds inductors. Both runs keep the benches' supply lead.
The estimates come from layout/returns.py.
"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "returns"), str(ROOT / "layout")]

import insert  # noqa: E402
import returns  # noqa: E402
from benches.model import run_model  # noqa: E402
from benches.post import noise_figure, sparams  # noqa: E402

BENCHES = ROOT / "benches"
ISOLATION = re.compile(r"^isolation_db\s*=\s*(\S+)\s*$", re.MULTILINE)

# where each drawn path is put, against the names of layout/returns.py's PATHS; paths
# listed together lie in series
PLACES = {
    "rx_shunt": ["switch, receive shunt to vss", "core, switch vss pin to strap"],
    "rx_arm": ["switch, ant to rx"],
    "tx_arm": ["switch, ant to tx"],
    "lna_emitters": ["lna, emitters to e1"],
    "lna_decap": ["lna, load vdd to decap", "lna, decap vss to ties"],
    "gain_emitters": ["gain stage, emitters to vss pin", "core, gain stage vss to east pin"],
    "gain_decap": ["gain stage, load vdd to decap"],
}


class RecordError(Exception):
    pass


def estimates():
    """Place to (ohm, henry), from the drawing."""
    kit = returns.Kit()
    drawn = {path["name"]: path for path in returns.PATHS}
    table = {}
    for place, names in PLACES.items():
        missing = [name for name in names if name not in drawn]
        if missing:
            raise RecordError(f"layout/returns.py has no path {missing[0]!r}")
        ohm = henry = 0.0
        for name in names:
            resistance, nanohenry = returns.estimate(kit, drawn[name])
            ohm, henry = ohm + resistance, henry + nanohenry * 1e-9
        table[place] = (ohm, henry)
    return table


def with_returns(cells, core, values):
    """The cell netlist and the core subcircuit with every path put in."""
    switch = insert.Subcircuit(cells, "trx_switch")
    insert.shunt_return(switch, *values["rx_shunt"])
    gain = insert.Subcircuit(switch.text(), "gain_stage")
    insert.gain_emitters(gain, *values["gain_emitters"])
    insert.decoupling(gain, *values["gain_decap"], label="gain_decap")
    amplifier = insert.Subcircuit(gain.text(), "lna")
    insert.decoupling(amplifier, *values["lna_decap"], label="lna_decap")

    top = insert.Subcircuit(core, "komet_rx_core")
    insert.series_port(top, "rx", *values["rx_arm"], label="rx_arm")
    insert.series_port(top, "tx", *values["tx_arm"], label="tx_arm")
    insert.series_port(top, "e1", *values["lna_emitters"], label="lna_emitters")
    return amplifier.text(), top.text()


class Variant(run_model.Runner):
    """The model bench's runner, with its own cell netlist and top netlist."""

    def __init__(self, work, netlist, top):
        super().__init__(work)
        self.netlist, self.top = str(netlist), Path(top)

    def deck(self, name, source, params=None, ports=(), control=()):
        path = super().deck(name, source, params, ports, control)
        text = path.read_text().replace(f".include {ROOT / 'circuits' / 'komet_rx.sp'}", f".include {self.top}")
        path.write_text(text)
        return path


def figures(runner):
    runner.simulate(runner.deck("sp", BENCHES / "sp.sp"), [])
    found = sparams.figures(*sparams.read(runner.work / "chain.s2p"))
    runner.simulate(runner.deck("noise", BENCHES / "noise.sp"), [])
    values = noise_figure.read((runner.work / "noise.txt").read_text())
    kelvin = float(run_model.setting("SIGNOFF_TEMP")) + 273.15
    nf_db, _ = noise_figure.noise_figure(values, "rs", kelvin)
    runner.simulate(runner.deck("iso", BENCHES / "iso.sp"), [])
    matches = ISOLATION.findall((runner.work / "iso.log").read_text())
    if len(matches) != 1:
        raise RecordError(f"iso printed {len(matches)} isolation figures, not one")
    return {"s21_db": found["s21_db"], "s11_max_db": found["s11_max_db"], "mu_min": found["mu_min"],
            "nf_db": float(nf_db), "isolation_db": float(matches[0])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.out:
            raise RecordError("no run folder: give --out or set SIGNOFF_DIR")
        work = Path(args.out)
        cells = Path(run_model.setting("SIGNOFF_NETLIST"))
        values = estimates()
        changed = work / "returns"
        changed.mkdir(parents=True, exist_ok=True)
        netlist, core = with_returns(cells.read_text(), (ROOT / "circuits" / "komet_rx_core.sp").read_text(), values)
        (changed / "cells.spice").write_text(netlist)
        (changed / "komet_rx_core.sp").write_text(core)
        shutil.copy(ROOT / "circuits" / "komet_rx.sp", changed / "komet_rx.sp")

        plain = figures(run_model.Runner(work / "plain"))
        loaded = figures(Variant(work / "loaded", changed / "cells.spice", changed / "komet_rx.sp"))
    except (RecordError, run_model.RunError, insert.NetlistError, OSError, ValueError, KeyError) as error:
        print(f"returns bench: {error}", file=sys.stderr)
        return 1
    for place, (ohm, henry) in sorted(values.items()):
        print(f"{place}_ohm = {ohm:.4f}")
        print(f"{place}_ph = {henry * 1e12:.2f}")
    for name in plain:
        print(f"{name} = {plain[name]:.4f}")
        print(f"{name}_returns = {loaded[name]:.4f}")
        print(f"{name}_change = {loaded[name] - plain[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
