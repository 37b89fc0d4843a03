from dataclasses import dataclass

import control
import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class CoreParameters:
    # M1, common gate
    gm1: float
    gmb1: float
    gds1: float
    # input node: every block's load and the photodiode, and what else conducts there
    cin: float
    gin: float
    # A1, booster M2 with its source degeneration Rs2, load R2 and node X
    gm2: float
    gmb2: float  # with gds2, as the source sees it
    rs2: float
    r2: float  # R2 with M2's and M3's output resistance
    c2: float
    # A2, negative-RC path M3 with R3 parallel C3
    gm3: float
    gmb3: float
    r3: float
    c3: float
    # output node vo: R1, and every block's load
    r1: float
    cl: float
    # buffer to out
    buffer_gain: float
    buffer_pole_hz: float


@dataclass
class SinkParameters:
    """A degenerated nfet current sink into the input (Mb, or the servo's sink)."""
    gm: float
    gs: float  # gm + gmb + gds, as the source sees it
    rs: float


# BOOSTER AND NEGATIVE-RC PATH (eq. 4)
def booster_gain(p):
    """a1 with the source degeneration: gm2 R2 / (1 + (gm2 + gmb2) Rs2)."""
    return p.gm2 * p.r2 / (1 + (p.gm2 + p.gmb2) * p.rs2)


def a2_gain(p):
    return p.gm3 * p.r2 / (1 + (p.gm3 + p.gmb3) * p.r3)


def omega_p1_prime(p):
    return 1 / (p.r2 * p.c2)


def omega_z1_prime(p):
    return 1 / (p.r3 * p.c3)


def omega_p2_prime(p):
    """The A2 stage's pole, which is the transimpedance zero of eq. 8."""
    return (1 + (p.gm3 + p.gmb3) * p.r3) / (p.r3 * p.c3)


def a2_transconductance(p, s):
    """M3's drain current per volt on vo, with C3 shorting R3 at high frequency."""
    return p.gm3 * (1 + s / omega_z1_prime(p)) / ((1 + (p.gm3 + p.gmb3) * p.r3) * (1 + s / omega_p2_prime(p)))


# TRANSFER FUNCTION (eq. 17)
def feedback_paths(p, s):
    """Node X's move per volt on in (A1) and per volt on vo (A2), each through R2 against C2."""
    load = p.r2 / (1 + s / omega_p1_prime(p))
    return booster_gain(p) / p.r2 * load, a2_transconductance(p, s) * load


def core_transimpedance(p, s):
    """vo / iin of the core.

    Equation numbers here and below are those of "Low-Noise Modified-RGC Transimpedance Amplifier With
    Bandwidth Enhancement Using an Intrinsic Negative-RC Network" (IEEE Access). With gds1 = gmb1 = gin = 0
    this is its eq. 17. M1's drain current is gm1 (vx - vin) - gmb1 vin + gds1 (vo - vin),
    and node X moves by -(A1 vin + A2 vo). `s` may be an array or a python-control variable.
    """
    g1 = p.gm1 + p.gmb1 + p.gds1
    a1_path, a2_path = feedback_paths(p, s)
    y_out = 1 / p.r1 + s * p.cl
    y_in = s * p.cin + p.gin
    return (p.gm1 * a1_path + g1) / (y_in * (y_out + p.gds1 - p.gm1 * a2_path) + y_out * (p.gm1 * a1_path + g1))


def buffer_response(p, s):
    return p.buffer_gain / (1 + s / (2 * np.pi * p.buffer_pole_hz))


def transimpedance(p, s):
    """vout / iin at the buffer output."""
    return core_transimpedance(p, s) * buffer_response(p, s)


def booster_ratio(p, s):
    """v(x) / v(in) with both feedback paths, the quantity the ac bench prints as a1_10mhz."""
    g1 = p.gm1 + p.gmb1 + p.gds1
    a1_path, a2_path = feedback_paths(p, s)
    vo_per_vin = (p.gm1 * a1_path + g1) / (1 / p.r1 + s * p.cl + p.gds1 - p.gm1 * a2_path)
    return -(a1_path + a2_path * vo_per_vin)


def with_input_capacitance(p, cin):
    return CoreParameters(**{**p.__dict__, "cin": cin})


def as_system(p):
    """The transimpedance as a python-control transfer function, for its poles, zeros and step response."""
    return control.minreal(transimpedance(p, control.tf("s")), verbose=False)


def bandwidth_hz(frequency, response):
    """Upper -3 dB frequency against the 10 MHz level, read from a sampled response."""
    magnitude = 20 * np.log10(np.abs(response))
    reference = np.interp(10e6, frequency, magnitude)
    above = np.nonzero(magnitude > reference - 3)[0]
    if len(above) == 0 or above[-1] + 1 >= len(frequency):
        raise ValueError("no -3 dB point inside the frequency range")
    k = above[-1]
    return float(np.interp(reference - 3, [magnitude[k + 1], magnitude[k]], [frequency[k + 1], frequency[k]]))


def peaking_db(frequency, response):
    """Largest rise of the magnitude over its 10 MHz value, over the whole record."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    if len(frequency) == 0 or not frequency[0] <= 10e6 <= frequency[-1]:
        raise ValueError("the record does not span 10 MHz")
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the record holds a value that is not finite")
    return float(np.max(magnitude) - np.interp(10e6, frequency, magnitude))


def pad_ratio_r1_sensitivity(p, frequency, photodiode_f, step=0.05):
    """d ln(pad-only bandwidth over photodiode bandwidth) / d ln R1, the wafer test's conversion slope."""
    s = 2j * np.pi * frequency

    def ratio(scale):
        scaled = CoreParameters(**{**p.__dict__, "r1": p.r1 * scale})
        pad = with_input_capacitance(scaled, scaled.cin - photodiode_f)
        return bandwidth_hz(frequency, transimpedance(pad, s)) / bandwidth_hz(frequency, transimpedance(scaled, s))

    return float(np.log(ratio(1 + step) / ratio(1 - step)) / np.log((1 + step) / (1 - step)))


# POLE-ZERO PLACEMENT (eqs. 8 to 10)
def degeneration_zero(p):
    """omega_Z1 of eq. 8."""
    return omega_p2_prime(p)


def first_pole(p):
    """The first pole of eq. 9 that the degeneration zero is placed on.

    This is eq. 9 without its own 1 / omega_Z1 term: the pole that A2's zero must cancel.
    """
    a1 = booster_gain(p)
    return 1 / (p.r1 * p.cl - p.cin / (1 + a1) * (p.r1 * a2_gain(p) - 1 / p.gm1))


def rhp_bound(p):
    """gm3 R2 at which eq. 10's pole crosses into the right half plane."""
    return (1 + booster_gain(p)) * p.cl / p.cin + 1 / (p.gm1 * p.r1)


# INPUT-REFERRED NOISE (eq. 12)
def node_matrix(p, s):
    """Nodal admittance of the lumped core at (in, x, vo): its solution for a current into `in` is eq. 17."""
    s = np.atleast_1d(s)
    g1 = p.gm1 + p.gmb1 + p.gds1
    booster_gm = booster_gain(p) / p.r2
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0] = np.stack([s * p.cin + p.gin + g1, -p.gm1 * np.ones_like(s), -p.gds1 * np.ones_like(s)], axis=1)
    matrix[:, 1] = np.stack([booster_gm * np.ones_like(s), 1 / p.r2 + s * p.c2, a2_transconductance(p, s)], axis=1)
    matrix[:, 2] = np.stack([-g1 * np.ones_like(s), p.gm1 * np.ones_like(s), 1 / p.r1 + p.gds1 + s * p.cl], axis=1)
    return matrix


def degenerated_noise(gm, gs, rs, gamma, temperature):
    """Drain current noise of a degenerated device in A^2/Hz, its resistor included."""
    kt4 = 4 * BOLTZMANN * temperature
    loop = gs * rs
    return (kt4 * gamma * gm + loop**2 * kt4 / rs) / (1 + loop) ** 2


def input_noise_density(p, temperature, frequency, gamma_short=1.0, gamma_long=2 / 3):
    """Input-referred current noise in A^2/Hz of each core source, by name.

    Each source is a current between two nodes of the lumped core, carried to vo through the nodal
    matrix and back to the input through eq. 17. The booster's sources sit at node X, so across Cin
    they rise with frequency.
    """
    s = 2j * np.pi * np.asarray(frequency)
    kt4 = 4 * BOLTZMANN * temperature
    impedance = np.linalg.inv(node_matrix(p, s))
    to_output = {"in": impedance[:, 2, 0], "x": impedance[:, 2, 1], "vo": impedance[:, 2, 2]}
    gain = to_output["in"]

    def referred(transfer):
        return np.abs(transfer / gain) ** 2

    return {
        "R1": kt4 / p.r1 * referred(to_output["vo"]),
        "M1": kt4 * gamma_short * p.gm1 * referred(to_output["in"] - to_output["vo"]),
        "R2": kt4 / p.r2 * referred(to_output["x"]),
        "M2 and Rs2": degenerated_noise(p.gm2, p.gm2 + p.gmb2, p.rs2, gamma_short, temperature) * referred(to_output["x"]),
        "M3 and R3": degenerated_noise(p.gm3, p.gm3 + p.gmb3, p.r3, gamma_long, temperature) * referred(to_output["x"]),
    }


# SINK, GATE-LINE AND BUFFER NOISE
@dataclass
class SinkNoise:
    """Noise currents of a sink into the input, measured at its source and gate nodes."""
    thermal: float  # channel, 4kT gamma gm, A^2/Hz
    flicker: float  # channel, Kf / f at 1 Hz, A^2
    line_frequency: np.ndarray
    line: np.ndarray  # A^2/Hz that the gate line injects into the gate node


def sink_noise_density(sink, noise, source_referral, gate_referral, temperature, frequency):
    """Input-referred channel, flicker and gate-line noise of a degenerated sink, in A^2/Hz.

    A current injected at node n reaches the input as r_n = Z(vo, n) / Z(vo, in). The channel's current
    flows from the input to the source, so it refers as 1 - r_source, and the resistor's (4kT/Rs) as
    r_source. At low frequency these are the 1 / (1 + gs Rs) and gs Rs / (1 + gs Rs) of a degenerated
    device. Above a few tens of MHz the source capacitance bypasses Rs, and the channel noise rises.
    """
    kt4 = 4 * BOLTZMANN * temperature
    channel = np.abs(1 - source_referral) ** 2
    thermal = noise.thermal * channel + kt4 / sink.rs * np.abs(source_referral) ** 2
    flicker = noise.flicker / np.asarray(frequency) * channel
    line = np.interp(frequency, noise.line_frequency, noise.line) * np.abs(gate_referral) ** 2
    return thermal, flicker, line


def buffer_noise_density(p, frequency, out_noise, vo_noise):
    """The buffer's own noise at out (out's less its copy of vo's), referred to the input through Zt."""
    s = 2j * np.pi * np.asarray(frequency)
    own = out_noise - np.abs(buffer_response(p, s)) ** 2 * vo_noise
    return own / np.abs(transimpedance(p, s)) ** 2


def rms_density(frequency, density):
    """rms of a noise density over the frequency span, as the noise bench integrates it."""
    return float(np.sqrt(np.trapezoid(density, frequency) / (frequency[-1] - frequency[0])))
