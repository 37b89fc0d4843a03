# queryable-nirs-frontend

A photodiode transimpedance amplifier IP on SKY130 for a wearable frequency-domain near-infrared tissue oximeter. It converts the current of a 2 pF photodiode (plus a 0.3 pF pad) into a voltage for a 150 fF next stage, with at least 63 dBOhm and 200 MHz of bandwidth from 1.7 to 1.9 V and -20 to 85 C. An ambient-light servo sinks up to 50 uA of photocurrent, and a test mode lets a wafer tester measure gain and bandwidth without light.

The core is a modified dual-feedback regulated cascode. Besides its gm-boosting stage, a second feedback path (a common-source stage whose degeneration resistor carries a capacitor) forms a negative-RC network, after "Low-Noise Modified-RGC Transimpedance Amplifier With Bandwidth Enhancement Using an Intrinsic Negative-RC Network" (IEEE Access), Section II. In this design that path trims the response, and the gm-boosted input sets the bandwidth.

Every block is hand-written SPICE on the PDK's devices. The core and the test injector are drawn in Magic from the kit's device generators and pass DRC and LVS. Every figure below comes from their extracted netlists (capacitance only), with the bias tree, the servo and the buffer as schematic transistors. A Python model of the core's transfer function and noise takes its parameters from node admittances of the same netlist at each corner, and a Python tester procedure measures gain and bandwidth from the `out` record alone. The datasheet is doc/datasheet.rst.

## Block diagram

```
  iref --> [ nirs_bias ] --> nb, nbuf, idac, vlo, vhi

   photodiode     in
   2 pF + 0.3 pF --+--> [ nirs_core ] --- vo ---> [ nirs_buffer ] ---> out (150 fF)
                   |    M1 R1 M2 R2        |
                   |    M3 R3 C3 Mb        | vo, vset
                   |                       v
                   +---- sink <----- [ nirs_servo ] <-- hold
                   |
                   +---- DAC, charge step <-- [ nirs_injector ] <-- dac3..dac0, step
```

| Block | File | Contents |
|---|---|---|
| nirs_core | spice/nirs_core.spice, layout/nirs_core.tcl | M1 common gate (nfet_01v8_lvt), R1 2.2 kohm, booster M2 (300 uA) with degeneration and R2, negative-RC path M3 with R3 and C3, input sink Mb (200 uA, 10 fingers) on a filtered gate line, set-point replica (13 R1 units at 20 uA), Off-mode clamp |
| nirs_bias | spice/nirs_bias.spice | mirrors from the 20 uA bench current, a 20 uA current for the DAC (`idac`), the two charge-step levels, rail pull-downs when disabled |
| nirs_servo | spice/nirs_servo.spice | two-stage Miller OTA on vo and vset behind 93 kohm input resistors, hold switch and 4 pF hold capacitor, degenerated sink into `in`, its own resistor-fed reference |
| nirs_buffer | spice/nirs_buffer.spice | nfet_01v8_lvt source follower and its 400 uA sink on a filtered line |
| nirs_injector | spice/nirs_injector.spice, layout/nirs_injector.tcl | 4-bit pfet current DAC (4 uA units, 60 uA full scale) with its five reference diodes in one array, steered into `in` or a dump, 100 fF MIM stepped between vlo and vhi |
| nirs_tia | spice/nirs_tia.spice, layout/nirs_tia.tcl | top level: the five blocks wired, and 25.4 pF of MIM supply decoupling (20 units of 25 by 25 um) right of the injector |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in | input | photodiode cathode side, photocurrent flows in |
| out | output | buffer output, 0.33 to 0.74 V DC over corners (ac bench, schematic) |
| iref | input | 20 uA bench current into the IP |
| en_bias | input | bias and core enable; low clamps `in` to vss |
| en_servo, hold | input | servo enable; hold freezes the sink for test mode |
| en_buf | input | buffer enable |
| en_inj, dac3..dac0, step | input | test injector enable, DAC code (dac3 is the MSB), charge step |

| Mode | en_bias | en_servo | hold | en_buf | en_inj |
|---|---|---|---|---|---|
| Off | 0 | 0 | x | 0 | 0 |
| Normal | 1 | 1 | 0 | 1 | 0 |
| Test | 1 | 1 | 1 | 1 | 1 |

## Results

Worst case over the five corners of signoff/nirs_tia.toml, at 0 and 50 uA of ambient where the row asks for it. The three corners of the specification are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, low). Two project corners add the crossings that the first cut failed at, ss_cold_rclow (ss, 1.7 V, -20 C, low) and ff_cold (ff, 1.9 V, -20 C, low). Every figure comes from `signoff run signoff/nirs_tia.toml` with the core and the injector extracted and the other blocks as schematics. Mismatch rows take 10 fixed-seed samples, at tt unless the row names its corners. signoff labels these rows "met on the schematic" because three blocks stay schematic. The run's netlists hold the extracted core and injector.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance at 10 MHz | at least 63 dBOhm | 64.0 dBOhm | ss_cold_rclow, 50 uA |
| -3 dB bandwidth | at least 200 MHz | 657 MHz | ss_cold, 50 uA |
| Peaking | at most 1 dB | 0.79 dB | ss_cold_rclow, 50 uA |
| Input-referred noise, 1 to 200 MHz | at most 12 pA/sqrt(Hz) | 8.63 pA/sqrt(Hz) | ff_hot, 50 uA |
| Servo phase margin | at least 55 deg | 83.4 deg | ss_cold_rclow, 50 uA |
| Servo high-pass corner | at most 1000 kHz | 241 kHz | ff_cold, 50 uA |
| Output shift, 0 to 50 uA ambient | at most 20 mV | 0.024 mV (0.012 mV over mismatch at tt) | ss_cold_rclow |
| Test-mode gain error, production tester | at most 10 % | 2.3 % (3.5 % over mismatch) | ss_cold_rclow |
| Test-mode bandwidth error, production tester | at most 10 % | 2.7 % | ff_cold |
| Power, all blocks on, tt | at most 6 mW | 2.16 mW | tt |
| Whole IP, 100 MHz tone from a transient | at least 62 dBOhm | 63.8 dBOhm | ss_cold_rclow |
| Overshoot after a current step | at most 25 % | 4.1 % | ss_cold |
| Model bandwidth against transistors | at most 10 % | 4.7 % | ss_cold |
| Bandwidth, stretch, tt | at least 300 MHz | 720 MHz | tt |
| Phase change at 100 MHz, stretch, tt | at most 1 deg | 0.04 deg | tt |

Project rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Servo standing current at zero ambient | at least 10 uA | 70.9 uA | ff_hot |
| Standing current over mismatch, ff_cold and ss_cold_rclow | at least 10 uA | 66.1 uA | ss_cold_rclow |
| Output shift over mismatch, ff_cold and ss_cold_rclow | at most 20 mV | 0.049 mV | ss_cold_rclow |
| Overshoot with the pad alone | at most 25 % | 4.4 % | ss_cold_rclow |
| Core bandwidth at vo (signoff/nirs_core.toml) | at least 200 MHz | 718 MHz | ss_cold, 50 uA |
| DAC full scale (signoff/nirs_injector.toml) | 58.2 to 61.8 uA | 58.5 uA | ss_cold |
| Test-mode bandwidth error over mismatch | at most 10 % | 4.4 % | tt |
| Peak excursion of out during the charge steps | at most 60 mV | 53.5 mV | ss_cold |
| Wafer test, pad-only bandwidth converted by the tester | at most 10 % | 5.2 % | ff_cold |
| Tester bandwidth error moved by half the charge step | at most 1 point | 3.3 points, unmet | ff_hot |
| Model bandwidth against transistors, pad alone | at most 10 % | 5.5 % | ff_cold |
| Model v(x)/v(in) at 10 MHz against transistors | at most 5 % | 0.10 % | ss_cold_rclow |
| gm3 R2 over half the bound of eq. 10 | at most 1 | 0.54 | ss_cold |
| Degeneration zero against the first pole of eq. 9 | within 25 % | 22 % | ss_cold_rclow |

The half-step row is the one figure not met: at half the charge step the injector's switching glitch stays at full size, so the shape of the injected charge changes and the tester reads 2.2 to 3.3 % faster. It stays in signoff/pending with three recorded attempts in doc/design_notes.rst. Each block's shortest bench was also run at seven crossings of the ranges, before and after the corner round, in doc/crossings.rst.

## Model

model/ holds the reference's transfer function (Appendix, eq. 17) with a degenerated booster, M1's gds1 and gmb1, and the buffer's pole, and the input noise of its Section II-C. The model bench (`python3 -m model.bench`, run by signoff as a command bench) drives a 1 A ac source into one node at a time (`in`, node X, `vo`, the sources of M2, M3, Mb and the servo sink, and the gates of Mb and the sink) with every block attached, and inverts the impedance matrix among those nodes. The conductances at 10 MHz and the capacitances at 300 MHz are the model's parameters. The nodes are named nets of the extracted core, so no device is probed. The same command runs the transistors' .ac, checks the model's v(x)/v(in) at 10 MHz against it, then compares the bandwidths with the photodiode and with the pad alone, and checks gm3 R2 against half the bound of eq. 10 and the degeneration zero against the first pole of eq. 9.

## Test mode and the production tester

tester/ is the production test procedure, `python3 -m tester RECORD [--pad-only]`, which reads a two-column record of `out` taken with the sequence of doc/test_procedure.rst and prints `gain_dbohm` and `bw_mhz`. It never sees an internal node or the corner. The testmode benches (testmode, testmode_pad and testmode_half) run it on the transistors' transient, sampled every 30 ps with seeded noise of the rms that .noise gives at `out`. `out` is specified at its 150 fF load, and a path from it to a tester must be de-embedded.

## Operating point

From the ac bench's log in the same run (`build/signoff/nirs_tia/spec/ac/CORNER_iamb_0/run.log`, core and injector extracted, no ambient).

| Corner | in (V) | node X (V) | across R2 (V) | a1 at 10 MHz | vo (V) | out (V) | servo sink (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.605 | 1.352 | 0.42 | 4.18 | 1.220 | 0.522 | 71.4 |
| ss_cold | 0.626 | 1.457 | 0.23 | 3.65 | 1.075 | 0.326 | 72.2 |
| ff_hot | 0.578 | 1.232 | 0.63 | 4.22 | 1.374 | 0.738 | 70.9 |
| ss_cold_rclow | 0.635 | 1.459 | 0.22 | 3.48 | 1.227 | 0.457 | 74.0 |
| ff_cold | 0.615 | 1.315 | 0.55 | 4.50 | 1.401 | 0.724 | 74.2 |

## Layout

The core and the injector are drawn by short Magic Tcl scripts in layout/, with every device from the kit's generators, placed by coordinates and joined by explicit wires. `make layout` writes build/layout/CELL.gds. Each block has its own configuration of kind analog (signoff/nirs_core.toml, signoff/nirs_injector.toml), in which DRC (KLayout deck and Magic's full rules), LVS (Magic and netgen) and extraction pass. Both share their corners with signoff/nirs_tia.toml through signoff/analog_corners.toml.

| Cell | Size | Matching |
|---|---|---|
| nirs_core | 114.3 x 68.3 um | R1 in the middle of its 13 replica units with an end dummy each side, Mb's halves around its diode finger in one row, their 11 degeneration units in one row with end dummies, M2 and M3 side by side, the 4 pF filter as four MIM units |
| nirs_injector | 191.8 x 105.6 um | the 5 reference diodes and 15 units of the DAC in one 4 x 5 common-centroid array inside a ring of 22 dummies |

![nirs_core layout](doc/nirs_core_layout.png)

![nirs_injector layout](doc/nirs_injector_layout.png)

The pictures are made by layout/render.py (`make layout-png`, with a Python that has the klayout module).

## Running it

The machine needs ngspice, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. The make targets set up their own Python environment in build/venv from requirements.txt.

```
make typical    # every bench at tt, printing its figures and rows
make layout     # both layouts into build/layout/
make crossings  # every bench at seven crossings of the ranges, outside CI
make plots      # the datasheet's plots in doc/, each from its own run
make test       # what CI runs: pytest, the layouts, signoff run on each configuration, then signoff/pending
```

`signoff` is the project's sign-off tool, and the project needs it installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/nirs_core.toml and signoff/nirs_injector.toml end in SIGNOFF PASS. signoff/nirs_tia.toml ends in SIGNOFF OPEN, because the half-step row in signoff/pending is unmet. `make test` prints that list last.

`.ci/run` installs what it needs, calls `make test` and passed on a clean clone with an empty HOME in 21 minutes on 8 cores, most of it the test-mode transients of signoff/nirs_tia.toml. Each takes about 3 minutes of one core, and the half-step deck runs two.

Planted faults are patches in tests/faults/ that signoff applies to a copy: the servo OTA's inputs swapped (caught by the ambient shift row), R3 drawn and netlisted at half its length, which LVS passes and the model's zero placement row catches, and one MSB unit of the DAC array wired to bit 2's drain (caught by the injector's LVS).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top |
| layout/ | the Magic Tcl scripts of the core and the injector, and the script that renders their pictures |
| benches/ | ngspice decks (ac, noise, servo, ambient, step, function, the three test-mode decks and the blocks' own core and dac), their shared fixture and test sequence, and the test-mode post script |
| model/ | the model, its parameter extraction from node admittances, and its command bench |
| tester/ | the production tester procedure |
| signoff/ | the three configurations, their corners, the locked limits, the crossings sweep and the pending list |
| tests/ | pytest tests of the model, the tester and the test-mode post script, their input files in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (doc/plots.py), the test procedure, the design review, the design notes, the crossings record and the layout pictures |

The IP has no clocked logic, so no logic bench, reset test or flow run applies.
