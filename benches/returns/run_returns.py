"""Record run of the drawn returns: sp, noise and iso with each RF path's estimated R and L
put into the extracted netlists, beside the same benches on the capacitance-only netlists.

    python3 benches/returns/run_returns.py [--corners tt slow_hot] [--out build/returns]

Both runs keep the supply lead of the benches. The estimates come from layout/returns.py.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches" / "returns"), str(ROOT / "layout")]

import insert  # noqa: E402
import returns  # noqa: E402

CONFIG = ROOT / "signoff" / "komet_rx.toml"
BENCHES = ("sp", "noise", "iso")
FIGURES = {"sp": ("s21_db", "s11_max_db", "mu_min"), "noise": ("nf_db",), "iso": ("isolation_db",)}
RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
TIMEOUT_S = 900


class RecordError(Exception):
    pass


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


def netlists(out, values):
    """Copies of the extracted blocks and of the top netlist with the paths inserted."""
    extracted = out / "extracted"
    circuits = out / "circuits"
    extracted.mkdir(parents=True, exist_ok=True)
    circuits.mkdir(parents=True, exist_ok=True)

    subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), "lna"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    for cell in ("trx_switch", "gain_stage", "lna"):
        source = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not source.is_file():
            raise RecordError(f"{source} is missing: run make first")
        subckt = insert.Subcircuit(source.read_text(), cell)
        if cell == "trx_switch":
            insert.shunt_return(subckt, *values["rx_shunt"])
        if cell == "gain_stage":
            insert.gain_emitters(subckt, *values["gain_emitters"])
            insert.decoupling(subckt, *values["gain_decap"], label="gain_decap")
        if cell == "lna":
            insert.decoupling(subckt, *values["lna_decap"], label="lna_decap")
        (extracted / f"{cell}.spice").write_text(subckt.text())

    core = insert.Subcircuit((ROOT / "circuits" / "komet_rx_core.sp").read_text(), "komet_rx_core")
    insert.series_port(core, "rx", *values["rx_arm"], label="rx_arm")
    insert.series_port(core, "tx", *values["tx_arm"], label="tx_arm")
    insert.series_port(core, "e1", *values["lna_emitters"], label="lna_emitters")
    (circuits / "komet_rx_core.sp").write_text(core.text())
    shutil.copy(ROOT / "circuits" / "komet_rx.sp", circuits / "komet_rx.sp")


def configuration(out):
    """signoff/komet_rx.toml with the blocks and benches pointed at the copies."""
    text = CONFIG.read_text()
    folder = out.relative_to(ROOT)
    for cell in ("trx_switch", "gain_stage"):
        old = f'extracted = "build/extracted/{cell}.spice"'
        if old not in text:
            raise RecordError(f"{CONFIG.name} no longer reads {old}")
        text = text.replace(old, f'extracted = "{folder}/extracted/{cell}.spice"')
    old = 'name = "lna"\nlayout = "build/gds/lna.gds"\n'
    if old not in text:
        raise RecordError(f"{CONFIG.name} no longer lists the lna's layout as expected")
    text = text.replace(old, old + f'extracted = "{folder}/extracted/lna.spice"\n')
    decks = out / "benches"
    decks.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        old = f'deck = "benches/{bench}.sp"'
        if old not in text:
            raise RecordError(f"{CONFIG.name} has no deck {old}")
        shutil.copy(ROOT / "benches" / f"{bench}.sp", decks / f"{bench}.sp")
        text = text.replace(old, f'deck = "{folder}/benches/{bench}.sp"')
    path = out / "komet_rx_returns.toml"
    path.write_text(text)
    return path


def simulate(config, bench, corner, out):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    for line in done.stdout.splitlines():
        match = RESULT.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            pairs = dict(item.split("=", 1) for item in match.group(3).split(", ") if "=" in item)
            try:
                return {name: float(pairs[name]) for name in FIGURES[bench]}
            except (KeyError, ValueError):
                break
    raise RecordError(f"{bench} at {corner} gave no figures:\n{done.stdout}{done.stderr}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_hot"])
    parser.add_argument("--out", default="build/returns")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    values = estimates()
    print("path estimates from the drawing")
    for name, (ohm, henry) in sorted(values.items()):
        print(f"  {name:14s} R = {ohm:7.3f} ohm  L = {henry * 1e12:7.1f} pH")
    netlists(out, values)
    config = configuration(out)

    print("\n| bench | corner | figure | capacitance only | with returns | difference |")
    print("|---|---|---|---|---|---|")
    for bench in BENCHES:
        for corner in args.corners:
            plain = simulate(CONFIG, bench, corner, out / "runs" / "plain")
            loaded = simulate(config, bench, corner, out / "runs" / "returns")
            for name in FIGURES[bench]:
                difference = loaded[name] - plain[name]
                print(f"| {bench} | {corner} | {name} | {plain[name]:.3f} | {loaded[name]:.3f} | {difference:+.3f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, insert.NetlistError, subprocess.SubprocessError, OSError, ValueError) as error:
        sys.exit(f"run_returns.py: {error}")
