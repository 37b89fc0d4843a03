Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand (headroom, range, stability and start-up at the worst corner, with real loads and parasitics). Only faults that could be shown with a failing case were kept. A second reading of the plan and the specification added one more case (W1). The table keeps each finding, the fix taken in the plan or the circuit, and the bench or test that covers it now. Figures quoted here come from ``signoff run signoff/nirs_tia.toml``, on the schematic for the first cut and with the core and injector extracted since they were drawn, as each row says.

R1 to R9 and W1 are the review of the plan before the first cut. The second table keeps the review of the first cut as it landed (F1 to F5) and of the plan's later sections on layout, model and tester (P1 to P6). The third keeps the review of the drawn core and injector and of the plan for every block, the top and a second channel (D1 to D8). The fourth keeps the review of the drawn IP against a supply ripple at the modulation frequency, and of the repairs after the drawn top (E1 to E9), and one fault found later (E10).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The servo compared the buffer output with a replica of the R1 drop, one follower Vgs apart. The OTA rails, the sink turns off and ``out`` moves about 90 mV at 50 uA of ambient.
     - serious
     - The servo compares ``vo`` itself with ``vset``, a replica made of 13 series units of R1 carrying one 20 uA bias unit, so both inputs sit at the R1-drop level and I1 follows the bench current. The buffer is outside the loop.
     - ambient bench ``shift_mv`` at every corner and over 10 mismatch samples; servo bench ``pm_deg``; ac bench ``fhp_khz``; the standing sink current ``i_sink_ua`` printed by the ac bench at every corner
   * - R2
     - The booster gain and headroom were set by the supply: a1 near 2 at ss_cold and 13 to 16 at ff_hot, with 1.6 to 3 dB of peaking.
     - serious
     - M1 is an nfet_01v8_lvt. M2 is degenerated (139 ohm since the booster was scaled for noise), so a1 follows R2 over (Rs2 + 1/gm2) rather than the supply. The plan's 0.4 V across R2 at ss_cold could not be reached with this PDK's thresholds (0.23 V is printed), so the gain was set by the resistor ratio instead. a1 reads 3.5 to 4.5 over the five corners with the core extracted.
     - ac bench log at every corner: ``v_x``, ``r2_drop``, ``i_r2_ua``, ``i_sink_ua`` and ``a1_10mhz``; ac ``peaking_db`` and step ``overshoot_pct`` at ss_cold and ff_hot
   * - R3
     - Placing the degeneration zero as the reference does needs a2 near 0.27 with 2.6 pF at the input. At high frequency C3 shorts R3, gm3 R2 passes the bound of the reference's eq. 10 and the poles move into the right half plane, while .ac peaking stays under 0.6 dB.
     - serious
     - M3 is a narrow long device (W 1, L 2) carrying a few microamperes, and R3 (20 kohm) with C3 (14 fF) place the zero. The model checks both at every corner from node admittances of the extracted core: gm3 R2 is 0.33 to 0.51 of half the eq. 10 bound, and the degeneration zero of eq. 8 lies 5 to 20 % from the first pole of eq. 9 taken without the zero's own term. A2 trims the response and is not its bandwidth mechanism: with M3's gate held at its DC level the bandwidth at tt falls from 787 to 697 MHz (schematic, ``make plots``).
     - model bench rows a2_below_half_bound and zero_on_first_pole at every corner; the planted fault r3_half_length (R3 drawn and netlisted at half its length, LVS clean) fails zero_on_first_pole; step bench ``overshoot_pct``; ac ``peaking_db``
   * - R4
     - A 50 fC charge step moves M1's current by 54 to 84 % and ``out`` by about 250 mV, so the test would read a large-signal response.
     - serious
     - The 100 fF MIM is switched between two bias-ladder levels 0.1 V apart (10 fC).
     - testmode bench ``step_peak_mv`` at every corner (project row testmode_step_linear, under 60 mV). The half-step row testmode_half_step is unmet (2.2 to 3.3 points against 1), because the injector's switching glitch does not halve with the step. A clean 5 fC pulse from the testbench moves the fit by 0.26 %, so the amplifier is linear at this step. Kept in signoff/pending with its three attempts in the design notes.
   * - R5
     - A two-pole fit to a response with four poles reads the bandwidth 12 to 15 % low, and a test on a synthetic two-pole record cannot show it.
     - serious
     - The tester fits two poles, a pure delay and a level to the record's spectrum divided by the nominal edge's. On a synthetic four-pole response of 1079 MHz it reads 1102 MHz, and 900 MHz with the delay held at zero.
     - tests/test_tester.py on synthetic two-pole and four-pole records of known bandwidth, with and without noise; testmode ``bw_err_pct`` at every corner and over ten mismatch samples (project row testmode_bandwidth_mismatch)
   * - R6
     - Mb's gate came straight from the bias tree, whose reference noise, multiplied by the mirror ratio, alone brings the total near 12 pA/sqrt(Hz).
     - serious
     - Mb's gate line is filtered inside the core (350 kohm res_high_po with 4 pF MIM, about 100 kHz). The buffer's sink has its own line, also filtered inside the buffer (300 kohm with 1.25 pF) after the noise bench's summary at tt showed it adding 2.2 pA/sqrt(Hz).
     - noise bench ``in_rms_pa`` at every corner; each run writes the per-device noise summary to noise_contributions.txt in its run folder
   * - R7
     - The IP's own input capacitance is 0.6 to 1 pF, not 0.3 pF, which raises the booster's noise term and sizes A2 for the wrong Cin.
     - moderate
     - Cin is budgeted at 2.9 pF. The model reads it from the node admittance at ``in`` with every block attached: 2.78 pF at tt with the photodiode and pad, so the IP's own share is about 0.48 pF (core and injector extracted).
     - the model bench's parameter file (``cin``) at every corner; ac bench ``zin_100mhz_ohm`` and ``zin_100mhz_deg`` with the photodiode and pad removed; ac and noise benches
   * - R8
     - A 0.3 mS sink with an ordinary pair needs about 30 pF of Miller capacitance, and a small one slews slowly at start-up.
     - moderate
     - gm_in is about 6 uS (0.7 uA tail), Cc is 3.4 pF and the crossover reads 105 to 249 kHz over the five corners. The function bench waits 20 us before its tone and prints the start-up time (10.4 to 16.3 us).
     - servo and ac benches at every corner and both ambient ends; function bench ``start_us``
   * - R9
     - In Off mode under 50 uA of light nothing held ``in``, which charged past the 1.8 V devices' rating while the booster drew 0.5 mA. No crossing covered slow, cold and 1.9 V.
     - moderate
     - en_bias clamps ``in`` to vss, pulls node X low and opens a header in series with R2. Slow, cold and 1.9 V joins the crossing runs.
     - ambient bench Off-mode operating point with 50 uA of light: ``off_in_mv`` (about 20 mV) and ``off_supply_ua``. ``make crossings``, whose two runs are kept in doc/crossings.rst
   * - W1
     - Wafer test has no photodiode, only the 0.3 pF pad. The bandwidth the tester reads is then well above the .ac figure with the photodiode, so a slow die can pass. The plan also expected the input pair's damping to fall.
     - serious
     - The ac bench repeats its sweep with the photodiode removed, and the pad-only bandwidth is 1.77 to 1.93 times the bandwidth with it (model bench, core and injector extracted). The step bench with the pad alone shows no overshoot (under 0.01 %), so the damping part of the case does not hold for this design. The tester converts its pad-only fit to the photodiode load by one function of its fit, its DAC gain and the nominal design (test procedure, Pad-only conversion).
     - project rows testmode_pad_bandwidth (the converted pad-only bandwidth against the .ac bandwidth with the photodiode, every corner) and model_pad_agreement; ac bench ``bw_pad_mhz``; step bench ``overshoot_pad_pct`` (core_stability_pad_only)

Second round
------------

The first cut was read device by device and run as it landed, at seven added crossings and with the noise summary. The plan's sections on layout, model and tester were read by hand against the kit's figures. Every figure in this table comes from the schematic except where it names an extracted block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ss, 1.7 V, -20 C with low passives the servo's sink carries nothing at zero ambient, so the loop is open and ``out`` moves 80 mV at 50 uA. At ff, 1.9 V, -20 C with low passives the standing current is 26 uA, and one of ten mismatch samples moves ``out`` by 83 mV.
     - serious
     - The first case was the OTA's range: its second stage could not pull the sink's gate up with 1.18 V of Vsg. That pfet is now W 128, L 0.5. Mb has 10 fingers, so the standing current is 71 to 74 uA at every corner. Both cases are CI corners (ss_cold_rclow, ff_cold).
     - project rows standing_current (five corners), standing_current_mismatch and ambient_shift_mismatch_crossings (ten samples at ff_cold and ss_cold_rclow); ``make crossings``, recorded in doc/crossings.rst
   * - F2
     - Noise has the least margin, 10.1 pA/sqrt(Hz) at ff_hot and 10.8 at ss hot with low passives, and extraction can only add to it.
     - moderate
     - Mb at 10 fingers on a 0.24 V degeneration, the booster scaled twice at the same a1, and the servo pair isolated from ``vo``. The worst corner reads 8.61 on the schematic for 0.28 mW more at tt. Three steps are kept in the design notes.
     - noise bench at five corners with the core and injector extracted (locked row noise)
   * - F3
     - The noise bench's summary file held the three totals only, although R6 says it holds each device's part.
     - moderate
     - The noise command has a points-per-summary argument, so ngspice writes every device's integrated contribution. R6's cover is now true.
     - noise_contributions.txt in every noise run folder
   * - F4
     - The DAC's reference diodes sat in the bias tree and its units in the injector, so the full-scale ratio crossed a block boundary and could not be drawn as one array.
     - serious
     - The five diodes are in the injector, in one common-centroid array with the fifteen units and a ring of dummies. The bias tree hands over 20 uA on ``idac``.
     - injector's own row dac_full_scale on its layout (58.5 to 60.1 uA); testmode_gain and testmode_gain_mismatch
   * - F5
     - The first-cut test-mode measurement divides by the spectrum of the step capacitor's far plate, a node that a tester cannot see.
     - serious
     - The tester reads only ``out`` and drives only pins. It divides the record's spectrum by the nominal edge of the typical corner, kept as two tables in its procedure, and is never told the corner.
     - tests/test_tester.py; the testmode, testmode_pad and testmode_half benches, which run the tester command on the transistors' records
   * - P1
     - The standing current is 13 replica units less the Mb fingers, a difference of two 250 uA currents through different mirrors, with a spread near 9 uA (1 sigma). At ff cold a sample under 10 uA is 1.8 sigma away.
     - serious
     - Nominal at 71 uA or more, and the mirror devices on both paths four times larger in area. Ten samples spread by 4 uA (1 sigma) at the two project corners, so the floor is over 14 sigma away.
     - standing_current and standing_current_mismatch rows
   * - P2
     - The reference's eq. 17 assumes an undegenerated booster and an ideal M1. With the degeneration under M2, the model's a1 would read near 8.7 where the ac bench reads 4.6, and the eq. 10 check would report 35 % more room than there is.
     - serious
     - The model uses gm2 / (1 + (gm2 + gmb2) Rs2) for the booster, carries gds1 and gmb1, and checks its v(x)/v(in) at 10 MHz against the transistors' before the bandwidths are compared: within 0.1 % at every corner (core and injector extracted). At tt either omission alone raises the model's bandwidth from 746 MHz by half: an ideal M1 gives 1120 MHz, and the undegenerated gm2 R2 (a1 of 7.1 against 3.6) gives 1127 MHz (model parameters of the model bench at tt, extracted).
     - model_agreement (locked) and model_booster_gain at every corner; tests/test_model.py
   * - P3
     - An extracted netlist renumbers devices and splits fingers, so a model that probes @m...[gm] fails at every corner once the layout lands.
     - serious
     - The model takes every parameter from node admittances: a 1 A ac source drives one node at a time (``in``, X, ``vo``, the sources of M2, M3, Mb and the servo sink, and the gates of Mb and the sink), and the inverse of the impedance matrix among those nodes gives the conductances at 10 MHz and the capacitances at 300 MHz. Every block hangs on ``in`` and ``vo`` in those runs. The nodes are named nets of the extracted core, never devices.
     - model_agreement at every corner with the core and injector extracted; tests/test_model.py recovers every parameter of a network of known values
   * - P4
     - A single sub-nanosecond charge step of 30 to 60 mV cannot be recorded by a production tester in one shot.
     - moderate
     - ``step`` toggles for 48 periods of 20 ns, and the tester folds the 96 edges into an equivalent-time record in 10 ps bins. The testmode benches add seeded noise of the .noise rms at ``out`` and sample every 30 ps. The datasheet states the observation point and that a path beyond it must be de-embedded.
     - tests/test_tester.py on noisy records; the testmode benches at every corner; the datasheet, Test mode
   * - P5
     - The pad-only bandwidth is 1.40 to 1.53 times the photodiode's over corners, and a bench using the corner's own model would know more than a tester.
     - serious
     - The tester's conversion is one function of its own fit, its DAC gain and the nominal design, the same at every corner. The model is compared with the transistors at the pad load too, 2.3 to 5.5 % apart (core and injector extracted).
     - project rows model_pad_agreement and testmode_pad_bandwidth at every corner
   * - P6
     - The core's 4 pF filter capacitor (45 x 45 um) exceeds the generator's largest MIM and the kit's rule on a MIM's side.
     - moderate
     - Four 22.5 x 22.5 um units in an array.
     - drc of the core in signoff/nirs_core.toml

Third round
-----------

The design with the core and the injector drawn was run on a clean clone and its netlists, plots and notes were read, with the noise summary over 1 to 3 MHz at tt. The plan's sections on drawing every block, the top and a second channel were then read by hand against the kit's figures. Figures in this table come from ``signoff run`` with all five leaves extracted and the top's routes included, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The step capacitor's driven plate dipped by 0.85 of the step before each rising edge, because the vlo switch opened an inverter delay before the vhi switch closed. The dip does not scale with the step, so the tester read the half step 2.2 to 3.3 points faster.
     - serious
     - The two switch gates now come from equal inverters, one fed through a pass gate that stands in for the other's first stage, with a weak cross-coupled pair between them, so both cross together and the plate is never left floating. The switches are narrowed from W 30 to W 3, because their channel charge lands on the level capacitors and its slow recovery did not scale with the step either. The tester's nominal edges were read again. The plate's excursion against its edge is 3.5 to 9.9 % of the step, and the half step moves the tester's error by 0.16 to 0.96 points at four corners and 1.21 at ff_cold, which stays unmet after four recorded attempts.
     - project rows testmode_plate_clean and testmode_half_step at five corners; design notes, Half charge step
   * - D2
     - The input noise density at 1 MHz was 24 to 32 pA/sqrt(Hz) against a floor near 5. The set-point vset carried the nb line's noise at 13 R1 into the servo, and the servo's own reference diode reached the sink through the tail and the second-stage load.
     - moderate
     - vset is filtered inside the servo (620 kohm and 4 pF, 64 kHz) and so is the reference line to the tail and the second-stage load (925 kohm and 2 pF, 85 kHz). At tt the density at 1 MHz fell from 23.8 to 14.1 pA/sqrt(Hz). The aim of half is not met; what is left is the OTA's input pair inside the loop's band, the buffer's bias filter resistor, Mb and the bias tree, and the three attempts are in the design notes.
     - noise row at five corners; the spectrum before and after in the design notes, Noise below 5 MHz
   * - D3
     - CI took 18.8 minutes on 8 cores with two leaves extracted, most of it test-mode transients of 2.9 minutes each.
     - serious
     - The test-mode decks simulate 8 of the 48 step periods. The post script checks that the last two simulated periods agree (under 0.1 mV rms and 0.05 mV in level, about 0.01 mV seen) and completes the record with copies of the last one. The leaves are checked in their own configurations only, and the top's configuration lists the top alone.
     - the repeat check in benches/testmode_post.py, which fails the run when the periods drift; the CPU time of each bench in the README
   * - D4
     - The model's noise reads about 20 % low and is trend-only, without flicker, buffer, bias-line or servo-path terms.
     - moderate
     - The model now adds each sink's channel noise with its flicker, the bias line on Mb's gate, the servo path on the sink's gate and the buffer, each from .noise runs at named nets. Most of the gap was the sinks' channel noise (a gamma near 2 in the PDK's models, not 2/3), and the added terms gave less than a fifth of it. The model reads 0.9 to 2.1 % low over the corners.
     - project row model_noise_agreement at five corners; a test of each term in the model tests
   * - D5
     - A shared ground between two channels carries each channel's signal current and gives about -65 dB of crosstalk on a 1 nH wire.
     - serious
     - The dual (nirs_dual) is two whole channels, each with its own vdd and vss pins, bias tree and 25.4 pF of decoupling, and a series feed resistor that damps its bond wires against that decoupling. The kit's substrate marker over channel b keeps the grounds apart in extraction, and the benches join them through 1.4 kohm, derived from the kit's well sheet resistance and the drawn ring spacing (design notes, Substrate between the channels). Each channel's photodiode, pad and load return to its own ground. The crosstalk left comes from the board rail that both channels share.
     - dual_crosstalk at five corners on the dual's flat extraction (signoff/nirs_dual_top.toml); the planted fault that leaves the substrate marker off, caught by LVS
   * - D6
     - A route capacitance to ground per net would hide couplings between routes, such as ``step`` or ``out`` crossing ``in``.
     - serious
     - benches/routes.spice is written by layout/routes.py from the extracted top: each route's capacitance less its leaves' own, and every coupling between routes above 0.01 fF. The largest couplings onto ``in`` are from vhi (0.87 fF) and vlo (0.68 fF), where the left channel crosses the ``in`` run; ``step`` stays under 0.01 fF.
     - every bench of signoff/nirs_tia.toml includes the routes, each channel's own in the dual's benches; test-mode rows at five corners; dual_crosstalk and dual_phase_match on the dual's flat extraction, which holds every coupling between the channels
   * - D7
     - The time budget was spent before the new work started.
     - serious
     - Measured with all five leaves extracted before the dual landed; see the README for each bench's CPU time and the CI time. The dual's mismatch rows run at tt, ss_cold and ff_hot in CI and at the two project corners in ``make dual-corners``. The temperature drift shares the match deck's runs, so each sample reads the dual's netlist once, and the dual's test-mode transient runs on KLU after its .noise.
     - CI time in the README; the dual-corners record in doc/crossings.rst
   * - D8
     - A receiver-sized diode on nb or nbuf shares the bias tree's own diode current, and the servo's DC transconductance does not contain the Miller capacitor.
     - moderate
     - The bias row measures idac into the injector's five pfet diodes, and prints mirror copies on nb and nbuf with their drains held at the receivers' levels. The servo's row is its transconductance from vo to the sink current at 150 kHz about the closed loop's operating point, 130 to 1050 uS.
     - bias_idac (signoff/nirs_bias.toml); servo_gm_150khz (signoff/nirs_servo.toml), which catches the planted half Miller array

Fourth round
------------

The drawn IP was run against a supply ripple at the modulation frequency in scratch copies of the supply bench's run folders, and the plan's sections on supply rejection, amplitude and phase, and the repairs after the drawn top were read by hand. Figures in this table come from the supply bench with every leaf extracted and the top's routes, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The IP passes vdd ripple to ``out`` almost whole: -0.4 dB at 100 MHz at tt (510 nA per mV input-referred), +1.3 dB at 200 MHz. R1 and R2's header carry it in about equal parts. On a patch whose LED driver switches at the modulation frequency, 1 mV of ripple reads as degrees of phase.
     - serious
     - A filter leaf (nirs_filter) feeds the core's vdd pin, which carries R1, the replica and R2's header, through 46 ohm and 664 pF, and the buffer and the servo through filters of their own. The supply bench read -0.11 to +0.61 dB at 100 MHz before (522 to 636 nA per mV), with the bond wires in the measurement (design notes, Supply rejection).
     - project row supply_rejection at five corners; the filter's own row filter_core_100mhz and its planted fault (signoff/nirs_filter.toml)
   * - E2
     - With the photodiode returned to the board's ground, ripple between the grounds reaches ``in`` through its 2.3 pF: +6.4 dB at ``out`` at 100 MHz.
     - serious
     - The photodiode, its pad and the next stage return to the IP's vss in the supply bench, and the datasheet says they must. The bench also prints the board-ground return (board_return_100mhz_db), which the datasheet plots beside the IP return.
     - supply bench; datasheet, section Supply rejection
   * - E3
     - R1's signal current flows through its filter, whose resistance raises the gain below its corner by R_f/R1. That step lands on the servo's 1 to 2 MHz bump, which already gives 0.78 dB at ss_cold_rclow, 50 uA; 61 ohm takes peaking to about 1 dB.
     - serious
     - The core's filter is 46 ohm, 2.1 % of R1, with a larger capacitor than separate branch filters would need. The servo's crossover was not moved.
     - peaking row at ss_cold_rclow, 50 uA (ac bench)
   * - E4
     - 26 dB of filtering on the branches does not give -20 dB: the remainder (-21.7 dB, tt only) adds in phase, and a low RC corner loses 2 dB more.
     - serious
     - The remainder was measured in magnitude and phase at five corners (-19.3 to -24.0 dB at +31 to +52 deg). The buffer's drain and the servo's second stage carried it, so both take filtered supplies, which leaves -38 to -41 dB. The filters were sized for the complex sum at ss_cold_rclow and ff_cold, where res_high_po and the MIM are low, with 3 dB of margin; every series element is res_high_po.
     - supply_rejection at five corners; design notes, Supply rejection
   * - E5
     - A vss bench that returns only the photodiode to vss and reads ``out`` against the board's ground reads about -1 dB whatever the filter does, because ``out`` follows vss.
     - serious
     - The load returns to vss as well, and the bench reads v(out) - v(vss).
     - supply bench
   * - E6
     - Half-width dummy switches would not cancel the remaining kick: the two equal switches already cancel each other when their lines cross together, and dummies add 2 to 3 fF of gate line on the plate, so any skew kicks harder.
     - serious
     - No dummies. The two switches are drawn as mirror images with both plate stubs in the middle, so each gate line leaves its switch behind its own level's stub, and the drive lines' wiring to the plate fell from 2.4 and 2.2 fF to 0.5 fF each. The switches' idle pfets were removed. The last two drive stages pull down with W 5 against W 18 pull-ups, so on each edge the closing switch turns on before the opening one turns off (design notes, Half charge step, second round). Alignment alone did not do it: the opening vlo switch's channel charge landed on the plate before the vhi switch turned on.
     - testmode_half_step and testmode_plate_clean at five corners; the ss hot crossing with low passives in make crossings
   * - E7
     - The half step stays unmet at ff_cold (1.21 points against 1) and the plate's excursion sits at 9.86 % of 10 % (9.82 % at ss hot with low passives).
     - moderate
     - As E6. The half-step shift reads 0.01 to 0.33 points over the five corners in the clean-clone run of ccd1744, on four step periods, and 0.03 at ss hot with low passives (doc/crossings.rst, fourth run), every leaf extracted. The plate's excursion reads 1.0 to 4.5 %.
     - the same rows
   * - E8
     - The 1 MHz noise aim cannot be reached from the buffer's bias filter alone, and a filter a decade lower would settle ``out`` after about 30 us against 20.
     - moderate
     - Not reached. The drawn design reads 14.8 pA/sqrt(Hz) at 1 MHz at tt with the supply filters. Nine schematic variants of the servo's crossover and the buffer's filter, one with a start-up bypass of the filter, reached 11.6 only with 12.5 pF on the buffer's bias filter, which does not fit its outline; the best that fits reads 12.6 (design notes, Noise at 1 MHz, servo crossover and the buffer's filter). It stays in signoff/pending.
     - noise bench at tt (noise_spectrum.txt); function bench settling row
   * - E9
     - A MOS capacitor array drawn in small fingers adds 200 to 430 extracted devices, and whole-top transients would grow 1.6 to 2.3 times.
     - moderate
     - The filter's MOS capacitors are 57 fingers of W 120 and L 10 for the core and three more for the buffer and the servo, 60 extracted devices against 328 in the other leaves, with 126 pF of MIM units over them. Each bench's CPU time was measured again with the filter in.
     - CPU time of each bench in the README
   * - E10
     - Peaking read from 1 MHz missed the servo's bump at 447 kHz: 1.06 dB at ss_cold, no ambient.
     - moderate
     - Read over the whole sweep; hold switch widened to W 16, C3 to 2.5 um.
     - peaking row, ac bench
