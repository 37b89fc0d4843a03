Crossings
=========

The CI corners hold process, supply, temperature and the passives together. The specification's ranges also allow them to cross, so every bench is run once at seven crossings, outside CI:

.. code-block:: sh

   make crossings        # logs in build/crossings/, one line a crossing on the terminal

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - How it is run
   * - ss_hot
     - ss
     - 1.7 V
     - 85 C
     - high
     - ``--corner ss_cold --at temp=85``
   * - ss_cold_1v9
     - ss
     - 1.9 V
     - -20 C
     - high
     - ``--corner ss_cold --at vdd=1.9``
   * - ff_hot_1v7
     - ff
     - 1.7 V
     - 85 C
     - low
     - ``--corner ff_hot --at vdd=1.7``
   * - ff_cold
     - ff
     - 1.9 V
     - -20 C
     - low
     - ``--corner ff_cold`` (a CI corner since the first run)
   * - ss_cold_rclow
     - ss
     - 1.7 V
     - -20 C
     - low
     - ``--corner ss_cold_rclow`` (a CI corner since the first run)
   * - ss_hot_rclow
     - ss
     - 1.7 V
     - 85 C
     - low
     - ``--corner ss_cold_rclow --at temp=85``
   * - ff_hot_rchigh
     - ff
     - 1.9 V
     - 85 C
     - high
     - ``--corner ff_hot_rchigh``, a corner of signoff/crossings.toml alone

Each run uses ``signoff sim signoff/crossings.toml BENCHES --samples 0``, so the mismatch rows are left out. The standing current comes from the ambient bench where it prints it and from the ac bench before that. The columns are the worst value over both ambient levels where a bench runs both. A missed row counts every row that was missed or gave no value, stretch rows included.

First run, as the first cut landed
----------------------------------

Schematic of every block, before any change of this round (``make crossings`` on the first cut with the two project corners added to the configuration).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Standing sink (uA)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Noise (pA/sqrt(Hz))
     - Servo PM (deg)
     - Shift (mV)
     - Test gain error (%)
     - Test bandwidth error (%)
     - 100 MHz tone (dBOhm)
     - Overshoot (%)
     - Rows missed
   * - ss_hot
     - 32.8
     - 507
     - 0.35
     - 10.6
     - 87.3
     - 0.011
     - 0.35
     - 3.8
     - 66.7
     - 4.8
     - 0
   * - ss_cold_1v9
     - 34.5
     - 661
     - 0.31
     - 8.46
     - 87.3
     - 0.013
     - 1.0
     - 0.9
     - 66.5
     - 5.4
     - 0
   * - ff_hot_1v7
     - 34.5
     - 582
     - 0.32
     - 10.3
     - 87.2
     - 0.065
     - 1.1
     - 1.6
     - 64.5
     - 0.7
     - 0
   * - ff_cold
     - 26.0
     - 669
     - 0.18
     - 8.67
     - 88.8
     - 1.3
     - 1.1
     - 2.5
     - 64.1
     - 0.01
     - 0
   * - ss_cold_rclow
     - 0.0
     - none
     - none
     - 8.30
     - none
     - **80.5**
     - 1.9
     - 6.3
     - 63.9
     - 1.9
     - 8
   * - ss_hot_rclow
     - 33.0
     - 576
     - 0.34
     - 10.8
     - 87.3
     - 0.11
     - 1.2
     - 2.0
     - 64.3
     - 2.2
     - 0
   * - ff_hot_rchigh
     - 31.1
     - 557
     - 0.32
     - 9.79
     - 87.4
     - 0.011
     - 0.2
     - 6.2
     - 67.1
     - 3.7
     - 0

- ss_cold_rclow fails. The servo's sink is off at zero ambient (the ac bench's operating point prints 0.5 pA), so the loop is open. ``out`` moves 80.5 mV at 50 uA of ambient, and the ac and servo benches find no high-pass corner and no crossover. The stretch row on the 100 MHz phase is missed there too (1.8 deg).
- ff_cold meets every row, but its standing current of 26 uA is the lowest of the working crossings. In CI's mismatch run at that corner one of ten samples moved ``out`` by 83 mV.
- Noise has the least margin at the hot crossings (10.6 to 10.8 pA/sqrt(Hz) against 12).

The cause at ss_cold_rclow was not the one the plan gave. The replica asked for 258 uA and Mb carried 219.5 uA, so the sink should have carried 38 uA. The OTA could not drive it there. Its first stage cannot pull below the pair's tail (0.51 V), and the second stage's pfet then had only 1.18 V of Vsg, which gave 12.9 uA against a 22 uA load. Its output sat at 53 mV. The fixes are in the design notes, under "Servo range at ss, 1.7 V, -20 C, low passives".

Second run, after the fixes
---------------------------

Core and injector from their extracted layouts (capacitance only), the other blocks as schematics, with every change of this round in place (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Standing sink (uA)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Noise (pA/sqrt(Hz))
     - Servo PM (deg)
     - Shift (mV)
     - Test gain error (%)
     - Test bandwidth error (%)
     - 100 MHz tone (dBOhm)
     - Overshoot (%)
     - Rows missed
   * - ss_hot
     - 69.3
     - 548
     - 0.39
     - 8.93
     - 87.3
     - 0.013
     - 0.09
     - 0.2
     - 66.6
     - 2.3
     - 0
   * - ss_cold_1v9
     - 72.0
     - 771
     - 0.48
     - 6.97
     - 86.4
     - 0.010
     - 0.6
     - 0.3
     - 66.4
     - 5.1
     - 0
   * - ff_hot_1v7
     - 71.0
     - 645
     - 0.36
     - 8.72
     - 87.0
     - 0.013
     - 0.9
     - 2.2
     - 64.5
     - 0.01
     - 0
   * - ff_cold
     - 74.2
     - 851
     - 0.31
     - 7.22
     - 86.8
     - 0.012
     - 1.6
     - 3.3
     - 64.1
     - 0.6
     - 0
   * - ss_cold_rclow
     - 74.0
     - 771
     - 0.79
     - 7.48
     - 83.4
     - 0.024
     - 2.2
     - 1.0
     - 63.8
     - 2.7
     - 0
   * - ss_hot_rclow
     - 70.7
     - 650
     - 0.41
     - 9.09
     - 86.8
     - 0.011
     - 1.0
     - 1.6
     - 64.2
     - 1.4
     - 0
   * - ff_hot_rchigh
     - 69.5
     - 592
     - 0.38
     - 8.31
     - 87.3
     - 0.013
     - 0.7
     - 0.4
     - 67.0
     - 0.4
     - 0

- Every row holds at every crossing, the stretch rows included. The standing current is 69 to 74 uA.
- ss_cold_rclow keeps the least margin on peaking (0.79 dB against 1 dB). The peak was read at 1 MHz, the lower end of the measurement then, on the servo's sensitivity shelf, which grows with the sink's current at 50 uA of ambient. The bench now reads the whole sweep (fifth run).
- Noise is worst at the hot crossings, 9.09 pA/sqrt(Hz) at ss_hot_rclow, under the 9.6 that this round aimed for.

Third run, with the supply filter
---------------------------------

Every leaf from its extracted layout (capacitance only), the supply filter included, with the top's routes, the make-before-break step drive and the re-read tester edges, on the design of commit c523f42, which the later commits change in no circuit, bench or drawn shape (``make crossings`` for the first three crossings, the last four started by hand with the same commands, two at a time). The benches now include the half step, the supply rejection and the phase against amplitude.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Standing sink (uA)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Noise (pA/sqrt(Hz))
     - Servo PM (deg)
     - Shift (mV)
     - Test gain error (%)
     - Test bandwidth error (%)
     - Half-step shift (points)
     - Plate excursion (%)
     - 100 MHz tone (dBOhm)
     - Overshoot (%)
     - Supply ripple, 100 MHz (dB)
     - Phase against amplitude (deg)
     - Rows missed
   * - ss_hot
     - 69.6
     - 522
     - 0.55
     - 8.94
     - 86.6
     - 0.014
     - 2.0
     - 2.3
     - 0.39
     - 2.4
     - 66.4
     - 4.6
     - -28.3
     - 0.057
     - 0
   * - ss_cold_1v9
     - 72.1
     - 743
     - 0.68
     - 6.89
     - 85.6
     - 0.011
     - 1.1
     - 1.5
     - 0.11
     - 1.4
     - 66.3
     - 3.5
     - -28.4
     - 0.017
     - 0
   * - ff_hot_1v7
     - 71.3
     - 623
     - 0.55
     - 8.58
     - 86.2
     - 0.014
     - 0.6
     - 1.4
     - 0.13
     - 2.4
     - 64.4
     - 0.0
     - -25.4
     - 0.018
     - 0
   * - ff_cold
     - 74.3
     - 826
     - 0.53
     - 6.95
     - 85.9
     - 0.015
     - 0.2
     - 4.6
     - 0.28
     - 1.0
     - 64.1
     - 0.0
     - -25.1
     - 0.011
     - 0
   * - ss_cold_rclow
     - 74.1
     - 742
     - 0.90
     - 7.35
     - 83.1
     - 0.041
     - 0.7
     - 1.7
     - 0.15
     - 4.5
     - 63.8
     - 3.5
     - -24.8
     - 0.016
     - 0
   * - ss_hot_rclow
     - 71.0
     - 626
     - 0.59
     - 9.00
     - 85.9
     - 0.013
     - 0.4
     - 0.1
     - 0.05
     - 3.6
     - 64.2
     - 4.0
     - -25.5
     - 0.020
     - 0
   * - ff_hot_rchigh
     - 69.6
     - 568
     - 0.57
     - 8.26
     - 86.5
     - 0.014
     - 2.2
     - 0.6
     - 0.05
     - 1.0
     - 66.8
     - 0.1
     - -28.7
     - 0.022
     - 0

- Every row holds at every crossing, the stretch rows included.
- ss_cold_rclow keeps the least margin on peaking (0.90 dB against 1 dB) and on the supply row (-24.8 dB against -20 dB), both from the filter's 46 ohm and its low-RC passives.
- The half-step shift is 0.05 to 0.39 points, 0.05 at ss hot with low passives, and the plate's excursion 1.0 to 4.5 %.
- The tone's phase moves most at ss_hot, 0.057 deg from 1 to 30 uA against 0.1.

Fourth run, half step and supply after the CI-time changes
----------------------------------------------------------

The half-step deck now simulates four step periods, and the filter's MIM units contact their top plates along a strip, which takes 4.9 pF of metal4-to-metal3 wiring capacitance off the core's filtered node (design notes, CI time with the supply filter). The two rows these changes touch were run again at the seven crossings on the design of commit ccd1744: ``signoff sim signoff/crossings.toml testmode_half supply --corner C --at ... --samples 0`` with the crossings of ``make crossings``, every leaf extracted with the top's routes. The other benches were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Half-step shift (points, at most 1)
     - Supply ripple at 100 MHz (dB, at most -20)
   * - ss_hot
     - 0.376
     - -28.2
   * - ss_cold_1v9
     - 0.094
     - -28.3
   * - ff_hot_1v7
     - 0.159
     - -25.3
   * - ff_cold
     - 0.302
     - -25.0
   * - ss_cold_rclow
     - 0.148
     - -24.8
   * - ss_hot_rclow
     - 0.032
     - -25.5
   * - ff_hot_rchigh
     - 0.017
     - -28.6

- Both rows hold at every crossing. The half-step shift is 0.017 to 0.376 points, 0.032 at ss hot with low passives, against 0.05 to 0.39 in the third run.

Fifth run, peaking over the whole sweep
---------------------------------------

The ac bench took its peaking figure from 1 MHz up until this run, and missed the servo's bump below 1 MHz: 1.06 dB at 447 kHz at ss_cold with no ambient. The bench now reads the whole sweep, and the servo's hold switch is four times wider (design notes, Servo bump below 1 MHz at ss_cold). The two benches this touches were run at the seven crossings on the design of commit cbdc08c: ``signoff sim signoff/crossings.toml ac servo --corner C --at ... --samples 0`` with the crossings of ``make crossings``, every leaf extracted with the top's routes. The frequency is where the larger of the two peaks lies. The other benches were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peaking, 0 uA (dB)
     - Peaking, 50 uA (dB)
     - At (kHz)
     - Servo PM (deg)
     - Bandwidth (MHz)
   * - ss_hot
     - 0.51
     - 0.52
     - 892
     - 86.9
     - 520
   * - ss_cold_1v9
     - 0.52
     - 0.57
     - 1123
     - 86.5
     - 741
   * - ff_hot_1v7
     - 0.49
     - 0.52
     - 1414
     - 86.4
     - 621
   * - ff_cold
     - 0.48
     - 0.51
     - 1780
     - 86.1
     - 826
   * - ss_cold_rclow
     - 0.56
     - 0.64
     - 1260
     - 85.6
     - 739
   * - ss_hot_rclow
     - 0.47
     - 0.51
     - 1260
     - 86.5
     - 623
   * - ff_hot_rchigh
     - 0.53
     - 0.56
     - 1001
     - 86.6
     - 567

- Peaking reads 0.47 to 0.64 dB at every crossing, against 1 dB, with its peak between 0.8 and 1.8 MHz. The servo's phase margin and bandwidth are the lower of the two ambient ends.
- At the five CI corners ``signoff run signoff/nirs_tia.toml`` of the same commit reads 0.48 to 0.67 dB, the largest at ss_cold with no ambient (795 kHz).

Dual mismatch at the project corners
------------------------------------

CI runs the dual's match rows over ten fixed-seed samples at tt, ss_cold and ff_hot. ``make dual-corners`` runs the same dual bench over ten samples at the two project corners (every leaf extracted, each channel with its own routes, the series feed in). Every row holds:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rclow
     - ff_cold
   * - Phase difference at 100 MHz
     - at most 1 deg
     - 0.248 deg
     - 0.230 deg
   * - Transimpedance difference at 10 MHz
     - at most 0.5 dB
     - 0.193 dB
     - 0.203 dB
   * - Phase difference moved by 50 uA on channel b
     - at most 0.1 deg
     - 0.024 deg
     - 0.020 deg
   * - Phase difference moved from -20 to 85 C
     - at most 0.2 deg
     - 0.025 deg
     - 0.020 deg
   * - Cold difference before and after the hot run
     - at most 0.002 deg
     - 0
     - 0

The drift rows are specified at the typical process and gate only there. These runs printed them as well; since then the dual deck runs its drift steps at 27 C alone, which only the typical corner has, and ``make dual-corners`` reports the two drift rows as not measured.
