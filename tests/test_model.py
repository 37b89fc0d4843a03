import numpy as np
import pytest

from model import extract, transfer

NAMES = list(extract.NODES)


def nominal():
    return transfer.CoreParameters(
        gm1=3.8e-3, gmb1=0.27e-3, gds1=0.26e-3, cin=2.8e-12, gin=14e-6,
        gm2=6.2e-3, gmb2=1.0e-3, rs2=139.0, r2=1150.0, c2=100e-15,
        gm3=41e-6, gmb3=9e-6, r3=24e3, c3=25e-15,
        r1=2200.0, cl=60e-15, buffer_gain=0.87, buffer_pole_hz=5e9,
    )


def reference_eq17(p, s):
    """The reference's eq. 17 as printed, with a1 and the A2 constants of the degenerated stages."""
    a1 = transfer.booster_gain(p)
    a2 = transfer.a2_gain(p)
    wp1 = transfer.omega_p1_prime(p)
    wp2 = transfer.omega_p2_prime(p)
    wz1 = transfer.omega_z1_prime(p)
    numerator = p.gm1 * p.r1 * (1 + a1 + s / wp1) * (1 + s / wp2)
    denominator = ((1 + s * p.r1 * p.cl) * (1 + s / wp2) * (s * p.cin * (1 + s / wp1) + p.gm1 * (1 + a1 + s / wp1))
                   - s * p.cin * p.gm1 * p.r1 * a2 * (1 + s / wz1))
    return numerator / denominator


def ideal_m1(p):
    return transfer.CoreParameters(**{**p.__dict__, "gmb1": 0.0, "gds1": 0.0, "gin": 0.0})


def test_core_transimpedance_is_eq17_with_an_ideal_m1():
    p = ideal_m1(nominal())
    s = 2j * np.pi * np.logspace(6, 10, 50)
    assert np.allclose(transfer.core_transimpedance(p, s), reference_eq17(p, s), rtol=1e-9)


def test_node_matrix_solves_to_the_closed_form():
    p = nominal()
    s = 2j * np.pi * np.logspace(6, 10, 50)
    solved = np.linalg.inv(transfer.node_matrix(p, s))[:, 2, 0]
    assert np.allclose(solved, transfer.core_transimpedance(p, s), rtol=1e-9)


def test_low_frequency_gain_is_near_r1():
    p = nominal()
    z = abs(transfer.core_transimpedance(p, 2j * np.pi * 1e3))
    assert z == pytest.approx(p.r1, rel=0.02)


def test_output_conductance_of_m1_moves_the_bandwidth():
    frequency = np.logspace(6, 10.3, 4000)
    s = 2j * np.pi * frequency
    with_m1 = transfer.bandwidth_hz(frequency, transfer.transimpedance(nominal(), s))
    without = transfer.bandwidth_hz(frequency, transfer.transimpedance(ideal_m1(nominal()), s))
    assert abs(without / with_m1 - 1) > 0.03


def test_degenerated_booster_gain():
    p = nominal()
    assert transfer.booster_gain(p) == pytest.approx(6.2e-3 * 1150 / (1 + 7.2e-3 * 139))


def test_one_pole_bandwidth_is_read_exactly():
    frequency = np.logspace(6, 10, 20001)
    response = 1 / (1 + 1j * frequency / 300e6)
    assert transfer.bandwidth_hz(frequency, response) == pytest.approx(300e6, rel=2e-3)


def test_bandwidth_halves_with_the_pole():
    frequency = np.logspace(6, 10, 20001)
    fast = transfer.bandwidth_hz(frequency, 1 / (1 + 1j * frequency / 600e6))
    slow = transfer.bandwidth_hz(frequency, 1 / (1 + 1j * frequency / 300e6))
    assert fast / slow == pytest.approx(2, rel=2e-3)


def test_response_without_a_corner_fails():
    frequency = np.logspace(6, 8, 100)
    with pytest.raises(ValueError):
        transfer.bandwidth_hz(frequency, 1 / (1 + 1j * frequency / 1e9))


def second_order(frequency, corner, q, high_pass=False):
    x = 1j * frequency / corner
    return (x * x if high_pass else 1) / (1 + x / q + x * x)


def test_peaking_of_a_known_resonance():
    frequency = np.logspace(3, 10, 70001)
    # Q = 1 peaks at Q / sqrt(1 - 1 / (4 Q^2)), 1.249 dB
    response = second_order(frequency, 1e9, 1.0)
    assert transfer.peaking_db(frequency, response) == pytest.approx(1.249, abs=0.005)
    assert transfer.peaking_db(frequency, second_order(frequency, 1e9, 0.5)) == pytest.approx(0.0, abs=1e-3)


def test_peaking_below_1mhz_counts():
    frequency = np.logspace(3, 10, 70001)
    response = second_order(frequency, 300e3, 1.0, high_pass=True)
    assert transfer.peaking_db(frequency, response) == pytest.approx(1.249, abs=0.01)


def test_peaking_takes_the_larger_bump_either_way():
    frequency = np.logspace(3, 10, 70001)
    low_high = second_order(frequency, 300e3, 1.0, high_pass=True) * second_order(frequency, 1e9, 0.8)
    high_low = second_order(frequency, 300e3, 0.8, high_pass=True) * second_order(frequency, 1e9, 1.0)
    assert transfer.peaking_db(frequency, low_high) == pytest.approx(1.249, abs=0.02)
    assert transfer.peaking_db(frequency, high_low) == pytest.approx(1.249, abs=0.02)


def test_peaking_of_a_bad_record_fails():
    frequency = np.logspace(3, 10, 701)
    response = second_order(frequency, 1e9, 1.0)
    with pytest.raises(ValueError):
        transfer.peaking_db(frequency[frequency > 20e6], response[frequency > 20e6])
    with pytest.raises(ValueError):
        transfer.peaking_db(frequency[:0], response[:0])
    garbled = response.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError):
        transfer.peaking_db(frequency, garbled)


def test_eq10_bound_and_eq9_pole():
    p = nominal()
    a1 = transfer.booster_gain(p)
    assert transfer.rhp_bound(p) == pytest.approx((1 + a1) * p.cl / p.cin + 1 / (p.gm1 * p.r1))
    a2 = p.gm3 * p.r2 / (1 + (p.gm3 + p.gmb3) * p.r3)
    expected = 1 / (p.r1 * p.cl - p.cin / (1 + a1) * (p.r1 * a2 - 1 / p.gm1))
    assert transfer.first_pole(p) == pytest.approx(expected)
    assert transfer.degeneration_zero(p) == pytest.approx((1 + 50e-6 * 24e3) / (24e3 * 25e-15))


def test_resistor_noise_alone_refers_to_itself():
    p = nominal()
    parts = transfer.input_noise_density(p, 300.0, np.array([1e6]))
    assert parts["R1"][0] == pytest.approx(4 * transfer.BOLTZMANN * 300 / p.r1, rel=0.05, abs=0)


def test_booster_noise_rises_across_cin():
    p = nominal()
    parts = transfer.input_noise_density(p, 300.0, np.array([10e6, 200e6]))
    assert parts["M2 and Rs2"][1] > 10 * parts["M2 and Rs2"][0]


# SINK, GATE-LINE AND BUFFER TERMS
KT4 = 4 * transfer.BOLTZMANN * 300.0
SINK = transfer.SinkParameters(gm=2.3e-3, gs=2.8e-3, rs=1200.0)


def sink_noise(thermal=0.0, flicker=0.0, line=0.0):
    frequency = np.array([1e6, 1e9])
    return transfer.SinkNoise(thermal=thermal, flicker=flicker, line_frequency=frequency,
                              line=line * np.ones(2))


def test_sink_at_low_frequency_is_a_degenerated_device():
    loop = SINK.gs * SINK.rs
    frequency = np.array([1e6, 5e6])
    thermal, _, _ = transfer.sink_noise_density(SINK, sink_noise(thermal=KT4 * 2 * SINK.gm),
                                                np.full(2, loop / (1 + loop)), np.zeros(2), 300.0, frequency)
    expected = transfer.degenerated_noise(SINK.gm, SINK.gs, SINK.rs, 2.0, 300.0)
    assert thermal == pytest.approx([expected, expected], rel=1e-9, abs=0)


def test_sink_flicker_falls_as_one_over_f():
    loop = SINK.gs * SINK.rs
    frequency = np.array([1e6, 4e6])
    _, flicker, _ = transfer.sink_noise_density(SINK, sink_noise(flicker=6e-17), np.full(2, loop / (1 + loop)),
                                                np.zeros(2), 300.0, frequency)
    assert flicker == pytest.approx(6e-17 / frequency / (1 + loop) ** 2, rel=1e-9, abs=0)


def test_gate_line_refers_through_the_gate():
    frequency = np.array([2e6, 20e6])
    _, _, line = transfer.sink_noise_density(SINK, sink_noise(line=1e-25), np.full(2, 0.7), np.full(2, 0.5j),
                                             300.0, frequency)
    assert line == pytest.approx([0.25e-25, 0.25e-25], rel=1e-9, abs=0)


def test_buffer_term_is_out_less_the_copy_of_vo():
    p = nominal()
    frequency = np.array([1e6, 100e6])
    s = 2j * np.pi * frequency
    vo_noise = 4e-16 * np.ones(2)
    copy = np.abs(transfer.buffer_response(p, s)) ** 2 * vo_noise
    own = np.array([3e-18, 1e-18])
    assert transfer.buffer_noise_density(p, frequency, copy, vo_noise) == pytest.approx([0, 0], abs=1e-40)
    buffer = transfer.buffer_noise_density(p, frequency, copy + own, vo_noise)
    assert buffer == pytest.approx(own / np.abs(transfer.transimpedance(p, s)) ** 2, rel=1e-9, abs=0)


# EXTRACTION FROM A NETWORK OF KNOWN PARAMETERS
def stamp_transistor(matrix, drain, gate, source, gm, gmb, gds):
    """Drain current gm (vg - vs) - gmb vs + gds (vd - vs), bulk on ground."""
    for row, sign in ((drain, 1), (source, -1)):
        matrix[row, gate] += sign * gm
        matrix[row, source] -= sign * (gm + gmb + gds)
        matrix[row, drain] += sign * gds


SUPPLY_FILTER_R = 46.0
SUPPLY_FILTER_C = 664e-12


def network(p, sink_gm, sink_rs, s, gate_source=0.0):
    node = {name: k for k, name in enumerate(NAMES)}
    y = np.zeros((len(NAMES), len(NAMES)), dtype=complex)
    stamp_transistor(y, node["vo"], node["x"], node["in"], p.gm1, p.gmb1, p.gds1)
    stamp_transistor(y, node["x"], node["in"], node["s2"], p.gm2, p.gmb2, 0.0)
    stamp_transistor(y, node["x"], node["vo"], node["s3"], p.gm3, p.gmb3, 0.0)
    stamp_transistor(y, node["in"], node["nbf"], node["sb"], sink_gm, 0.2 * sink_gm, 0.0)
    stamp_transistor(y, node["in"], node["sink_gate"], node["sink_source"], 0.5 * sink_gm, 0.1 * sink_gm, 0.0)
    shunts = {"in": p.gin + s * p.cin, "x": s * p.c2, "vo": s * p.cl,
              "s2": 1 / p.rs2, "s3": 1 / p.r3 + s * p.c3, "nbf": 1e-6 + s * 4e-12, "sb": 1 / sink_rs,
              "sink_gate": 1e-6 + s * 4e-12, "sink_source": 1 / (2 * sink_rs),
              "supply": 1 / SUPPLY_FILTER_R + s * SUPPLY_FILTER_C}
    for name, admittance in shunts.items():
        y[node[name], node[name]] += admittance
    # R1 and R2 return to the core's filtered supply, as in the drawn IP
    for name, resistance in (("vo", p.r1), ("x", p.r2)):
        for a, b in ((name, name), ("supply", "supply")):
            y[node[a], node[b]] += 1 / resistance
        for a, b in ((name, "supply"), ("supply", name)):
            y[node[a], node[b]] -= 1 / resistance
    for a, b in (("nbf", "sb"), ("sb", "nbf")):
        y[node[a], node[a]] += s * gate_source
        y[node[a], node[b]] -= s * gate_source
    return y


PROBE_FREQUENCY = np.logspace(6, 10, 81)


def write_probe_runs(folder, p, sink_gm, sink_rs, gate_source=0.0):
    frequency = PROBE_FREQUENCY
    columns = {name: [] for name in NAMES}
    for f in frequency:
        s = 2j * np.pi * f
        impedance = np.linalg.inv(network(p, sink_gm, sink_rs, s, gate_source))
        buffer = p.buffer_gain / (1 + s / (2 * np.pi * p.buffer_pole_hz))
        for k, name in enumerate(NAMES):
            voltages = list(impedance[:, k]) + [buffer * impedance[NAMES.index("vo"), k]]
            row = [f]
            for v in voltages:
                row += [v.real, v.imag]
            columns[name].append(row)
    for name, rows in columns.items():
        table = np.array(rows)
        frequency_columns = np.repeat(table[:, :1], len(NAMES) + 1, axis=1)
        interleaved = np.empty((len(table), 3 * (len(NAMES) + 1)))
        interleaved[:, 0::3] = frequency_columns
        interleaved[:, 1::3] = table[:, 1::2]
        interleaved[:, 2::3] = table[:, 2::2]
        np.savetxt(folder / f"probe_{name}.txt", interleaved)


def test_extraction_recovers_a_known_network(tmp_path):
    p = nominal()
    write_probe_runs(tmp_path, p, sink_gm=2.3e-3, sink_rs=1200.0)
    found = extract.core_parameters(extract.Admittance.from_runs(str(tmp_path)))
    for name, value in p.__dict__.items():
        assert getattr(found, name) == pytest.approx(value, rel=0.01, abs=1e-9 * (value == 0)), name
    mb = extract.sink_parameters(extract.Admittance.from_runs(str(tmp_path)), "nbf", "sb")
    assert (mb.gm, mb.gs, mb.rs) == pytest.approx((2.3e-3, 2.76e-3, 1200.0), rel=1e-3)


def test_extraction_tells_the_two_sinks_apart(tmp_path):
    write_probe_runs(tmp_path, nominal(), sink_gm=2.3e-3, sink_rs=1200.0)
    admittance = extract.Admittance.from_runs(str(tmp_path))
    mb = extract.sink_parameters(admittance, "nbf", "sb")
    servo = extract.sink_parameters(admittance, "sink_gate", "sink_source")
    assert (servo.gm, servo.rs) == pytest.approx((1.15e-3, 2400.0), rel=1e-3)
    assert mb.gm == pytest.approx(2 * servo.gm, rel=1e-3)


def test_missing_probe_run_fails(tmp_path):
    write_probe_runs(tmp_path, nominal(), sink_gm=2.3e-3, sink_rs=1200.0)
    (tmp_path / "probe_s3.txt").unlink()
    with pytest.raises(extract.ExtractError):
        extract.Admittance.from_runs(str(tmp_path))


def test_garbled_probe_run_fails(tmp_path):
    write_probe_runs(tmp_path, nominal(), sink_gm=2.3e-3, sink_rs=1200.0)
    (tmp_path / "probe_x.txt").write_text("1e6 0.1 oops\n")
    with pytest.raises(extract.ExtractError):
        extract.Admittance.from_runs(str(tmp_path))


def test_source_referral_of_a_degenerated_sink(tmp_path):
    write_probe_runs(tmp_path, nominal(), sink_gm=2.3e-3, sink_rs=1200.0)
    admittance = extract.Admittance.from_runs(str(tmp_path))
    frequency = np.array([1e6])
    loop = 2.76e-3 * 1200.0
    assert admittance.referral("in", frequency) == pytest.approx([1.0], rel=1e-9)
    assert admittance.referral("sb", frequency) == pytest.approx([loop / (1 + loop)], rel=1e-3)


def test_sink_noise_is_recovered_from_its_source_and_gate(tmp_path):
    p = nominal()
    write_probe_runs(tmp_path, p, sink_gm=2.3e-3, sink_rs=1200.0, gate_source=1e-12)
    admittance = extract.Admittance.from_runs(str(tmp_path))
    sink = extract.sink_parameters(admittance, "nbf", "sb")
    frequency = PROBE_FREQUENCY[PROBE_FREQUENCY <= 2e8]
    thermal, flicker = 9e-23, 6e-17
    line = 1e-25 * (1 + (5e6 / frequency) ** 2)

    node = {name: k for k, name in enumerate(NAMES)}
    source_noise, gate_noise = [], []
    for f, line_density in zip(frequency, line):
        impedance = np.linalg.inv(network(p, 2.3e-3, 1200.0, 2j * np.pi * f, gate_source=1e-12))
        currents = [(impedance[:, node["sb"]] - impedance[:, node["in"]], thermal + flicker / f),
                    (impedance[:, node["sb"]], KT4 / 1200.0),
                    (impedance[:, node["nbf"]], line_density)]
        voltage = sum(np.abs(column) ** 2 * density for column, density in currents)
        source_noise.append(voltage[node["sb"]])
        gate_noise.append(voltage[node["nbf"]])

    found = extract.sink_noise(admittance, sink, "nbf", "sb", 300.0, frequency, np.array(source_noise),
                               np.array(gate_noise))
    assert found.thermal == pytest.approx(thermal, rel=0.01, abs=0)
    assert found.flicker == pytest.approx(flicker, rel=0.02, abs=0)
    assert found.line == pytest.approx(line, rel=0.01, abs=0)


def test_noise_run_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "noise_out.txt"
    np.savetxt(path, np.column_stack([np.linspace(1e6, 2e8, 20), np.ones(20) * 1e-11]))
    with pytest.raises(extract.ExtractError):
        extract.read_noise(str(path), 2)


def test_control_system_matches_the_closed_form():
    p = nominal()
    frequency = np.logspace(6, 10, 40)
    system = transfer.as_system(p)
    response = np.array([system(2j * np.pi * f) for f in frequency]).ravel()
    assert np.allclose(response, transfer.transimpedance(p, 2j * np.pi * frequency), rtol=1e-6)
