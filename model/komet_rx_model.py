"""Receive chain of Komet-Rx as equations.

Each block is its textbook equivalent circuit: the switch as on-resistance between two
off-capacitances, the coils as L with their series loss, the lna as a hybrid-pi device with
base resistance, emitter coil, feedback Rf and Cf, Cmu, base feed and load, and the gain stage
as a degenerated junction whose collector current reaches the choke through the cascode. The
element values come from block runs at one corner (Parameters.from_runs). The chain is the
cascade of the blocks' two-ports, noise included, in scikit-rf. The intercept is solved on
the whole chain as one nodal circuit, with each junction's exponential expanded to third order.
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
TONE_SPACING = 10e6
LOW_BAND = 100e6
CLOCK_PERIOD = 4e-9
SYNCHRONISER_STAGES = 2
WAKE_TOLERANCE_DB = 1.0
RTL = Path(__file__).resolve().parents[1] / "rtl" / "komet_rx_seq.sv"


class ModelError(Exception):
    pass


@dataclass
class Shunt:
    """G + jwC, an element to ground or between two nodes.

    A node's bias feed and decoupling are not G + jwC from 10 GHz down to the tones'
    difference, so a shunt may carry its own figure from the low-frequency run, which it
    gives below LOW_BAND.
    """

    g: float
    c: float
    low: object = None

    @classmethod
    def measured(cls, y, omega):
        return cls(float(y.real), float(y.imag / omega))

    def y(self, omega):
        value = self.g + 1j * omega * self.c
        if self.low is None:
            return value
        return np.where(np.asarray(omega) < 2 * np.pi * LOW_BAND, self.low.g + 1j * omega * self.low.c, value)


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
    knee: float = np.inf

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
    feed: Shunt = None
    r_e: float = 0.0
    c_pi: float = 0.0
    alpha: complex = 1.0
    knee: float = np.inf

    def cascode(self, omega):
        """Share of the junction's collector current that reaches d2, one pole through the 10 GHz figure."""
        return 1 / (1 + (1 / self.alpha - 1) * omega / (2 * np.pi * F_CENTRE))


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
    ideality: float = 1.0
    scale: dict = field(default_factory=dict)

    @property
    def thermal_voltage(self):
        return BOLTZMANN * self.kelvin / CHARGE

    @property
    def junction_voltage(self):
        """n VT of the collector current's exponential."""
        return self.ideality * self.thermal_voltage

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
        hbt = measured["hbt"]
        ideality = float(hbt["ideality"])
        if not 0.9 < ideality < 1.5 or not hbt["knee_per_unit"] > 0:
            raise ModelError(f"hbt card with ideality {ideality} and knee {hbt['knee_per_unit']} A a unit")
        lna.knee = hbt["knee_per_unit"] * units["lna"]
        gain.knee = hbt["knee_per_unit"] * units["gain_stage"]
        thermal *= ideality
        emitter = [complex(*value) for value in measured["gain_emitter"]]
        if len(emitter) != len(frequencies):
            raise ModelError(f"gain stage emitter probe at {len(emitter)} frequencies, not {len(frequencies)}")
        # the kit's VBIC card puts most of C_pi in the emitter junction's depletion at these
        # densities, so C_pi, like re, scales with the emitter units
        units_ratio = units["lna"] / units["gain_stage"]
        c_pi = lna.c_pi * junction_gm(lna.i_c, lna.knee, thermal) / lna.gm / units_ratio
        gain_junction(gain, emitter[low].real, lna_emitter_resistance(lna, thermal) * units_ratio, c_pi, omega, thermal)

        # the low-frequency run's rows, for the tones' difference
        omega_low = 2 * np.pi * frequencies[low]
        lna_low = lna_from_rows(*matrix("lna", low), omega_low)
        for name in ("b1", "base", "emitter", "collector"):
            getattr(lna, name).low = getattr(lna_low, name)
        gain_low = gain_from_ports(*matrix("gain", low), omega_low)
        for name in ("i2", "drain", "out"):
            getattr(gain, name).low = getattr(gain_low, name)
        gm_gain = junction_gm(gain.i_c, gain.knee, thermal)
        _, base_current = degenerated_junction(gm_gain / gain.beta + 1j * omega_low * gain.c_pi, gm_gain, gain.r_b, gain.r_e)
        gain.feed.low = Shunt.measured(gain_low.base.y(omega_low) - base_current, omega_low)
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
            ideality=ideality,
        )
        for name, value in (("lna gm", lna.gm), ("lna rb", lna.r_b), ("lna cpi", lna.c_pi), ("lna rf", lna.r_f),
                            ("lna cf", lna.c_f), ("gain gm", gain.gm), ("switch r_on", parameters.switch.r_on),
                            ("lna ic", lna.i_c), ("gain ic", gain.i_c), ("gain re", gain.r_e), ("gain cpi", gain.c_pi)):
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value:.4g} from the block runs, which the equations can't hold")
        if junction_gm(lna.i_c, lna.knee, thermal) < lna.gm * 0.5:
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


def lna_from_rows(y, port, omega):
    """The lna's node rows alone, for a run where the device's elements can't be split."""
    row = y.sum(axis=1)
    return Lna(
        c_in=None, b1=Shunt.measured(row[port["b1"]], omega), base=Shunt.measured(row[port["base"]], omega),
        c_mu=0.0, r_f=0.0, c_f=0.0, r_b=0.0, g_pi=0.0, c_pi=0.0, gm=0.0, output=None,
        emitter=Shunt.measured(row[port["e1"]], omega), collector=Shunt.measured(row[port["o1"]], omega), i_c=0.0,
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


def junction_gm(i_c, knee, thermal):
    """Small-signal gm of a junction at i_c below its high-injection knee, thermal being n VT."""
    return i_c * (1 + i_c / knee) / (thermal * (1 + 2 * i_c / knee))


def lna_emitter_resistance(lna, thermal):
    """The device's own emitter resistance, from gm against Ic/VT.

    Through a series re the junction's gm_d reads gm = gm_d/(1 + re (gm_d + y_j)), with
    y_j/gm_d = y_pi/gm, so re = (gm_d - gm)/(gm_d (gm + g_pi)). thermal is n VT.
    """
    gm_d = junction_gm(lna.i_c, lna.knee, thermal)
    return max((gm_d - lna.gm) / (gm_d * (lna.gm + lna.g_pi)), 0.0)


def degenerated_junction(y_j, gm_d, r_b, r_e):
    """Junction voltage and base current for 1 V at the outer base, output held at ground."""
    circuit = Nodal(["outer", "base", "emitter"], np.zeros(1))
    circuit.admittance("outer", None, 1e6)
    circuit.admittance("outer", "base", 1 / r_b)
    circuit.admittance("base", "emitter", y_j)
    circuit.admittance("emitter", None, 1 / r_e)
    circuit.transconductance(None, "emitter", "base", "emitter", gm_d)
    drive = np.zeros((1, 3), complex)
    drive[0, 0] = 1e6
    v = circuit.solve(drive)[0]
    return v[1] - v[2], (v[0] - v[1]) / r_b


def gain_junction(gain, emitter_low, r_inner, c_pi, omega, thermal):
    """The gain stage's junction, emitter resistance and cascode share.

    With 1 V at b2 and the other ports at ground the outer emitter swings k at the low
    frequency, where the junction takes (1 - k)/(1 + gm_d re) of it behind the device's own re,
    so the drawn resistor is Re = k/(gm_d v_j) and the loop gain T = gm_d (re + Re). The feed is the base node's admittance less the
    device's own input, and the cascode's share is the measured forward admittance over gm_d
    times the junction's swing.
    """
    gm_d = junction_gm(gain.i_c, gain.knee, thermal)
    g_pi = gm_d / gain.beta
    if not 0 < emitter_low < 1:
        raise ModelError(f"gain stage emitter follows its base by {emitter_low:.4g} at the low frequency")
    swing_low = (1 - emitter_low) / (1 + (gm_d + g_pi) * r_inner + gain.r_b * g_pi)
    r_e = r_inner + emitter_low / ((gm_d + g_pi) * swing_low)
    swing, base_current = degenerated_junction(g_pi + 1j * omega * c_pi, gm_d, gain.r_b, r_e)
    forward = gain.gm / (1 + 1j * omega * gain.tau)
    gain.r_e = float(r_e)
    gain.c_pi = float(c_pi)
    gain.alpha = complex(forward / (gm_d * swing))
    gain.feed = Shunt.measured(gain.base.y(omega) - base_current, omega)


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
        self.noise_vector(self.injection(first, second), density)

    def noise_vector(self, vector, density):
        """A noise current spread over the nodes as the injection vector says."""
        vector = np.broadcast_to(vector, (self.omega.size, len(self.index)))
        self.sources.append((vector, np.broadcast_to(density, self.omega.shape)))

    def junction(self, junction, gm):
        """The junction's collector current gm v(base, emitter), placed as its injection says."""
        vector = junction.injection(self, self.omega)
        control = junction.swing(self, np.eye(len(self.index)))
        self.y -= np.broadcast_to(gm, self.omega.shape)[:, None, None] * vector[:, :, None] * control[None, None, :]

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
        for vector, density in self.sources:
            inner_part = np.linalg.solve(y_ii, vector[:, inner][..., None])
            short = (y_pi @ inner_part)[..., 0] - vector[:, ports]
            correlation += density[:, None, None] * short[:, :, None] * short[:, None, :].conj()
        return y_two, correlation


@dataclass
class Junction:
    """An exponential junction of a nodal circuit: i_c = Is exp(v/VT) from collector to emitter.

    share(omega) is the part of the collector current that reaches the collector node (one
    for a plain collector, the cascode's transfer for the gain stage); the base current i_c/beta
    flows from base to emitter.
    """

    base: str
    emitter: str
    collector: str
    i_c: float
    beta: float
    share: object = None
    ideality: float = 1.0
    knee: float = np.inf

    def injection(self, circuit, omega):
        """Injection vectors (frequency, node) of 1 A of collector current and its base current."""
        omega = np.atleast_1d(omega)
        share = np.ones(omega.shape, complex) if self.share is None else self.share(omega)
        vector = np.zeros((omega.size, len(circuit.index)), complex)
        vector[:, circuit.index[self.collector]] -= share
        if self.emitter is not None:
            vector[:, circuit.index[self.emitter]] += 1 + 1 / self.beta
        vector[:, circuit.index[self.base]] -= 1 / self.beta
        return vector

    def swing(self, circuit, voltages):
        """v(base, emitter) from node voltages (..., node)."""
        swing = voltages[..., circuit.index[self.base]]
        if self.emitter is not None:
            swing = swing - voltages[..., circuit.index[self.emitter]]
        return swing

    def coefficients(self, thermal):
        """g1, g2 and g3 of i_c = g1 v + g2 v^2 + g3 v^3 about the operating point.

        Above the high-injection knee Ik the kit's junction gives i_c = Ik (s - 1)/2 with
        s = sqrt(1 + 4u/Ik) and u = Is exp(v/(n VT)). In x = v/(n VT) its derivatives are
        u/s, u/s - 2u^2/(Ik s^3) and u/s - 6u^2/(Ik s^3) + 12u^3/(Ik^2 s^5), with s = 1 + 2 i_c/Ik.
        """
        scale = self.ideality * thermal
        s = 1 + 2 * self.i_c / self.knee
        u = self.i_c * (1 + self.i_c / self.knee)
        first = u / s
        second = u / s - 2 * u**2 / (self.knee * s**3)
        third = u / s - 6 * u**2 / (self.knee * s**3) + 12 * u**3 / (self.knee**2 * s**5)
        return first / scale, second / (2 * scale**2), third / (6 * scale**3)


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

LNA_NODES = ["b1", "base", "bi", "ei", "e1", "o1"]
GAIN_NODES = ["i2", "b2", "bj", "ej", "d2", "out"]


def lna_junction(p):
    lna = p.lna
    ratio = p.scale.get("lna_gm", 1.0)
    return Junction("bi", "ei", "o1", ratio * lna.i_c, lna.gm / lna.g_pi, ideality=p.ideality, knee=lna.knee)


def gain_junction_of(p, names=None):
    gain = p.gain
    ratio = p.scale.get("gain_gm", 1.0)
    names = names or {}
    return Junction(
        names.get("bj", "bj"), names.get("ej", "ej"), names.get("d2", "d2"), ratio * gain.i_c, gain.beta, gain.cascode,
        ideality=p.ideality, knee=gain.knee,
    )


def lna_nodal(p, omega, circuit=None):
    """The lna: hybrid-pi device with its own emitter resistance, feedback, load and emitter coil.

    The junction carries its own gm_d, near Ic/VT, so its C_pi is the measured one scaled by gm_d/gm,
    and re between ei and e1 brings the outside gm back to the measured one.
    """
    lna, kelvin = p.lna, p.kelvin
    circuit = circuit or Nodal(LNA_NODES, omega)
    junction = lna_junction(p)
    gm_d, _, _ = junction.coefficients(p.thermal_voltage)
    circuit.thermal("b1", "base", lna.c_in.y(omega), kelvin)
    circuit.thermal("b1", None, lna.b1.y(omega), kelvin)
    circuit.thermal("base", None, lna.base.y(omega), kelvin)
    circuit.thermal("base", "o1", lna.feedback(omega), kelvin)
    circuit.thermal("base", "bi", 1 / lna.r_b, kelvin)
    circuit.admittance("bi", "ei", 1j * omega * lna.c_pi * junction_gm(lna.i_c, lna.knee, p.junction_voltage) / lna.gm)
    circuit.junction(junction, gm_d)
    circuit.thermal("ei", "e1", 1 / max(lna_emitter_resistance(lna, p.junction_voltage), 1e-3), kelvin)
    circuit.admittance("o1", "e1", lna.output.y(omega))
    circuit.thermal("e1", None, lna.emitter.y(omega) + 1 / p.emitter_coil.z(omega), kelvin)
    circuit.thermal("o1", None, lna.collector.y(omega), kelvin)

    # shot noise of base and collector
    circuit.noise("bi", "ei", 2 * CHARGE * junction.i_c / junction.beta)
    circuit.noise("o1", "ei", 2 * CHARGE * junction.i_c)
    return circuit


def gain_nodal(p, omega, circuit=None, names=None):
    """The gain stage: base feed, base resistance, junction over Re, cascode into the choke."""
    gain, kelvin = p.gain, p.kelvin
    names = names or {}
    node = {name: names.get(name, name) for name in GAIN_NODES}
    circuit = circuit or Nodal(GAIN_NODES, omega)
    junction = gain_junction_of(p, node)
    gm_d, _, _ = junction.coefficients(p.thermal_voltage)
    circuit.thermal(node["i2"], node["b2"], gain.c_in.y(omega), kelvin)
    circuit.thermal(node["i2"], None, gain.i2.y(omega), kelvin)
    circuit.thermal(node["b2"], None, gain.feed.y(omega), kelvin)
    circuit.thermal(node["b2"], node["bj"], 1 / gain.r_b, kelvin)
    circuit.admittance(node["bj"], node["ej"], 1j * omega * gain.c_pi)
    circuit.junction(junction, gm_d)
    circuit.thermal(node["ej"], None, 1 / gain.r_e, kelvin)
    circuit.admittance(node["b2"], node["d2"], gain.reverse.y(omega))
    circuit.thermal(node["d2"], None, gain.drain.y(omega) + 1 / p.choke.z(omega), kelvin)
    circuit.thermal(node["d2"], node["out"], gain.c_out.y(omega), kelvin)
    circuit.thermal(node["out"], None, gain.out.y(omega), kelvin)

    # shot noise of base and collector, the collector's through the cascode
    circuit.noise(node["bj"], node["ej"], 2 * CHARGE * junction.i_c / junction.beta)
    collector = junction.injection(circuit, omega)
    collector[:, circuit.index[node["bj"]]] = 0
    collector[:, circuit.index[node["ej"]]] = 1
    circuit.noise_vector(collector, 2 * CHARGE * junction.i_c)
    return circuit


def blocks(p, frequencies):
    """The chain's two-ports, antenna to output."""
    frequency = skrf.Frequency.from_f(np.atleast_1d(frequencies), unit="Hz")
    omega = 2 * np.pi * frequency.f
    kelvin = p.kelvin
    switch = p.switch
    lna = from_admittance(frequency, *lna_nodal(p, omega).two_port("b1", "o1"))
    gain = from_admittance(frequency, *gain_nodal(p, omega).two_port("i2", "out"))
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

CHAIN_NODES = ["ant", "rx", "b1", "base", "bi", "ei", "e1", "o1", "b2", "bj", "ej", "d2", "out"]


def chain_nodal(p, omega):
    """The chain from the antenna's 50 ohm source to the 50 ohm load as one nodal circuit."""
    switch, kelvin = p.switch, p.kelvin
    circuit = Nodal(CHAIN_NODES, omega)
    circuit.admittance("ant", None, 1 / Z0)
    circuit.thermal("ant", None, switch.pad.y(omega) + switch.off_ant.y(omega), kelvin)
    circuit.thermal("ant", "rx", 1 / switch.r_on, kelvin)
    circuit.thermal("rx", None, switch.off_rx.y(omega), kelvin)
    circuit.thermal("rx", "b1", 1 / p.base_coil.z(omega), kelvin)
    lna_nodal(p, omega, circuit)
    gain_nodal(p, omega, circuit, names={"i2": "o1"})
    circuit.admittance("out", None, 1 / Z0)
    return circuit


def third_order(circuit, junctions, drive, out, thermal):
    """Output at one tone and at one third-order product, for 1 V of EMF in each of two tones.

    The circuit is solved at the tones (index 0), at their difference (1) and at their sum (2).
    Each junction's tone v makes second-order currents g2 |v|^2 at the difference and g2 v^2/2
    at the sum, which the circuit turns into second-order swings v_d and v_s at every junction.
    The product at 2f1 - f2 is then the current (3/4) g3 v^2 v* + g2 (v v_d* + v* v_s) of each
    junction, and at 2f2 - f1 the same with v_d, all solved together, so every junction's product
    reaches the output with its phase. The larger of the two products is returned.
    """
    tone = circuit.solve(drive[None, :])[0]
    vectors = [junction.injection(circuit, circuit.omega) for junction in junctions]
    swings = [junction.swing(circuit, tone) for junction in junctions]
    difference = np.zeros(len(circuit.index), complex)
    total = np.zeros(len(circuit.index), complex)
    for junction, vector, v in zip(junctions, vectors, swings):
        _, g2, _ = junction.coefficients(thermal)
        difference += g2 * abs(v) ** 2 * vector[1]
        total += g2 * v**2 / 2 * vector[2]
    second = np.linalg.solve(circuit.y[1:], np.stack([difference, total])[..., None])[..., 0]
    products = np.zeros((2, len(circuit.index)), complex)
    for junction, vector, v in zip(junctions, vectors, swings):
        _, g2, g3 = junction.coefficients(thermal)
        difference, total = junction.swing(circuit, second[0]), junction.swing(circuit, second[1])
        cubic = 0.75 * g3 * v**2 * np.conj(v)
        products[0] += (cubic + g2 * (v * np.conj(difference) + np.conj(v) * total)) * vector[0]
        products[1] += (cubic + g2 * (v * difference + np.conj(v) * total)) * vector[0]
    out_products = np.linalg.solve(circuit.y[0], products[..., None])[:, circuit.index[out], 0]
    return tone[circuit.index[out]], out_products[np.argmax(np.abs(out_products))]


def intercept_emf(fundamental, product):
    """Peak EMF of each tone at which the product reaches the fundamental: both scale as E and E^3."""
    return np.sqrt(np.abs(fundamental) / np.abs(product))


def available_dbm(emf):
    return 10 * np.log10(emf**2 / (8 * Z0) / 1e-3)


def iip3_dbm(p, frequency=F_CENTRE):
    """Input intercept, available power of each tone at the antenna: the chain, the lna alone and the gain stage alone."""
    omega = 2 * np.pi * np.array([frequency, TONE_SPACING, 2 * frequency])
    circuit = chain_nodal(p, omega)
    drive = circuit.injection(None, "ant") / Z0
    lna = lna_junction(p)
    gain = gain_junction_of(p, {"i2": "o1"})
    figures = []
    for junctions in ([lna, gain], [lna], [gain]):
        figures.append(float(available_dbm(intercept_emf(*third_order(circuit, junctions, drive, "out", p.thermal_voltage)))))
    return tuple(figures)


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
        "iip3_dbm": iip3,
        "iip3_lna_dbm": iip3_lna,
        "iip3_gain_dbm": iip3_gain,
        "gain_loop": float(junction_gm(p.gain.i_c, p.gain.knee, p.junction_voltage) * p.gain.r_e),
        "gain_re_ohm": p.gain.r_e,
        "gain_cpi_ff": 1e15 * p.gain.c_pi,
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
