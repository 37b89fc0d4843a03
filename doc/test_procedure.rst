Production test procedure
=========================

In test mode the IP measures its own gain and bandwidth without light. Hold freezes the servo's sink, and the injector drives ``in`` with a 4-bit current DAC (60 uA nominal at code 15) and a charge step, which steps a 100 fF capacitor by about 0.1 V (about 10 fC) through an on-chip driver. The tester drives the pins and records ``out``, and it is never told the process corner.

The observation point is ``out`` at its 150 fF load. Any path from ``out`` to the tester (probe, buffer, cable) must be de-embedded before the record is read, because the fit would take that path's poles for the IP's own.

Sequence
--------

The record starts at 0 ns in settled normal mode. Every pin edge is 50 ps.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - en_bias
     - en_servo
     - en_buf
     - hold
     - en_inj
     - DAC code
     - step
   * - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
   * - 100
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 300
     - 1
     - 1
     - 1
     - 1
     - 1
     - 15
     - 0
   * - 600
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 700 to 1020
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - square wave
   * - 1030
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0

The square wave on ``step`` rises at 700 + 20 k ns and falls at 710 + 20 k ns for k = 0 to 15, which gives 32 edges. A rising edge gives a positive pulse on ``out`` and a falling edge a negative one. The record must cover 250 to 1018 ns.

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

The transimpedance is the high mean minus the average of the two low means, divided by the nominal 60 uA, and it is reported as 20 log10 of that in dBOhm. A step that moves ``out`` down or not at all is refused.

Bandwidth
---------

The samples from 2 ns before to 8 ns after each nominal edge are folded onto one time axis. Each edge's baseline (the mean over the 2 ns before it) is subtracted, the samples after a falling edge are negated, and the result is averaged in 10 ps bins, dropping empty ones. The sample interval need not divide the 10 ns between edges. With a 30 ps interval the edges land 10 ps apart in the fold, so every bin is filled.

We fit the averaged pulse with

.. math::

   y(t) = A \, (h * e)(t - \tau)

where h is the impulse response of the unit-gain two-pole w0^2 / (s^2 + 2 zeta w0 s + w0^2) and e is the unit-area current of the nominal charge edge, the derivative of a raised-cosine edge with a 10-90 % time of 50 ps. Convolving with e is the correction for the spectrum of the step's nominal edge. A, tau, w0 and zeta are fitted with bounded least squares, started from the pulse's peak time and half-height width at three dampings (0.5, 0.8 and 1.2), and the lowest-cost result is kept. The reported bandwidth is the -3 dB frequency of the fitted two-pole, since the delay does not change the magnitude.

The pure delay takes up the driver's delay and the phase of the poles beyond the second. It must stay in the fit. On a synthetic four-pole response (a pair at 1.3 GHz with damping 0.55 and real poles at 1.2 and 2.5 GHz, 1079 MHz at -3 dB) the fit reads 1095 MHz, while the same fit with the delay held at the driver's 400 ps reads 902 MHz.

Pad-only conversion
-------------------

At wafer test the photodiode is absent and only the 0.3 pF pad loads ``in``, so the fitted bandwidth is 1.75 to 1.93 times the bandwidth with the 2 pF photodiode. With ``--pad-only`` the tester divides the fit by 1.79, the ratio at tt. The tester does not know the corner, so the same factor is used at every corner. The spread of the ratio therefore shows up in the photodiode figure as -2 to +8 %, which uses most of the 10 % limit at the fast end until the conversion takes the fitted pole positions into account.

Rejected records
----------------

The tester exits non-zero with a one-line reason on stderr, and prints no figures, when any of the following holds:

- the file is missing, or holds no samples
- a line is not two numeric, finite columns (``#`` starts a comment)
- time does not strictly increase
- the record does not cover 250 to 1018 ns, or a gain window holds fewer than 10 samples
- four or more samples sit exactly at the record's maximum, or at its minimum (clipped)
- the fold fills fewer than 200 of its 1000 bins, as happens with a 100 ps interval, which divides the period
- the DAC step is not positive
- the folded pulse is not above ten times the bins' noise before the edge, or its largest excursion is negative
- the fit does not converge, ends at a bound of its delay, w0 or damping, or leaves an rms residual above 10 % of the peak

Note that the clipping rule also refuses a noise-free record whose highest or lowest plateau is exactly flat. A simulated record must carry its noise, or vary in its last digits, to be read.

Limits
------

The test-mode gain and bandwidth must lie within 10 % of the .ac figures, as the specification's rows Test-mode gain error and Test-mode bandwidth error require (queryable-nirs-frontend, Results). The bandwidth fit itself aims at an error under 5 %.

Running the tester
------------------

.. code-block:: sh

   python3 -m tester RECORD [--pad-only]

RECORD holds two whitespace-separated columns, time in s and ``out`` in V. On success the tester prints two lines and exits 0. For a synthetic two-pole record (2 kOhm, 700 MHz at damping 0.707, 1 mV rms of noise) it prints:

.. code-block:: text

   gain_dbohm = 66.021
   bw_mhz = 699.4

The synthetic cases run with ``python3 -m pytest -q tests/test_tester.py``. They build records at a 30 ps interval from 0 to 1040 ns with the DAC plateaus and the 32 pulses, each pulse delayed 400 ps behind its edge and shaped by the model's impulse response convolved with the edge current.
