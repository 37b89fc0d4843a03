import os
import subprocess
import sys

import numpy as np

from model import extract, transfer

PHOTODIODE_F = 2e-12  # the bench's photodiode model, removed for the pad-only case
NOISE_SPAN_HZ = (1e6, 200e6)


def probe_deck(header, netlist, root):
    names = list(extract.NODES)
    vectors = " ".join(f"v({node})" for node in extract.NODES.values())
    lines = [
        "model: node admittances and the transistors' transimpedance at one corner",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/nirs_tia.spice",
        f".include {root}/benches/fixture.spice",
        f".include {root}/benches/normal_mode.spice",
        f".include {root}/benches/routes_dut.spice",
        ".param supply_start=1 supply_ramp=1n",
        "xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia",
        "iambient bench in dc 0",
        "isignal bench in dc 0 ac 0",
        "",
        "* TEST SOURCES",
    ]
    lines += [f"iprobe_{name} 0 {node} dc 0 ac 0" for name, node in extract.NODES.items()]
    lines += [".control", "set num_threads=1", "op", "", "* ADMITTANCE PROBES"]
    for name in names:
        lines += [f"alter iprobe_{name} acmag=1", "ac dec 20 1e6 10e9",
                  f"wrdata probe_{name}.txt {vectors} v(out)", f"alter iprobe_{name} acmag=0"]
    # Each noise run leaves its integrated plot current, and the spectrum is the plot before it.
    lines += ["", "* NOISE AT OUT AND AT NAMED NETS",
              "alter isignal acmag=1",
              f"noise v(out) isignal lin 400 {NOISE_SPAN_HZ[0]:g} {NOISE_SPAN_HZ[1]:g}",
              "setplot previous", "wrdata noise_out.txt onoise_spectrum inoise_spectrum"]
    for name in extract.NOISE_NODES:
        lines += [f"noise v({extract.NODES[name]}) isignal dec 20 {NOISE_SPAN_HZ[0]:g} {NOISE_SPAN_HZ[1]:g}",
                  "setplot previous", f"wrdata noise_{name}.txt onoise_spectrum"]
    lines += ["", "* TRANSISTORS, WITH THE PHOTODIODE AND WITH THE PAD ALONE",
              "ac dec 40 1e6 20e9",
              "wrdata transistors.txt v(out) v(in) v(xdut.xcore.x)",
              "alter cphotodiode = 1e-21", "ac dec 40 1e6 20e9",
              "wrdata transistors_pad.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    with open(os.path.join(folder, "model.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "model.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise extract.ExtractError(f"ngspice exited {result.returncode}, see model.log")
    with open(os.path.join(folder, "model.log")) as log:
        for line in log:
            if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
                raise extract.ExtractError(f"ngspice: {line.strip()}")


def percent_error(model, reference):
    return 100 * abs(model / reference - 1)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    run_ngspice(folder, probe_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root))
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # TRANSISTORS
    frequency, (out, vin, vx) = extract.read_complex(os.path.join(folder, "transistors.txt"), 3)
    pad_frequency, (out_pad,) = extract.read_complex(os.path.join(folder, "transistors_pad.txt"), 1)
    ten = int(np.argmin(np.abs(frequency - 10e6)))
    tr_bw = transfer.bandwidth_hz(frequency, out)
    tr_bw_pad = transfer.bandwidth_hz(pad_frequency, out_pad)
    tr_a1 = float(np.abs(vx[ten] / vin[ten]))

    # MODEL
    admittance = extract.Admittance.from_runs(folder)
    core = extract.core_parameters(admittance)
    sinks = {name: extract.sink_parameters(admittance, gate, source)
             for name, (gate, source, _) in extract.SINKS.items()}
    pad = transfer.with_input_capacitance(core, core.cin - PHOTODIODE_F)
    s = 2j * np.pi * frequency
    response = transfer.transimpedance(core, s)
    response_pad = transfer.transimpedance(pad, s)
    bw = transfer.bandwidth_hz(frequency, response)
    bw_pad = transfer.bandwidth_hz(frequency, response_pad)
    a1_10mhz = float(np.abs(transfer.booster_ratio(core, 2j * np.pi * frequency[ten])))

    # NOISE
    noise_frequency, (out_noise, tr_noise) = extract.read_noise(os.path.join(folder, "noise_out.txt"), 2)
    net_noise = {}
    for name in extract.NOISE_NODES:
        net_frequency, (net_noise[name],) = extract.read_noise(os.path.join(folder, f"noise_{name}.txt"), 1)
    parts = transfer.input_noise_density(core, temperature, noise_frequency)
    sink_noise = {}
    for name, (gate, source, line_name) in extract.SINKS.items():
        sink_noise[name] = extract.sink_noise(admittance, sinks[name], gate, source, temperature, net_frequency,
                                              net_noise[source], net_noise[gate])
        parts[name], parts[f"{name} flicker"], parts[line_name] = transfer.sink_noise_density(
            sinks[name], sink_noise[name], admittance.referral(source, noise_frequency),
            admittance.referral(gate, noise_frequency), temperature, noise_frequency)
    vo_noise = np.interp(noise_frequency, net_frequency, net_noise["vo"])
    parts["buffer"] = transfer.buffer_noise_density(core, noise_frequency, out_noise, vo_noise)
    total = sum(parts.values())
    in_rms = transfer.rms_density(noise_frequency, total)
    tr_in_rms = transfer.rms_density(noise_frequency, tr_noise)

    gm3r2 = core.gm3 * core.r2
    zero = transfer.degeneration_zero(core)
    pole = transfer.first_pole(core)

    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        for name, value in core.__dict__.items():
            handle.write(f"{name} = {value:.6g}\n")
        kt4 = 4 * transfer.BOLTZMANN * temperature
        for sink_name, sink in sinks.items():
            noise = sink_noise[sink_name]
            handle.write(f"{sink_name}: gm = {sink.gm:.6g}, gs = {sink.gs:.6g}, rs = {sink.rs:.6g}, "
                         f"gamma = {noise.thermal / (kt4 * sink.gm):.4g}, kf = {noise.flicker:.4g}\n")
    np.savetxt(os.path.join(folder, "model_response.txt"),
               np.column_stack([frequency, np.abs(response), np.abs(out), np.abs(response_pad)]),
               header="frequency_hz model_ohm transistors_ohm model_pad_ohm")
    np.savetxt(os.path.join(folder, "model_noise.txt"),
               np.column_stack([noise_frequency, np.sqrt(total), np.sqrt(tr_noise)]
                               + [np.sqrt(part) for part in parts.values()]),
               header="frequency_hz total transistors " + " ".join(name.replace(" ", "_") for name in parts))

    figures = {
        "a1": transfer.booster_gain(core),
        "a1_10mhz": a1_10mhz,
        "tr_a1_10mhz": tr_a1,
        "a1_err_pct": percent_error(a1_10mhz, tr_a1),
        "zt_10mhz_dbohm": 20 * np.log10(np.abs(response[ten])),
        "tr_zt_10mhz_dbohm": 20 * np.log10(np.abs(out[ten])),
        "bw_mhz": bw / 1e6,
        "tr_bw_mhz": tr_bw / 1e6,
        "bw_err_pct": percent_error(bw, tr_bw),
        "bw_pad_mhz": bw_pad / 1e6,
        "tr_bw_pad_mhz": tr_bw_pad / 1e6,
        "bw_pad_err_pct": percent_error(bw_pad, tr_bw_pad),
        "peaking_db": transfer.peaking_db(frequency, response),
        "gm3r2": gm3r2,
        "rhp_half_bound": transfer.rhp_bound(core) / 2,
        "a2_margin": gm3r2 / (transfer.rhp_bound(core) / 2),
        "zero_mhz": zero / (2 * np.pi * 1e6),
        "first_pole_mhz": pole / (2 * np.pi * 1e6),
        "zero_pole_err_pct": percent_error(zero, pole),
        "in_rms_pa": 1e12 * in_rms,
        "tr_in_rms_pa": 1e12 * tr_in_rms,
        "noise_err_pct": percent_error(in_rms, tr_in_rms),
        "pad_ratio_r1_sensitivity": -transfer.pad_ratio_r1_sensitivity(core, frequency, PHOTODIODE_F),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
