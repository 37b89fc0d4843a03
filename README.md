# queryable-nirs-frontend

A photodiode transimpedance amplifier IP on SKY130 for a wearable frequency-domain near-infrared tissue oximeter. It converts the current of a 2 pF photodiode (plus a 0.3 pF pad) into a voltage for a 150 fF next stage, with at least 63 dBOhm and 200 MHz of bandwidth from 1.7 to 1.9 V and -20 to 85 C. An ambient-light servo sinks up to 50 uA of photocurrent, and a test mode lets a wafer tester measure gain and bandwidth without light.

It comes as two products, built from the same drawn leaves:

| Product | Top | What it holds | Size |
|---|---|---|---|
| nirs_tia | spice/nirs_tia.spice, layout/nirs_tia.tcl | one channel: core, bias tree, servo, buffer, test injector, the supply filter that feeds the core, the servo and the buffer, 25.4 pF of supply decoupling, and the 4.9 ohm series feed ahead of it that damps the bond wires | 703.3 x 279 um |
| nirs_dual | spice/nirs_dual.spice, layout/nirs_dual.tcl | two matched channels for the measurement and the reference photodiode, each a whole nirs_tia with its own supply and ground pins, bias tree, decoupling and supply feed | 1464.5 x 279 um |

A frequency-domain oximeter reads the tissue's phase as the difference between the measurement channel and a reference channel that sees the source directly. The offset between the channels is calibrated once, so the dual is specified on how well the channels match and how little that difference drifts with ambient light and temperature.

The core is a modified dual-feedback regulated cascode. Besides its gm-boosting stage, a second feedback path (a common-source stage whose degeneration resistor carries a capacitor) forms a negative-RC network, after "Low-Noise Modified-RGC Transimpedance Amplifier With Bandwidth Enhancement Using an Intrinsic Negative-RC Network" (IEEE Access), Section II. In this design that path trims the response, and the gm-boosted input sets the bandwidth.

Every block is hand-written SPICE on the PDK's devices, and every block and both tops are drawn in Magic from the kit's device generators and pass DRC and LVS. Every figure below comes from the extracted leaves (capacitance only) with the top's routes, which benches/routes.spice holds as capacitors between named nets, written from the top's own extraction, or from a top's own flat extraction where a row says so. A Python model of the core's transfer function and noise takes its parameters from node admittances of the same netlist at each corner, and a Python tester procedure measures gain and bandwidth from the `out` record alone. The datasheet is doc/datasheet.rst.

## Block diagram

```
  iref --> [ nirs_bias ] --> nb, nbuf, idac, vlo, vhi

  vdd --> [ nirs_filter ] --> vdd_core, vdd_servo, vdd_buf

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
| nirs_bias | spice/nirs_bias.spice, layout/nirs_bias.tcl | mirrors from the 20 uA bench current, a 20 uA current for the DAC (`idac`), the two charge-step levels, rail pull-downs when disabled |
| nirs_servo | spice/nirs_servo.spice, layout/nirs_servo.tcl | two-stage Miller OTA on vo and vset behind 93 kohm input resistors, vset and its reference line filtered below 100 kHz, hold switch and 4 pF hold capacitor, degenerated sink into `in` |
| nirs_buffer | spice/nirs_buffer.spice, layout/nirs_buffer.tcl | nfet_01v8_lvt source follower and its 400 uA sink on a filtered line |
| nirs_injector | spice/nirs_injector.spice, layout/nirs_injector.tcl | 4-bit pfet current DAC (4 uA units, 60 uA full scale) with its five reference diodes in one array, steered into `in` or a dump, 100 fF MIM stepped between vlo and vhi by two switches whose gates cross together |
| nirs_filter | spice/nirs_filter.spice, layout/nirs_filter.tcl | RC filters on the supplies of the core (46 ohm, 538 pF of thin-oxide MOS under 126 pF of MIM), the buffer (503 ohm, 19 pF) and the servo (2 kohm, 9.4 pF) |
| nirs_overload | spice/nirs_overload.spice, layout/nirs_overload.tcl | input clamp (pfet W 100 from `in` to vss, its gate set 0.18 V above a replica of the input's level) and the overload flag's comparator of vo against vset with hysteresis; drawn and signed off alone (signoff/nirs_overload.toml), not yet placed in either top |
| nirs_tia | spice/nirs_tia.spice, layout/nirs_tia.tcl | top level, the six leaves and 25.4 pF of supply decoupling |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in | input | photodiode cathode side, photocurrent flows in |
| out | output | buffer output, 0.29 to 0.69 V DC over the five corners (ac bench operating point, section Operating point), specified at a 150 fF load |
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

## The dual

```
              vdd_a  vss_a                                  vdd_b  vss_b
                |      |                                      |      |
  in_a ----> [ nirs_tia, channel a ] ----> out_a   in_b ----> [ nirs_tia, channel b ] ----> out_b
  iref_a, en_*_a, hold_a, dac*_a, step_a            iref_b, en_*_b, hold_b, dac*_b, step_b
                                                    (substrate marker over channel b)
```

Each channel is a whole nirs_tia, so no bias line, supply or ground is shared on chip. Channel b is placed in the same orientation as channel a, and the dual's script draws both channels' edge routes with one procedure, so that the channels differ only in position. The two grounds meet only through the substrate, which the benches model as 1.4 kohm between vss_a and vss_b (design notes, Substrate between the channels). Each channel's supply enters through 22 res_high_po units in parallel (4.9 ohm), which damp its bond wires against its decoupling (design notes, Bond wires and the channel's decoupling).

| Port | Direction | Function |
|---|---|---|
| vdd_a, vss_a | supply | channel a's supply and ground, 1.7 to 1.9 V, each on its own bond wire |
| vdd_b, vss_b | supply | channel b's supply and ground, the same |
| in_a, in_b | input | each channel's photodiode, returned to that channel's own vss |
| out_a, out_b | output | each channel's buffer output, read against that channel's own vss |
| iref_a, iref_b | input | 20 uA bench current into each channel |
| en_bias_x, en_servo_x, hold_x, en_buf_x, en_inj_x, dac3_x..dac0_x, step_x | input | each channel's controls, as nirs_tia's (x is a or b) |

The dual's benches include spice/nirs_dual.spice in a fixture (benches/dual_fixture.spice) with a 1 nH and 0.2 ohm bond wire on every supply and ground pin, one board rail behind 0.5 ohm with 100 nF of board decoupling (0.5 nH in series), and each channel's photodiode, pad and 150 fF load on its own ground. The match rows run ten fixed-seed mismatch samples at tt, ss_cold and ff_hot in CI; `make dual-corners` runs them at the two project corners (doc/crossings.rst).

Dual rows, all met, from `signoff run` of commit cbdc08c (later commits change documents only): the match, tracking, test-mode and power rows from `signoff run signoff/nirs_tia.toml` (every leaf extracted, each channel with its own routes), the crosstalk and the phase match without mismatch from `signoff run signoff/nirs_dual_top.toml` (the drawn dual's flat extraction). The match rows take 10 fixed-seed samples at each corner named.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Phase difference at 100 MHz, each channel driven by its own source (phase_match) | at most 1 deg | 0.47 deg | ff_hot, over tt, ss_cold and ff_hot |
| Transimpedance difference at 10 MHz (gain_match) | at most 0.5 dB | 0.40 dB | ss_cold, over the same |
| Phase difference moved by 0 to 50 uA of ambient on channel b (ambient_tracking) | at most 0.1 deg | 0.052 deg | ff_hot, over the same |
| Phase difference moved from -20 to 85 C, one draw at a time (temperature_tracking) | at most 0.2 deg | 0.044 deg | tt |
| The same draw's cold difference before and after the hot run (temperature_draw_held) | at most 0.002 deg | 0 in every sample | tt |
| Channel b's test-mode gain error, channel a in normal mode (dual_testmode_gain) | at most 10 % | 0.86 % | tt |
| Channel b's test-mode bandwidth error (dual_testmode_bandwidth) | at most 10 % | 1.6 % | tt |
| Power of both channels and their bias (dual_power) | at most 6 mW | 4.23 mW | tt |
| Crosstalk from in_b to out_a, 10 to 200 MHz (dual_crosstalk, flat extraction) | at most -70 dB | -105.5 dB | ss_cold_rclow |
| Phase difference at 100 MHz without mismatch (dual_phase_match, flat extraction) | at most 0.2 deg | 0.044 deg | ss_cold |

The crosstalk aim of -80 dB is now met as well. The board rail that both channels share set it at -70.8 dB before, through each channel's supply rejection, and the supply filters took that path away.

## Supply rejection

The patch drives its LEDs at the modulation frequency from the same battery, and a ripple that reaches `out` reads as phase. The supply filter (nirs_filter) feeds the core's vdd pin, which carries R1, its replica and R2's header, through 46 ohm and 664 pF, and the buffer and the servo through filters of their own. The supply bench drives the ripple at the board's side of 1 nH, 0.2 ohm bond wires on vdd and vss and reads `out` against vss with the photodiode, its pad and the load returned to vss. It read -0.11 to +0.61 dB at 100 MHz before the filter and reads -28.6 to -26.1 dB now (row supply_rejection, at most -20 dB). The photodiode, its pad and the next stage must return to the IP's own vss (doc/datasheet.rst, section Supply rejection, with the plot from 1 to 500 MHz).

A 100 MHz tone's phase moves by 0.011 to 0.037 deg between 1 and 30 uA peak over the five corners (row amplitude_phase, at most 0.1 deg), so the reference channel's stronger light does not shift the phase it reads.

## Views for integration

verilog/nirs_tia.v and verilog/nirs_dual.v are black-box modules of the two tops, with every port in the subcircuit's order, its direction and the supply pins, for a digital integrator who places the hard macro beside its GDS and LEF. tests/test_verilog.py reads each with yosys and checks its ports against the SPICE subcircuit and against the LEF that `make layout` writes; a copy with a port dropped or a direction changed must fail.

## Results

Worst case over the five corners of signoff/nirs_tia.toml, at 0 and 50 uA of ambient where the row asks for it. The three corners of the specification are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, low). Two project corners add the crossings that the first cut failed at, ss_cold_rclow (ss, 1.7 V, -20 C, low) and ff_cold (ff, 1.9 V, -20 C, low). Every figure comes from `signoff run signoff/nirs_tia.toml` with all six leaves extracted and benches/routes.spice included, in the runs of commit cbdc08c (later commits change documents only). Mismatch rows take 10 fixed-seed samples, at tt unless the row names its corners.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance at 10 MHz | at least 63 dBOhm | 63.96 dBOhm | ss_cold_rclow, 50 uA |
| -3 dB bandwidth | at least 200 MHz | 625 MHz | ss_cold, 50 uA |
| Peaking, over the whole .ac sweep | at most 1 dB | 0.67 dB at 795 kHz | ss_cold |
| Input-referred noise, 1 to 200 MHz | at most 12 pA/sqrt(Hz) | 8.45 pA/sqrt(Hz) | ff_hot, 50 uA |
| Servo phase margin | at least 55 deg | 85.6 deg | ss_cold_rclow, 50 uA |
| Servo high-pass corner | at most 1000 kHz | 201 kHz | ff_cold, 50 uA |
| Output shift, 0 to 50 uA ambient | at most 20 mV | 0.042 mV (0.012 mV over mismatch at tt) | ss_cold_rclow |
| Test-mode gain error, production tester | at most 10 % | 1.4 % (3.4 % over mismatch) | ff_hot |
| Test-mode bandwidth error, production tester | at most 10 % | 4.8 % | ff_cold |
| Power, all blocks on, tt | at most 6 mW | 2.12 mW | tt |
| Whole IP, 100 MHz tone from a transient | at least 62 dBOhm | 63.8 dBOhm | ss_cold_rclow |
| Overshoot after a current step | at most 25 % | 4.9 % | ss_cold |
| Model bandwidth against transistors | at most 10 % | 3.6 % | ss_cold |
| Bandwidth, stretch, tt | at least 300 MHz | 691 MHz | tt |
| Phase change at 100 MHz, stretch, tt | at most 1 deg | 0.042 deg | tt |

Project rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Ripple at out per volt of board vdd at 100 MHz, through the bond wires (supply_rejection) | at most -20 dB | -26.1 dB (18 to 32 nA per mV input-referred) | ss_cold_rclow |
| Phase change at 100 MHz from a 1 to a 30 uA tone (amplitude_phase) | at most 0.1 deg | 0.037 deg | ss_cold |
| The same over the two halves of its window, and at a doubled time step | at most 0.01 deg each | 0.0016 and 0.0029 deg | ss_cold |
| Servo standing current at zero ambient | at least 10 uA | 71.0 uA | ff_hot |
| Standing current over mismatch, ff_cold and ss_cold_rclow | at least 10 uA | 63.5 uA | ss_cold_rclow |
| Output shift over mismatch, ff_cold and ss_cold_rclow | at most 20 mV | 0.065 mV | ss_cold_rclow |
| Overshoot with the pad alone | at most 25 % | 4.5 % | ss_cold_rclow |
| Test-mode bandwidth error over mismatch | at most 10 % | 4.4 % | tt |
| Peak excursion of out during the charge steps | at most 60 mV | 44.6 mV | ss_cold |
| Step plate's excursion against its edge | at most 10 % of the step | 4.6 % | ss_cold_rclow |
| Wafer test, pad-only bandwidth converted by the tester | at most 10 % | 7.0 % | ff_hot |
| Tester bandwidth error moved by half the charge step | at most 1 point | 0.33 points | ss_cold |
| Model bandwidth against transistors, pad alone | at most 10 % | 5.4 % | ff_hot |
| Model v(x)/v(in) at 10 MHz against transistors | at most 5 % | 3.1 % | ss_cold_rclow |
| gm3 R2 over half the bound of eq. 10 | at most 1 | 0.51 | ss_cold |
| Degeneration zero against the first pole of eq. 9 | within 25 % | 20.1 % | ss_cold_rclow |
| Model rms input noise against .noise, 1 to 200 MHz | at most 10 % | 2.0 % | tt |

Each drawn block has its own configuration of kind analog, on the same five corners (signoff/analog_corners.toml), with one row on that block alone. All nine end in SIGNOFF PASS with zero DRC errors, an LVS match and extraction, in the runs of the same commit (the dual's rows are in the section above):

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| signoff/nirs_core.toml | core bandwidth at vo | at least 200 MHz | 749 MHz | ss_cold, 50 uA |
| signoff/nirs_injector.toml | DAC full scale | 58.2 to 61.8 uA | 58.5 uA | ss_cold_rclow |
| signoff/nirs_bias.toml | idac into the injector's five pfet diodes | 19 to 21 uA | 19.6 uA | ss_cold_rclow |
| signoff/nirs_servo.toml | transconductance from vo to the sink at 150 kHz | 130 to 1050 uS | 282 to 808 uS | ss_cold to ff_cold |
| signoff/nirs_buffer.toml | bandwidth into 150 fF from 2.2 kohm | at least 2000 MHz | 2867 MHz | ff_hot |
| signoff/nirs_filter.toml | ripple on the core's filtered supply at 100 MHz with 0.63 mA drawn | at most -23.5 dB | -24.2 dB | ss_cold_rclow |
| signoff/nirs_filter.toml | DC drop of the core's filtered supply at 0.63 mA | at most 40 mV | 32.7 mV | ss_cold |
| signoff/nirs_overload.toml | the overload flag's rising threshold, vo above vset | 6 to 18 mV | 9.5 to 13.1 mV | ss_cold_rclow to tt |
| signoff/nirs_tia_top.toml | bandwidth at out of the drawn IP, flat extraction | at least 200 MHz | 625 MHz | ss_cold, 50 uA |

Every row of signoff/nirs_tia.toml is met, and it ends in SIGNOFF PASS. The half-step row, unmet at ff_cold before, now reads 0.01 to 0.33 points: the level switches are drawn as mirror images with each gate line shielded from the plate by its own level's stub, and the last drive stages make the closing switch turn on before the opening one turns off (design notes, Half charge step, second round). The noise density at 1 MHz at tt reads 14.8 pA/sqrt(Hz) against an aim of 12, which stays in signoff/pending with its attempts (design notes, Noise at 1 MHz, servo crossover and the buffer's filter).

## Model

model/ holds the reference's transfer function (Appendix, eq. 17) with a degenerated booster, M1's gds1 and gmb1, and the buffer's pole, and the input noise of its Section II-C. The model bench (`python3 -m model.bench`, run by signoff as a command bench) drives a 1 A ac source into one node at a time (`in`, node X, `vo`, the sources of M2, M3, Mb and the servo sink, the gates of Mb and the sink, and the core's filtered supply, which the core's parameters take as held because R1 and R2 share it) with every block attached, and inverts the impedance matrix among those nodes. The conductances at 10 MHz and the capacitances at 300 MHz are the model's parameters. The nodes are named nets of the extracted core, so no device is probed. The same command runs the transistors' .ac, checks the model's v(x)/v(in) at 10 MHz against it, then compares the bandwidths with the photodiode and with the pad alone, and checks gm3 R2 against half the bound of eq. 10 and the degeneration zero against the first pole of eq. 9.

The noise adds to the core's terms of eq. 12 the terms of the blocks around it: the channel noise of Mb and of the servo sink (thermal and flicker) with their degeneration resistors, the bias line on Mb's gate, the servo path on the sink's gate, and the buffer. The command runs .noise at `out` and at five named nets (`vo` and the sinks' sources and gates). From the sources' and gates' noise and the probed impedances it solves each sink's channel current and its gate line's current, and fits the channel as 4kT gamma gm + Kf / f. The buffer's term is the noise at `out` less the buffer's copy of the noise at `vo`. It then prints the model's rms over 1 to 200 MHz (`in_rms_pa`), that of its own .noise at `out` (`tr_in_rms_pa`) and their difference (`noise_err_pct`). The model reads 0.8 to 2.0 % low over the corners. Both sinks show a gamma near 2, and their current noise was most of what the model missed before.

## Test mode and the production tester

tester/ is the production test procedure, `python3 -m tester RECORD [--pad-only]`, which reads a two-column record of `out` taken with the sequence of doc/test_procedure.rst and prints `gain_dbohm` and `bw_mhz`. It never sees an internal node or the corner. The testmode benches (testmode, testmode_pad and testmode_half) run it on the transistors' transient, sampled every 30 ps with seeded noise of the rms that .noise gives at `out`. `out` is specified at its 150 fF load, and a path from it to a tester must be de-embedded.

The testmode, testmode_pad, testmode_half and dual_testmode decks simulate 4 of the sequence's 48 step periods. With the servo held the periods repeat, so benches/testmode_post.py checks that the last two simulated periods agree (under 0.1 mV rms and 0.05 mV in level, or the run fails; about 0.02 mV is seen) and completes the record with copies of the last one. The decks take their 20 ps steps only from 10 ns before the first charge step; the sequence before runs on ngspice's truncation-error control, and the post script refuses a record whose steps through the charge steps exceed 20.5 ps. KLU runs every transient after .noise. The testmode deck also writes the step capacitor's driven plate, and the post script prints its largest excursion against the direction of each edge (`plate_wrong_pct`).

## Operating point

From the ac bench's log in the same run (`build/signoff/nirs_tia/spec/ac/CORNER_iamb_0/run.log`, every leaf extracted with the routes, no ambient).

| Corner | in (V) | node X (V) | across R2 (V) | a1 at 10 MHz | vo (V) | out (V) | servo sink (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.598 | 1.347 | 0.39 | 3.99 | 1.187 | 0.482 | 71.6 |
| ss_cold | 0.620 | 1.451 | 0.21 | 3.39 | 1.048 | 0.292 | 72.5 |
| ff_hot | 0.571 | 1.227 | 0.59 | 4.08 | 1.335 | 0.693 | 71.0 |
| ss_cold_rclow | 0.630 | 1.454 | 0.20 | 3.25 | 1.204 | 0.428 | 74.1 |
| ff_cold | 0.609 | 1.311 | 0.52 | 4.34 | 1.365 | 0.683 | 74.3 |

The core's supply sits 20 to 33 mV under vdd behind the supply filter, which takes that much off vo and off the drop across R2.

## Layout

Every block and the top are drawn by short Magic Tcl scripts in layout/, with every device from the kit's generators, placed by coordinates and joined by explicit wires. `make layout` writes build/layout/CELL.gds, and the top's LEF abstract (Magic's `lef write -hide`). Each leaf has a p-tap guard ring on vss and brings its ports to its edge on metal3, where the top's wires meet them.

The top places the six cells with the core against the photodiode pad side (left). `in` is one metal4 run, 4.8 um wide, from the pad pin straight up over the injector's step capacitor into the core's input columns, and 3 um wide along the gap between the injector and the core to the servo's sink, with no logic wire beside it. vo and vset run side by side from the core to the servo's input resistors, and vo on to the buffer. The bias tree sits at the top left, and its five outputs leave its top edge into a channel along the top's upper edge, left free so that a second channel can take the same lines. Supplies run on metal5, and 20 MIM units (25.4 pF) between vdd and vss fill the free area under the servo. The supply filter stands at the right, full height. vdd runs along the bottom edge into it, and its three outputs return on metal5 straps over the core's rail, across the servo's top and above the buffer. `out` leaves at the top edge beside the buffer, so that no signal crosses the filter. Every top port is a pin on metal at the cell's edge.

| Cell | Size | Matching and placement |
|---|---|---|
| nirs_dual | 1464.5 x 279 um | two nirs_tia in one orientation, 20 um apart, each with its 22 feed resistors in one row along its bottom edge, the substrate marker over channel b; signoff/nirs_dual_top.toml checks drc, lvs, pex and its LEF |
| nirs_tia | 703.5 x 270 um | the six cells, the routes and the supply decoupling, the filter at the right; signoff/nirs_tia_top.toml checks drc, lvs, pex and its LEF |
| nirs_core | 114.3 x 68.3 um | R1 in the middle of its 13 replica units with an end dummy each side, Mb's halves around its diode finger in one row, their 11 degeneration units in one row with end dummies, M2 and M3 side by side, the 4 pF filter as four MIM units |
| nirs_injector | 192.1 x 105.9 um | the 5 reference diodes and 15 units of the DAC in one 4 x 5 common-centroid array inside a ring of 22 dummies, the step drive and its switches in the logic row |
| nirs_servo | 203.4 x 95.2 um | the input pair as a crossed quad of halves with a dummy at each row end, the mirror loads side by side, the two input resistors side by side beside the vo and vset pins, Miller, hold and filter capacitors as 14 MIM units, the hold switch beside the hold capacitor, the sink's 10 fingers with their degeneration in one row |
| nirs_buffer | 43.8 x 48.2 um | the follower's 6 fingers and the sink's 16 in one row, the 1.25 pF filter MIM under the sink, the 300 kohm filter as 12 straight units |
| nirs_bias | 28.5 x 28.5 um | the master stack in the middle of its stacked copies with an end dummy each side, the pfet diode among its four copies with end dummies, the step ladder's units in one row with end dummies |
| nirs_filter | 344.3 x 269.8 um | the core's 57 capacitor fingers (W 120, L 10) in 19 devices of three fingers, each in its own tap ring, in two rows, with 99 MIM units of 25 um over them, each top plate contacted along a centred strip a tenth of its width (design notes, CI time with the supply filter); the buffer's and the servo's capacitors at the left end of the upper row; the resistors along the bottom; metal3 spines at both edges and metal5 plates where the top's straps arrive |

![nirs_tia layout](doc/nirs_tia_layout.png)

| | |
|---|---|
| ![nirs_core layout](doc/nirs_core_layout.png) | ![nirs_injector layout](doc/nirs_injector_layout.png) |
| ![nirs_servo layout](doc/nirs_servo_layout.png) | ![nirs_buffer layout](doc/nirs_buffer_layout.png) |
| ![nirs_bias layout](doc/nirs_bias_layout.png) | ![nirs_filter layout](doc/nirs_filter_layout.png) |

The pictures are made by layout/render.py (`make layout-png`, with a Python that has the klayout module).

benches/routes.spice holds the top's routes: for each net between blocks, the top's extracted capacitance less its leaves' own, to ground, and every coupling between two such nets above 0.01 fF. `make routes` writes it again from the extractions (layout/routes.py). Every bench of signoff/nirs_tia.toml includes it, through benches/routes_dut.spice where the bench instantiates the top. The largest couplings onto `in` come from vhi (0.87 fF) and vlo (0.68 fF), where the left channel crosses the `in` run; `step` stays under 0.01 fF.

The dual, layout/nirs_dual.tcl, reads the drawn top and places it twice in one orientation. One procedure draws each channel's strip of edge routes (the left-edge pins down to the bottom edge, `out` up to the top edge) and the feed resistors under it, from the channel's origin, so the channels differ only in position. The kit's substrate marker covers channel b from the middle of the 20 um gap between the channels. signoff/nirs_dual_top.toml checks drc, lvs, pex and its LEF, and holds the crosstalk and the phase match without mismatch on the dual's flat extraction, which carries every coupling between the channels' routes.

![nirs_dual layout](doc/nirs_dual_layout.png)

## Running it

The machine needs ngspice, Magic, netgen, KLayout, Yosys, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. The make targets set up their own Python environment in build/venv from requirements.txt.

```
make typical    # every bench at tt, printing its figures and rows
make layout     # the six leaves and both tops into build/layout/, with the tops' LEFs
make routes     # benches/routes.spice again from the extracted top and leaves
make crossings  # every bench at seven crossings of the ranges, outside CI
make dual-corners  # the dual's mismatch rows at the two project corners, outside CI
make plots      # the datasheet's plots in doc/, each from its own run
make test       # what CI runs: the layouts, pytest, signoff run on each configuration, then signoff/pending
```

`signoff` is the project's sign-off tool, and the project needs it installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. The nine analog configurations (nirs_core, nirs_injector, nirs_bias, nirs_servo, nirs_buffer, nirs_filter, nirs_overload, nirs_tia_top and nirs_dual_top) and signoff/nirs_tia.toml end in SIGNOFF PASS. `make test` prints signoff/pending last; it holds what is open and not a row: the noise density at 1 MHz, the overload leaf and its rows (designed on the schematic, not yet drawn), two overload findings, and the high-gain mode.

`.ci/run` installs what it needs and calls `make test`, which builds the layouts side by side, then runs pytest beside every configuration at once (signoff/nirs_tia.toml on all cores, each drawn block's on two) and prints each log whole at the end. Its clean-clone run with an empty HOME, of commit ccd1744, ended green in 9.6 minutes of wall time on 8 cores, against an aim of 20. It took 1.4 minutes to install and build the layouts, then 8.2 minutes of configurations, whose end signoff/nirs_tia.toml set; nirs_dual_top was done 1.4 minutes before it, and the other drawn blocks within 2.5 minutes of the start. Four changes came before that run (design notes, CI time with the supply filter): the filter's MIM units contact their top plates along a strip, which halved the KLayout DRC of the filter, the top and the dual; the dual deck drives both channels in one .ac; the half-step deck simulates four step periods; and NumPy runs one BLAS thread. A second clean-clone run, of commit fef1eb8, which changes only documents, plots, signoff/pending, one row's description and a script comment, ended green in 7.7 minutes, and a third, of commit 979bbe0, which holds only OpenBLAS and not OpenMP to one thread and drops the post script's unused `--periods` option, also in 7.7 minutes. The machine's own speed moves between runs as well. The yardstick of that section, one testmode run folder run alone by ngspice, read 23.3 s just before the run of ccd1744 and 16.7 s just after it, 17.0 and 14.8 s around the run of fef1eb8, and 14.7 and 19.1 s around that of 979bbe0. The three clean-clone runs of the design before these changes (commits 20762cf, c523f42 and c526f4e) took 27.5, 28.9 and 26.9 minutes; no yardstick was read on those days, so how much of the difference is the machine's is not known. The leaves are checked in their own configurations only; each top's configuration lists the top alone, with the leaves' schematics as files for its LVS.

CPU time of one run of each bench of signoff/nirs_tia.toml at tt with all six leaves extracted and the routes, three at once with nothing else running (`/usr/bin/time` user time around `signoff sim signoff/nirs_tia.toml BENCH --corner tt --samples 0`, which covers both ambient ends where the bench has them, and which includes about 33 s of netlisting and extraction that `signoff run` does once for the whole configuration; the supply bench, a single .ac, shows it; the yardstick read 19.8 s before these runs and 17.5 s after), the mean wall time of its runs in the clean-clone CI run of ccd1744, with every configuration running at once (from each run folder's first and last file), and how many runs `signoff run` makes of it (a run is one corner, one ambient end and one sample):

| Bench | CPU at tt (s) | Mean run in CI (s) | Runs in CI | What one run holds |
|---|---|---|---|---|
| ac | 37 | 8.9 | 10 | .op, .ac with the photodiode, with the pad alone, and the input impedance, at both ambient ends |
| noise | 45 | 8.8 | 10 | .noise with the per-device summary and the spectrum, at both ambient ends |
| servo | 36 | 5.1 | 10 | the servo's loop gain, at both ambient ends |
| ambient | 39 | 6.5 | 35 | operating points at 0 and 50 uA, the 100 MHz phase and the Off mode (5 corners, 10 samples at tt, 10 at each project corner) |
| supply | 39 | 5.7 | 5 | .ac of the ripple through the bond wires from 1 to 500 MHz, with the IP's and the board's return, and the transimpedance at 100 MHz |
| step | 57 | 34 | 5 | two 120 ns transients, with the photodiode and with the pad alone, 20 ps steps from 50 ns |
| testmode | 56 | 41 | 15 | .ac, .noise and 780 ns of the test sequence on KLU, 20 ps steps from 690 ns (5 corners and 10 samples at tt) |
| testmode_pad | 58 | 24 | 5 | the same with the pad alone |
| testmode_half | 76 | 67 | 5 | the same with two 780 ns transients, at the full and at half the charge step |
| function | 67 | 28 | 5 | 30.3 us from power-up on KLU, 5 ns steps, 0.5 ns breakpoints through the 100 MHz tone (figures taken at 20.3 us, before the tone moved to 30 us) |
| amplitude | 87 | 70 | 5 | four 260 ns transients, the 1 and 30 uA tones at a 40 ps step and again at 80 ps |
| model | 49 | 27 | 5 | the model's admittance probes, six .noise runs and the transistors' .ac |
| dual | 48 | 15 | 30 | both channels, each driven by its own source at once: .op, one .ac at each ambient end of channel b, and at tt three .ac at -20, 85 and -20 C (3 corners, 10 samples each) |
| dual_testmode | 103 | 92 | 1 | both channels: .ac and .noise of channel b, and 780 ns of its test sequence on KLU with channel a in normal mode |

The two planted faults of signoff/nirs_tia.toml rerun the ambient and model benches at the five corners. The supply filter adds 60 extracted MOS fingers (W 120, L 10) and 99 MIM units to the 328 transistors of the other leaves, and the times above are taken with them in. How much of each transient they cost alone was not measured.

Planted faults are patches in tests/faults/ that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| servo_inputs_swapped.patch | the servo OTA's inputs swapped, in the layout script's input quad and the schematic alike, so LVS passes | ambient_shift (signoff/nirs_tia.toml) |
| r3_half_length.patch | R3 drawn and netlisted at half its length, so LVS passes | the model's zero_on_first_pole row |
| dac_msb_unit_on_bit2.patch | one MSB unit of the DAC array wired to bit 2's drain | the injector's LVS |
| servo_miller_half.patch | half of the Miller capacitor's MIM units left out, in the layout and the schematic alike, so LVS passes | servo_gm_150khz (signoff/nirs_servo.toml), at the fast corners where the transconductance doubles past 1050 uS |
| dual_substrate_marker_missing.patch | the substrate marker left off channel b in the dual's script, so both channels tap one substrate | the dual's LVS (signoff/nirs_dual_top.toml), which finds vss_a and vss_b shorted |
| filter_row_on_core_supply.patch | the lower row of the core filter's MOS capacitors with its sources and drains on the filtered node instead of vss, in the layout script and the schematic alike, so LVS passes | filter_core_100mhz (signoff/nirs_filter.toml) at every corner, where the row loses most of its capacitance |
| overload_inputs_swapped.patch | the overload comparator's vo and vset inputs swapped at its pair, in the layout script and the schematic alike, so LVS passes | overload_threshold (signoff/nirs_overload.toml), which reads -40 mV at every corner |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and both tops |
| layout/ | the Magic Tcl scripts of the six blocks and both tops, their shared helpers, the script that writes the routes file, and the one that renders the pictures |
| benches/ | ngspice decks (ac, noise, servo, ambient, step, function, supply, amplitude, the three test-mode decks, the dual's, the top's own and each block's own), their shared fixture, test sequence and routes, and the test-mode post script |
| model/ | the model, its parameter extraction from node admittances, and its command bench |
| tester/ | the production tester procedure |
| signoff/ | the configurations, their corners, the locked limits, the crossings sweep and the pending list |
| verilog/ | black-box Verilog views of both tops for a digital integrator, with every port, its direction and the supply pins, checked by tests/test_verilog.py with yosys against the subcircuits and the LEF abstracts |
| tests/ | pytest tests of the model, the tester and the test-mode post script, their input files in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (doc/plots.py), the test procedure, the design review, the design notes, the crossings record and the layout pictures |

The IP has no clocked logic, so no logic bench, reset test or flow run applies.
