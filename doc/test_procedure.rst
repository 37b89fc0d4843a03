Production test procedure
=========================

In test mode the IP measures its own gain and bandwidth without light. Hold freezes the servo's sink, and the injector drives ``in`` with a 4-bit current DAC (60 uA nominal at code 15) and a charge step, which moves a 100 fF capacitor between two bias levels 0.1 V apart (about 10 fC). The tester drives the pins and records ``out``. It is never told the process corner, and it sees no internal node.

The observation point is ``out`` at its 150 fF load. Any path from ``out`` to the tester (probe, sampler, cable) must be de-embedded before the record is read, because the fit would take that path's poles for the IP's own.

Sequence
--------

The record starts at 0 ns in settled normal mode. Every pin edge is 50 ps.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - en_bias, en_servo, en_buf
     - hold, en_inj
     - DAC code
     - step
   * - 0
     - 1
     - 0
     - 0
     - 0
   * - 100
     - 1
     - 1
     - 0
     - 0
   * - 300
     - 1
     - 1
     - 15
     - 0
   * - 600
     - 1
     - 1
     - 0
     - 0
   * - 700 to 1660
     - 1
     - 1
     - 0
     - square wave, 20 ns period
   * - 1670
     - 1
     - 0
     - 0
     - 0

``step`` rises at 700 + 20 k ns and falls at 710 + 20 k ns for k = 0 to 47, which gives 96 edges. A rising edge gives a positive pulse on ``out`` and a falling edge a negative one. The record must cover 250 to 1668 ns. A single pulse is 30 to 55 mV high and under a nanosecond wide, which no tester records in one shot, so the tester folds the 96 edges into one equivalent-time record.

Gain
----

We take the mean of ``out`` in three windows.

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - DAC code
     - Use
   * - 250 to 295
     - 0
     - low
   * - 550 to 595
     - 15
     - high
   * - 650 to 695
     - 0
     - low

The transimpedance is the high mean less the average of the two low means, divided by the nominal 60 uA, reported in dBOhm. A step that moves ``out`` down or not at all is refused.

Bandwidth
---------

The samples from 2 ns before to 8 ns after each nominal edge are folded onto one time axis. Each edge's baseline (the mean over the 2 ns before it) is subtracted, the samples after a falling edge are negated, and the result is averaged in 10 ps bins. The sample interval need not divide the 10 ns between edges. With the 30 ps interval of the testbench the edges land 10 ps apart in the fold, so every bin is filled.

The averaged pulse is the amplifier's response to the charge edge. Its spectrum, divided by the spectrum of the nominal edge, is the amplifier's frequency response. The nominal edge is the step capacitor's driven plate in the nominal design at the typical corner, kept as two short tables in tester/procedure.py, one for each edge direction, averaged as the fold averages them. On each edge the closing level switch turns on before the opening one turns off, so the plate moves as one edge of about 100 ps, 390 ps after the pin's edge, with a few hundredths of the step left over from the gate kicks before it (testmode bench's ``plate_wrong_pct``, 1.0 to 4.4 % at the five corners). The tables were read again off the plate of this drive in a transient of the top at tt with every block extracted, the supply filter included (``signoff sim signoff/nirs_tia.toml testmode --corner tt --samples 0``, the first three step periods averaged). With the first step drive the plate dipped by 0.85 of the step before each rising edge, and dividing by a clean 50 ps edge then read the -3 dB point 12 to 29 % high.

We then fit two poles, a pure delay and a level to the corrected response, from DC up to twice its own -3 dB point:

.. math::

   H(s) = K \, \frac{\omega_0^2}{s^2 + 2 \zeta \omega_0 s + \omega_0^2} \, e^{-s \tau}

The fit is a bounded least-squares fit of the complex response, started at three dampings (0.5, 0.8 and 1.2). The reported bandwidth is the -3 dB frequency of the fitted two-pole, because the delay does not change the magnitude. The level K is fitted rather than taken from the pulse's area, because the area carries the noise of every baseline.

The delay must stay in the fit, because it takes up the phase of the poles beyond the second. On the synthetic four-pole record of tests/test_tester.py (a pair at 1.3 GHz with damping 0.55 and real poles at 1.2 and 2.5 GHz, 1079 MHz at -3 dB) the fit reads 1102 MHz, and the same fit with the delay held at zero reads 900 MHz.

Pad-only conversion
-------------------

At wafer test the photodiode is absent and only the 0.3 pF pad loads ``in``. The fitted bandwidth is then 1.77 to 1.93 times the bandwidth with the 2 pF photodiode over the corners (model bench, transistors' .ac). With ``--pad-only`` the tester divides its fit by

.. math::

   r = r_0 \left( \frac{Z_0}{Z} \right)^{0.34}

where Z is the record's own DAC gain. r0 = 1.777 and Z0 = 65.61 dBOhm are the tester's readings of the nominal design at the typical corner (testmode_pad bench, every block extracted with the top's routes). The pad-only bandwidth leans on the output node, whose time constant follows R1, so the ratio grows as R1 falls, and the DAC gain carries R1. The exponent is the model's sensitivity of the ratio to R1 at the typical corner (the model bench prints it as ``pad_ratio_r1_sensitivity``). The tester does not know the corner, so the same function serves every die. A fixed ratio of 1.79 read the photodiode bandwidth up to 18 % high at ff_hot.

Rejected records
----------------

The tester exits non-zero with a one-line reason on stderr, and prints no figures, when any of the following holds:

- the file is missing, or holds no samples
- a line is not two numeric, finite columns (``#`` starts a comment)
- time does not strictly increase
- the record does not cover 250 to 1668 ns, or a gain window holds fewer than 10 samples
- four or more samples sit exactly at the record's maximum, or at its minimum (clipped)
- the fold fills fewer than 200 of its 1000 bins, as happens with a 100 ps interval, which divides the period
- the DAC step is not positive
- the folded pulse is not above ten times the noise before the edge, or its largest excursion is negative
- the corrected response has no -3 dB point, the fit does not converge or ends at a bound of its level, w0, damping or delay, or it leaves an rms residual above 10 % of the fitted level

The clipping rule also refuses a noise-free record whose highest or lowest plateau is exactly flat.

Limits
------

The test-mode gain and bandwidth must lie within 10 % of the .ac transimpedance at 10 MHz and the .ac bandwidth, the specification's sixth row. With the pad alone, the converted bandwidth has the same 10 % limit against the .ac bandwidth with the photodiode. The bandwidth fit aims at under 5 %.

The testmode benches give the tester records of the transistors' transient at each corner, sampled every 30 ps, with seeded Gaussian noise of the rms that .noise gives at ``out`` (1.1 to 1.5 mV over 1 MHz to 10 GHz), low-passed by one pole at the amplifier's bandwidth. Over ten noise seeds, added by the testbench's noise generator to the noise-free transients of the testmode bench at tt, ff_hot and ss_cold_rclow (core and injector extracted, run outside CI), the bandwidth reads 2.5 to 2.7 % high on average with a standard deviation of 0.8 to 1.4 %, and 4.6 % high at worst. The mean is the fit's own error on this response, and the spread is the noise of one record.

Two channels
------------

On the dual each channel is tested on its own ``out`` with its own pins, read against its own vss, while the other channel stays in normal mode. The sequence, the tables of the nominal edge and the limits are those of the single channel. Each channel's bond wires must be damped, as the dual's supply feed does, because an undamped supply rings with the charge steps and the fit then reads the bandwidth 12 % low (design notes, Bond wires and the channel's decoupling). The dual_testmode bench runs channel b this way at tt, with channel a in normal mode on the same board rail.

Running the tester
------------------

.. code-block:: sh

   python3 -m tester RECORD [--pad-only]

RECORD holds two whitespace-separated columns, time in s and ``out`` in V. On success the tester prints two lines and exits 0. For a synthetic two-pole record (2 kOhm, 700 MHz at damping 0.707, 1 mV rms of noise) it prints ``gain_dbohm = 66.021`` and ``bw_mhz = 703.0``.

The synthetic cases run with ``python3 -m pytest -q tests/test_tester.py``. They build records at a 30 ps interval over the whole sequence, with the DAC plateaus and 96 pulses, each pulse the system's response to the nominal edge of its direction.
