# queryable-nirs-frontend

A photodiode transimpedance amplifier IP on SKY130 for a wearable frequency-domain near-infrared tissue oximeter. It converts the current of a 2 pF photodiode (plus a 0.3 pF pad) into a voltage for a 150 fF next stage, with at least 63 dBOhm and 200 MHz of bandwidth from 1.7 to 1.9 V and -20 to 85 C. An ambient-light servo sinks up to 50 uA of photocurrent, and a test mode lets a wafer tester measure gain and bandwidth without light.

The core is a modified dual-feedback regulated cascode. Besides its gm-boosting stage, a second feedback path (a common-source stage whose degeneration resistor carries a capacitor) forms a negative-RC network, after "Low-Noise Modified-RGC Transimpedance Amplifier With Bandwidth Enhancement Using an Intrinsic Negative-RC Network" (IEEE Access), Section II. In this design that path trims the response, and the gm-boosted input sets the bandwidth.

This is the first transistor cut. Every block is hand-written SPICE on the PDK's devices, and every figure below comes from the schematic. Nothing is laid out yet.

## Block diagram

```
  iref --> [ nirs_bias ] --> nb, nbuf, pb, vlo, vhi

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
| nirs_core | spice/nirs_core.spice | M1 common gate (nfet_01v8_lvt), R1 2.2 kohm, booster M2 with degeneration and R2, negative-RC path M3 with R3 and C3, input sink Mb (240 uA) on a filtered gate line, set-point replica (13 R1 units at 20 uA), Off-mode clamp |
| nirs_bias | spice/nirs_bias.spice | mirrors from the 20 uA bench current, the two charge-step levels, rail pull-downs when disabled |
| nirs_servo | spice/nirs_servo.spice | two-stage Miller OTA on vo and vset, hold switch and 4 pF hold capacitor, degenerated sink into `in`, its own resistor-fed reference |
| nirs_buffer | spice/nirs_buffer.spice | nfet_01v8_lvt source follower and its 400 uA sink on a filtered line |
| nirs_injector | spice/nirs_injector.spice | 4-bit pfet current DAC (4 uA units, 60 uA full scale) steered into `in` or a dump, 100 fF MIM stepped between vlo and vhi |
| nirs_tia | spice/nirs_tia.spice | top level, wiring only |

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

Worst case over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, low), at 0 and 50 uA of ambient where the row asks for it. Every figure comes from `signoff run signoff/nirs_tia.toml` on the schematic, with mismatch rows over 10 fixed-seed samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance at 10 MHz | at least 63 dBOhm | 64.8 dBOhm | ff_hot |
| -3 dB bandwidth | at least 200 MHz | 570 MHz | ss_cold |
| Peaking | at most 1 dB | 0.63 dB | ss_cold, 50 uA |
| Input-referred noise, 1 to 200 MHz | at most 12 pA/sqrt(Hz) | 10.1 pA/sqrt(Hz) | ff_hot, 50 uA |
| Servo phase margin | at least 55 deg | 83 deg | ss_cold, 50 uA |
| Servo high-pass corner | at most 1000 kHz | 178 kHz | ff_hot, 50 uA |
| Output shift, 0 to 50 uA ambient | at most 20 mV | 0.03 mV (0.08 mV over mismatch) | ff_hot |
| Test-mode gain error | at most 10 % | 1.9 % (3.5 % over mismatch) | ss_cold |
| Test-mode bandwidth error | at most 10 % | 1.1 % | ff_hot |
| Power, all blocks on, tt | at most 6 mW | 1.88 mW | tt |
| Whole IP, 100 MHz tone from a transient | at least 62 dBOhm | 64.6 dBOhm | ff_hot |
| Overshoot after a current step | at most 25 % | 4.0 % | ss_cold |
| Model bandwidth against transistors | at most 10 % | not built yet | |
| Bandwidth, stretch, tt | at least 300 MHz | 628.5 MHz | tt |
| Phase change at 100 MHz, stretch, tt | at most 1 deg | 0.03 deg | tt |

The test-mode figures come from a first-cut measurement (benches/testmode_measure.py) on noise-free simulation records. The production tester's procedure is still to be written.

## Operating point

From the ac bench's log (`signoff sim signoff/nirs_tia.toml ac --corner C`, schematic, no ambient).

| Corner | in (V) | node X (V) | across R2 (V) | a1 at 10 MHz | vo (V) | out (V) | servo sink (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.604 | 1.351 | 0.42 | 4.60 | 1.221 | 0.523 | 34.7 |
| ss_cold | 0.624 | 1.452 | 0.23 | 4.12 | 1.077 | 0.328 | 37.5 |
| ff_hot | 0.579 | 1.235 | 0.63 | 4.53 | 1.374 | 0.738 | 32.5 |

## Running it

The machine needs ngspice, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command; both make targets set up their own Python environment in build/venv from requirements.txt.

```
make typical    # every bench at tt, printing its figures and rows
make test       # what CI runs: pytest, signoff run on each configuration, then signoff/pending
```

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current run ends in SIGNOFF OPEN, because the items in signoff/pending (the model and its agreement row, the tester, the layouts, the datasheet and the remaining planted faults) are not built yet.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top |
| benches/ | ngspice decks (ac, noise, servo, ambient, step, testmode, function), their shared fixture and the test-mode measurement |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | the design review and the design notes |

The IP has no clocked logic, so no logic bench, reset test or flow run applies.
