"""Receive chain of Komet-Rx as equations.

Each block is its textbook equivalent circuit: the switch as on-resistance between two
off-capacitances, the coils as L with their series loss, the lna as a hybrid-pi device with
base resistance, emitter coil, feedback Rf and Cf, Cmu, base feed and load, and the gain stage
as a transconductance with the cascode's pole into the choke. The element values come from
block runs at one corner (Parameters.from_runs). The chain is the cascade of the blocks'
two-ports, noise included, in scikit-rf.
"""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
Z0 = 50.0
F_CENTRE = 10e9
CLOCK_PERIOD = 4e-9
SYNCHRONISER_STAGES = 2
WAKE_TOLERANCE_DB = 1.0
RTL = Path(__file__).resolve().parents[1] / "rtl" / "komet_rx_seq.sv"


class ModelError(Exception):
    pass


@dataclass
class Shunt:
    """G + jwC, an element to ground or between two nodes."""

    g: float
    c: float

    @classmethod
    def measured(cls, y, omega):
        return cls(float(y.real), float(y.imag / omega))

    def y(self, omega):
        return self.g + 1j * omega * self.c


@dataclass
class Coil:
    l: float
    r: float

    def z(self, omega):
        return self.r + 1j * omega * self.l


@dataclass
class Switch:
    r_on: float
    off_ant: Shunt
    off_rx: Shunt
    pad: Shunt


@dataclass
class Lna:
    c_in: Shunt
    b1: Shunt
    base: Shunt
    c_mu: float
    r_f: float
    c_f: float
    r_b: float
    g_pi: float
    c_pi: float
    gm: float
    output: Shunt
    emitter: Shunt
    collector: Shunt
    i_c: float

    def feedback(self, omega):
        return 1j * omega * self.c_mu + 1 / (self.r_f + 1 / (1j * omega * self.c_f))


@dataclass
class GainStage:
    c_in: Shunt
    i2: Shunt
    base: Shunt
    reverse: Shunt
    gm: float
    tau: float
    drain: Shunt
    c_out: Shunt
    out: Shunt
    i_c: float
    r_b: float
    beta: float


@dataclass
class Wake:
    t_bias: float
    offset_lna: float
    offset_gain: float
    precharge_count: int


@dataclass
class Parameters:
    switch: Switch
    lna: Lna
    gain: GainStage
    base_coil: Coil
    emitter_coil: Coil
    choke: Coil
    wake: Wake
    kelvin: float
    scale: dict = field(default_factory=dict)

    @property
    def thermal_voltage(self):
        return BOLTZMANN * self.kelvin / CHARGE

    @classmethod
    def from_runs(cls, measured):
        frequencies = list(measured["frequencies"])
        if sorted(frequencies) != frequencies or len(frequencies) != 3 or frequencies[2] != F_CENTRE:
            raise ModelError(f"block runs at {frequencies} Hz: a low frequency, a second one and 10 GHz are needed")
        low, other, centre = 0, 1, 2
        omega = 2 * np.pi * F_CENTRE
        omega_other = 2 * np.pi * frequencies[other]

        def matrix(name, index):
            values = np.array(measured[name + "_y"][index], float)
            ports = measured[name + "_ports"]
            if values.shape != (len(ports), len(ports), 2):
                raise ModelError(f"{name}: admittance of shape {values.shape} for ports {ports}")
            return values[..., 0] + 1j * values[..., 1], {port: number for number, port in enumerate(ports)}

        def coil(name):
            z = np.array(measured["coils"][name][centre], float)
            return Coil(l=z[1] / omega, r=z[0])

        kelvin = measured["temp"] + 273.15
        thermal = BOLTZMANN * kelvin / CHARGE
        lna = lna_from_ports(*matrix("lna", centre), matrix("lna", other)[0], matrix("lna", low)[0], omega, omega_other)
        lna.i_c = measured["lna_op"]["ie"] * lna.gm / (lna.gm + lna.g_pi)
        gain = gain_from_ports(*matrix("gain", centre), omega)
        gain.i_c = measured["gain_op"]["ic"]
        gain.beta = lna.gm / lna.g_pi
        units = measured["emitter_units"]
        gain.r_b = lna.r_b * units["lna"] / units["gain_stage"]
        bias = measured["bias"]
        wake = Wake(
            t_bias=bias["t_bias"],
            offset_lna=bias["v_pc1"] - measured["lna_op"]["v_base"],
            offset_gain=bias["v_pc2"] - measured["gain_op"]["v_b2"],
            precharge_count=precharge_count(),
        )
        parameters = cls(
            switch=switch_from_ports(*matrix("switch", centre), omega),
            lna=lna,
            gain=gain,
            base_coil=coil("base"),
            emitter_coil=coil("emitter"),
            choke=coil("choke"),
            wake=wake,
            kelvin=kelvin,
        )
        for name, value in (("lna gm", lna.gm), ("lna rb", lna.r_b), ("lna cpi", lna.c_pi), ("lna rf", lna.r_f),
                            ("lna cf", lna.c_f), ("gain gm", gain.gm), ("switch r_on", parameters.switch.r_on),
                            ("lna ic", lna.i_c), ("gain ic", gain.i_c)):
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value:.4g} from the block runs, which the equations can't hold")
        if lna.i_c / thermal < lna.gm * 0.5:
            raise ModelError("lna gm exceeds twice Ic/VT, the block runs disagree")
        return parameters


# element values from the blocks' port admittances

def switch_from_ports(y, port, omega):
    """Receive arm: the series admittance between ant and rx, and what each node sees to ground."""
    ant, rx, pad = port["ant"], port["rx"], port["pad"]
    series = -y[ant, rx]
    return Switch(
        r_on=float((1 / series).real),
        off_ant=Shunt.measured(y[ant, ant] + y[ant, rx], omega),
        off_rx=Shunt.measured(y[rx, rx] + y[rx, ant], omega),
        pad=Shunt.measured(y[pad, pad], omega),
    )


def feedback_split(y_first, omega_first, y_second, omega_second):
    """Cmu, Rf and Cf from the admittance between base and collector at two frequencies.

    y = jw Cmu + jw Cf / (1 + jw Rf Cf); the real part fixes the time constant Rf Cf.
    """
    imag_first = (y_first / (1j * omega_first)).imag
    imag_second = (y_second / (1j * omega_second)).imag
    if imag_first == 0 or imag_second == 0:
        raise ModelError("the feedback admittance has no loss, so Rf can't be told from Cmu")
    ratio = imag_first / imag_second
    tau_squared = (omega_first / omega_second - ratio) / (ratio * omega_first**2 - omega_first * omega_second)
    if not tau_squared > 0:
        raise ModelError("the feedback admittance has no positive Rf Cf time constant")
    tau = np.sqrt(tau_squared)
    u = y_second / (1j * omega_second)
    c_f = -u.imag * (1 + (omega_second * tau) ** 2) / (omega_second * tau)
    c_mu = u.real - c_f / (1 + (omega_second * tau) ** 2)
    return float(c_mu), float(tau / c_f), float(c_f)


def hybrid_pi(y_pi, gm_external):
    """gm, rb and y = g_pi + jw C_pi of a device seen through its base resistance.

    y_pi = y / (1 + rb y) and gm_external = gm / (1 + rb y), with gm and rb real. At 10 GHz
    g_pi is a small part of y, so it is taken from a low-frequency run instead.
    """
    gm = (gm_external / y_pi).imag / (1 / y_pi).imag
    r_b = ((1 - gm_external / gm) / y_pi).real
    y = gm * y_pi / gm_external
    return float(gm), float(r_b), y


def lna_from_ports(y, port, y_other, y_low, omega, omega_other):
    b1, base, e1, o1 = port["b1"], port["base"], port["e1"], port["o1"]
    row = y.sum(axis=1)
    c_mu, r_f, c_f = feedback_split(-y[base, o1], omega, -y_other[base, o1], omega_other)
    gm_external = y[o1, base] - y[base, o1]
    gm, r_b, y_intrinsic = hybrid_pi(-y[base, e1], gm_external)
    return Lna(
        c_in=Shunt.measured(-y[b1, base], omega),
        b1=Shunt.measured(row[b1], omega),
        base=Shunt.measured(row[base], omega),
        c_mu=c_mu,
        r_f=r_f,
        c_f=c_f,
        r_b=r_b,
        g_pi=float(-y_low[base, e1].real),
        c_pi=float(y_intrinsic.imag / omega),
        gm=gm,
        output=Shunt.measured(-y[o1, e1] - gm_external, omega),
        emitter=Shunt.measured(row[e1], omega),
        collector=Shunt.measured(row[o1], omega),
        i_c=0.0,
    )


def gain_from_ports(y, port, omega):
    i2, b2, d2, out = port["i2"], port["b2"], port["d2"], port["out"]
    row = y.sum(axis=1)
    forward = y[d2, b2] - y[b2, d2]
    inverse = 1 / forward
    gm = 1 / inverse.real
    return GainStage(
        c_in=Shunt.measured(-y[i2, b2], omega),
        i2=Shunt.measured(row[i2], omega),
        base=Shunt.measured(row[b2], omega),
        reverse=Shunt.measured(-y[b2, d2], omega),
        gm=float(gm),
        tau=float(inverse.imag * gm / omega),
        drain=Shunt.measured(row[d2] - forward, omega),
        c_out=Shunt.measured(-y[d2, out], omega),
        out=Shunt.measured(row[out], omega),
        i_c=0.0,
        r_b=0.0,
        beta=0.0,
    )


def precharge_count(path=RTL):
    match = re.search(r"PRECHARGE_COUNT\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise ModelError(f"no PRECHARGE_COUNT in {path}")
    return int(match[1])


# nodal equations of one block

class Nodal:
    """Admittance matrix of a small circuit over frequency, with its noise current sources."""

    def __init__(self, nodes, omega):
        self.index = {node: number for number, node in enumerate(nodes)}
        self.omega = np.atleast_1d(omega)
        self.y = np.zeros((self.omega.size, len(nodes), len(nodes)), complex)
        self.sources = []

    def admittance(self, first, second, y):
        y = np.broadcast_to(y, self.omega.shape)
        for node, sign in ((first, 1), (second, 1)):
            if node is not None:
                self.y[:, self.index[node], self.index[node]] += y
        if first is not None and second is not None:
            self.y[:, self.index[first], self.index[second]] -= y
            self.y[:, self.index[second], self.index[first]] -= y

    def transconductance(self, out_from, out_to, control_plus, control_minus, g):
        """A current g (v+ - v-) that leaves out_from and enters out_to."""
        g = np.broadcast_to(g, self.omega.shape)
        for node, sign in ((out_from, 1), (out_to, -1)):
            if node is None:
                continue
            if control_plus is not None:
                self.y[:, self.index[node], self.index[control_plus]] += sign * g
            if control_minus is not None:
                self.y[:, self.index[node], self.index[control_minus]] -= sign * g

    def noise(self, first, second, density):
        """A noise current of one-sided density (A^2/Hz) between two nodes."""
        self.sources.append((first, second, np.broadcast_to(density, self.omega.shape)))

    def thermal(self, first, second, y, kelvin):
        self.admittance(first, second, y)
        self.noise(first, second, 4 * BOLTZMANN * kelvin * np.real(y))

    def injection(self, first, second):
        vector = np.zeros(len(self.index), complex)
        if first is not None:
            vector[self.index[first]] -= 1
        if second is not None:
            vector[self.index[second]] += 1
        return vector

    def solve(self, currents):
        """Node voltages for currents injected into the nodes, (frequency, node)."""
        return np.linalg.solve(self.y, currents[..., None])[..., 0]

    def two_port(self, port_in, port_out):
        """Y and the correlation matrix of the short-circuit noise currents at two ports."""
        ports = [self.index[port_in], self.index[port_out]]
        inner = [number for number in range(len(self.index)) if number not in ports]
        y_pp = self.y[:, ports][:, :, ports]
        y_pi = self.y[:, ports][:, :, inner]
        y_ip = self.y[:, inner][:, :, ports]
        y_ii = self.y[:, inner][:, :, inner]
        y_two = y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)
        correlation = np.zeros_like(y_two)
        for first, second, density in self.sources:
            vector = np.broadcast_to(self.injection(first, second), (self.omega.size, len(self.index)))
            inner_part = np.linalg.solve(y_ii, vector[:, inner][..., None])
            short = (y_pi @ inner_part)[..., 0] - vector[:, ports]
            correlation += density[:, None, None] * short[:, :, None] * short[:, None, :].conj()
        return y_two, correlation


# two-ports with noise

def network(frequency, abcd, noise_abcd):
    result = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, z0=Z0), z0=Z0)
    result.noise = noise_abcd
    result.noise_freq = frequency
    return result


def lumped(frequency, value, kelvin, place):
    """One series impedance (place 0, 1) or shunt admittance (place 1, 0), with its thermal noise."""
    value = np.broadcast_to(np.asarray(value, complex), frequency.f.shape)
    abcd = np.zeros((value.size, 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, place[0], place[1]] = value
    noise = np.zeros_like(abcd)
    noise[:, place[0], place[0]] = 4 * BOLTZMANN * kelvin * value.real
    return network(frequency, abcd, noise)


def series(frequency, z, kelvin):
    return lumped(frequency, z, kelvin, (0, 1))


def shunt(frequency, y, kelvin):
    return lumped(frequency, y, kelvin, (1, 0))


def from_admittance(frequency, y, correlation_y):
    """A two-port from Y and its short-circuit noise, moved to the chain (ABCD) form."""
    y11, y21 = y[:, 0, 0], y[:, 1, 0]
    abcd = np.empty_like(y)
    abcd[:, 0, 0] = -y[:, 1, 1] / y21
    abcd[:, 0, 1] = -1 / y21
    abcd[:, 1, 0] = -(y11 * y[:, 1, 1] - y[:, 0, 1] * y21) / y21
    abcd[:, 1, 1] = -y11 / y21
    transform = np.zeros_like(y)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    noise = transform @ correlation_y @ transform.conj().transpose(0, 2, 1)
    return network(frequency, abcd, noise)


# blocks

def lna_nodal(p, omega):
    lna, kelvin = p.lna, p.kelvin
    gm = lna.gm * p.scale.get("lna_gm", 1.0)
    ratio = gm / lna.gm
    circuit = Nodal(["b1", "base", "bi", "e1", "o1"], omega)
    circuit.thermal("b1", "base", lna.c_in.y(omega), kelvin)
    circuit.thermal("b1", None, lna.b1.y(omega), kelvin)
    circuit.thermal("base", None, lna.base.y(omega), kelvin)
    circuit.thermal("base", "o1", lna.feedback(omega), kelvin)
    circuit.thermal("base", "bi", 1 / lna.r_b, kelvin)
    circuit.admittance("bi", "e1", ratio * lna.g_pi + 1j * omega * lna.c_pi)
    circuit.transconductance("o1", "e1", "bi", "e1", gm)
    circuit.admittance("o1", "e1", lna.output.y(omega))
    circuit.thermal("e1", None, lna.emitter.y(omega) + 1 / p.emitter_coil.z(omega), kelvin)
    circuit.thermal("o1", None, lna.collector.y(omega), kelvin)

    # shot noise of base and collector
    circuit.noise("bi", "e1", 2 * CHARGE * ratio * lna.i_c * lna.g_pi / lna.gm)
    circuit.noise("o1", "e1", 2 * CHARGE * ratio * lna.i_c)
    return circuit


def gain_nodal(p, omega):
    gain, kelvin = p.gain, p.kelvin
    ratio = p.scale.get("gain_gm", 1.0)
    circuit = Nodal(["i2", "b2", "d2", "out"], omega)
    circuit.thermal("i2", "b2", gain.c_in.y(omega), kelvin)
    circuit.thermal("i2", None, gain.i2.y(omega), kelvin)

    # the base node holds the device's g_pi, which is shot noise, and the base feed, which is thermal
    g_pi = gain.gm / gain.beta
    circuit.admittance("b2", None, gain.base.y(omega))
    circuit.noise("b2", None, 4 * BOLTZMANN * kelvin * max(gain.base.g - g_pi, 0.0) + 2 * CHARGE * ratio * gain.i_c / gain.beta)
    circuit.admittance("b2", "d2", gain.reverse.y(omega))
    circuit.transconductance("d2", None, "b2", None, ratio * gain.gm / (1 + 1j * omega * gain.tau))
    circuit.noise("d2", None, 2 * CHARGE * ratio * gain.i_c / np.abs(1 + 1j * omega * gain.tau) ** 2)
    circuit.thermal("d2", None, gain.drain.y(omega) + 1 / p.choke.z(omega), kelvin)
    circuit.thermal("d2", "out", gain.c_out.y(omega), kelvin)
    circuit.thermal("out", None, gain.out.y(omega), kelvin)
    return circuit


def blocks(p, frequencies):
    """The chain's two-ports, antenna to output."""
    frequency = skrf.Frequency.from_f(np.atleast_1d(frequencies), unit="Hz")
    omega = 2 * np.pi * frequency.f
    kelvin = p.kelvin
    switch = p.switch
    lna = from_admittance(frequency, *lna_nodal(p, omega).two_port("b1", "o1"))
    gain_y, gain_noise = gain_nodal(p, omega).two_port("i2", "out")
    gain = from_admittance(frequency, gain_y, gain_noise)

    # base resistance noise of the gain stage, in series with its input
    gain.noise[:, 0, 0] += 4 * BOLTZMANN * kelvin * p.gain.r_b
    return [
        shunt(frequency, switch.pad.y(omega), kelvin),
        shunt(frequency, switch.off_ant.y(omega), kelvin),
        series(frequency, switch.r_on, kelvin),
        shunt(frequency, switch.off_rx.y(omega), kelvin),
        series(frequency, p.base_coil.z(omega), kelvin),
        lna,
        gain,
    ]


def cascade(parts):
    chain = parts[0]
    for part in parts[1:]:
        chain = chain ** part
    return chain


def chain(p, frequencies):
    return cascade(blocks(p, frequencies))


def noise_figure_db(network):
    return 10 * np.log10(np.real(network.nf(Z0)))


# third-order intercept

def source_and_load(parts, stage):
    """Thevenin voltage per volt of source EMF and impedance ahead of a stage, and the load behind it."""
    ahead = cascade(parts[:stage]).a
    a, b, c, d = ahead[:, 0, 0], ahead[:, 0, 1], ahead[:, 1, 0], ahead[:, 1, 1]
    thevenin = 1 / (a + c * Z0)
    impedance = (b + d * Z0) / (a + c * Z0)
    if stage + 1 < len(parts):
        behind = cascade(parts[stage + 1:]).a
        a, b, c, d = behind[:, 0, 0], behind[:, 0, 1], behind[:, 1, 0], behind[:, 1, 1]
        load = (a * Z0 + b) / (c * Z0 + d)
    else:
        load = np.full_like(thevenin, Z0)
    return thevenin, impedance, load


def intercept_emf(circuit, port_in, port_out, control, injection, thevenin, impedance, load, gm_external, gm_device, thermal):
    """Source EMF at which the stage's third-order products reach its fundamental.

    The junction is an exponential, so a tone pair of amplitude v at the junction makes
    third-order currents of gm v^3 / (8 VT^2). Series feedback inside the device lowers both the
    junction swing and the products by gm_external / gm_device; the circuit's own feedback is
    in the solved network.
    """
    circuit.admittance(port_in, None, 1 / impedance)
    circuit.admittance(port_out, None, 1 / load)
    drive = np.zeros((circuit.omega.size, len(circuit.index)), complex)
    drive[:, circuit.index[port_in]] = thevenin / impedance
    fundamental = circuit.solve(drive)
    swing = fundamental[:, circuit.index[control[0]]]
    if control[1] is not None:
        swing = swing - fundamental[:, circuit.index[control[1]]]
    product = circuit.solve(np.broadcast_to(injection, drive.shape).copy())
    out = circuit.index[port_out]
    coefficient = gm_external**4 / gm_device**3 / (8 * thermal**2)
    return np.sqrt(np.abs(fundamental[:, out]) / (np.abs(product[:, out]) * coefficient * np.abs(swing) ** 3))


def iip3_dbm(p, frequencies=F_CENTRE):
    """Input intercept, available power of each tone at the antenna."""
    parts = blocks(p, frequencies)
    omega = 2 * np.pi * np.atleast_1d(frequencies)
    thermal = p.thermal_voltage
    lna_stage, gain_stage = len(parts) - 2, len(parts) - 1

    circuit = lna_nodal(p, omega)
    thevenin, impedance, load = source_and_load(parts, lna_stage)
    lna_emf = intercept_emf(
        circuit, "b1", "o1", ("bi", "e1"), circuit.injection("o1", "e1"), thevenin, impedance, load,
        p.lna.gm, p.lna.i_c / thermal, thermal,
    )

    circuit = gain_nodal(p, omega)
    thevenin, impedance, load = source_and_load(parts, gain_stage)
    alpha = 1 / (1 + 1j * omega * p.gain.tau)
    gain_emf = intercept_emf(
        circuit, "i2", "out", ("b2", None), circuit.injection("d2", None)[None, :] * alpha[:, None],
        thevenin, impedance, load, p.gain.gm, p.gain.i_c / thermal, thermal,
    )

    # products of the two stages taken in phase, the worse case
    emf = 1 / np.sqrt(1 / lna_emf**2 + 1 / gain_emf**2)
    return 10 * np.log10(emf**2 / (8 * Z0) / 1e-3), 10 * np.log10(lna_emf**2 / (8 * Z0) / 1e-3), 10 * np.log10(gain_emf**2 / (8 * Z0) / 1e-3)


# wake-up

def base_time_constants(p):
    """Settling of each base after precharge release: its feed against its capacitance, Cf and Cmu Miller-multiplied."""
    lna, gain = p.lna, p.gain
    load = 1 / lna.collector.g
    miller = 1 + lna.gm * load
    lna_capacitance = lna.c_in.c + lna.c_pi + lna.base.c + (lna.c_mu + lna.c_f) * miller
    lna_tau = lna_capacitance / (lna.base.g + lna.g_pi)
    gain_tau = (gain.c_in.c + gain.base.c) / gain.base.g
    return lna_tau, gain_tau


def release_time(p):
    """Worst request phase: a full period to the first edge, two synchroniser edges, the entry edge and the count."""
    edges = SYNCHRONISER_STAGES + 1 + p.wake.precharge_count
    return edges * CLOCK_PERIOD


def wake_transient(p, times):
    """S21 at 10 GHz against its final value, while the bases settle after release."""
    final = float(np.abs(chain(p, F_CENTRE).s[0, 1, 0]))
    lna_tau, gain_tau = base_time_constants(p)
    start = max(release_time(p), p.wake.t_bias)
    errors = []
    for time in times:
        after = max(time - start, 0.0)
        lna_step = p.wake.offset_lna * np.exp(-after / lna_tau)
        gain_step = p.wake.offset_gain * np.exp(-after / gain_tau)
        scaled = replace(p, scale={"lna_gm": np.exp(lna_step / p.thermal_voltage), "gain_gm": np.exp(gain_step / p.thermal_voltage)})
        errors.append(20 * np.log10(np.abs(chain(scaled, F_CENTRE).s[0, 1, 0]) / final))
    return np.array(errors), start


def wake_ns(p):
    start = max(release_time(p), p.wake.t_bias)
    lna_tau, gain_tau = base_time_constants(p)
    times = start + np.linspace(0, 10 * max(lna_tau, gain_tau), 401)
    errors, _ = wake_transient(p, times)
    outside = np.nonzero(np.abs(errors) >= WAKE_TOLERANCE_DB)[0]
    settled = times[0] if outside.size == 0 else times[min(outside[-1] + 1, times.size - 1)]
    return 1e9 * settled


# figures of the bench

def figures(p, transistors):
    network = chain(p, F_CENTRE)
    s21_db = float(20 * np.log10(np.abs(network.s[0, 1, 0])))
    s11_db = float(20 * np.log10(np.abs(network.s[0, 0, 0])))
    iip3, iip3_lna, iip3_gain = iip3_dbm(p)
    lna_tau, gain_tau = base_time_constants(p)
    return {
        "s21_db": s21_db,
        "s21_transistors_db": transistors["s21_db"],
        "s21_error_db": abs(s21_db - transistors["s21_db"]),
        "s11_db": s11_db,
        "s11_transistors_db": transistors["s11_db"],
        "nf_db": float(noise_figure_db(network)[0]),
        "nf_transistors_db": transistors["nf_db"],
        "iip3_dbm": float(iip3[0]),
        "iip3_lna_dbm": float(iip3_lna[0]),
        "iip3_gain_dbm": float(iip3_gain[0]),
        "wake_ns": float(wake_ns(p)),
        "tau_lna_base_ns": 1e9 * lna_tau,
        "tau_gain_base_ns": 1e9 * gain_tau,
        "r_on_ohm": p.switch.r_on,
        "lna_gm_ms": 1e3 * p.lna.gm,
        "lna_rb_ohm": p.lna.r_b,
        "lna_cpi_ff": 1e15 * p.lna.c_pi,
        "lna_cmu_ff": 1e15 * p.lna.c_mu,
        "lna_rf_ohm": p.lna.r_f,
        "lna_cf_ff": 1e15 * p.lna.c_f,
        "lna_cin_ff": 1e15 * p.lna.c_in.c,
        "gain_gm_ms": 1e3 * p.gain.gm,
        "gain_tau_ps": 1e12 * p.gain.tau,
    }
