queryable-nirs-frontend datasheet
=================================

The IP is a photodiode transimpedance amplifier for a wearable frequency-domain near-infrared tissue oximeter, on SKY130. It converts the current of a 2 pF photodiode on a 0.3 pF pad into a voltage for a 150 fF next stage, with 64 to 66 dBOhm and 625 to 828 MHz of bandwidth from 1.7 to 1.9 V and -20 to 85 C. An ambient servo sinks up to 50 uA of steady photocurrent, and a test mode lets a tester measure gain and bandwidth without light. A dual version (nirs_dual) holds two matched channels for the oximeter's measurement and reference photodiodes (section Second channel).

The core is a modified dual-feedback regulated cascode after "Low-Noise Modified-RGC Transimpedance Amplifier With Bandwidth Enhancement Using an Intrinsic Negative-RC Network" (IEEE Access, Section II). M1 is the common-gate input, a degenerated common-source booster (M2, R2) regulates its gate, and a second path (M3 with R3 parallel to C3, drain on node X) adds the negative-RC network. Five blocks surround it: a mirror bias tree, a two-stage Miller OTA servo with a hold switch, an nfet_01v8_lvt source follower, a test injector with a 4-bit current DAC and a 100 fF charge-step capacitor, and a supply filter that feeds the core, the servo and the buffer (section Supply rejection).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - in
     - input
     - photodiode; photocurrent flows into the IP
   * - out
     - output
     - buffer output, 0.29 to 0.69 V DC over the five corners (ac bench operating point, every block extracted, in the run named in Results), specified at a 150 fF load
   * - iref
     - input
     - 20 uA bias current into the IP
   * - en_bias
     - input
     - bias and core enable; low clamps ``in`` to vss
   * - en_servo, hold
     - input
     - servo enable; hold freezes the servo's sink for test mode
   * - en_buf
     - input
     - buffer enable
   * - en_inj, dac3..dac0, step
     - input
     - injector enable, DAC code (dac3 is the MSB), charge step

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - en_bias
     - en_servo
     - hold
     - en_buf
     - en_inj
   * - Off, ``in`` clamped, no branch current
     - 0
     - 0
     - x
     - 0
     - 0
   * - Normal
     - 1
     - 1
     - 0
     - 1
     - 0
   * - Test
     - 1
     - 1
     - 1
     - 1
     - 1

The servo settles to within 1 mV of its final level 23.7 us after power-up at tt, most of it the set-point filter's (function bench against its final operating point, every leaf extracted, signoff sim at tt). In test mode the DAC steps 60 uA into ``in`` at code 15, and each edge of ``step`` injects about 10 fC.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 85 C
   * - Bias current into iref
     - 20 uA
   * - Source at ``in``
     - 2 pF photodiode and 0.3 pF pad
   * - Ambient photocurrent
     - 0 to 50 uA
   * - Load at ``out``
     - 150 fF

Nothing is trimmed.

Results
-------

Minimum, typical and maximum over the five sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, low), ss_cold_rclow (ss, 1.7 V, -20 C, low) and ff_cold (ff, 1.9 V, -20 C, low). Typical is tt, at zero ambient where a row also runs at 50 uA. Minimum and maximum cover both ambient ends. Every figure comes from ``signoff run signoff/nirs_tia.toml`` of commit cbdc08c (later commits change documents only), with every block as extracted layout (capacitance only) and the top's routes from its own extraction. The model rows come from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - Transimpedance at 10 MHz
     - at least 63
     - 63.96
     - 65.6
     - 66.3
     - dBOhm
   * - -3 dB bandwidth
     - at least 200
     - 625
     - 694
     - 828
     - MHz
   * - Peaking
     - at most 1
     - 0.48
     - 0.51
     - 0.67
     - dB
   * - Input-referred noise, rms over 1 to 200 MHz
     - at most 12
     - 6.93
     - 7.64
     - 8.45
     - pA/sqrt(Hz)
   * - Servo phase margin
     - at least 55
     - 85.6
     - 86.7
     - 86.7
     - deg
   * - Servo high-pass corner
     - at most 1000
     - 90
     - 118
     - 201
     - kHz
   * - Output shift, 0 to 50 uA of ambient
     - at most 20
     - 0.011
     - 0.011
     - 0.042
     - mV
   * - Overshoot after a current step
     - at most 25
     - 0.05
     - 1.14
     - 4.92
     - %
   * - 100 MHz tone from a transient, whole IP
     - at least 62
     - 63.8
     - 65.4
     - 66.1
     - dBOhm
   * - Power, all blocks on
     - at most 6
     -
     - 2.12
     -
     - mW
   * - Servo standing current at zero ambient
     - at least 10
     - 71.0
     - 71.6
     - 74.3
     - uA
   * - Test-mode gain error
     - at most 10
     - 0.25
     - 0.86
     - 1.40
     - %
   * - Test-mode bandwidth error
     - at most 10
     - 0.08
     - 1.58
     - 4.78
     - %
   * - Wafer-test bandwidth error, pad alone, converted
     - at most 10
     - 1.12
     - 1.12
     - 6.99
     - %
   * - Half-step shift of the test-mode bandwidth error
     - at most 1
     - 0.01
     - 0.06
     - 0.33
     - points
   * - Supply ripple at out, 100 MHz, through the bond wires
     - at most -20
     - -28.6
     - -28.2
     - -26.1
     - dB
   * - Phase change at 100 MHz, 1 to 30 uA tone
     - at most 0.1
     - 0.011
     - 0.017
     - 0.037
     - deg
   * - Model bandwidth against the transistors
     - at most 10
     - 0.73
     - 2.96
     - 3.61
     - %
   * - Model bandwidth against the transistors, pad alone
     - at most 10
     - 2.21
     - 4.23
     - 5.36
     - %
   * - Model rms input noise against .noise, 1 to 200 MHz
     - at most 10
     - 0.77
     - 2.02
     - 2.02
     - %

Over ten fixed-seed mismatch samples at tt the test-mode gain error stays under 3.5 % and the bandwidth error under 4.4 %, and at ff_cold and ss_cold_rclow the standing current stays above 63 uA and the output shift under 0.07 mV. The stretch rows read 691 MHz of bandwidth at tt (300 MHz asked) and a phase change of 0.04 deg at 100 MHz from 0 to 50 uA of ambient (1 deg asked).

Every row is met. At half the charge step the tester's bandwidth error moves by 0.01 to 0.33 percentage points over the five corners, against 1 (section Test mode).

Each drawn block also holds one row of its own in its own configuration, from the runs of the same commit: the core's bandwidth at vo 749 to 1004 MHz, the DAC's full scale 58.5 to 60.1 uA, idac into the injector's diodes 19.6 to 20.1 uA, the servo's transconductance at 150 kHz 282 to 808 uS, the buffer's bandwidth into 150 fF 2867 to 3108 MHz, the supply filter's ripple on the core's node at 100 MHz -27.0 to -24.2 dB, the overload flag's rising threshold 9.5 to 13.1 mV (a leaf not yet placed in the top), and the bandwidth at ``out`` of the top's flat extraction 625 to 828 MHz.

Test mode
---------

The production tester runs the sequence of the test procedure (settle, hold, DAC 0 to 15 and back, 48 periods of the charge step, release) and reads only ``out``. Gain comes from the DAC step against the nominal 60 uA, and bandwidth from a fit of two poles and a pure delay to the folded charge-step response, corrected for the nominal edge's spectrum. At wafer test, with the pad alone, the fit is converted to the photodiode load by the nominal design's ratio, scaled by the record's own DAC gain.

.. list-table::
   :header-rows: 1

   * - Tester figure
     - Limit
     - Worst over the corners
   * - Gain against the .ac transimpedance
     - within 10 %
     - 1.4 % (3.4 % over mismatch)
   * - Bandwidth against the .ac bandwidth
     - within 10 %
     - 4.8 % (4.4 % over mismatch at tt)
   * - Converted pad-only bandwidth against the .ac bandwidth with the photodiode
     - within 10 %
     - 7.0 %
   * - Bandwidth error moved by half the charge step
     - under 1 point
     - 0.33 points
   * - Peak excursion of ``out`` during the charge steps
     - under 60 mV
     - 44.6 mV
   * - Step plate's excursion against its edge (design figure, not seen by the tester)
     - under 10 % of the step
     - 4.6 %

The observation point is ``out`` at its 150 fF load. A path from ``out`` to a tester (probe, sampler, cable) is outside the IP and must be de-embedded before its record is read. The testbench figures above come from records with seeded noise of the rms that .noise gives at ``out``. The benches simulate 4 of the 48 step periods and complete the record with copies of the last one, once the last two are shown to agree within 0.1 mV rms.

The step capacitor's far plate is driven between vlo and vhi by two equal W 3 low-threshold switches, drawn as mirror images with each gate line shielded from the plate by its own level's stub. One gate line is driven through a pass gate that matches the other's first inverter, a weak cross-coupled pair keeps the two in step, and the last drive stages pull up harder than they pull down, so on each edge the closing switch turns on before the opening one turns off. The opening switch's charge then flows into a plate already tied to the new level, and the plate's edge scales with the step.

Model
-----

model/ holds the transfer function of the reference's Appendix (eq. 17), with a degenerated booster (a1 = gm2 R2 / (1 + (gm2 + gmb2) Rs2)), M1's gds1 and gmb1, the input node's own conductance and the buffer's pole, and the input-referred noise of Section II-C with the booster's term across Cin. Its parameters come from node admittances of the same netlist at each corner, which name no device.

.. list-table::
   :header-rows: 1

   * - Corner
     - a1
     - v(x)/v(in), model
     - v(x)/v(in), transistors
     - Bandwidth, model (MHz)
     - Bandwidth, transistors (MHz)
     - gm3 R2 over half the eq. 10 bound
     - Zero against the eq. 9 pole
   * - tt
     - 3.47
     - 4.07
     - 3.99
     - 715
     - 694
     - 0.42
     - 5 %
   * - ss_cold
     - 2.82
     - 3.47
     - 3.39
     - 651
     - 628
     - 0.51
     - 16 %
   * - ff_hot
     - 3.69
     - 4.16
     - 4.08
     - 693
     - 688
     - 0.33
     - 10 %
   * - ss_cold_rclow
     - 2.80
     - 3.35
     - 3.25
     - 756
     - 740
     - 0.45
     - 20 %
   * - ff_cold
     - 3.81
     - 4.43
     - 4.34
     - 850
     - 829
     - 0.48
     - 14 %

The model's noise adds, to the core terms of eq. 12, the terms that the reference's circuit does not have. Each is a noise source times the square of its transfer to the input:

- Mb and the servo sink: channel noise 4kT gamma gm + Kf / f and the degeneration resistor's 4kT/Rs, referred through the measured impedances between the input and the source node, so that the source capacitance's bypass of Rs above a few tens of MHz is kept.
- Bias line and servo path: the noise current that Mb's filtered gate line and the servo's output inject into each sink's gate.
- Buffer: the noise at ``out`` less the buffer's copy of the noise at vo, referred through the model's transimpedance.

The channel and gate-line currents are solved at each frequency from .noise runs whose output is the sink's source or gate net, with the impedances of the admittance probes. No run names a device. The model bench compares the result with its own .noise run at ``out`` (``noise v(out) isignal lin 400 1e6 200e6``), at zero ambient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (pA/sqrt(Hz))
     - .noise (pA/sqrt(Hz))
     - Error
     - gamma of Mb
     - gamma of the servo sink
   * - tt
     - 7.49
     - 7.65
     - 2.0 %
     - 2.22
     - 1.96
   * - ss_cold
     - 7.07
     - 7.20
     - 1.9 %
     - 2.12
     - 1.89
   * - ff_hot
     - 8.25
     - 8.41
     - 1.9 %
     - 2.32
     - 2.02
   * - ss_cold_rclow
     - 7.25
     - 7.37
     - 1.7 %
     - 2.14
     - 1.90
   * - ff_cold
     - 6.89
     - 6.94
     - 0.8 %
     - 2.14
     - 1.89

The rms is over 1 to 200 MHz, from the model bench at each corner (extracted, with the routes). Both sinks are long devices with a channel gamma near 2 in the PDK's models, three times the 2/3 of a long channel, and their current noise was the larger part of what the earlier model missed. At tt the sinks with their resistors give 26 of the 56 pA^2/Hz, the buffer 2.4, the servo path 1.0, the bias line 0.2 and the flicker of both sinks 0.2. Below 3 MHz the servo path is the largest term. The model stays about 2 % low because its core terms take M1 and M2 with a gamma of 1, which at tt gives about 2 pA^2/Hz less than the noise bench's per-device summary for them.

Supply rejection
----------------

The core, the servo and the buffer take their supplies through the filter leaf (nirs_filter), so that a ripple on vdd at the modulation frequency does not read as phase. The core's whole vdd pin, which carries R1, its replica and R2's header, sits behind 46 ohm and 664 pF (538 pF of thin-oxide MOS under 126 pF of MIM), the buffer behind 503 ohm and 19 pF, and the servo behind 2 kohm and 9.4 pF. The injector and the bias tree stay on vdd. The filter drops 20 to 33 mV on the core's supply and about 0.2 V on the buffer's, and it raises the transimpedance below its corner, near 5 MHz, by 46/2200 of R1.

The supply bench drives the ripple at the board's side of a 1 nH, 0.2 ohm bond wire on vdd, with a like wire on vss and the on-chip decoupling in place, and reads ``out`` against vss with the photodiode, its pad and the 150 fF load returned to vss. The input-referred figure divides by the transimpedance at the same frequency. Every leaf is extracted with the top's routes, from the run named in Results:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple at out, 100 MHz (dB, limit -20)
     - Phase (deg)
     - Input-referred (nA per mV)
     - At 200 MHz (dB)
     - Photodiode on the board's ground, 100 MHz (dB)
   * - tt
     - -28.2
     - -130
     - 20.9
     - -33.7
     - -28.2
   * - ss_cold
     - -28.6
     - -149
     - 18.3
     - -31.3
     - -31.6
   * - ff_hot
     - -26.5
     - -119
     - 28.3
     - -34.2
     - -25.8
   * - ss_cold_rclow
     - -26.1
     - -129
     - 32.3
     - -31.2
     - -26.9
   * - ff_cold
     - -26.2
     - -114
     - 30.6
     - -33.7
     - -25.3

Before the filters the same bench read -0.11 to +0.61 dB at 100 MHz, 522 to 636 nA per mV (design notes, section Supply rejection). The rejection is made for the modulation band. Below the filters' corners, from 1 to about 10 MHz, the ripple reaches ``out`` at -5.4 to -7.2 dB at its largest.

Application note: the photodiode, its pad and the next stage must return to the IP's own vss pin, not to the board's ground. Returned to the board, the ripple between the two grounds reaches ``in`` through the photodiode's 2.3 pF. At 100 MHz the two returns read alike on this bench, because the vss wire carries little ripple there, but above 200 MHz the board return rises to +12 dB at 500 MHz at tt, the end of the sweep, where the IP's own return stays at -25 dB or below (plot below).

Phase against amplitude
-----------------------

The oximeter reads the amplitude and phase of the same tone in both channels, and the reference channel sees far more light than the measurement channel, so the tone's phase must not depend on its amplitude. The amplitude bench drives a 100 MHz tone of 1 uA and then 30 uA peak into ``in`` with no ambient, and correlates ``out`` over 20 settled periods. The bench also checks that the two halves of its window agree and that a doubled time step leaves the change where it was (rows amplitude_phase_settled and amplitude_phase_step, at most 0.01 deg each, 0.003 deg at worst). Every leaf extracted with the routes, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase change, 1 to 30 uA (deg, limit 0.1)
     - Gain change (%)
   * - tt
     - 0.017
     - 0.011
   * - ss_cold
     - 0.037
     - 0.107
   * - ff_hot
     - 0.014
     - 0.006
   * - ss_cold_rclow
     - 0.016
     - 0.010
   * - ff_cold
     - 0.011
     - 0.004

Second channel (nirs_dual)
--------------------------

The dual holds two whole channels for the oximeter's measurement and reference photodiodes, each a nirs_tia with its own bias tree and 25.4 pF of decoupling. The phase between the two channels is calibrated once, so the dual is specified on its match and on how little the difference moves with ambient light and temperature. Channel b is drawn in the same orientation as channel a, and the substrate marker over channel b keeps the two grounds apart on chip.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd_a, vss_a, vdd_b, vss_b
     - supply
     - each channel's supply and ground, 1.7 to 1.9 V
   * - in_a, in_b
     - input
     - each channel's photodiode
   * - out_a, out_b
     - output
     - each channel's buffer output, against its own vss, at a 150 fF load
   * - iref_a, iref_b
     - input
     - 20 uA bias current into each channel
   * - en_bias_x, en_servo_x, hold_x, en_buf_x, en_inj_x, dac3_x..dac0_x, step_x
     - input
     - each channel's controls and modes, as the single channel's (x is a or b)

Every supply and ground pin is assumed to reach the board on its own bond wire of 1 nH and 0.2 ohm, and both channels share one board rail, decoupled by 100 nF beside the package. A channel's two wires would ring with its decoupling near 700 MHz, so each channel's supply enters through 4.9 ohm of res_high_po, which damps them and drops about 6 mV. Each photodiode, its pad and its next stage must return to their own channel's vss, and the two vss pins must not be joined on the package. The substrate joins the grounds through about 1.4 kohm.

All rows of the dual are met. The match, tracking, test-mode and power rows come from ``signoff run signoff/nirs_tia.toml`` (every leaf extracted, each channel with its own routes, ten fixed-seed mismatch samples at each corner named), the crosstalk and the phase match without mismatch from ``signoff run signoff/nirs_dual_top.toml`` on the dual's flat extraction, both of commit cbdc08c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Phase difference at 100 MHz, each channel driven by its own source
     - at most 1 deg
     - 0.47 deg
     - ff_hot (tt, ss_cold, ff_hot)
   * - Transimpedance difference at 10 MHz
     - at most 0.5 dB
     - 0.40 dB
     - ss_cold (tt, ss_cold, ff_hot)
   * - Phase difference moved by 50 uA of ambient on channel b
     - at most 0.1 deg
     - 0.052 deg
     - ff_hot (tt, ss_cold, ff_hot)
   * - Phase difference moved from -20 to 85 C, one draw at a time
     - at most 0.2 deg
     - 0.044 deg
     - tt
   * - Channel b's test-mode gain and bandwidth errors, channel a in normal mode
     - at most 10 % each
     - 0.86 % and 1.6 %
     - tt
   * - Power of both channels and their bias
     - at most 6 mW
     - 4.23 mW
     - tt
   * - Crosstalk from in_b to out_a, 10 to 200 MHz (flat extraction)
     - at most -70 dB
     - -105.5 dB
     - ss_cold_rclow
   * - Phase difference at 100 MHz without mismatch (flat extraction)
     - at most 0.2 deg
     - 0.044 deg
     - ss_cold

The crosstalk aim of -80 dB is met. Before the supply filters the board rail that both channels share set it at -70.8 dB, through each channel's supply rejection.

.. figure:: plot_crosstalk.png

   Crosstalk from a current into in_b to channel a's output, over channel a's own transimpedance, at the five corners (dual_top bench, the drawn dual's flat extraction, with the bond wires and the shared board rail). The shaded band is the row's, 10 to 200 MHz, where the worst reading lies at its lower edge. Below the band the crosstalk rises towards -80 dB at 1 MHz, under the supply filters' corners, and above it to about -95 dB near 700 MHz, where the damped supply resonance of each channel lies.

.. figure:: nirs_dual_layout.png

   The drawn dual: channel a left, channel b right under the substrate marker, each channel's feed resistors in the strip below it.

Figures of merit
----------------

With the reference's definitions (Section III, eqs. 15 and 16), at tt, with Z0 the transimpedance in ohm, BW in GHz, Cin the source's 2.3 pF, the noise density of the noise row and the supply power:

.. list-table::
   :header-rows: 1

   * - Design
     - Z0 (dBOhm)
     - BW (GHz)
     - Cin (pF)
     - Noise (pA/sqrt(Hz))
     - Power (mW)
     - FOM1
     - FOM2
   * - This IP, tt
     - 65.6
     - 0.69
     - 2.3
     - 7.64
     - 2.12
     - 188
     - 625
   * - The reference's measured chip, 0.35 um CMOS (its Table 1)
     - 69
     - 1.7
     - 0.45
     - 6
     - 7.4
     - 54
     - 647

FOM1 rewards a large source capacitance, which is where this IP differs from the reference's 0.45 pF photodiode.

Layout
------

Every block is drawn in Magic from the kit's device generators and placed by the top's script. The IP measures 703.5 x 270 um, of which the supply filter takes 344 x 270 um at the right. Its pins are on metal at its edges: ``in`` on metal4 at the left edge (the photodiode pad side), ``out`` on metal4 at the top edge beside the buffer, vdd and vss on metal5 at the bottom edge, the injector's controls, iref and en_bias on metal2 at the left edge, and en_servo, hold and en_buf on metal3 at the top edge. The bias tree's outputs face the top edge. ``make layout`` writes the abstract for placement as build/layout/nirs_tia.lef.

The dual measures 1464.5 x 279.0 um. It places the single channel twice in one orientation, with a 9 um strip under each channel for its feed resistors and 20 um between the channels. Each channel's pins keep their metal and reach the dual's edge: the left-edge pins of each channel run down to the bottom edge in a strip on its left, and each ``out`` is already at the top edge. ``make layout`` writes build/layout/nirs_dual.lef.

Plots
-----

Each plot is made by doc/plots.py (``make plots``), which runs its own ``signoff sim`` and names the run on the figure.

.. figure:: plot_transimpedance.png

   Transimpedance at ``out`` at the five corners, no ambient (ac bench, every block extracted, with the routes).

.. figure:: plot_noise.png

   Input-referred noise density at tt, ss_cold and ff_hot, at both ambient ends (noise bench, extracted), and the model's density beside its own .noise at tt, no ambient (model bench, extracted).

.. figure:: plot_step.png

   Response of ``out`` to a 10 uA input current step with the servo held, at tt, ss_cold and ff_hot (step bench, extracted).

.. figure:: plot_servo_loop.png

   Loop gain of the ambient servo at tt, at both ambient ends (servo bench, extracted).

.. figure:: plot_negative_rc.png

   Transimpedance at tt with the core as designed and with M3's gate held at its DC level, so that the negative-RC path carries no signal (schematic, every block).

.. figure:: plot_model.png

   The model against the transistors' .ac at tt, and the model with the pad alone (model bench, extracted).

.. figure:: plot_tester_record.png

   A tester record at tt folded over its 96 edges, and its corrected response with the fitted two poles and delay (testmode bench, extracted, seeded noise).

.. figure:: plot_supply.png

   Ripple at ``out`` against vss per volt of board-side vdd ripple from 1 to 500 MHz at the five corners, through 1 nH bond wires on vdd and vss, with the photodiode, pad and load on the IP's vss, and at tt with them on the board's ground (supply bench, extracted).

.. figure:: nirs_core_layout.png

   Layout of the core, 114.3 x 68.3 um (layout/render.py).

.. figure:: nirs_injector_layout.png

   Layout of the injector, 192.1 x 105.9 um (layout/render.py).

.. figure:: nirs_servo_layout.png

   Layout of the servo, 203.4 x 95.2 um (layout/render.py).

.. figure:: nirs_buffer_layout.png

   Layout of the buffer, 43.8 x 48.2 um (layout/render.py).

.. figure:: nirs_bias_layout.png

   Layout of the bias tree, 28.5 x 28.5 um (layout/render.py).

.. figure:: nirs_tia_layout.png

   Layout of the IP, 703.5 x 270 um: the injector at the bottom left, the core above it against the photodiode pad side, the bias tree at the top left, the servo and the buffer in the middle, 25.4 pF of supply decoupling under the servo, and the supply filter at the right (layout/render.py).
