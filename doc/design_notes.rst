Design notes
============

Failures met while bringing up the design, each with its cause and fix. Figures come from ``signoff sim signoff/nirs_tia.toml BENCH --corner C``, from ``make crossings`` or from a scratch deck around one block, as each note says, and from the schematic unless a note names an extracted block. The scratch decks used ideal stand-ins for the neighbouring blocks and are not kept in the repository.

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
- Cause: the 4 uA pfet unit (W 4, L 4) needs 1.4 V of Vsg, so its gate line (then pb, now idac) sat at 0.29 V and the nfet copy feeding it lost current to its low Vds.
- Fix: units widened to W 16 (the line at 0.43 V at ss_cold) and the master and its copies made self-cascoded stacks. The test-mode gain error is now 0.4 to 1.9 % at the corners.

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

Servo range at ss, 1.7 V, -20 C, low passives
---------------------------------------------

- Seen: the sink carried 0.5 pA at zero ambient, and ``out`` moved 80.5 mV at 50 uA (``make crossings``, first run, schematic). At ff, 1.9 V, -20 C with low passives the standing current was 26 uA, and one of ten mismatch samples moved ``out`` by 83 mV.
- Cause: at the first case the OTA ran out of range, not the current budget. Its first-stage output cannot fall below the pair's tail, about 0.51 V with ``vo`` at 1.3 V, so the second-stage pfet (W 32, L 1) had 1.18 V of Vsg and carried 12.9 uA against the 22 uA its load asks at that corner. The second case is the spread of the standing current, which is the small difference of the replica's 260 uA and Mb's current, each through its own mirrors.
- Fix: the second-stage pfet is W 128, L 0.5, which lifts the loop's DC gain there from 63 to 78 dB. Mb has 10 fingers instead of 12, so the standing current is 71 to 74 uA at the five corners. The mirror devices on the Mb and replica paths have four times the area (W 8, L 2 for the nfet copies, W 16, L 2 for the pfet turn-around, W 12, L 2 for each Mb finger). Over ten samples the standing current stays between 67.8 and 83.1 uA at ff_cold and ss_cold_rclow (ambient bench, ``signoff sim``, schematic), and the ambient shift stays under 0.05 mV.

Servo input pair loading vo
---------------------------

- Seen: after the booster was scaled, the first-cut test-mode measurement read the bandwidth 9.5 % high at tt and 11.2 % high at ff_hot (testmode bench, schematic).
- Cause: the OTA pair's gate (W 4, L 4, about 0.14 pF) sits on ``vo`` behind R1. In test mode, hold parks the tail and that capacitance changes, so the core is faster in the test transient than in the normal-mode .ac. An .ac with the pair behind 93 kohm showed 734 MHz against 554 MHz at tt.
- Fix: 93 kohm res_high_po in series with each pair gate. The pole they make lies near 15 MHz, a hundred times above the crossover. The .ac bandwidth is now 692 to 871 MHz at the five corners, and the test-mode error is under 4 %.

Step pin coupling into in
-------------------------

- Seen: with the injector's extracted netlist the first-cut test-mode bandwidth read 7.9 % low at tt, against 1.1 % on the schematic (testmode bench).
- Cause: the extraction gave 0.27 fF from ``step`` to ``in``. The pin swings the full supply about 100 ps before the plate moves, so about 5 % of the injected charge arrives early and does not pass through the step capacitor. Deleting that one capacitor from the extracted netlist brought the error to 0.1 %.
- Fix: the ``in`` track is the last of the injector's channel, away from ``step`` and its NAND nets. The coupling no longer appears in the extraction, and the error is 0.3 to 2.6 % at tt, ss_cold and ff_hot.

Noise margin
------------

The aim is 9.6 pA/sqrt(Hz) or less at every corner on the extracted core. The first cut gave 10.1 at ff_hot and 10.8 at the ss_hot_rclow crossing. Each step below was run with the noise bench at the five corners on the schematic (``signoff sim signoff/nirs_tia.toml noise``), and the shares come from the noise summary at ff_hot.

1. Mb at 10 fingers on a 1.2 kohm degeneration unit (0.24 V) instead of 12 on 554 ohm. Worst 9.60 at ff_hot with 50 uA of ambient. The booster (M2, its degeneration and R2) then gave 37 % of the noise power, Mb and its resistor 27 %, R1 11 % and the servo sink 10 %.
2. The booster scaled twice at the same a1: M2 at W 120, four degeneration units in parallel (139 ohm), R2 at 1.35 kohm, and M3 at W 1 to keep gm3 R2. Worst 8.68 at ff_hot. This costs 0.28 mW at tt (function bench, 1.88 to 2.16 mW).
3. The servo's input isolation (previous note) removed the pair's load from ``vo``. Worst 8.61 at ff_hot.

The extracted figures are in the README.

Model parameters from the wrong sub-block
-----------------------------------------

- Seen: the first model read the bandwidth 16 % low at tt (a scratch run of the admittance probes on the extracted core).
- Cause: R2 was taken from the admittance matrix with M2's source held, where M2's drain conductance is undegenerated, while the booster's transconductance was the degenerated one. The two disagreed about node X.
- Fix: every entry of eq. 17 comes from the matrix among ``in``, X and ``vo`` with the other nodes free, as they are in use. The matrix with the sources held gives only gm2, gmb2 and Rs2, for a1's formula, which then gives the same a1 as the free matrix's booster transconductance times R2 (3.558 at tt). The model now reads 0.5 to 4.7 % from the transistors.

Plate edge at ss_cold
---------------------

- Seen: with the tester on the transistors' records, the pad-only bandwidth read 12 % low at ss_cold, while tt and ff_hot read high (testmode_pad bench, core and injector extracted). The plate's edge there took 300 ps from 10 to 90 % and crept on for another nanosecond (a scratch deck around the top, edge of the step capacitor's driven plate).
- Cause: vlo and vhi sat near 0.8 and 0.9 V. At ss_cold the lvt switches had an estimated 0.1 V of overdrive there, and the pfets of the transmission gates not much more, so the plate settled through a few kilohms.
- Fix: the bias tree's ladder below vlo is 18 kohm instead of 40 kohm, which puts the levels near 0.37 and 0.47 V. The nfet switches now have an estimated 0.7 V of overdrive, and the plate's 10 to 90 % edge is 25 ps at ss_cold and 13 to 16 ps at tt and ff_hot (same scratch deck). The pfets of the transmission gates are nearly off at these levels and were left in place.

Tester fit against the real edge
--------------------------------

- Seen: the first tester fitted two poles and a delay in the time domain, convolved with a clean 50 ps edge. On the transistors' records it read the bandwidth 5 to 9 % high at four of the five corners, and 3 % low to 6 % high with noise-free records (testmode bench, 16 periods, the old step levels).
- Cause: the plate of the step capacitor does not move as a clean step. On a rising edge the vlo switch opens one inverter delay before the vhi switch closes, and the gate coupling pulls the floating plate down by about 0.85 of the step before it rises. That dip is a doublet of charge, which adds high-frequency content that the fit took for the amplifier's.
- Fix: the tester divides the averaged pulse's spectrum by the spectrum of the nominal design's own edge, read off the plate at the typical corner (a table a direction in the tester's procedure), and fits two poles, a delay and a level to the corrected response from DC to twice its -3 dB point. On noise-free records it reads 1.7 to 3.0 % high at the five corners.

Noise in one record
-------------------

- Seen: with seeded noise of the rms from .noise (1.1 to 1.5 mV), the fitted bandwidth moved by 1.7 to 3.1 % (one standard deviation over ten seeds) on a record of 16 step periods.
- Cause: 32 edges average the noise down by less than six times, and the fit up to 1.2 times the corner leaned on frequencies where the pulse's spectrum is small.
- Fix: 48 periods (96 edges) and a fit up to twice the corner. Over ten seeds the reading is now 2.5 to 2.7 % high on average at tt, ff_hot and ss_cold_rclow, with a standard deviation of 0.8 to 1.4 %. The testmode transient grew from 1040 to 1680 ns.

Pad-only conversion
-------------------

- Seen: dividing the pad-only fit by the typical ratio of 1.79 read the photodiode bandwidth 18 % high at ff_hot and 11 % high at ss_cold_rclow and ff_cold (testmode_pad bench, first tester).
- Cause: the ratio itself runs from 1.75 to 1.93 over the corners, and it is highest at the corners with low resistors. With the pad alone the output node, whose time constant follows R1, sets much of the bandwidth, and with the photodiode the input pair does.
- Fix: the ratio is the tester's own reading of the nominal design at the typical corner (1.876 then, 1.777 since the step drive and the routes changed), scaled by the record's DAC gain against the nominal gain to the power 0.34, the model's sensitivity of the ratio to R1. Scaling the nominal model's transconductances, or its resistors and capacitances, to match the pad-only fit did worse (up to 38 % off, model parameters of the five corners). The converted figure is 0.04 to 5.2 % off the .ac bandwidth with the photodiode at the five corners (signoff run, core and injector extracted), and 0.02 to 5.2 % with the ratio read again on the design with every block extracted (testmode_pad bench at the five corners).

Half charge step
----------------

The half-step case halves the charge step by placing a copy of the bias tree's step resistor across vhi and vlo inside the top, and asks that the tester's bandwidth error move by under one percentage point. With the first step drive it moved by 2.2 to 3.3 points at every corner, after three attempts recorded then (noisy records, noise-free records, and two drive variants in an edited netlist). The plate dipped by 0.85 of the step before every rising edge, because the vlo switch opened an inverter delay before the vhi switch closed and the gate coupling pulled the floating plate. The amplifier itself is linear at this step: a clean current pulse of 10 fC and one of 5 fC, injected by the testbench at ``in``, give fitted bandwidths 0.26 % apart (scratch deck, tt).

The drive was redesigned in four recorded attempts. The first was judged in a scratch deck of the bias tree and the injector with ``in`` held by 60 ohm and 2.3 pF, the others in the testmode_half bench (noise-free records, ``bw_err_shift_pct``):

1. Make-before-break from two NOR gates, each switch closing on the early copy of the step and opening on a late one, switches of W 10 behind 200 ohm (scratch deck, schematic, tt): the rising plate stayed within 1 % of its path, but the vlo switch's own turn-on kicked the falling plate the wrong way by 13 to 24 % of the step, and the two levels were joined for up to 200 ps on each edge. Not kept.
2. Both switch gates from equal inverters, one fed through a pass gate that stands in for the other's first inverter, with a weak cross-coupled pair between them, switches of W 15 (drawn, core and injector extracted, tt): the plate's excursion against the edge fell to 3.4 %, but the half step read 3.05 points slower, from the switches' channel charge on the levels (next note).
3. Switches of W 3 and a step NAND of W 2 and 3, so that both drive paths see the same edge (drawn, every leaf extracted): 0.72, 0.06, 1.59, 0.68 and 1.79 points at tt, ss_cold, ff_hot, ss_cold_rclow and ff_cold, and an excursion of 8.9 % at most.
4. The pass gate trimmed to W 1.4 and the cross-coupled pair doubled, against a scratch deck of the injector's extraction, where the drive lines put 2.4 and 2.2 fF of wiring on the plate: 0.23, 0.23, 0.96, 0.16 and 1.21 points, and an excursion of 9.9 % at ff_cold. This is the design.

Analysis: at the fast corners the pass gate and the inverter it stands in for are not exactly equal delays, so one gate line moves a few picoseconds ahead of the other, and its kick through the switch's overlap and the drive lines' wiring to the plate is not cancelled. That charge is fixed, so it weighs twice at half the step. A smaller pass gate moves the balance further (W 1.25 brought the scratch deck's half-to-full spectrum ratio within 0.5 % at tt, ss_cold and ff_hot), but it raised the slow corners' wrong-way excursion to 14 %, over the 10 % row. Taking both gate lines from the complementary outputs of one stage, or drawing the plate's track away from the drive lines, is left for a later round. The row stays unmet at ff_cold and is listed in signoff/pending.

Switch channel charge on the step levels
---------------------------------------

- Seen: with the two switch gates crossing together and switches of W 15, the plate settled 4 % short of the step after each falling edge and crept the rest of the way over several nanoseconds, at both step sizes by the same few millivolts (scratch deck of the bias tree and the injector with ``in`` held by 60 ohm, tt). The half step read 3.05 points slower than the full one in the testmode_half bench at tt with the core and injector extracted.
- Cause: a switch that turns on takes its channel charge from the level it joins, about 25 fC at W 15, and vlo rose by 7 mV on its 4 pF. The ladder restores the level with a time constant near 16 ns, so the plate carries a slow tail whose size is set by the switch and not by the step.
- Fix: switches of W 3, where the plate's time constant is still near 30 ps, and a faster step NAND so that both drive paths see the same edge. The tail fell below 1 mV.

Noise below 5 MHz
-----------------

The input noise density at tt rose towards low frequency, and ngspice's summary over 1 to 3 MHz put about 40 % of it on the bias tree's nb diode and master stack, carried to the servo through the replica's set-point vset, and most of the rest on the servo's reference diode, its second-stage load and its input pair. Density from the noise bench at tt with no ambient (``signoff sim signoff/nirs_tia.toml noise --corner tt``, noise_spectrum.txt), before on the landed design with the core and injector extracted, after with all five leaves extracted and the routes included:

.. list-table::
   :header-rows: 1

   * - Frequency (MHz)
     - 1
     - 1.5
     - 2
     - 3
     - 5
     - 10
     - 100
     - 200
   * - Before (pA/sqrt(Hz))
     - 23.8
     - 16.0
     - 12.7
     - 9.8
     - 7.9
     - 6.5
     - 7.0
     - 10.5
   * - After (pA/sqrt(Hz))
     - 14.1
     - 10.3
     - 8.7
     - 7.4
     - 6.5
     - 5.9
     - 7.0
     - 10.5

The aim was half of 24 at 1 MHz. Three attempts were recorded, at tt:

1. vset filtered inside the servo, 930 kohm and 4 pF (scratch deck built from the noise bench's run folder): 15.3 pA/sqrt(Hz). An ideal 1 uF in place of the 4 pF gave the same figure, so vset's share was gone, and the reference diode then led the summary with 21 % over 1 to 3 MHz.
2. The reference line to the tail and the second-stage load filtered as well, 925 kohm and 2 pF (noise bench, servo schematic): 14.5. Ideal 1 uF on both lines reached only 14.4.
3. The hold capacitor tripled (scratch deck only, not kept): 14.1. The pair's noise reaches the sink inside the integrator's band, so it follows the crossover, not the hold pole.

The design keeps the first two, with vset's resistor cut to 620 kohm (64 kHz) so that start-up settles within 1 mV by 20 us. At 1 MHz the summary now puts 14 % on the buffer's bias filter resistor, 19 % on the servo's input pair, 4.5 % on Mb and about 4.4 % on each of the bias tree's xmref, xmn1 and xmnb. With no servo noise at all the rest gives about 11.5. The remaining step would be a lower servo crossover or a pole near 1 MHz in the loop, and the servo's first cut showed a peaking bump with a pole that close, so neither was taken. The rms row, 1 to 200 MHz, moved from 7.73 to 7.59 pA/sqrt(Hz) at tt.

Servo start-up with the set-point filter
---------------------------------------

- Seen: the function bench's settling time at tt rose from 13.8 to 18.4 us with the filters in, and past 20 us with 930 kohm on vset (servo schematic).
- Cause: vset starts from the supply ramp and settles with the filter's time constant, and the loop follows it.
- Fix: 620 kohm and 4 pF on vset. The tone at 100 MHz (65.50 dBOhm) and the power (2.165 mW) did not move.

vo across the servo
-------------------

- Seen: the bandwidth at tt fell from 742 to 652 MHz with the first servo layout extracted (ac bench).
- Cause: the input resistors sat at the right of the block, so vo crossed the whole block to reach them and carried 24.7 fF.
- Fix: the resistors moved beside the vo and vset pins. vo now carries 1.6 fF inside the servo and the bandwidth came back to 731 MHz.

MIM spacing in the new blocks
-----------------------------

- Seen: capm.2b and capm.11 errors in the servo and the buffer, and metal3 minimum-area errors at stacked vias (KLayout and Magic DRC).
- Cause: metal3 must stay 1.2 um from a MIM's bottom plate and 1.34 um from capm, and a via2 on a via3 leaves a metal3 pad under the minimum area.
- Fix: the servo joins its bottom plates in metal4 through the generator's contact strips, and the buffer's MIM and device rows moved apart. Each stacked via has a 0.5 um metal3 pad.

Via cuts on the half grid
-------------------------

- Seen: the servo's LVS found opens where via1 cuts should have been.
- Cause: cuts centred on a half-grid point were dropped when Magic wrote the GDS.
- Fix: the servo script snaps each cut's centre to the grid before drawing it.

Resistor string with an odd count
---------------------------------

- Seen: LVS of the buffer shorted the filter resistor's tap to its last jumper.
- Cause: with 15 segments the string's far end came out at the top, where the tap to the sink gates runs.
- Fix: 12 segments of 25 um, so both ends lie at the bottom.

Injector track into the pfet row
--------------------------------

- Seen: LVS of the injector put ``in`` on switch gates and sources after the pass gate's net was added to the channel.
- Cause: one more track moved the ``in`` track, the last in the channel, under the pfet row.
- Fix: the pfet row moved up by one track pitch (0.6 um).

First DRC of the bias tree
--------------------------

- Seen: metal1 slivers at the diode fills (m1.1), via pads too close in the logic channel (m2.2), a pfet's poly contact 0.14 um from the n-tap (licon.14), and the logic n-tap past its well (diff/tap.10), in KLayout's DRC of the first drawing.
- Cause: the diodes' drain-to-gate fills only touched their gate pads, the enable tracks were 0.5 um apart, and the tap and well edges were drawn from the first row heights.
- Fix: the fills overlap the pads, the tracks moved to 0.7 um apart, the tap moved up to y 7.0 with the well to 7.39, and the tap was shortened. The generator's options are now passed as one dict (a bare ``guard 0`` stopped Magic).

Servo supply pin in the top
---------------------------

- Seen: a metal3 minimum-area error at the top's via stack onto the servo's vdd pin.
- Cause: the pin is wide only in its last 3 um, so the stack below it left a lone metal3 pad.
- Fix: the vias moved onto the wide part and the strap with them.

Routes script and the top's decoupling
--------------------------------------

- Seen: ``make routes`` stopped, looking for a leaf ``spice/l=25.spice``, once the top's schematic held its 20 decoupling units.
- Cause: layout/routes.py took every instance of the top schematic for a leaf and its last word for the leaf's name.
- Fix: parameter words and the kit's devices are skipped. The routes file came out the same as before.

Repeated periods and the tester's clipping check
------------------------------------------------

- Seen: the tester refused the noise-free half-step record as clipped, 14 samples at the same minimum.
- Cause: a record completed with copies of one simulated period repeats its samples exactly, which the tester takes for a flat top.
- Fix: the records used for the half-step linearity carry 1 uV of seeded noise, three decades under the amplifier's own.

Bias for the second channel
---------------------------

The dual copies the whole channel, bias tree and decoupling included, rather than running one bias tree's lines to both channels with a filter at each receiver. A shared tree would tie the channels' grounds together through its mirrors and put channel b's supply and ground bounce on channel a's nb line, and its lines would have to cross between the channels. The copy costs one more 20 uA bench current and about 0.1 mA of bias per channel. The channels' bias currents then mismatch through two master stacks instead of one, and the match rows carry that. The crosstalk that remains is the dual_crosstalk row of signoff/nirs_dual_top.toml: -70.8 dB at ss_cold and -72.2 dB at tt with the series feed, largest at 200 MHz, on the dual's flat extraction (``signoff run signoff/nirs_dual_top.toml``). Before the feed it read -70.1 and -71.7 dB. It comes from the board rail that both channels share, not from the chip. With a rail of its own for each channel the extraction without the feed reads -91 dB at tt (scratch run of the dual_top deck), and an open substrate resistance moves it by 0.01 dB.

Substrate between the channels
------------------------------

The substrate marker over channel b keeps vss_a and vss_b apart in extraction, and the fixture joins them through ``rsubstrate``. The kit gives the p-well surface under the taps 4.4 kohm per square (the resistance rules of its Magic technology file), and we treat the substrate between the guard rings as that sheet. Facing ring edges of length L at a spacing d then give R = 4.4 kohm x d / L. The drawn dual has three such pairs (layout/nirs_dual.tcl, spacing and facing length measured on the drawn rings):

.. list-table::
   :header-rows: 1

   * - Channel a's ring
     - Channel b's ring
     - d (um)
     - L (um)
     - R (kohm)
   * - servo
     - core
     - 74.2
     - 67.7
     - 4.8
   * - servo
     - bias tree
     - 64.7
     - 16.6
     - 17.1
   * - injector
     - injector
     - 207.7
     - 105.6
     - 8.7

In parallel they give 2.6 kohm. The current that spreads beyond the facing edges and the bulk under the surface can only lower this, so the fixture takes 1.4 kohm, about half. The figure does not hang on it: the crosstalk moves by 0.01 dB between 1.4 kohm and an open. Note that Magic's capacitance extraction still puts channel b's well and wiring capacitance to the substrate on the substrate outside the marker, which is vss_a (806 fF from vdd_b, 81 fF from vss_b, 9.8 fF from in_b and 6.6 fF from out_b). Moving those to vss_b improves the crosstalk by 0.8 dB at tt, so the extracted figure is on the safe side, and we leave it.

Bond wires and the channel's decoupling
---------------------------------------

- Seen: in the dual's fixture the tester read channel b's bandwidth 12.2 % under its .ac figure at tt (dual_testmode bench, ``signoff sim``, leaves extracted with the routes), against 1 to 3 % for the single channel on its ideal supply. Channel a's .ac bandwidth was 766 MHz at tt against 707 MHz with the bond wires shorted, with the same 0.36 dB of peaking (scratch .ac of the dual's deck).
- Cause: the two 1 nH wires of a channel and its 25.4 pF of decoupling resonate near 700 MHz with a Q near 20. Near that frequency the channel's vdd moves against its vss, and R1 carries it onto vo, so the .ac response is lifted at the band edge while the charge steps of the test also ring the supply. The tester's two-pole fit and the .ac curve then disagree. Scratch copies of the dual_testmode deck at tt gave:

  .. list-table::
     :header-rows: 1

     * - Supply network of each channel
       - .ac bandwidth (MHz)
       - Tester (MHz)
       - Error (%)
     * - bond wires, 25.4 pF only
       - 766
       - 672
       - 12.2
     * - wires shorted
       - 707
       - 718
       - 1.5
     * - bond wires, 9 ohm and 200 pF across the pins
       - 709
       - 703
       - 1.0
     * - bond wires, 9 ohm and 50 pF across the pins
       - 714
       - 700
       - 1.9

- Fix: each channel of the dual is fed through 22 res_high_po units in parallel (4.9 ohm at tt) between its vdd pin and its own vdd strap, ahead of its decoupling, drawn in a strip under the channel. The resistor damps the wires against the decoupling (their characteristic impedance is 8.9 ohm), and it drops about 6 mV at the channel's 1.2 mA. Three networks were tried:

  1. A shunt network across each channel's pins, 9 ohm of res_high_po in series with 49 pF of nfet_01v8 gate, drawn. It damped the resonance (1.9 % in the scratch test-mode run with an ideal 9 ohm and 50 pF), but its capacitance moved the resonance down to about 400 MHz, where the two channels couple more strongly through the board rail they share. The dual_crosstalk row read -68.4 dB at ss_cold and ss_cold_rclow and -69.8 dB at tt against -70 (``signoff run signoff/nirs_dual_top.toml`` on that layout). Not kept.
  2. A series feed of an ideal 5 ohm (scratch runs, leaves extracted with the routes, tt): the tester read 691.8 MHz against 719.6 MHz, 3.9 %, and the crosstalk was -73.3 dB against -72.7 dB with no network. This is the design, drawn as 22 units of 4.89 ohm in all. On the dual's flat extraction the crosstalk row reads -72.2 dB at tt and -70.8 dB at ss_cold, 0.5 to 0.7 dB better than with no network (``signoff run signoff/nirs_dual_top.toml``).
  3. A series feed of an ideal 8.5 ohm, the same runs: 2.4 % and -73.9 dB, for 10 mV of drop. Not taken, because the 5 ohm feed already leaves the row with a wide margin and keeps the channel's headroom at ss_cold.

  The single channel's rows are taken on an ideal supply, so nirs_tia keeps its layout. Bonded on its own it needs the same feed.

Temperature drift on one draw
-----------------------------

The temperature row needs the same mismatch draw at -20 and at 85 C. ngspice evaluates the kit's mismatch parameters once when the netlist is read, and ``option temp`` between analyses changes the devices' temperature without drawing again. The dual deck therefore runs both channels at -20 C, then at 85 C, then at -20 C again, and the project row temperature_draw_held asks the two cold differences to agree within 0.002 deg. Over ten samples they agree exactly, while the cold difference itself spreads from -0.23 to +0.14 deg between samples and channel a's own phase moves with temperature, so the draw is real and held. The drift is 0.001 to 0.028 deg against 0.2 (a first deck of its own, ``signoff sim signoff/nirs_tia.toml dual_temperature --corner tt --samples 10``, leaves extracted with the routes; the dual deck now holds the same steps).

Known deviations kept
---------------------

- The DAC units stay biased in normal mode and steer their 60 uA to the dump, so a test starts without a settling wait. This costs about 0.11 mW, which is inside the power row's figure.
- The standing servo sink current is 71 to 74 uA at zero ambient, against a plan value of 30 uA, so that the 10 uA floor holds with 4 sigma of mismatch at every corner. The sink then carries about 122 uA at 50 uA of ambient. At ss_cold its degeneration drops 0.37 V, which leaves 0.26 V across the sink against a Vdsat of 0.09 V. Mb keeps 0.38 V against 0.13 V there (operating point of the ac deck at ss_cold, schematic).
- The injector's extraction gives 5.5 fF from ``in`` to ``plate`` beside the 100 fF step capacitor. That is about the MIM's own edge term, so Magic may count it twice. It was not looked into. It adds about 5 % to the charge step, which the test-mode bandwidth measurement does not depend on.
- No dummies stand at the ends of the Mb row or beside the four Rs2 units in the core's layout. The plan asks for none there.
- The plan keeps each long transient under 3 minutes of one core. The testmode, testmode_pad, testmode_half and dual_testmode decks simulate 4 of the 48 step periods, each with its fine steps only through the charge steps (sections Time steps of the long transients and CI time with the supply filter). The README gives each bench's CPU time.
- The top has no planted fault of its own. The one planted fault of the three new blocks is the servo's half Miller array, caught by its transconductance row at the fast corners only, where the figure doubles past its limit; at tt and ss the doubled figure stays inside the row's window, which follows the loop's crossover budget.

Time steps of the long transients
---------------------------------

The test-mode decks and the function bench spent nearly all of their CPU on steps forced by one maximum step over the whole run (43312 time points in 860 ns for the testmode deck at tt, 40620 in 20.3 us for the function bench), while the circuit only needs them through the charge steps and through the tone. Each deck now sets its step for the part that needs it. The runs below are ``signoff sim signoff/nirs_tia.toml BENCH --corner C --samples 0`` with the leaves extracted and the top's routes, or scratch copies of the deck that differ in the one line named, which are not kept.

- Seen: a maximum step of 100 ps over the whole testmode run, on KLU, moved the tester's bandwidth at tt from 719.2 to 725.8 MHz (bw_err_pct from 1.53 to 2.46 %), and 200 ps with ``option trtol=1`` still read 721.8 MHz and moved plate_wrong_pct from 6.34 to 6.82 %.
- Cause: the truncation error at reltol 1e-4 lets the steps grow to the maximum during each pulse's decay, which the tester's fit reads.
- Fix: the charge steps keep 20 ps. A breakpoint grid every 20 ps was tried first and took 41539 points, because ngspice cuts the step to a tenth after each breakpoint and lets it only double from there. The decks now run with ``set nostepsizelimit`` and a ``stop when time = 690n``, then unset it and resume. ngspice reads its maximum step again on resume, as tstep (20 ps) after the stop and as a fiftieth of the run before it, so the sequence up to 690 ns runs on the truncation error alone. The testmode deck at tt then takes 4815 points. The post script refuses a record with any step over 20.5 ps from 2 ns before the first charge step.

- Seen: the same stop and resume in the function bench read start_us 19.9 against 18.76 us, and out_settled 0.51835 against 0.5181 V at tt.
- Cause: before the stop the step may grow to 406 ns, a fiftieth of 20.3 us, which is too coarse for the servo's last millivolt of settling.
- Fix: the function bench keeps one maximum step of 5 ns and places breakpoints every 0.5 ns from 19.99 us, which hold the tone's steps under 0.5 ns. It reads start_us 18.766, p_mw 2.1651 and zt_100mhz_dbohm 65.460 against 18.764, 2.1651 and 65.475 at tt.

Plate reading against the time step
-----------------------------------

- Seen: at ff_cold the testmode deck read plate_wrong_pct 9.861 % before and 9.554 % after the change above, both with 20 ps steps through the charge steps. Scratch copies with smaller steps through the charge steps read:

  .. list-table::
     :header-rows: 1

     * - Steps through the charge steps
       - tt (%)
       - ff_cold (%)
     * - 20 ps from the start of the run (before)
       - 6.34
       - 9.86
     * - 20 ps from 690 ns (now)
       - 6.31
       - 9.55
     * - 10 ps from 690 ns
       - 6.61
       - 9.98
     * - 5 ps from 690 ns
       - 6.81
       - 10.23
     * - breakpoints every 20 ps, steps of 0.8 to 10 ps
       - 6.88
       -

- Cause: the plate's wrong-way dip after each edge lasts a few tens of ps, so at 20 ps its peak falls between time points and the reading moves with where the points fall. The reading grows as the step shrinks and has not settled at 5 ps. At ff_cold the row testmode_plate_clean (at most 10 %) is therefore met only on the 20 ps steps it was first taken on, and a resolved reading is over the limit.
- Fix: none yet. The decks keep the 20 ps through the charge steps that the row was taken on, so that the CPU change alone does not move its verdict. Resolving the dip costs about 70 s of CPU for each testmode run at 5 ps (125 s against 50 to 55 s at tt), and the fault itself lies in the injector's step drive. The other figures hold to within a tenth of their margins at 10 and 5 ps (bw_err_pct 4.39 % and gain_err_pct 1.24 % at ff_cold at 5 ps).

Fewer simulated step periods
----------------------------

- Seen: with the servo held, the last two of the first three step periods already repeat within 0.032 mV rms and 0.012 mV in level at tt (0.019 and 0.014 mV at ff_cold), against 0.1 and 0.05 mV. On the eight-period records, completing the sequence from four periods gave the same tester readings as from eight to the printed digit, except the half step.
- Cause: the half-step shift compares two clean fits a few tenths of a MHz apart, and it reads the differences between periods that the repeat check lets through. On the eight-period records of ff_cold it read 1.25, 1.25, 1.23, 1.22, 1.18 and 1.21 percentage points when completed from 3 to 8 periods.
- Fix: the testmode, testmode_pad and dual_testmode decks simulate four periods. The half-step deck kept eight (``--periods 8`` to the post script), so that its reading was taken on the same record as before. After the half-step repair it simulates four as well (section CI time with the supply filter).

Supply rejection
----------------

The patch drives its LEDs at the modulation frequency from the same battery, so we measured how much of a ripple on vdd reaches ``out`` before changing anything. The supply bench (benches/supply.sp) drives the ripple at the board's side of a 1 nH, 0.2 ohm bond wire on vdd, with a like wire on vss and the 25.4 pF of decoupling in place, and reads ``out`` against vss with the photodiode, its pad and the load on vss. Before the filters, with every leaf extracted and the routes (``signoff sim signoff/nirs_tia.toml supply --corner C``, commit 2066b97):

.. list-table::
   :header-rows: 1

   * - Corner
     - At 100 MHz (dB)
     - Phase (deg)
     - Input-referred (nA per mV)
     - At 200 MHz (dB)
   * - tt
     - -0.18
     - -38.8
     - 522
     - +2.2
   * - ss_cold
     - +0.61
     - -51.2
     - 526
     - +4.1
   * - ff_hot
     - -0.42
     - -31.3
     - 567
     - +1.1
   * - ss_cold_rclow
     - -0.11
     - -39.2
     - 636
     - +2.3
   * - ff_cold
     - -0.47
     - -27.5
     - 590
     - +1.0

We then fed R1, its replica and R2's header from an ideal source to vss in scratch copies of those run folders (core schematic, other leaves extracted) and read what was left, and then each of the other paths in the same way. The remainder was larger than the plan assumed and did not come from one path:

.. list-table::
   :header-rows: 1

   * - Fed ideally
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_cold
   * - R1, replica, header
     - -21.1 dB, +48 deg
     - -24.0 dB, +31 deg
     - -20.1 dB, +45 deg
     - -22.6 dB, +39 deg
     - -19.3 dB, +52 deg
   * - and the buffer
     - -25.1 dB, +88 deg
     - -32.7 dB, +70 deg
     - -24.5 dB, +88 deg
     - -27.8 dB, +75 deg
     - -22.5 dB, +90 deg
   * - and the servo
     - -38.8 dB, +79 deg
     - -37.9 dB, +78 deg
     - -40.3 dB, +79 deg
     - -39.7 dB, +80 deg
     - -40.7 dB, +81 deg

Each path alone, with the other three fed ideally (scratch, tt): R1 with its replica -1.2 dB at -8 deg, the header -5.4 dB at -105 deg (-2.8 dB at ss_cold), the buffer -24.2 dB at +20 deg and the servo -25.0 dB at +87 deg (-22.2 dB at ff_cold). The servo's share comes from its second stage, whose gate is tied to its drain through the Miller capacitor at 100 MHz, so its drain follows vdd and reaches the sink's gate through the hold switch and the 4 pF. The buffer's share is the follower's drain conductance.

So the filter leaf (nirs_filter) feeds three nodes:

- The core's whole vdd pin, which carries R1, the replica, R2's header, the enable inverter and the nb turn-around, through 46 ohm (four res_high_po_5p73 units) and 538 pF of thin-oxide MOS under 126 pF of MIM. Separate filters for R1 and the header needed more than 1 nF to reach -23 dB with R1's under 25 ohm. One node puts all of the capacitance behind both branches and keeps the R1 and replica tops together, so the servo's set point follows the drop. The drop is 20 to 33 mV, inside the 30 to 40 mV that R2 can give up at ss_cold, and the transimpedance below the filter's corner rises by 46/2200, about 0.18 dB.
- The buffer's vdd through 503 ohm and 19 pF (0.2 V of its spare Vds).
- The servo's vdd through 2 kohm and 9.4 pF (about 45 mV at its 23 uA).

The capacitors are nfet_01v8 fingers of W 120 and L 10 with their gates on the filtered node, three fingers to a device inside its own tap ring, with the MIM units above. The filter measures 344 x 270 um (0.093 mm2) beside the channel. The filter's own row (signoff/nirs_filter.toml) holds the core node's ripple at 100 MHz at -23.5 dB or less with 0.63 mA drawn, the budget that leaves supply_rejection 3 dB inside its limit at the lowest-RC corner.

With the filter drawn and every leaf extracted, the supply bench reads -24.8 dB at ss_cold_rclow, -25.1 at ff_cold, -25.4 at ff_hot, -27.0 at tt and -27.5 at ss_cold, 21 to 37 nA per mV (clean-clone ``.ci/run``, datasheet section Supply rejection). The peaking at ss_cold_rclow with 50 uA went from 0.78 to 0.90 dB, as the 46 ohm shelf predicted, and the power did not move.

- The MOS capacitors' channel and gate resistance is not in the kit's quasi-static models. By hand it is near a fifth of each finger's reactance at 100 MHz, which lowers the filters' attenuation by about 2 % in magnitude, since the resistance is in quadrature with the reactance. The rows' margins cover it.
- The model's admittance probes now hold the core's filtered supply as well (model/extract.py). Left free, the filter couples ``vo`` into node X through R1 and R2 at 10 MHz, which the extraction read as about a fifth more gm3, and zero_on_first_pole read 26.3 % at ss_cold_rclow. With the node held it reads 24.8 %, against 25. The 20 to 30 mV that the filter takes off R2 lowers a1 at that corner from 3.48 to 3.27 (ac bench), which moves the first pole toward the zero.

Filter capacitors and the tap distance
--------------------------------------

- Seen: the first filter drew each row as one device of 33 fingers of W 120. DRC failed LU.2 at 57 places, every source and drain strip more than 15 um from a p-tap.
- Cause: the generator's tap ring surrounds the whole device, so the inner strips of a long row are far from it, and a finger of W 120 is far from the ring at its middle.
- Fix: three fingers to a device, each in its own ring (the centre strip is 11 um from the ring), 0.4 um between rings. The rows lost 6 fingers of 63, which the MIM units over them more than return.

Buffer filter's second finger
-----------------------------

- Seen: LVS of the filter found one nfet gate on a net of its own.
- Cause: the buffer's two-finger capacitor was reached only from its upper gate bar, and the generator contacts one of its two long fingers from the lower pad line only.
- Fix: the lower bar is joined as well, through the gap between the rows.

out across the filter
---------------------

- Seen: with the filter placed right of the channel and ``out`` still leaving at the right edge, the routes script gave ``out`` 33.5 fF to ground and 20.3 fF to the core's filtered node, against 18.4 fF in all before.
- Cause: the metal4 run crossed the whole filter over the MOS gates, which are on the core's node.
- Fix: ``out`` leaves at the top edge beside the buffer (x 190 um), where the dual's column already ran it up. Its route now carries 1.9 fF.

Drive lines beside the plate
----------------------------

- Seen: the injector's extraction put 2.39 fF from ``drive`` and 2.15 fF from ``drive_n`` on ``plate`` (``signoff extract signoff/nirs_tia.toml nirs_injector``).
- Cause: each switch had its gate stub between its level's stub and its plate stub, so each gate line ran 0.5 um from a plate stub on m3 for about 17 um up to the channel. The pfets of the transmission gates, off at levels near 0.4 V, added 1 um of gate overlap per line and two more stubs over the plate's track.
- Fix: the two switches are mirror images with both plate stubs in the middle. Each gate line leaves its switch on the outer side, behind the stub of its own level, which is quiet on its 4 pF. The pfets are removed. The extraction now gives 0.49 fF from ``drive`` and 0.53 fF from ``drive_n``, with the cell's outline and pins unchanged.

Opening switch's charge on the rising plate
-------------------------------------------

- Seen: with the wiring shielded and the pfets removed, the plate's wrong-way excursion fell only from 9.5 to 9.2 % at ff_cold, and stayed near 7 % at tt (scratch deck of the injector's extraction with ``in`` held by 60 ohm and 2.3 pF and the levels fed by the bias tree's ladder, ideal resistors). The dip came before every rising edge, while the two gate lines crossed within 5 ps of each other.
- Cause: in the first half of a rising edge the falling ``drive_n`` still sees the whole channel of the vlo switch, which is on, while the rising ``drive`` sees only the overlap of the vhi switch, which is still off. The vlo switch's channel charge therefore lands on the plate before the vhi switch can take it, whatever the lines' skew. On a falling edge the same charge pushes the plate the right way.
- Fix: make before break. The last two drive stages pull down with W 5 instead of 9 and keep their W 18 pull-ups, so on either edge the closing switch's gate leads and crosses before the opening one. The opening switch's charge then flows into a plate already tied to the new level. The two levels are joined for a few tens of picoseconds through both switches, and this does not show on them: over a step period vhi and vlo move by 3.1 and 4.5 mV peak to peak at ff_cold, against 3.0 and 4.6 mV with equal pulls (same scratch deck).

Half charge step, second round
------------------------------

The repair kept the two equal switches and added no dummies. It shielded the plate from the drive lines (previous note), cut the kick per line, and trimmed the drive against the extracted plate. Two scratch decks were used. The first is the injector's extraction alone, as in the note above, and gives the plate's excursion and the half-to-full spectrum ratio of the injected current. The second is the testmode deck's netlist (every leaf extracted, the top's routes) run for four step periods at the full and at half the step, whose averaged output pulses are placed at the sequence's 96 edges and read by the tester. On the design before this round it gave -0.16 points at tt and -1.03 at ff_cold, against 0.23 and 1.21 from the testmode_half bench.

Attempts, in order:

1. Shielding alone, switches of W 3 (injector scratch deck): excursion 6.9 % at tt, 9.2 % at ff_cold and 8.5 % at ss hot with low passives. Kept, but not enough on its own.
2. Narrower switches (same deck, excursion at tt and ff_cold): W 2.5 gave 5.9 and 8.0 %, W 2 gave 4.8 and 6.7 %. The plate's 10 to 90 % edge grew from 110 to 155 ps at tt with W 2. The half step lowers vhi by 50 mV, which speeds up the slower, narrower vhi switch, and at ss_cold the half-to-full ratio of the current's spectrum at 700 MHz rose from +0.49 to +0.82 %. Not kept, so the switches stay at W 3.
3. Pull-down of the last two stages (same deck, excursion at tt and ff_cold): W 7 gave 4.5 and 4.2 %, W 6 gave 3.0 and 2.5 %, W 5 gave 2.2 and 1.2 %, W 4 gave 3.7 and 2.7 %. W 5 was taken. In the top scratch deck, with the widths edited in the extraction, it gave +0.05, -0.23, -0.45 and +0.25 points at tt, ff_hot, ff_cold and ss hot with low passives, with excursions of 1.8, 1.5, 1.0 and 3.0 %.
4. The pass gate trimmed again with the W 5 pull-downs (top scratch deck): W 1.2 gave -0.26 points at ff_cold but +0.38 at ss_cold and +0.53 at ss hot with low passives, and W 1.7 gave -0.67 at ff_cold. The pass gate stays at W 1.4, which balances the fast and slow corners.

The design is attempt 3 on the drawn layout. The testmode_half and testmode benches give (``signoff sim signoff/nirs_tia.toml BENCH --corner C --samples 0``, every leaf extracted with the top's routes, ss hot with low passives as ``--corner ss_cold_rclow --at temp=85``):

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_err_shift_pct (points)
     - plate_wrong_pct (%)
     - bw_err_pct (%)
   * - tt
     - 0.06
     - 1.8
     - 1.9
   * - ss_cold
     - 0.18
     - 3.2
     - 0.2
   * - ff_hot
     - 0.43
     - 1.7
     - 3.3
   * - ss_cold_rclow
     - 0.25
     - 4.4
     - 1.9
   * - ff_cold
     - 0.60
     - 1.0
     - 5.3
   * - ss hot, low passives
     - 0.06
     - 3.5
     - 0.3

Before this round the same rows read 0.23, 0.23, 0.96, 0.16 and 1.21 points at the five corners, and the excursion reached 9.9 %. The tester's tables of the nominal edge were read off the plate of the earlier drive and were not read again. The bandwidth error at tt moved from 1.5 to 1.9 % (testmode bench). Mismatch samples were not run in these benches.

Noise at 1 MHz, servo crossover and the buffer's filter
-------------------------------------------------------

On the filtered supplies the input noise density at 1 MHz reads 14.8 pA/sqrt(Hz) at tt with every leaf extracted (``signoff sim signoff/nirs_tia.toml noise --corner tt --samples 0``, noise_spectrum.txt), against the aim of 12. The attempts below were made on the schematics of the servo and the buffer, in a scratch copy of signoff/nirs_tia.toml outside the repository with the two blocks' layout keys removed, so the other leaves stay extracted with the routes. On that set-up the present design reads 15.3. The split at 1 MHz comes from a copy of the noise deck in the run folder, narrowed to 0.995 to 1.005 MHz with the per-device summary. It puts 15 % on the buffer's filter resistor, 16 % on the servo's input pair, 8 % on the servo's second-stage load, and about 9 % more on the rest of the servo's OTA and its bias line.

The pair's noise reaches the sink through the integrator, so its share falls as the square of the servo's transconductance at 1 MHz. Within the servo_gm_150khz window that transconductance can fall by about 2.3 times, since the lowest reading today is 305 uS at ss_cold (servo_block bench at the five corners, added to the same scratch copy). A larger Miller capacitor cuts it with no change to the pair's own noise, while a smaller tail cuts both together and gains only half as much. The second-stage load does not follow either change. The buffer's filter resistor falls as 1/(R C^2) above the corner, so its share needs the capacitor far more than the resistor.

Density at 1 MHz, noise bench at tt, schematic of the servo and the buffer:

.. list-table::
   :header-rows: 1

   * - Servo
     - Buffer filter capacitor
     - pA/sqrt(Hz)
   * - as drawn (Miller 4 units, hold 4 units, tail W 1.3)
     - 1.25 pF
     - 15.3
   * - Miller 8 units
     - 12.5 pF
     - 11.5
   * - Miller 8 units, second-stage load W 72
     - 12.5 pF
     - 11.5
   * - Miller 6 units, hold 2 units
     - 1.25 pF
     - 14.4
   * - Miller 6 units, hold 2 units
     - 2.5 pF
     - 13.0
   * - Miller 6 units, hold 2 units
     - 12.5 pF
     - 12.0
   * - Miller 6 units, hold 2 units, tail W 0.9
     - 2.5 pF
     - 12.6
   * - Miller 6 units, hold 2 units, tail W 0.9
     - 12.5 pF, with the start-up bypass below
     - 11.6

The rms row, 1 to 200 MHz, stays between 7.60 and 7.67 pA/sqrt(Hz) at 0 uA in every case (7.63 before).

The last case was checked against the rows it touches, on the same scratch set-up:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 0 uA
     - 50 uA
   * - servo_block.gm_150khz_us
     - ss_cold
     - 134.5
     - 143.0
   * - servo_block.gm_150khz_us
     - tt
     - 198.0
     - 212.4
   * - servo_block.gm_150khz_us
     - ff_cold
     - 386.2
     - 415.0
   * - servo.pm_deg
     - tt
     - 88.1
     - 87.9
   * - servo.pm_deg
     - ss_cold
     - 87.0
     - 88.0
   * - ac.peaking_db
     - ss_cold_rclow
     - 0.34
     - 0.41
   * - ac.peaking_db, as drawn
     - ss_cold_rclow
     - 0.65
     - 0.85

The function bench read start_us 16.99 at tt and 19.45 at ss_cold. With eight Miller units and 12.5 pF without the bypass, the transconductance read 152.7 to 442.0 uS between ss_cold and ff_cold, the margin 85 deg or more at ss_cold and ff_cold, the peaking 0.53 dB at ss_cold_rclow and 50 uA, and start_us 18.47 at tt and 19.46 at ss_cold. The lower crossover halves the peaking at ss_cold_rclow, so that bump comes from the servo. At ss_cold the transconductance is only 3 % above the window's floor, so the tail would go back to W 1.0 or more before it is drawn.

A filter a decade lower needs help at start-up. The function bench reads start_us against the mean of ``out`` over 19 to 20 us, which hides a slow tail, so a scratch copy of the deck was run to 45 us at tt and ``out`` was compared with its mean over 40 to 45 us. The present schematic is still 1.9 mV off over 19 to 20 us and comes within 1 mV near 22 us. With 12.5 pF alone it is 4.1 mV off and needs about 27 us, while the bench still read 18.76 us. We therefore tried a bypass that shorts the filter resistor for about 3 us after ``en`` rises. A 1 pF timer node is held at vss while the buffer is off and charged through a pfet of W 0.42 and L 20 once it is on, and an inverter on that node drives a W 4 nfet across the resistor. With it ``out`` is within 1 mV of its final level from 16.3 us. The bypass is off in normal operation and adds nothing to the noise.

None of this was drawn. The buffer's guard ring is 42.6 by 47 um, and 12.5 pF of MIM alone would take about 79 by 79 um. Even a MIM over the whole cell, about 35 by 40 um inside the ring, would hold under 3 pF, and with 2.5 pF and the servo changes that fit the schematic reads 12.6. The servo's capacitor band has fourteen unit places and all of them are taken, so six Miller units cost two of the hold units. Eight do not fit. No layout, block configuration or extracted figure was run for these cases, and the landed design keeps 14.8 pA/sqrt(Hz) at 1 MHz. Reaching 12 takes a larger outline for the buffer, or a filter capacitor outside it, placed by the top.

CI time with the supply filter
------------------------------

- Seen: three clean-clone runs of ``.ci/run`` with the supply filter took 26.9 to 28.9 minutes on 8 cores, against an aim of 20. This machine's speed also moves within a day: one testmode run folder at tt, run alone by ngspice (``ngspice -b run.sp`` with one thread, used below as the yardstick), took 15.6 s at one time and 23.2 s about an hour later with nothing else running. Times below are therefore compared only within one measurement.
- Seen: ``signoff run`` of signoff/nirs_tia.toml alone at ``-j 8`` took 1949 s of CPU and 329 s of wall time (yardstick 15.6 s). From its run folders, the dual bench held 24 % of the run time, testmode_half 17 %, testmode 15 % and amplitude 12 %. The eight drawn configurations, run next all at once at ``-j 2``, took 927 s of CPU. Among them nirs_dual_top took 525 s of CPU and 367 s of wall time, longer than signoff/nirs_tia.toml: its flat DRC took 254 s, on a GDS of 87.8 MB.
- Cause: the filter's GDS was 29.8 MB of the top's 39.1 MB. The MIM generator contacts each unit's top plate over its whole area, and the filter held 374,633 via3 cuts, 368,379 of them on the 99 top plates (3721 a unit), 80 % of the filter's shapes. Every DRC, extraction and LVS of the filter, the top and the dual reads them flat.
- Cause: NumPy in the post scripts, the tester and the model ran several BLAS threads beside the simulations. The half-step post script took 16.5 s of CPU with them and 5.0 s with one thread, in the same wall time and with the same output to the last digit.
- Cause: the dual deck ran four .ac analyses a sample, each channel driven alone at each ambient end, and six more at tt for the drift, each with its own operating point of both channels. The half-step deck still simulated eight step periods through 20 ps steps, twice.
- Fix: the MIM generator's contact coverage is 10 %, a centred strip 2.46 um wide with 366 via3 cuts a unit (42,488 via3 cuts in the filter in all). The filter's GDS is now 8.6 MB, the top's 17.9 MB and the dual's flat DRC input 45.2 MB, and KLayout's DRC (the kit's deck on the flat GDS that signoff checks, old and new run side by side) took 24.6 s against 55.5 s for the filter, 39.7 against 77.9 s for the top and 82.7 against 159.5 s for the dual. The capacitance-only extraction holds no contact, but the metal4 that covered each whole plate also faced the bottom plate's metal3 beyond it: the filter's wiring capacitance from vdd_core to vss fell from 8.23 to 3.37 pF, beside 664 pF of MOS and MIM. In the clean-clone run below, supply_rejection read -24.78 dB at ss_cold_rclow against -24.8 before (c523f42), and the input-referred ripple 20.9 to 37.4 nA per mV against 20.8 to 37.1; of the rows the README and the datasheet print, only the crosstalk (-104.2 against -104.3 dB), the overshoot's worst (4.75 against 4.76 %), the test-mode gain error's (1.31 against 1.32 %) and the wafer-test error's (6.95 against 6.96 %) moved in their printed digits. The top plate now spreads its current sideways to the strip, over 11 um at most; at an assumed 10 ohm/sq for the top plate, which the kit's Magic rules do not give, that is about 0.75 ohm a unit and 8 mohm for the 99 units, against the 46 ohm in front of them. The vss vias from the metal5 plate first stood on the strips of the sixth row, and Magic flagged a sliver of contact under each (33 via3.1 errors). They now stand in the gap between the fifth and sixth rows, on a metal4 patch that joins the two rows' strips.
- Fix: the Makefile exports OPENBLAS_NUM_THREADS=1 (NumPy and SciPy here run on OpenBLAS), builds the layouts side by side and runs pytest beside the configurations. It first exported OMP_NUM_THREADS=1 as well, which nproc honours, so JOBS read 1 and every configuration would have run on one core; OpenBLAS needs only its own variable, with which the half-step post script took 3.6 s of CPU against 14.4 s, with the same output. The runs of ccd1744 and fef1eb8 below still exported both, with JOBS read with OMP_NUM_THREADS unset.
- Fix: the dual deck drives both channels at once, each from its own source, and reads each channel at its own ``out``: one .ac at each ambient end and three for the drift. In a scratch copy of one sample run at tt (every leaf extracted, with the routes), channel b's drive reached channel a's ``out`` at -133 dB, and driving both at once moved each channel's phase at 100 MHz by 1.1e-5 deg and its gain by 3e-5 dB. On three samples at tt (``signoff sim signoff/nirs_tia.toml dual --corner tt --samples 3``) every figure read as before to 1e-5 deg or dB, and one sample at tt took 19.6 s of ngspice against 25.5 s, run back to back.
- Fix: the half-step deck simulates four periods, as the other test-mode decks do. The post script completed the records of the eight-period half-step runs of a second ``signoff run`` of signoff/nirs_tia.toml, made with the filter and dual changes of this section but before this one (every leaf extracted, with the routes), from their first four periods, which read as follows (bw_err_shift_pct, percentage points, row at most 1):

  .. list-table::
     :header-rows: 1

     * - Corner
       - eight periods
       - first four
     * - tt
       - 0.029
       - 0.014
     * - ss_cold
       - 0.333
       - 0.317
     * - ff_hot
       - 0.276
       - 0.334
     * - ss_cold_rclow
       - 0.148
       - 0.148
     * - ff_cold
       - 0.278
       - 0.302

- Result: the clean-clone ``.ci/run`` of commit ccd1744 (empty HOME) ended green in 9.6 minutes on 8 cores, every configuration at SIGNOFF PASS. The yardstick read 23.3 s just before it and 16.7 s just after. A second clean-clone run, of commit fef1eb8 (documents, plots and comments only since), ended green in 7.7 minutes, the yardstick reading 17.0 s before and 14.8 s after. A third, of commit 979bbe0, with OPENBLAS_NUM_THREADS alone, ended green in 7.7 minutes as well (yardstick 14.7 and 19.1 s). The earlier runs of 26.9 to 28.9 minutes had no yardstick, so the share of the machine's speed in the difference is not known.
- Seen, not fixed: the logs of the decks that stop and resume a transient (testmode, step, dual_testmode) print ``doAnalyses: Too many iterations without convergence`` beside ``tran simulation interrupted`` at the stop. A small RC deck with the same stop, KLU and nostepsizelimit prints only the second line. The runs resume and reach their stop time: the test-mode post script refuses a record that ends early, and the step bench's measures after the stop would void the run. Where the message comes from in ngspice was not looked into.

Overload clamp and flag, first schematic
----------------------------------------

The leaf nirs_overload (spice/nirs_overload.spice, layout/nirs_overload.tcl) is drawn and checked in its own configuration, but not yet placed, so neither top carries it and nirs_tia has no ``ovl`` pin yet. The figures below come from scratch decks built on the run folders of ``signoff sim signoff/nirs_tia.toml`` with every other leaf extracted and the routes included, and are not kept in the repository.

- Clamp: a pfet_01v8 of W 100 with its source on ``in``, its drain on vss and its well on the core's supply, so that the excess photocurrent flows through the channel and no junction on ``in`` forward-biases into a well. Its gate comes from a replica chain: one finger of M2 at 12.5 uA on six of M2's degeneration units sets the input's level, the margin resistor (l 15.5, about 16 kohm at tt) at the same current puts the clamp's onset about 0.2 V above it, and a pfet of a tenth of the clamp's width, diode-connected at 1.25 uA, sets the gate. In Off mode the gate is pulled to vss, where the clamp alone holds ``in``.
- Flag: vo and vset each pass 93 kohm and 0.5 pF, an nfet pair compares them, and the half tail current on the threshold resistor in the vo side's source, with a second one shorted while the flag is high, sets the threshold (13.1 mV rising and 9.6 mV falling at tt on the extracted leaf, section Overload flag threshold).

.. list-table:: Schematic leaf, every other leaf extracted, zero ambient unless stated
   :header-rows: 1

   * - Corner
     - ``in`` dark (V)
     - ``in`` at 2 mA, Normal (V)
     - Test (V)
     - Off (V)
     - Clamp leak dark (nA)
     - Flag rises at (uA)
     - ``out`` shift there (mV)
   * - tt
     - 0.599
     - 1.169
     - 1.194
     - 1.010
     - 84
     - 149.5
     - 15.5
   * - ss_cold
     - 0.621
     - 1.248
     - 1.266
     - 1.150
     - 5
     - 133.5
     - 12.7
   * - ff_hot
     - 0.572
     - 1.078
     - 1.112
     - 0.835
     - 837
     - 165.5
     - 14.5
   * - ss_cold_rclow
     - 0.630
     - 1.205
     - 1.229
     - 1.150
     - 15
     - 198.5
     - 10.9
   * - ff_cold
     - 0.610
     - 1.085
     - 1.115
     - 0.961
     - 99
     - 189.5
     - 13.2

The 2 mA levels of Normal and Test mode come from the first cut's margin resistor (l 17); the leak and the flag columns from the present one (l 15.5).

Failures met on the way:

- Seen: at ss_cold_rclow the flag sat high in the dark (.op). Cause: with pfet_01v8 mirror loads the load diode needs about 1.15 V of source-gate voltage at -20 C on the ss corner, and vo sits only 0.47 V under the supply, so the pair's drains came within 40 mV of its tail and the comparator had no gain. Fix: pfet_01v8_lvt loads.
- Seen: a .dc sweep of the ambient on the whole extracted IP costs 3 to 8 s of CPU a point, 373 to 494 s for 300 points at the five corners. Every point fails Newton's iteration and falls back to gmin stepping; itl2 of 2000 and reltol of 1e-3 did not avoid it. The flag's threshold bench will therefore bisect the ambient with separate operating points and sweep only the last few microamps upward.
- Seen: a 72 us transient (Off mode with a 2 mA flash and 2 mA steady, start-up with the light present until 5 us, a 20 us step to 2 mA and a 100 ns flash) read, at tt and ss_cold: the largest ``in`` 1.20 and 1.28 V in Normal mode and 1.02 and 1.16 V in Off mode, recovery after the step 14.9 and 18.9 us and after the flash 3.5 and 4.1 us, against 20 and 5 us. After the step ``out`` first falls up to 0.26 V below its level for about 10 us, because the sink's gate is wound up, and the flag, which compares vo above vset only, is already low then. After the start-up under light ``out`` was still 155 mV high at 24 us at ss_cold, because the servo's bias filter and its vset filter start from their Off levels. Both stand in signoff/pending.
- Floorplan: the clamp must sit on the ``in`` bus, for its 2 mA, and the flag's 93 kohm resistor must sit at vo, so that vo sees under 5 fF. The free band above the core, beside the vo and vset columns and under the nb track, takes the leaf; ``in`` then rises along the left edge to it, about 105 um of metal4, which is estimated at 15 to 20 fF besides the clamp's own 37 fF (scratch .ac of the device).

Overload flag threshold
-----------------------

- Seen: on the schematic the flag rose at 14.3 to 19.6 mV of vo above vset and fell at 11.1 to 15.5 mV, over the 18 mV limit at tt (18.6 mV) and ff_hot (19.6 mV), against the 12 and 9 mV the comparator was sized for (``signoff sim signoff/nirs_overload.toml overload_block --schematic``).
- Cause: the second stage's pfet_01v8 (W 2, L 0.5) needs about 0.97 V of Vsg to carry its 1 uA load, so stage1 had to fall about 0.44 V below the mirror's level (1.27 V at tt) before the flag moved. With a first-stage gain near 75, that took about 6 mV of input beyond the threshold resistors' drop.
- Fix: xsecond is a pfet_01v8_lvt of the same size. It carries its load near the lvt mirror's Vsg, so it adds no offset. The flag now rises at 9.5 to 13.1 mV and falls at 6.9 to 9.6 mV, on the schematic and the extracted leaf alike. Both sit a little under 12 and 9 mV because the tail (W 1, L 4) copies 1.04 uA at tt instead of the 1.25 uA its comment gives.

Hysteresis in a .dc sweep
-------------------------

- Seen: the first block bench read the falling threshold from a downward .dc sweep, and under ``signoff sim`` it came out above the rising one (18.25 against 18.05 mV at tt, schematic, before the second stage was changed). The same deck read 14.75 mV when ngspice ran it without signoff's start-up file.
- Cause: with ``ngbehavior=hsa``, which signoff sets for this kit, a downward .dc sweep retraces the upward one point for point, so a comparator with hysteresis shows none.
- Fix: the block bench ramps vo - vset from -40 to +60 mV and back at 0.2 mV/us in a transient. At tt on the schematic it reads 13.06 and 9.62 mV, against 13.03 and 9.63 mV from .dc sweeps run without the HSPICE mode. The top's threshold bench must not take the falling threshold from a downward .dc sweep either.

Overload clamp's capacitance on in
----------------------------------

- Seen: the first drawing of nirs_overload read 53.2 to 61.2 fF at ``in`` with the clamp off, against 34.4 to 42.1 fF on the schematic and at most 50 fF allowed (``signoff run signoff/nirs_overload.toml``, extracted leaf, ``in`` held at 0.6 V).
- Cause: the extraction gave 18.3 fF from ``in`` to vss, nearly all of it between the clamp's own source and drain strips. The generator runs li and m1 along every strip, and each ``in`` strip faces a vss strip over its 10 um on both sides, 1.53 fF a pair and about 15 fF over the ten pairs. Another finger split would not help, because the facing length is the total width. The straps and the metal4 pin added about 1.3 fF.
- Fix: the clamp's m1 covers only the lower half of each ``in`` strip and the upper half of each vss strip, where the straps meet them, and the li still runs the whole strip. A pair now couples 0.77 fF, the wiring on ``in`` is 12.3 fF, and ``in`` reads 44.7 to 46.1 fF at four corners. ``in`` also takes the five inner strips (16.5 um2 of junction against 19.4 um2 on the six outer ones).
- Seen, not fixed: at ff_hot ``in`` reads 52.6 fF, because the clamp already conducts 1.3 uA at 0.6 V there and is no longer off (82 nA at tt). In the top, ``in`` sits at 0.572 V at ff_hot. The li now carries up to half of each strip's current, and the clamp's current density at 2 mA was not checked.

Test-mode decks on the bond wires
---------------------------------

- Seen: with the supply feed in nirs_tia and the three test-mode decks on the bond-wire fixture (benches/bonded_fixture.spice), the tester refused the testmode records at ff_hot and ss_cold_rclow and the testmode_half records at all five corners, because the charge pulses had the wrong sign for the step edges. Where it read a record, plate_wrong_pct was 32.6 to 45.5 % against 1.0 to 4.5 % on the ideal supply (``signoff sim signoff/nirs_tia.toml testmode testmode_pad testmode_half supply --corner tt,ss_cold,ff_hot,ss_cold_rclow,ff_cold --samples 0``, leaves extracted with the routes).
- Cause: the decks still read ``out`` and the step plate against the board's ground. The IP's vss moves against it through its 1 nH wire at every charge step, and the tester took that bounce for part of the pulse.
- Fix: the decks read ``out``, its noise and the plate against the IP's vss, as the next stage and the dual's test-mode deck do, and the photocurrent returns beside the photodiode. In the same run every test-mode row holds, with plate_wrong_pct at most 4.58 % (ss_cold_rclow) and the wafer-test error at most 7.22 % (ff_hot).

Start-up against the final level
--------------------------------

- Seen: read against the operating point of the sources' final levels, the function bench's start-up at tt is 23.7 us, against 18.7 us read against the mean of ``out`` over 19 to 20 us (``signoff sim signoff/nirs_tia.toml function --corner tt``, leaves extracted with the routes). Over 19 to 20 us ``out`` is still 3.7 mV under its final level.
- Cause: the slow tail of the servo's set-point filter (section Noise at 1 MHz, servo crossover and the buffer's filter), on which the old reference sat.
- Fix: the bench runs 30 us before its tone and reads ``start_us`` against a plain .op after the transient. A scratch copy of the deck run to 45 us at tt put that level 3.3 uV from the mean of ``out`` over 40 to 45 us, and the start-up read against that mean was 23.66 us. The design itself is unchanged, so the start-up time quoted from the old reference is out of date.

Servo bump below 1 MHz at ss_cold
---------------------------------

- Seen: the ac bench took its peak from 1 MHz up and read 0.69 dB at ss_cold with no ambient, but the same run's record (ac_zt.txt) rose 1.06 dB over its 10 MHz level at 447 kHz, against at most 1 dB. That frequency lies inside the band, since the servo's high-pass corner there is 85 kHz. Over the whole record the other corners read 0.49 to 0.91 dB (``signoff sim signoff/nirs_tia.toml ac --samples 0``, every leaf extracted with the routes).
- Cause: the servo's hold switch. With no ambient at ss, 1.7 V and -20 C the OTA's output sits at 0.95 V, where the low-threshold nfet, its source lifted by the body effect, and the pfet are both weak. With W 4 each the switch measured 28 kohm there (gates at the servo's filtered supply, 1.66 V) and made a pole at 1.1 MHz with the 4 pF hold capacitor, so the loop's phase fell to -123 deg at 450 kHz, where its gain was still 0.2, and 1/(1 + T) rose 0.84 dB there. The phase margin read 82 deg, because the pole costs little phase at the 99 kHz crossover. The core filter's 46 ohm adds about 0.15 dB below its corner near 5 MHz. Probed at the OTA's output and the sink's gate in copies of the servo bench's run folders, the switch's pole lay at 2.7 to 106 MHz at the other corners and ambient ends.
- Bench: the ac bench and the model now take the peak over the whole sweep.
- Attempts: the switch's widths and junctions were scaled in copies of the ac and servo run folders' extracted netlists. At ss_cold with no ambient and at ss_cold_rclow with 50 uA, peaking read 0.78 and 0.75 dB at twice the width, 0.69 and 0.69 dB at three times and 0.65 and 0.65 dB at four times.
- Fix: both halves of the switch are W 16 in four fingers of W 4, and a poly bar joins the fingers' gate contacts, which the generator alternates between the two ends. With no ambient at ss_cold the switch measures 5.8 kohm and its pole moved to 4.5 MHz (the redrawn servo extracted).
- Seen next: the model's zero_on_first_pole row, which read 24.99 % at ss_cold_rclow before the switch changed (``signoff sim signoff/nirs_tia.toml model``), read 25.08 % with it, against at most 25 % (``signoff run signoff/nirs_tia.toml``). With the wider switch the model's R1, which it takes from the admittances at 10 MHz, read 1830 ohm against 1826 ohm at ss_cold_rclow, and the first pole of eq. 9 moved from 609.9 to 609.4 MHz. Which path through the servo carries that change at vo was not looked into. The row had no margin left to absorb it.
- Fix: C3 is 2.5 by 2.5 um instead of 2.4 by 2.4 um, which lowers the degeneration zero by about 4 %. The zero then lies 5 to 20 % from the first pole over the five corners, 16 % under it at ss_cold and 20 % over it at ss_cold_rclow.
- Result: in the runs of commit cbdc08c (every configuration at SIGNOFF PASS, every leaf extracted with the routes) peaking reads 0.48 to 0.67 dB over the five corners and both ambient ends, 0.67 dB at 795 kHz at ss_cold with no ambient. The servo's phase margin reads 85.6 to 86.7 deg, its high-pass corner 90 to 201 kHz, and the bandwidth 625 to 828 MHz. The servo's own row reads 282 to 808 uS, as before. The noise density at 1 MHz at tt reads 14.8 pA/sqrt(Hz), as before, because at tt the switch's pole already lay at 40 MHz. The overload leaf is not touched, so its capacitance on ``in`` does not move. At the seven crossings peaking reads 0.47 to 0.64 dB (crossings record, fifth run).
- Seen, not a design change: the mismatch rows read other samples. The extracted servo now holds six more devices, and the extraction numbers every device anew. Sample by sample the dual's gain match at ss_cold moved both ways (0.17 to 0.10 dB in one sample, 0.04 to 0.21 dB in another), which points to new draws rather than a new sensitivity; this was not checked further. Its worst over ten samples reads 0.40 dB at commit cbdc08c against 0.29 dB at f8d5cab, before the switch changed, against at most 0.5 dB.
