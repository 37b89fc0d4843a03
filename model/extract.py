import numpy as np

from model.transfer import BOLTZMANN, CoreParameters, SinkNoise, SinkParameters

# PROBED NODES
# Names as the top-level bench sees them. Every one is a net of the drawn core or of a schematic block, never a device.
NODES = {
    "in": "in",
    "x": "xdut.xcore.x",
    "vo": "xdut.vo",
    "s2": "xdut.xcore.s2",
    "s3": "xdut.xcore.s3",
    "nbf": "xdut.xcore.nbf",
    "sb": "xdut.xcore.sb",
    "sink_gate": "xdut.xservo.gate",
    "sink_source": "xdut.xservo.degen",
    "supply": "xdut.vdd_core",
}

# Gate and source nodes of the two sinks into the input, and the name of the gate line's noise term
SINKS = {
    "Mb": ("nbf", "sb", "bias line"),
    "servo sink": ("sink_gate", "sink_source", "servo path"),
}
NOISE_NODES = ["vo", "nbf", "sb", "sink_gate", "sink_source"]

LOW_FREQUENCY = 10e6  # conductances, above the servo's loop and its input filter
HIGH_FREQUENCY = 300e6  # capacitances, near the bandwidth


class ExtractError(Exception):
    pass


def load_columns(path, columns):
    """ngspice wrdata of at least ten rows and exactly `columns` columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 10:
        raise ExtractError(f"{path}: expected {columns} columns, got {data.shape}")
    return data


def read_complex(path, count):
    """ngspice wrdata of complex vectors: frequency, real and imaginary for each vector."""
    data = load_columns(path, 3 * count)
    return data[:, 0], np.array([data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)])


def read_noise(path, count):
    """ngspice wrdata of noise densities: frequency and value for each, returned squared (per Hz)."""
    data = load_columns(path, 2 * count)
    return data[:, 0], [data[:, 2 * k + 1] ** 2 for k in range(count)]


class Admittance:
    """Impedance matrix among the probed nodes, one frequency a row.

    A 1 A ac current is driven into one node at a time, and every probed node's voltage is written. The
    columns form the impedance matrix, and the inverse of any sub-block of it is the admittance matrix of
    the circuit seen at those nodes, the other nodes left free as they are in use.
    """

    def __init__(self, frequency, impedance, buffer_ratio):
        self.frequency = frequency
        self.impedance = impedance
        self.buffer_ratio = buffer_ratio

    @classmethod
    def from_runs(cls, folder):
        names = list(NODES)
        columns = []
        buffer_ratio = None
        for driven in names:
            frequency, voltages = read_complex(f"{folder}/probe_{driven}.txt", len(names) + 1)
            columns.append(voltages[: len(names)])
            if driven == "vo":
                buffer_ratio = voltages[len(names)] / voltages[names.index("vo")]
        impedance = np.moveaxis(np.stack(columns, axis=1), 2, 0)
        return cls(frequency, impedance, buffer_ratio)

    def at(self, nodes, frequency):
        """Admittance matrix among `nodes` at the nearest probed frequency, as a dict of entries."""
        names = list(NODES)
        index = [names.index(node) for node in nodes]
        row = int(np.argmin(np.abs(self.frequency - frequency)))
        matrix = np.linalg.inv(self.impedance[row][np.ix_(index, index)])
        omega = 2 * np.pi * self.frequency[row]
        return {(a, b): (matrix[i, j].real, matrix[i, j].imag / omega)
                for i, a in enumerate(nodes) for j, b in enumerate(nodes)}

    def between(self, a, b, frequency):
        """Z(a, b) interpolated onto `frequency`."""
        names = list(NODES)
        column = self.impedance[:, names.index(a), names.index(b)]
        return np.interp(frequency, self.frequency, column.real) + 1j * np.interp(frequency, self.frequency, column.imag)

    def referral(self, node, frequency):
        """r = Z(vo, node) / Z(vo, in): the input current that moves vo as 1 A into `node` does."""
        return self.between("vo", node, frequency) / self.between("vo", "in", frequency)


def conductance(table, a, b):
    return table[(a, b)][0]


def capacitance(table, a, b):
    return table[(a, b)][1]


def core_parameters(admittance):
    """Every lumped parameter of eq. 17, with the degenerated booster and M1's gds1 and gmb1.

    The core's filtered supply is held with the other nodes. R1 and R2 share it, and left free at 10 MHz
    its filter couples vo into x by about a fifth of gm3.
    """
    core = admittance.at(["in", "x", "vo", "supply"], LOW_FREQUENCY)
    core_high = admittance.at(["in", "x", "vo", "supply"], HIGH_FREQUENCY)
    booster = admittance.at(["in", "x", "vo", "s2", "s3", "supply"], LOW_FREQUENCY)
    a2_high = admittance.at(["in", "x", "vo", "s2", "s3", "supply"], HIGH_FREQUENCY)

    # M1: drain current gm1 vx - (gm1 + gmb1 + gds1) vin + gds1 vo
    gm1 = conductance(core, "vo", "x")
    gds1 = -conductance(core, "in", "vo")
    gmb1 = -conductance(core, "vo", "in") - gm1 - gds1

    # booster M2, with its source held so that gm2, gmb2 and Rs2 come apart
    gm2 = conductance(booster, "x", "in")
    source_gm2 = -conductance(booster, "x", "s2")
    rs2 = 1 / (conductance(booster, "s2", "s2") - source_gm2)

    # A2 path M3, the same way
    gm3 = conductance(booster, "x", "vo")
    source_gm3 = -conductance(booster, "x", "s3")
    r3 = 1 / (conductance(booster, "s3", "s3") - source_gm3)
    c3 = capacitance(a2_high, "s3", "s3")

    return CoreParameters(
        gm1=gm1, gmb1=gmb1, gds1=gds1,
        cin=capacitance(core_high, "in", "in"),
        gin=conductance(core, "in", "in") - (gm1 + gmb1 + gds1),
        gm2=gm2, gmb2=source_gm2 - gm2, rs2=rs2,
        r2=1 / conductance(core, "x", "x"),
        c2=capacitance(core_high, "x", "x"),
        gm3=gm3, gmb3=source_gm3 - gm3, r3=r3, c3=c3,
        r1=1 / (conductance(core, "vo", "vo") - gds1),
        cl=capacitance(core_high, "vo", "vo"),
        **buffer_parameters(admittance),
    )


def buffer_parameters(admittance):
    """Gain at 10 MHz, and the single pole that gives the buffer's phase at 1 GHz."""
    frequency = admittance.frequency
    ratio = admittance.buffer_ratio
    low = int(np.argmin(np.abs(frequency - LOW_FREQUENCY)))
    high = int(np.argmin(np.abs(frequency - 1e9)))
    gain = float(np.abs(ratio[low]))
    lag = -np.angle(ratio[high])
    if not 0 < lag < np.pi / 2:
        raise ExtractError(f"buffer phase at 1 GHz is {np.degrees(lag):.1f} deg, not a single lagging pole")
    return {"buffer_gain": gain, "buffer_pole_hz": float(frequency[high] / np.tan(lag))}


def sink_parameters(admittance, gate, source):
    """A degenerated sink into the input, from its gate and source nodes."""
    table = admittance.at(["in", gate, source], LOW_FREQUENCY)
    gm = conductance(table, "in", gate)
    gs = -conductance(table, "in", source)
    rs = 1 / (conductance(table, source, source) - gs)
    return SinkParameters(gm=gm, gs=gs, rs=rs)


def sink_noise(admittance, sink, gate, source, temperature, frequency, source_noise, gate_noise):
    """Channel and gate-line noise currents of a sink, from the noise voltages of its source and gate.

    The two voltages come from three independent currents: the channel's from `in` to the source, the
    degeneration resistor's (4kT/Rs) into the source, and the line's into the gate. The resistor's is
    known, so the other two follow at each frequency. The channel's is then fitted as thermal + Kf / f.
    What reaches the two nodes from the rest of the circuit is small beside these and is left out.
    """
    def gain(a, b, c=None):
        z = admittance.between(a, b, frequency)
        return np.abs(z if c is None else z - admittance.between(a, c, frequency)) ** 2

    resistor = 4 * BOLTZMANN * temperature / sink.rs
    gains = np.array([[gain(source, source, "in"), gain(source, gate)],
                      [gain(gate, source, "in"), gain(gate, gate)]])
    measured = np.array([source_noise - gain(source, source) * resistor,
                         gate_noise - gain(gate, source) * resistor])
    channel, line = np.linalg.solve(np.moveaxis(gains, 2, 0), measured.T[..., None])[..., 0].T

    basis = np.column_stack([np.ones_like(frequency), 1 / np.asarray(frequency)])
    thermal, flicker = np.linalg.lstsq(basis, channel, rcond=None)[0]
    if thermal <= 0 or flicker < 0:
        raise ExtractError(f"channel noise at {source} fits as {thermal:.3g} + {flicker:.3g} / f")
    return SinkNoise(thermal=float(thermal), flicker=float(flicker), line_frequency=np.asarray(frequency), line=line)
