"""Generates the datasheet plots doc/*.png (make plots), each from its own signoff sim run under build/plots/.

doc/plot_transimpedance.png  ac bench at tt, ss_cold, ff_hot, ss_cold_rclow and ff_cold, no ambient (build/plots/ac)
doc/plot_noise.png           noise bench at tt, ss_cold and ff_hot, both ambient ends (build/plots/noise)
doc/plot_step.png            step bench at tt, ss_cold and ff_hot (build/plots/step)
doc/plot_servo_loop.png      servo bench at tt, both ambient ends (build/plots/servo)
doc/plot_negative_rc.png     transimpedance at tt on the schematic, with and without the A2 path (build/plots/a2)
doc/plot_model.png           model bench at tt, the model against the transistors' .ac (build/plots/model)
doc/plot_tester_record.png   testmode bench at tt, the tester's folded record and its fit (build/plots/testmode)
doc/plot_crosstalk.png       dual_top bench at the five corners, the drawn dual's flat extraction (build/plots/crosstalk)
doc/plot_supply.png          supply bench at the five corners, with the board-ground return at tt (build/plots/supply)

The noise plot also carries the model's density from the model bench run.

The layout pictures in doc/ come from layout/render.py.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nirs_tia.toml"
RUNS = Path("build/plots")
DOC = Path("doc")
JOBS = 2
LOCKED_CORNERS = ["tt", "ss_cold", "ff_hot"]
ALL_CORNERS = LOCKED_CORNERS + ["ss_cold_rclow", "ff_cold"]
AMBIENTS = {"0": "no ambient", "5e-05": "50 uA ambient"}
STEP_TIME = 60e-9  # isignal edge in benches/step.sp


class PlotError(Exception):
    pass


# RUNS
def simulate(config, benches, corners, out, extra=()):
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(JOBS), "--out", str(out), *extra]
    log = out.with_suffix(".log")
    # One ngspice thread a run, so that -j sets the cores used.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise PlotError(f"{command[0]} could not start: {error}") from None
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return out


def run_folder(out, bench, name):
    folder = Path(out) / "spec" / bench / name
    if not (folder / "run.log").is_file():
        raise PlotError(f"run {folder} is missing")
    return folder


def load(folder, name, columns):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"data file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"data file {path} is unreadable: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise PlotError(f"data file {path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected at least 2 rows of {columns} finite values")
    return data


def netlist_source(folders):
    extracted = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells} is missing")
        extracted.update(re.findall(r"^\* (\w+), extracted by Magic$", cells.read_text(), re.M))
    if not extracted:
        return "Every block schematic"
    if extracted >= {"nirs_core", "nirs_bias", "nirs_servo", "nirs_buffer", "nirs_injector", "nirs_filter"}:
        return "Every block from extracted layout (capacitance only), with the top's routes"
    return f"{' and '.join(sorted(extracted))} from extracted layout (capacitance only), other blocks schematic"


def printed_figure(log, line_start, name):
    for line in Path(log).read_text().splitlines():
        if line.startswith(line_start):
            match = re.search(rf"\b{name}=([-+0-9.eE]+)", line)
            if match:
                return float(match.group(1))
    raise PlotError(f"{log} prints no {name} on a line starting '{line_start}'")


# FIGURE
def new_figure(rows=1, share=True):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=share, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, title, run, source, name):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, f"Run {run}\n{source}", fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=100, metadata={"Description": "Generated by doc/plots.py (make plots)"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


def transimpedance_axes(axis, low, high, floor, ceiling):
    """Frequency axis from low to high, transimpedance from floor to ceiling, with the 200 MHz mark."""
    axis.axvline(200e6, color="0.4", linestyle=":", linewidth=0.8)
    axis.annotate("200 MHz", (200e6, floor + 1), xytext=(-3, 0), textcoords="offset points", fontsize=7,
                  rotation=90, ha="right", va="bottom")
    axis.set_xlim(low, high)
    axis.set_ylim(floor, ceiling)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (dBOhm)")
    axis.grid(True, which="both", linewidth=0.3)


# TRANSIMPEDANCE
def plot_transimpedance():
    out = simulate(CONFIG, ["ac"], ALL_CORNERS, RUNS / "ac", ["--at", "iamb=0"])
    folders = [run_folder(out, "ac", f"{corner}_iamb_0.0") for corner in ALL_CORNERS]
    figure, (axis,) = new_figure()
    for corner, folder in zip(ALL_CORNERS, folders):
        data = load(folder, "ac_zt.txt", 2)
        axis.semilogx(data[:, 0], data[:, 1], label=corner, linewidth=1)
    axis.axhline(63, color="0.4", linestyle="--", linewidth=0.8)
    axis.annotate("63 dBOhm", (150, 63), xytext=(0, 3), textcoords="offset points", fontsize=7)
    transimpedance_axes(axis, 100, 20e9, 25, 72)
    axis.legend(fontsize=7, loc="lower center")
    return finish(figure, "Transimpedance at out over the five corners, no ambient",
                  f"{out} (signoff sim {CONFIG} ac --at iamb=0)", netlist_source(folders),
                  "plot_transimpedance.png")


# NOISE
def plot_noise(model_noise=None):
    """model_noise: (frequency in Hz, density in A/sqrt(Hz)) of the model, drawn over the transistor curves."""
    out = simulate(CONFIG, ["noise"], LOCKED_CORNERS, RUNS / "noise")
    figure, (axis,) = new_figure()
    folders = []
    for number, corner in enumerate(LOCKED_CORNERS):
        for ambient, style in zip(AMBIENTS, ["-", "--"]):
            folder = run_folder(out, "noise", f"{corner}_iamb_{ambient}")
            folders.append(folder)
            data = load(folder, "noise_spectrum.txt", 2)
            axis.semilogx(data[:, 0], 1e12 * data[:, 1], color=f"C{number}", linestyle=style, linewidth=1,
                          label=f"{corner}, {AMBIENTS[ambient]}")
    if model_noise is not None:
        frequency, density = model_noise
        axis.semilogx(frequency, 1e12 * np.asarray(density), color="k", linestyle=":", linewidth=1.2,
                      label="model at tt, no ambient")
    axis.set_xlim(1e6, 200e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (pA/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    run = f"{out} (signoff sim {CONFIG} noise)"
    if model_noise is not None:
        run += f" and {RUNS / 'model'} (model bench)"
    return finish(figure, "Input-referred noise current density, 1 to 200 MHz", run, netlist_source(folders),
                  "plot_noise.png")


# STEP RESPONSE
def plot_step():
    out = simulate(CONFIG, ["step"], LOCKED_CORNERS, RUNS / "step")
    folders = [run_folder(out, "step", corner) for corner in LOCKED_CORNERS]
    figure, (axis,) = new_figure()
    for corner, folder in zip(LOCKED_CORNERS, folders):
        data = load(folder, "step_out.txt", 2)
        before = data[(data[:, 0] > STEP_TIME - 5e-9) & (data[:, 0] < STEP_TIME), 1]
        if before.size == 0:
            raise PlotError(f"{folder / 'step_out.txt'} holds nothing before the step")
        data = data[(data[:, 0] > STEP_TIME - 5e-9) & (data[:, 0] < STEP_TIME + 20e-9)]
        axis.plot(1e9 * (data[:, 0] - STEP_TIME), 1e3 * (data[:, 1] - before.mean()), label=corner,
                  linewidth=1)
    axis.set_xlabel("Time from the input step (ns)")
    axis.set_ylabel("Change of out (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    return finish(figure, "Step response of out to the input current step, servo held",
                  f"{out} (signoff sim {CONFIG} step)", netlist_source(folders),
                  "plot_step.png")


# SERVO LOOP
def plot_servo_loop():
    out = simulate(CONFIG, ["servo"], ["tt"], RUNS / "servo")
    figure, (magnitude_axis, phase_axis) = new_figure(rows=2)
    folders = []
    for ambient, label in AMBIENTS.items():
        folder = run_folder(out, "servo", f"tt_iamb_{ambient}")
        folders.append(folder)
        data = load(folder, "servo_loop.txt", 3)
        loop = data[:, 1] + 1j * data[:, 2]
        magnitude_axis.semilogx(data[:, 0], 20 * np.log10(np.abs(loop)), label=f"tt, {label}", linewidth=1)
        phase_axis.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(loop))), linewidth=1)
    magnitude_axis.axhline(0, color="0.4", linestyle="--", linewidth=0.8)
    magnitude_axis.set_yticks(np.arange(-100, 101, 50))
    magnitude_axis.set_ylabel("Loop gain (dB)")
    magnitude_axis.legend(fontsize=7)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    return finish(figure, "Ambient servo loop gain, magnitude and phase, at tt",
                  f"{out} (signoff sim {CONFIG} servo)", netlist_source(folders),
                  "plot_servo_loop.png")


# NEGATIVE-RC PATH A2
A2_DECK = """{bench}: transimpedance at out, leaves wired as the top with {core}
.include spice/nirs_bias.spice
.include {core_file}
.include spice/nirs_servo.spice
.include spice/nirs_buffer.spice
.include spice/nirs_injector.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xcore vdd vss in vo vset nb en_bias {core}
xservo vdd vss vo vset in en_servo hold nirs_servo
xbuf vdd vss vo out nbuf en_buf nirs_buffer
xinj vdd vss in idac vlo vhi en_inj dac3 dac2 dac1 dac0 step nirs_injector

* INTER-BLOCK WIRING
cwire_in in vss 35f
cwire_vo vo vss 8f
cwire_idac idac vss 5f

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc 0
isignal bench in dc 0 ac 1

.control
op
ac dec 20 100 20e9
let zt = vdb(out)
meas ac zt_10mhz_dbohm find zt at=10e6
let lim = zt_10mhz_dbohm - 3
meas ac bw_hz when zt=lim fall=last
let bw_mhz = bw_hz / 1e6
print zt_10mhz_dbohm bw_mhz
wrdata ac_zt.txt zt
.endc
.end
"""

A2_CONFIG = """kind = "analog"
kit = "sky130"
include = "signoff/analog_corners.toml"

[library]
cells = ["nirs_core", "nirs_bias", "nirs_servo", "nirs_buffer", "nirs_injector"]
schematic = "spice/{{cell}}.spice"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "a2_designed"
deck = "{folder}/a2_designed.sp"

[[bench]]
name = "a2_held"
deck = "{folder}/a2_held.sp"
"""


def replace_once(text, old, new, source):
    if text.count(old) != 1:
        raise PlotError(f"{source} holds '{old.strip()}' {text.count(old)} times, expected once")
    return text.replace(old, new)


def write_a2_setup(folder):
    folder.mkdir(parents=True, exist_ok=True)
    core = Path("spice/nirs_core.spice").read_text()
    held = replace_once(core, ".subckt nirs_core ", ".subckt nirs_core_a2_held ", "spice/nirs_core.spice")
    held = replace_once(held, "\nxm3 x vo s3 vss ", "\nxm3 x vo_held s3 vss ", "spice/nirs_core.spice")
    # 1 Gohm and 1 F put the gate at vo's operating point and hold it from far below 100 Hz up.
    held = replace_once(held, "\n.ends", "\nrhold vo vo_held 1g\nchold vo_held vss 1\n.ends",
                        "spice/nirs_core.spice")
    (folder / "nirs_core_a2_held.spice").write_text(held)
    decks = {"a2_designed": ("nirs_core", "spice/nirs_core.spice"),
             "a2_held": ("nirs_core_a2_held", f"{folder}/nirs_core_a2_held.spice")}
    for bench, (cell, core_file) in decks.items():
        (folder / f"{bench}.sp").write_text(A2_DECK.format(bench=bench, core=cell, core_file=core_file))
    config = folder / "a2.toml"
    config.write_text(A2_CONFIG.format(folder=folder))
    return config


def plot_negative_rc():
    config = write_a2_setup(RUNS / "a2_setup")
    out = simulate(config, ["a2_designed", "a2_held"], ["tt"], RUNS / "a2", ["--schematic"])
    figure, (axis,) = new_figure()
    folders = []
    labels = {"a2_designed": "core as designed", "a2_held": "M3 gate held at its DC level"}
    for bench, label in labels.items():
        folder = run_folder(out, bench, "tt")
        folders.append(folder)
        bandwidth = printed_figure(out.with_suffix(".log"), f"{bench} tt:", "bw_mhz")
        print(f"{bench}: -3 dB bandwidth {bandwidth:.0f} MHz at tt, schematic")
        data = load(folder, "ac_zt.txt", 2)
        axis.semilogx(data[:, 0], data[:, 1], label=f"{label}, {bandwidth:.0f} MHz", linewidth=1)
    source = netlist_source(folders)
    if source != "Every block schematic":
        raise PlotError(f"run {out} used {source}, expected schematics only")
    transimpedance_axes(axis, 1e6, 20e9, 40, 70)
    axis.legend(fontsize=7, loc="lower left", title="schematic, tt, no ambient", title_fontsize=7)
    return finish(figure, "Transimpedance with and without the negative-RC path A2",
                  f"{out} (signoff sim {config} --schematic)", "Both curves schematic, every block",
                  "plot_negative_rc.png")


# MODEL AGAINST TRANSISTORS
def model_run():
    out = RUNS / "model"
    if not (out / "spec" / "model" / "tt" / "noise_out.txt").is_file():
        simulate(CONFIG, ["model"], ["tt"], out)
    return run_folder_of_command(out, "model", "tt")


def run_folder_of_command(out, bench, name):
    folder = Path(out) / "spec" / bench / name
    if not (folder / "command.log").is_file():
        raise PlotError(f"run {folder} is missing")
    return folder


def plot_model():
    folder = model_run()
    data = load(folder, "model_response.txt", 4)
    figure, (axis,) = new_figure()
    axis.semilogx(data[:, 0], 20 * np.log10(data[:, 2]), label="transistors, photodiode", linewidth=1)
    axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), "--", label="model, photodiode", linewidth=1)
    axis.semilogx(data[:, 0], 20 * np.log10(data[:, 3]), ":", label="model, pad alone", linewidth=1.2)
    transimpedance_axes(axis, 1e6, 20e9, 30, 72)
    axis.legend(fontsize=7, loc="lower left")
    return finish(figure, "Model of eq. 17 with the buffer pole against the transistors, tt",
                  f"{RUNS / 'model'} (signoff sim {CONFIG} model)",
                  "Model from node admittances of this netlist. " + netlist_source([folder]).replace(" (capacitance only)", ""),
                  "plot_model.png")


def model_noise():
    data = load(model_run(), "model_noise.txt", 15)
    return data[:, 0], data[:, 1]


# TESTER RECORD
def plot_tester_record():
    sys.path.insert(0, str(ROOT))
    from tester import fit, procedure, record

    out = RUNS / "testmode"
    simulate(CONFIG, ["testmode"], ["tt"], out)
    folder = run_folder(out, "testmode", "tt")
    time, values = record.load(folder / "record.txt")
    offset, response = fit.fold_response(time, values)
    result = fit.measure(time, values)
    frequency, corrected, _ = fit.corrected_response(offset, response)
    figure, (pulse_axis, spectrum_axis) = new_figure(rows=2, share=False)

    folded = np.arange(-procedure.FOLD_BEFORE, procedure.FOLD_AFTER, procedure.FOLD_BIN)
    pulse_axis.plot(1e9 * offset, 1e3 * response, ".", markersize=1.5, label="record, folded and averaged")
    pulse_axis.set_xlabel("Time from the step pin's edge (ns)")
    pulse_axis.set_ylabel("out (mV)")
    pulse_axis.set_xlim(1e9 * folded[0], 1e9 * folded[-1])
    pulse_axis.legend(fontsize=7)
    pulse_axis.grid(True, linewidth=0.3)

    band = (frequency > 0) & (frequency < 4e9)
    fitted = fit.two_pole_delay(frequency[band], result.w0, result.zeta, result.delay)
    spectrum_axis.semilogx(frequency[band], 20 * np.log10(np.abs(corrected[band])), linewidth=1,
                           label="record over the nominal edge")
    spectrum_axis.semilogx(frequency[band], 20 * np.log10(np.abs(fitted)), "--", linewidth=1,
                           label=f"two poles and a delay, {result.bandwidth / 1e6:.0f} MHz")
    spectrum_axis.axhline(-3, color="0.4", linestyle=":", linewidth=0.8)
    spectrum_axis.set_ylim(-15, 5)
    spectrum_axis.set_xlabel("Frequency (Hz)")
    spectrum_axis.set_ylabel("Response (dB)")
    spectrum_axis.legend(fontsize=7, loc="lower left")
    spectrum_axis.grid(True, which="both", linewidth=0.3)
    return finish(figure, "Tester record at tt: folded charge pulses and the fitted response",
                  f"{out} (signoff sim {CONFIG} testmode), record.txt with seeded noise", netlist_source([folder]),
                  "plot_tester_record.png")


# CROSSTALK OF THE DUAL
DUAL_CONFIG = "signoff/nirs_dual_top.toml"


def plot_crosstalk():
    out = simulate(DUAL_CONFIG, ["dual_top"], ALL_CORNERS, RUNS / "crosstalk")
    figure, (axis,) = new_figure()
    for corner in ALL_CORNERS:
        folder = run_folder(out, "dual_top", corner)
        if "* nirs_dual, extracted by Magic" not in (folder / "cells.spice").read_text():
            raise PlotError(f"run {folder} did not use the dual's extraction")
        data = load(folder, "crosstalk.txt", 2)
        worst = printed_figure(out.with_suffix(".log"), f"dual_top {corner}:", "crosstalk_db")
        axis.semilogx(data[:, 0], data[:, 1], label=f"{corner}, {worst:.1f} dB at worst", linewidth=1)
    axis.axhline(-70, color="0.4", linestyle=":", linewidth=0.8)
    axis.axvspan(10e6, 200e6, color="0.92", zorder=0)
    axis.set_xlim(1e6, 1e9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("out_a over its own transimpedance (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    return finish(figure, "Crosstalk from a current into in_b to channel a's output",
                  f"{out} (signoff sim {DUAL_CONFIG} dual_top)",
                  "The drawn dual, flat extraction (capacitance only), bond wires and the shared board rail",
                  "plot_crosstalk.png")


def plot_supply():
    out = simulate(CONFIG, ["supply"], ALL_CORNERS, RUNS / "supply")
    folders = [run_folder(out, "supply", corner) for corner in ALL_CORNERS]
    figure, (axis,) = new_figure()
    for corner, folder in zip(ALL_CORNERS, folders):
        data = load(folder, "supply_ip_return.txt", 2)
        at_100 = printed_figure(out.with_suffix(".log"), f"supply {corner}:", "supply_100mhz_db")
        axis.semilogx(data[:, 0], data[:, 1], label=f"{corner}, {at_100:.1f} dB at 100 MHz", linewidth=1)
    board = load(folders[0], "supply_board_return.txt", 2)
    axis.semilogx(board[:, 0], board[:, 1], color="0.3", linestyle="--", linewidth=1,
                  label="tt, photodiode and load on the board's ground")
    axis.axhline(-20, color="0.4", linestyle=":", linewidth=0.8)
    axis.axvline(100e6, color="0.4", linestyle=":", linewidth=0.8)
    axis.set_xlim(1e6, 500e6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("out - vss per volt of board vdd (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    return finish(figure, "Supply rejection through 1 nH bond wires on vdd and vss",
                  f"{out} (signoff sim {CONFIG} supply)", netlist_source(folders), "plot_supply.png")


PLOTS = [plot_transimpedance, lambda: plot_noise(model_noise()), plot_step, plot_servo_loop, plot_negative_rc,
         plot_model, plot_tester_record, plot_crosstalk, plot_supply]


def main():
    os.chdir(ROOT)
    try:
        for plot in PLOTS:
            plot()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
