Design notes
============

Failures met while bringing up the first transistor cut, each with its cause and fix. Every figure is from the schematic, either from ``signoff sim signoff/nirs_tia.toml BENCH --corner C`` or from a scratch deck around one block, as each note says. The scratch decks used ideal stand-ins for the neighbouring blocks and are not kept in the repository.

Node X headroom at ss_cold
--------------------------

- Seen: with the plan's stack, node X sits at 1.45 V at ss_cold and 1.7 V, which leaves 0.23 to 0.29 V across R2 instead of the 0.4 V the plan budgets (scratch core deck with an ideal servo, then the ac bench).
- Cause: this PDK's nfet_01v8_lvt still needs 0.75 to 0.8 V of Vgs at ss_cold with 0.6 V of source bias, and the booster holds ``in`` near 0.62 V there.
- Fix: the booster gain no longer depends on the drop across R2. M2 carries 277 ohm of source degeneration, so a1 follows R2 over (Rs2 + 1/gm2), and the ac bench reads a1 of 4.1 to 4.6 at the three corners. The 0.23 V drop is kept in the ac bench's log.

Peaking from Cgd1 at node X
---------------------------

- Seen: 1.6 dB of peaking at ss_cold with M1 at W = 40 um and R2 at 3.2 kohm (scratch core deck).
- Cause: Cgd1 is multiplied by the gain from X to ``vo`` and dominates node X, whose pole then falls below the input pair's and lowers the damping. A2 added about 1 dB more on top.
- Fix: M1 narrowed to 20 um and R2 to 2.7 kohm. Peaking at ss_cold fell to 0.36 dB in the scratch deck with the same A2.

Servo sensitivity bump
----------------------

- Seen: 1.2 dB of peaking at 1.4 MHz at tt, although the servo's phase margin read 80 degrees (ac and servo benches).
- Cause: the OTA's output pole, its second stage against the 4 pF hold capacitor, sat near 3 MHz, only ten times the crossover. Above crossover the loop phase fell past -150 degrees, so 1/(1 + T) rose above one where the loop gain was still 0.1 to 0.2.
- Fix: the tail was halved (crossover 101 to 185 kHz) and the second stage runs at 20 uA instead of 6.6 uA. Peaking is now 0.23 to 0.63 dB at every corner and ambient.

Buffer bias line noise
----------------------

- Seen: the nbuf reference diode and its copies added about 2.2 pA/sqrt(Hz) of input-referred noise at tt (noise bench summary).
- Cause: the sink copies the nbuf diode twentyfold, and its current noise lands on ``out`` directly.
- Fix: a 300 kohm and 1.25 pF filter on the sink's gate inside the buffer. The total fell from 10.1 to 9.5 pA/sqrt(Hz) at tt.

DAC reference low at ss_cold
----------------------------

- Seen: a DAC unit of 3.75 uA instead of 4 uA at ss_cold (scratch bias deck), which read as 5.8 % of test-mode gain error.
- Cause: the 4 uA pfet unit (W 4, L 4) needs 1.4 V of Vsg, so pb sat at 0.29 V and the nfet copy feeding it lost current to its low Vds.
- Fix: units widened to W 16 (pb now 0.43 V at ss_cold) and the master and its copies made self-cascoded stacks. The test-mode gain error is now 0.4 to 1.9 % at the corners.

Step driver at ss_cold
----------------------

- Seen: an inverter running between vlo and vhi would not switch at ss_cold (injector scratch deck).
- Cause: a regular nfet with its source near 0.85 V, and the pfet, are both near threshold there.
- Fix: two transmission gates with nfet_01v8_lvt devices connect the far plate to vhi or vlo. The edge is 21 to 67 ps.

Hold transient in the step bench
--------------------------------

- Seen: the step bench read 7 % of overshoot at every corner, with or without the photodiode.
- Cause: asserting hold moves the servo's park node slowly, and the output settles over about 40 ns. The first deck stepped the current 8 ns after hold, so the measurement caught that settling.
- Fix: the step now comes 58 ns after hold, and the overshoot reads 1 to 4 % with the photodiode.

Known deviations kept
---------------------

- The DAC units stay biased in normal mode and steer their 60 uA to the dump, so a test starts without a settling wait. This costs about 0.11 mW, which is inside the power row's figure.
- The standing servo sink current is 33 to 37 uA at zero ambient, against a plan value of 30 uA.
