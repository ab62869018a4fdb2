"""Block runs of the receive chain at one corner, the model built from them, and the
transistor chain at the same corner, for the model bench."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.post import noise_figure, sparams  # noqa: E402
from model import komet_rx_model as model  # noqa: E402

DECKS = ROOT / "benches" / "model"
FREQUENCIES = (10e6, 5e9, 10e9)
RESULT = re.compile(r"^result (\w+) (\S+)\s*$")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIMEOUT_S = 600


class RunError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: the bench runs under signoff, or with the variables set by hand")
    return value


class Runner:
    def __init__(self, work):
        self.work = Path(work)
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.stdcells = Path(setting("PDK_ROOT")) / STDCELLS
        for path in (self.header, self.netlist, self.stdcells):
            if not Path(path).is_file():
                raise RunError(f"{path} is missing")
        self.work.mkdir(parents=True, exist_ok=True)

        # a command bench gets no spice start-up file, so the kit's compact models are loaded here
        osdi = Path(setting("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        modules = [osdi / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        for module in modules:
            if not module.is_file():
                raise RunError(f"{module} is missing")
        start = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        (self.work / ".spiceinit").write_text("\n".join(start + [f"osdi {module}" for module in modules]) + "\n")

    def deck(self, name, source, params=None, ports=(), control=()):
        lines = Path(source).read_text().splitlines()
        if not lines:
            raise RunError(f"{source} is empty")
        head = [
            lines[0],
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.stdcells}",
            f".include {ROOT / 'circuits' / 'komet_rx.sp'}",
        ]
        head += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        body = []
        for line in lines[1:]:
            if line.strip().startswith(".include"):
                continue
            if line.strip() == ".control":
                body += port_sources(ports)
            if line.strip() in ("* admittance runs", "* impedance runs"):
                body += list(control)
                continue
            body.append(line)
        path = self.work / f"{name}.sp"
        path.write_text("\n".join(head + body + [".end", ""]))
        return path

    def simulate(self, path, expected):
        try:
            done = subprocess.run(
                ["ngspice", "-b", path.name], cwd=self.work, capture_output=True, text=True, timeout=TIMEOUT_S
            )
        except subprocess.TimeoutExpired:
            raise RunError(f"{path.name}: ngspice ran past {TIMEOUT_S} s") from None
        log = path.with_suffix(".log")
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"{path.name}: ngspice exited with {done.returncode}, see {log}")
        return results(done.stdout + done.stderr, expected, path.name)


def results(text, expected, name):
    """The 'result NAME VALUE' lines of a run; any error line, a missing name or a bad number fails."""
    found = {}
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RunError(f"{name}: {line.strip()}")
        if line.strip().startswith("result"):
            match = RESULT.match(line.strip())
            if not match:
                raise RunError(f"{name}: can't read {line.strip()!r}")
            try:
                value = float(match[2])
            except ValueError:
                raise RunError(f"{name}: {line.strip()} is not a number") from None
            if not np.isfinite(value):
                raise RunError(f"{name}: {match[1]} is {value}")
            found[match[1]] = value
    missing = [item for item in expected if item not in found]
    if missing:
        raise RunError(f"{name}: no result for {', '.join(missing[:4])}")
    return found


def port_sources(ports):
    # each port is held by a source behind a large capacitor, so the block keeps its own bias
    lines = []
    for port in ports:
        lines += [f"vp_{port} port_{port} 0 dc 0 ac 0", f"cp_{port} port_{port} {port} 1m"]
    return lines


def admittance_control(ports, probes=()):
    """Port admittances at each frequency, and inner node voltages (name, driven port, node) on the way."""
    lines = []
    for index, frequency in enumerate(FREQUENCIES):
        for driven in ports:
            for port in ports:
                lines.append(f"alter @vp_{port}[acmag] = {1 if port == driven else 0}")
            lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
            for name, port, node in probes:
                if port == driven:
                    lines += [
                        f"let v_{name}_{index}_re = real(v({node}))",
                        f"let v_{name}_{index}_im = imag(v({node}))",
                        f'echo "result v_{name}_{index}_re $&v_{name}_{index}_re"',
                        f'echo "result v_{name}_{index}_im $&v_{name}_{index}_im"',
                    ]
            for port in ports:
                name = f"y_{port}_{driven}_{index}"
                lines += [
                    f"let {name}_re = -real(i(vp_{port}))",
                    f"let {name}_im = -imag(i(vp_{port}))",
                    f'echo "result {name}_re $&{name}_re"',
                    f'echo "result {name}_im $&{name}_im"',
                ]
    return lines


def admittance_names(ports):
    return [
        f"y_{port}_{driven}_{index}_{part}"
        for index in range(len(FREQUENCIES))
        for driven in ports
        for port in ports
        for part in ("re", "im")
    ]


def probe_names(probes):
    return [f"v_{name}_{index}_{part}" for name, _, _ in probes for index in range(len(FREQUENCIES)) for part in ("re", "im")]


def admittance(results, ports, index):
    matrix = np.zeros((len(ports), len(ports)), complex)
    for row, port in enumerate(ports):
        for column, driven in enumerate(ports):
            name = f"y_{port}_{driven}_{index}"
            matrix[row, column] = results[name + "_re"] + 1j * results[name + "_im"]
    return matrix


def impedance_control(coils):
    lines = []
    for index, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for coil in coils:
            name = f"z_{coil}_{index}"
            lines += [
                f"let {name}_re = real(v(p{coil}))",
                f"let {name}_im = imag(v(p{coil}))",
                f'echo "result {name}_re $&{name}_re"',
                f'echo "result {name}_im $&{name}_im"',
            ]
    return lines


LNA_PORTS = ("b1", "base", "e1", "o1")
GAIN_PORTS = ("i2", "b2", "d2", "out")

# the gain stage's emitter, driven from b2, gives the loop gain of its degeneration
GAIN_PROBES = (("emitter", "b2", "xgain.emitter"),)
SWITCH_PORTS = ("ant", "rx", "pad")
COILS = ("base", "emitter", "choke")


def block_runs(runner):
    """Every block at the corner, as the model reads it."""
    measured = {}

    # bias into the block references, twice, so the mirror outputs sit at the blocks' own voltages
    references = {"v_ib_lna": 0.9, "v_ib_gain": 0.9}
    for attempt in range(2):
        bias = runner.simulate(
            runner.deck("bias", DECKS / "bias.sp", references),
            ["i_lna", "i_gain", "v_pc1", "v_pc2", "t_bias"],
        )
        lna = runner.simulate(
            runner.deck("lna", DECKS / "lna.sp", {"i_lna": bias["i_lna"]}, LNA_PORTS, admittance_control(LNA_PORTS)),
            ["ie", "v_base", "v_e1", "v_o1", "v_ibias"] + admittance_names(LNA_PORTS),
        )
        gain = runner.simulate(
            runner.deck(
                "gain",
                DECKS / "gain.sp",
                {"i_gain": bias["i_gain"], "v_o1": lna["v_o1"]},
                GAIN_PORTS,
                admittance_control(GAIN_PORTS, GAIN_PROBES),
            ),
            ["ic", "v_b2", "v_d2", "v_ibias"] + admittance_names(GAIN_PORTS) + probe_names(GAIN_PROBES),
        )
        references = {"v_ib_lna": lna["v_ibias"], "v_ib_gain": gain["v_ibias"]}

    switch = runner.simulate(
        runner.deck("switch", DECKS / "switch.sp", {}, SWITCH_PORTS, admittance_control(SWITCH_PORTS)),
        admittance_names(SWITCH_PORTS),
    )
    coils = runner.simulate(
        runner.deck("coils", DECKS / "coils.sp", {}, (), impedance_control(COILS)),
        [f"z_{coil}_{index}_{part}" for coil in COILS for index in range(len(FREQUENCIES)) for part in ("re", "im")],
    )

    measured["frequencies"] = list(FREQUENCIES)
    measured["bias"] = bias
    measured["lna_op"] = {key: lna[key] for key in ("ie", "v_base", "v_e1", "v_o1", "v_ibias")}
    measured["gain_op"] = {key: gain[key] for key in ("ic", "v_b2", "v_d2", "v_ibias")}
    for name, results, ports in (("lna", lna, LNA_PORTS), ("gain", gain, GAIN_PORTS), ("switch", switch, SWITCH_PORTS)):
        measured[name + "_ports"] = list(ports)
        measured[name + "_y"] = [complex_list(admittance(results, ports, index)) for index in range(len(FREQUENCIES))]
    measured["coils"] = {
        coil: [coils[f"z_{coil}_{index}_re"] + 1j * coils[f"z_{coil}_{index}_im"] for index in range(len(FREQUENCIES))]
        for coil in COILS
    }
    measured["coils"] = {coil: [[value.real, value.imag] for value in values] for coil, values in measured["coils"].items()}
    measured["gain_emitter"] = [[gain[f"v_emitter_{index}_re"], gain[f"v_emitter_{index}_im"]] for index in range(len(FREQUENCIES))]
    measured["emitter_units"] = emitter_units(runner.netlist)
    measured["hbt"] = hbt_card(Path(setting("PDK_ROOT")) / HBT_CARD)
    return measured


def complex_list(matrix):
    return [[[value.real, value.imag] for value in row] for row in matrix]


def emitter_units(netlist):
    """Sum of nx over the npn13G2 devices of the lna's and gain stage's main and reference parts."""
    units = {}
    cell = None
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
            units.setdefault(cell, {})
        elif words[0] == ".ends":
            cell = None
        elif cell and "npn13g2" in words:
            base = words[2]
            size = next((int(float(word.split("=")[1])) for word in words if word.startswith("nx=")), 1)
            units[cell][base] = units[cell].get(base, 0) + size
    for cell, base in (("lna", "base"), ("gain_stage", "b2")):
        if not units.get(cell, {}).get(base):
            raise RunError(f"no npn13G2 on the net {base} of {cell} in {netlist}")
    return {"lna": units["lna"]["base"], "gain_stage": units["gain_stage"]["b2"]}


HBT_CARD = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"


def hbt_card(path):
    """Collector ideality and high-injection knee per unit of nx of the kit's npn13G2 card."""
    text = Path(path).read_text(encoding="latin-1")
    start = text.lower().find(".model npn13g2_nx_vbic")
    if start < 0:
        raise RunError(f"no npn13G2_NX_vbic card in {path}")
    card = text[start:text.lower().find(".model", start + 1)]
    ideality = re.search(r"^\+\s*nf\s*=\s*([0-9.eE+-]+)\s*$", card, re.MULTILINE)
    knee = re.search(r"^\+\s*ikf\s*=\s*'([0-9.eE+-]+)\*\(Nx\*([0-9.eE+-]+)\)'\s*$", card, re.MULTILINE)
    if not ideality or not knee:
        raise RunError(f"can't read nf and ikf of npn13G2_NX_vbic in {path}")
    return {"ideality": float(ideality[1]), "knee_per_unit": float(knee[1]) * float(knee[2])}


def chain_runs(runner):
    """The transistor chain at the same corner: S-parameters and noise figure at 10 GHz."""
    runner.simulate(runner.deck("chain_sp", ROOT / "benches" / "sp.sp"), [])
    frequency, s = sparams.read(runner.work / "chain.s2p")
    runner.simulate(runner.deck("chain_noise", ROOT / "benches" / "noise.sp"), [])
    values = noise_figure.read((runner.work / "noise.txt").read_text())
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    nf_db, _ = noise_figure.noise_figure(values, "rs", kelvin)
    return {
        "s21_db": float(sparams.db(sparams.at(frequency, s[:, 1, 0], 10e9))),
        "s11_db": float(sparams.db(sparams.at(frequency, s[:, 0, 0], 10e9))),
        "nf_db": float(nf_db),
        "frequency": frequency.tolist(),
        "s21": [[value.real, value.imag] for value in s[:, 1, 0]],
        "s11": [[value.real, value.imag] for value in s[:, 0, 0]],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.out:
            raise RunError("no run folder: give --out or set SIGNOFF_DIR")
        runner = Runner(args.out)
        celsius = float(setting("SIGNOFF_TEMP"))
        measured = block_runs(runner)
        measured["temp"] = celsius
        measured["vdd"] = float(setting("SIGNOFF_VDD"))
        measured["corner"] = os.environ.get("SIGNOFF_CORNER", "")
        chain = chain_runs(runner)
        (runner.work / "measured.json").write_text(json.dumps({"blocks": measured, "chain": chain}, indent=1))
        figures = model.figures(model.Parameters.from_runs(measured), chain)
    except (RunError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
