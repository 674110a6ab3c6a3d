Design review
=============

Cases R1 to R10 are the findings of the design review of the plan, worked out on the kit's data before any circuit was drawn. Cases C1 to C3 come from a second reading of the plan and the specification, in which nothing was simulated; each was then checked here with the shortest bench that shows it, as the last column says. Cases D1 to D6 come from a review of the first landing on the schematic, and L1 to L5 from a reading of the plan for drawing and extracting zt_osc. Cases X1 and X2 were found by the crossing runs. Cases E1 to E3 come from a review of the drawn core, and M1 to M5 from a reading of the plan for the model, the logic's benches and the flow. Cases F1 to F5 come from a review of the whole circuit once the specification was met, which found that the frequency follows the amplitude, and N1 to N5 from a reading of the plan that cuts those paths. Cases G1 to G4 come from the review of that step's first landing. The fixes are in the design, and every serious case has a bench figure or a row that covers it, or stands on the pending list while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0.9 mA self-biased inverter faces the tank from vdd. Its gate-drain capacitance is multiplied by a rail-to-rail gain that moves with vdd, which alone gives 1.5 to 1.7 MHz of shift over 1.08 to 1.32 V and a spur near -22 dBc at ss_hot with 70% Q.
     - serious
     - A first inverter of at most 4 um of total width faces the tank through a MIM capacitor and tapers up to the load. Its tank-side capacitance is printed at both supply ends. If the direct share stays above 1 MHz/V the first stage moves to vreg.
     - buffer bench (cin_108_ff, cin_132_ff); supply rows
   * - R2
     - A varactor with its gates at vreg tunes only about 15%, so 1.75 bank units need about 445 fF per side. The fixed capacitance then exceeds the 0.95 pF allowed and the varactor pushes the frequency with vreg at 70 to 87 MHz/V.
     - serious
     - The varactor is AC-coupled through a MIM capacitor of about ten times its own value, with its gates biased to ground through rhigh and its well at vctrl. The bank uses differential switches, and the fixed capacitance is itemised per side.
     - tank bench (c_side_code0_ff, c_side_code15_ff, varactor_span_ff); band rows
   * - R3
     - A series enable switch steps the regulator load from 0.14 to 2.1 mA at en_core, and a loop compensated for the light load droops until the tail reference cuts off. Separately, 30 dB of rejection at 1 MHz leaves about 9 deg of margin.
     - serious
     - The tail runs from en into a dummy branch and en_core only steers it into the pair, so the load is constant. The pass gate has a start-up pull-down. The loop is compensated at both load states for 45 deg and rejects about 9 dB at 1 MHz, and pushing on vreg is held to 10 MHz/V.
     - regulator bench (phase_margin_dummy_deg, phase_margin_pair_deg, settle_ns, psrr_1mhz_db); startup rows. The model bench measures the pushing on vreg at -225 to -347 MHz/V, far above the 10 MHz/V planned, so the spur row rests on the regulator's rejection (see the design failures)
   * - R4
     - At -40 C TopMetal2 loses 25% of its resistance, so at ff_cold the core clips near 1.5 V differential with drain peaks near 1.55 to 1.6 V, while the same tail leaves little above 0.4 V at ss_hot with 70% Q and code 15.
     - serious
     - The kit's limits (1.5 V drain to source, 1.65 V at the gate) apply at every instant to the pair, tail and bank switches, whose off nodes sit at vreg. The tail is sized for the window, and an amplitude loop is the next step if it cannot close.
     - swing bench (vds_max_v, vg_max_v) and the stress rows
   * - R5
     - Four bits of 39 reference cycles end at about 1.32 us, after the end of a 1.3 us run.
     - minor
     - One schedule, a 1.45 us calibration run, and done_ns printed.
     - calibrate bench (done_ns)
   * - R6
     - ref_clk and ck_div8 declared as related clocks show false negative slack.
     - minor
     - Asynchronous clock groups, with data-path delay bounds on the window gate and the count bus.
     - flow rows (not built yet, listed as pending)
   * - R7
     - The lock runs calibration at 70% Q, and the plan did not count those runs.
     - minor
     - Nine calibration runs are planned and each run leaves its CPU time in its log.
     - CI log
   * - R8
     - The corner spread of the tank capacitance was overstated, because slow MOS meets high MIM capacitance at the locked corners.
     - minor
     - The band span of 2.19 to 2.84 GHz at tt is kept, which also covers the crossings and extraction.
     - band rows; crossing runs (not run yet, listed as pending)
   * - R9
     - At ss_cold the short-channel thresholds nearly add up to 1.08 V, which starves a self-biased inverter, and a PMOS or short-channel OTA input leaves no headroom with vref at 0.6 V.
     - minor
     - The buffer is sized at ss_cold and at the smallest swing. The OTA input pair is long-channel NMOS.
     - buffer_startup rows; regulator bench at ss_cold
   * - R10
     - A DC series resistance flatters the spiral's Q, because the skin depth in TopMetal2 at 2.5 GHz is about 1.8 um against 3 um of metal.
     - minor
     - Each segment's series resistance carries the skin effect through an R-L ladder whose DC value is the counted squares.
     - pytest (segment resistance at 2.5 GHz against the skin-depth value)
   * - C1
     - The calibration and swing rows are held on the extracted core, but the decks simulate the schematic of zt_osc. A wiring loss that takes the swing from 0.42 to 0.38 V at ss_hot with 70% Q would pass on the schematic.
     - serious
     - zt_osc is drawn, and every whole-circuit deck simulates its own extraction at every corner and both values of Q. A missing netlist, probe or altermod target voids the run. The wiring-loss half of the case is not covered by the extraction, which is capacitance only (see L5).
     - the zt_osc cell's layout and extracted keys in signoff/zambra_tank.toml; calibrated_frequency, swing and the stress rows
   * - C2
     - The device voltage limits are printed but no row holds them. Raising the tail to rescue the ss_hot swing can overstress the core at ff_cold while every row stays green.
     - serious
     - Rows of the project hold the swing bench's largest drain-source voltage to 1.5 V and largest gate voltage to 1.65 V, at every corner and both values of Q.
     - stress_drain_source and stress_gate rows. The first whole signoff run found 1.506 V drain to source at ff_cold with full Q, which the steering fix in the design failures removed. The whole signoff run on the schematic now reads at most 1.374 V and 1.507 V, both at ff_cold with full Q
   * - C3
     - The supply bench compared only 1.08 and 1.32 V, so a frequency peak in between would be missed, and a bench at code 0 leaves out the on-switches.
     - serious
     - The supply bench finds the code that the search aims for at the corner (the largest code at or above 2.5 GHz), holds it, and runs 1.08, 1.14, 1.20, 1.26 and 1.32 V, printing the highest frequency minus the lowest.
     - supply bench and supply_shift rows. On the first cut's schematic at tt the five levels read 2.51135, 2.51161, 2.51122, 2.51095 and 2.51071 GHz at code 6, with the highest at 1.14 V, so the end points alone would have printed 0.64 MHz against 0.90 MHz. The five levels then showed the supply reaching the tail and the bank switches (see the design failures), and after those fixes the whole signoff run on the schematic reads at most 0.19 MHz (ss_hot, 70% Q)
   * - D1
     - function_tt named no q_ratio, so CI ran the typical calibration twice, once for it and once for calibrated_frequency at q_ratio 1.0 (about 7 CPU minutes).
     - minor
     - The locked function_tt now names q_ratio 1.0 and shares that run.
     - the run folders of signoff run (eight calibration runs)
   * - D2
     - A pytest case compared the committed spiral netlist with a fresh build, which signoff's rebuilt check already does.
     - minor
     - The case was removed.
     - signoff's rebuilt check
   * - D3
     - The specification asks for an own script that measures LU.b and the wide-metal spacing, but both are rules of the kit's main KLayout deck, which signoff's drc runs, and the project writes no check that the sign-off makes.
     - minor
     - No own script is written. The README says so, and names the rules that zt_osc's drc log shows executed.
     - zt_osc's drc log
   * - D4
     - A 32-cycle window holds 63 or 64 prescaled edges of a 2.4876 GHz clock depending on its phase, so the search can keep a code just below 2.5 GHz.
     - minor
     - None needed. This is the design's resolution (one count 1.56%, one band step about 1.5%), and the README states it beside the calibration figures.
     - calibrate bench (code, freq_ghz)
   * - D5
     - zt_osc holds 423 gate fingers. An extracted netlist with one device a finger would make every whole-circuit run 2 to 3 times slower.
     - serious
     - layout/extract.py joins parallel fingers into one device with the summed width, finger count and junction areas, and splits a joined group again where the schematic holds several equal devices on the same nets. The extraction holds exactly the schematic's transistors (60 since the bank units carry their own plate bias, see the design failures).
     - tests/test_extract.py (a two-finger cell comes out as one device of summed width; two schematic switches stay two); the README's CPU figures
   * - D6
     - The amplitude window is narrow: 0.488 V at ss_hot with 70% Q and code 15 against 0.4 V, and 1.507 V of gate stress at ff_cold with full Q against 1.65 V. Extraction lowers the swing.
     - serious
     - On the extracted core the swing at ss_hot with 70% Q first read 0.488 V, and 0.464 V once the bank's unit capacitors grew (case X1). The gate stress first read 1.774 V at ff_cold, from a switching transient (see the design failures), and reads 1.555 V after the bank's drive lines were moved away from its bias lines. The drain-source stress at ff_cold with full Q reads 1.491 V against 1.5 V, and up to 1.520 V under mismatch (case E1), so the window is still narrow at both ends and an amplitude loop stays the next step.
     - swing, stress_drain_source and stress_gate rows on the extracted core
   * - L1
     - Every whole-circuit deck alters the varactor's well diode by its instance path, and the swing bench reads 13 inner nets of the core. The extracted netlist is flat, so paths into the schematic's hierarchy would not exist there.
     - serious
     - zt_osc's schematic is now one flat cell, so every probed net (source, tail, tail_gate, core_b, steer_gate, drive0, drive3, bias0, bias3, plate_p0, plate_n0, plate_p3a, plate_n3a) and the varactor (xvaractor) sit at its top level. The layout labels each of them, and the extraction step gives the one SVaricap its schematic name, so the same paths exist in both views. The temperature fix on the varactor's well diode is kept.
     - the extracted runs themselves, which void on a missing name
   * - L2
     - The own extraction's port order was expected to differ from the schematic's and to misplace every pin.
     - none (wrong)
     - No fix. signoff maps the given netlist's ports to the schematic's by name before it compares or simulates, and the extraction step writes the schematic's port order as well.
     - not applicable
   * - L3
     - As D5, and the CPU budget: clean clones took 131 to 189 CPU minutes, and the layout adds DRC, two extractions and the drawn core's own runs.
     - serious
     - As D5. The startup bench runs 130 ns a code instead of 200 ns, and CI makes 8 calibration runs instead of 9.
     - the README's bench table and the CI log
   * - L4
     - 40 cparasitic wire loads sat inside the subcircuits that LVS of zt_osc compares, each a device with no layout.
     - serious
     - The loads are gone from the core's schematic. The tank bench now holds the extracted zt_osc with the core held off, so no bench keeps a child of zt_osc on the schematic.
     - LVS of zt_osc
   * - L5
     - Extraction is capacitance only, so a wiring loss in the tank's paths is not in any extracted run.
     - serious
     - The tank's paths are drawn wide. Their series resistance, from drawn width and length and the kit's sheet resistance, is small against the spirals and the switches, as the table below shows. Extraction does not cover it, and no run includes it.
     - not covered by a run; the table below is an estimate
   * - X1
     - At slow_mos_fast_passives (ss, 1.08 V, 85 C, low MIM capacitance) the schematic of the first cut's tank missed band_low: 2.331 GHz with full Q and 2.334 GHz with 70% Q, against at most 2.30 GHz.
     - serious
     - The first extracted core still missed by 7 MHz there (2.307 GHz). The bank's unit capacitors grew from 5.2 to 5.6 um in one direction, which widens the bank's range (see the design failures), and the crossing runs were made again on the extracted core.
     - crossing runs on the extracted core (doc/crossings.rst). The crossing corners are not locked, so no row holds this case in CI
   * - E1
     - The drain-source stress at ff_cold with full Q read 1.483 V against 1.5 V (1.491 V since the regulator change for the spur), and mismatch at tt moved vreg by up to 4.4 mV, about 14 mV of stress at 3.1 V/V. Mismatch had never run at ff_cold.
     - serious
     - ``make mismatch-stress`` runs the swing bench at ff_cold with full Q over 8 fixed-seed samples, outside CI. Four samples exceed the limit, by up to 20 mV (1.520 V). The case is listed in signoff/pending with its figure, and the row is not eased. The fix is a wider amplitude window (an amplitude loop or a tail that tracks the corner), which is not built yet.
     - the mismatch-stress run (doc/crossings.rst); signoff/pending
   * - E2
     - signoff labels the rows of benches that hold the extracted core "met on the schematic", because the regulator, buffers and prescaler in the same benches are schematics, while the README called the same figures "extracted core".
     - minor
     - The README and the datasheet label such figures "extracted core, other blocks on their schematics".
     - README results table; datasheet
   * - E3
     - The layout scripts kept two copies of one drawing helper.
     - minor
     - layout/drawing.py holds the one helper, used by the core, bank and varactor regions. The rebuilt GDS was compared with the earlier one by XOR on every layer and by its labels, with no difference.
     - XOR of the two builds, run once by hand
   * - M1
     - With about 28 dB of rejection at 1 MHz, a circuit slip on vreg must push by some 240 MHz/V before the spur row fails, and a plan that takes the direct pushing from the buffers alone misses a direct path from vdd into the tank, such as the steering gate wired to the vdd-level en_core.
     - serious
     - K_dir is taken from the spirals, zt_osc, buffers and kit drivers with vreg held by a source (with the prescaler too until N5), and K_reg from zt_osc's own vreg pin moved with the centre taps. The planted slip draws the steering gate onto en_core in the layout.
     - model bench (k_dir_1mhz_mhz_v, k_reg_1mhz_mhz_v, h_reg_db, spur_dbc); fault steering_gate_vdd, drawn in the schematic and the layout, which took the spur to -15.6 dBc at ss_cold and -16.4 dBc at ss_hot, and now takes the row spur_ss_cold to -18.0 dBc
   * - M2
     - A frequency from the core-off capacitance plus a driven capacitance of the whole cell counts the pair's capacitance twice (about 8% in frequency), and 1/(2 pi sqrt(LC)) ignores the spirals' series loss (0.26 to 0.37%).
     - serious
     - Each code's frequency is the zero-phase frequency of the whole tank's AC admittance with the spirals' simulated impedance, and the core adds the driven admittance less the AC admittance at the same code and vctrl.
     - model bench (agreement_pct against a transistor run in the same bench); pytest of the lossy tank's zero-phase shift
   * - M3
     - With set_clock_groups -asynchronous, OpenSTA checks no path delay between the groups, so the bounds on the window gate, clear and count bus would go unchecked while both slack rows pass. The flow's power report under slow and fast corners is not the typical figure.
     - moderate
     - No clock groups. Each crossing has set_max_delay -ignore_clock_latency of one destination period and set_false_path -hold, and flow/run.py fails unless report_checks finds every crossing path. The logic's current comes from one report_power with the typical library at ref_clk and a 312.5 MHz ck_div8.
     - flow bench (route_violations, slack_slow_ns, slack_fast_ns, logic_current_ua); pytest of the report parsers
   * - M4
     - A noise factor from .noise at the balanced operating point scales with the small-signal loop gain, which the running oscillator compresses, and misses the tail noise mixed down from twice the carrier, so the choice alone decides the stretch row.
     - moderate
     - The core's noise current is read by .noise at several phases of the driven cycle, weighted by the tank's sensitivity (sin squared of the phase) and averaged. The curve starts at 1 MHz because flicker noise is not modelled, and every figure of it is called an estimate.
     - model bench (noise_factor, phase_noise_dbc_hz); pytest of the Leeson curve
   * - M5
     - The CPU budget left out the faults and the flow, which take a CI run of about 148 CPU minutes to about 180.
     - moderate
     - The supply and power benches find their code by a four-trial search in the same run (stopping the transient after each trial) instead of a 16-code sweep, the calibration ends 58 ns after done, and the swing, start-up and supply levels read shorter windows. The README's CPU table lists every bench, fault and the flow. The clean-clone CI runs of 26 December took 189 CPU minutes and 29 minutes 51 seconds, and 205 CPU minutes and 32 minutes 20 seconds with the same figures, on a host about a third slower than the one of 25 December. The tt calibration run took 671 and 744 s, over the 10 minutes allowed for one run. Both the budget and that run stand in signoff/pending.
     - README CPU table, from the clean-clone CI run; signoff/pending
   * - F1
     - The spur used a static K_reg. At the ripple's frequency the slow nodes (the varactor's gate bias through 30 kOhm) no longer follow, so the pushing at 1 MHz is larger than the static figure and the locked spur row rested on a number that the ripple never sees.
     - serious
     - The model bench takes K_reg from a run of zt_osc with its spirals in which vreg carries a 10 mV, 1 MHz sine, the frequency read cycle by cycle and its 1 MHz component fitted over a whole period once the swing has settled, and K_dir likewise with 50 mV at 1 MHz on vdd and vreg held. The spur uses both. Before the cuts of N2 and F3, K_reg at 1 MHz read 259.6 to 399.4 MHz/V, 1.13 to 1.17 times the static figure, and the spur -27.1 dBc at ss_cold, inside the specification's -26 dBc by 1.1 dB. After them K_reg reads 39.3 to 50.8 MHz/V and the spur -42.3 to -44.7 dBc, so the project's spur_margin row (-36 dBc) is met at every corner.
     - model bench (k_reg_1mhz_mhz_v, k_reg_static_mhz_v, k_dir_1mhz_mhz_v, spur_dbc); spur row; spur_margin in signoff/pending; pytest of the FM fit with known deviation and phase
   * - F2
     - The phase-noise estimate left out its largest terms, the tail's current noise and vreg's noise turned into frequency at baseband, and the stretch row read met on the carrier's noise alone.
     - serious
     - The model bench takes the tail's current noise (.noise of zt_osc with both tank nodes held at vreg, core on) and vreg's noise (.noise of the regulator loaded by the spirals and zt_osc, vref through its 10 kOhm) and adds S_f/(2 f_m^2) for each to the Leeson curve, every term printed apart. Before the cuts the total at 1 MHz was -96.97 to -99.42 dBc/Hz. After them it is -110.5 to -112.5 dBc/Hz, with the Leeson term at -112.6 to -115.8 and the vreg and tail terms at -116.9 to -118.8 each, so the specification's stretch row (-112) is met at ss_cold and ff_cold and missed at tt and ss_hot. vdd carries no noise in the bench.
     - model bench (phase_noise_leeson_dbc_hz, phase_noise_vreg_dbc_hz, phase_noise_tail_dbc_hz, phase_noise_dbc_hz); stretch rows phase_noise and phase_noise_tt; pytest of the S_f/(2 f_m^2) conversion
   * - F3
     - Half of K_reg does not pass through the tail's reference, so a quiet reference alone cannot reach the 30 MHz/V budget.
     - serious
     - The tail's reference moves to zt_bias, and the steering inverter and the bank's switch drive move to a quiet node filtered from vreg through 70 kOhm and 30 pF. The paths were found by runs that move one at a time to a quiet source (below): after the tail's reference (196 to 203 MHz/V) come the bank's switch drive (98 and 208 MHz/V at tt and ss_cold), the steering inverter (93 and 105 MHz/V, which acts through the tail's drain) and the centre taps (81 and 88 MHz/V). With the three cuts in the design, K_reg at 1 MHz reads 39.3 to 50.8 MHz/V on the extracted core.
     - split runs below (schematic, outside CI); pushing_1mhz stretch row; signoff/pending
   * - F4
     - The amplitude window is wide and uncontrolled, and the drain-source stress reaches 1.520 V under mismatch at ff_cold.
     - serious
     - Amplitude control is the next step. The tail now follows iref, and zt_bias's sense resistor is 2.8% longer than first drawn, so the nominal stress at ff_cold with full Q fell from 1.491 to 1.475 V. Under mismatch iref's own spread now adds to the core's, and the worst of 8 samples rose from 1.520 to 1.546 V.
     - stress rows; stress_mismatch_ff_cold in signoff/pending
   * - F5
     - The CI budget depends on the host, and every step of a calibration run sat at the 10 ps ceiling, including the 235 ns before en_core.
     - moderate
     - The calibration run leaves its steps to the error control until 235 ns and restores the 10 ps ceiling before en_core, and fails if en_core rises earlier. On a 350 ns profile at tt and ss_cold the frequency moved by 0.0014% and the swing by 0.2 mV, and a whole calibration at tt held the same code with 14 to 17% less CPU. In the clean-clone CI run at commit 7067c1c the eight calibration runs took 411 to 527 s each, against 10 CPU minutes a run, and the whole CI 216 CPU minutes and 46:45. The start phase stays at 16 reference cycles, because the startup row allows the core 100 ns and the search bench holds a case that starts 80 ns late. The bias phase stays at 32 cycles (205 ns). On the schematic the tail gate settled within 1% of its level at en_core 104 ns after en_reg at ss_cold and 123 ns after it at ss_hot, so 32 cycles leave about 80 ns.
     - README CPU table; ci_budget in signoff/pending
   * - N1
     - A bias block whose current moves 1% for 100 mV on vdd would push 11 MHz/V straight from vdd at 1 MHz, past the supply row, and a static K_dir would not see it.
     - serious
     - zt_bias holds iref within 0.1% for 100 mV on vdd and 0.25% for 100 mV on vreg, at DC and at 1 MHz, and K_dir is taken at 1 MHz. zt_osc now takes iref, and every run that carries the tail holds zt_bias, on the bench's own vdd where the deck has one.
     - bias bench (vdd_shift_pct, vreg_shift_pct, phase_margin_deg) and rows bias_vdd_rejection, bias_vreg_rejection, bias_phase_margin; model bench (k_dir_1mhz_mhz_v)
   * - N2
     - The tail device's own noise (25 pA/sqrt(Hz) at 1 MHz) is 2 Hz/sqrt(Hz) of frequency noise at 80 MHz/mA, above the 1.5 Hz/sqrt(Hz) budget before any other source.
     - serious
     - K_I is budgeted at 40 MHz/mA. The split runs below find the pair's own capacitance, which grows with the swing, the largest share (about -74 to -81 MHz/mA of -91 at tt on the schematic), while the varactor opposes it. A pair of half the width took K_I to 54 MHz/mA at tt and raised the pair's drain-source peak by 45 mV at ff_cold, so it waits for amplitude control. The tail is now 16 units of 80/1 um, four times its earlier area, and delivers 24.3 to 31.4 pA/sqrt(Hz) at 1 MHz, so tail_fm_noise reads 1.63 to 1.97 Hz/sqrt(Hz) against 1.5 with K_I at 55.0 to 74.4 MHz/mA.
     - model bench (k_tail_2mhz_mhz_ma, tail_fm_noise_hz_rthz); stretch rows tail_pushing_1mhz and tail_fm_noise; signoff/pending
   * - N3
     - A planted slip that returns the tail's reference to vreg cannot fail the spur row, because the tail's filter also keeps the ripple off the gate.
     - serious
     - The planted slip returns the tail's filter capacitor to vreg instead of vss, in the schematic and drawn in the layout, and fails the tail bench's row tail_vreg_response. That bench holds the tank nodes still, so it reads the tail current's response to vreg through the tail's gate and bias alone (0.048 to 0.075 mA/V), against a limit of 0.25 mA/V, the tail's third of the 30 MHz/V pushing budget over the 40 MHz/mA tail budget. With the slip it reads 0.39 to 0.69 mA/V.
     - tail bench (tail_response_ma_v) and row tail_vreg_response; fault tail_filter_vreg
   * - N4
     - A filter capacitor large enough for the noise budget cannot be charged by iref alone within the bias phase, so the core would start short of its tail current.
     - serious
     - A copy of four times iref into four reference units holds a node at the reference's level, and a switch joins it to the 40 pF filter until en_core. The switch sits at 0.3 to 0.37 V, so its gate comes from an inverter of en_core supplied from en, 1.2 V in the bias phase. The copy runs on in operation, so the open switch sees no voltage and leaks nothing through the 500 kOhm. The calibration bench prints the tail gate's error at en_core, 0.39 to 0.90% against 1% on the extracted core, and the bias phase stays at 32 cycles (F5).
     - calibration bench (tail_gate_error_pct) and row tail_gate_at_core
   * - N5
     - The 1 MHz runs and their rerun by the spur fault take CI past its CPU budget.
     - serious
     - One 1 MHz run was timed first: 174.6 s at a 10 ps ceiling, 344 s at 5 ps (0.02% apart) and 97.9 s at 20 ps (3.7% high), so the runs keep 10 ps. The tail's current rides at 2 MHz in the vreg run and is fitted jointly, which read K_reg within 0.6% and K_I within 1% of separate 1 MHz runs at every corner. K_dir's run leaves out the prescaler, its reset inverter and the ck_div8 wire, which reach the tank only through the buffer's load. It read within 2.2% of the whole top level at every corner (0.101 against 0.101 MHz/V at tt, where both sit near the measurement's floor of 0.07 MHz/V) for 307 to 324 s of CPU against 427 to 433 s. The calibration's time before en_core runs under error control (F5). The vdd run now goes beside the model bench's other runs, each with its own rusage, so a corner's bench takes about the vdd run's time, and the calibration, start-up and supply decks use KLU after a comparison with the default solver gave the same figures at the four corners. The model bench's core transients take iref from an ideal source at zt_bias's operating-point current, since zt_bias has no path from vreg, and use KLU. At the four corners every figure of the bench agreed within 0.09% with the run before that change, for 2 to 9% less CPU.
     - README CPU table; ci_budget in signoff/pending
   * - X2
     - At fast_hot_low (ff, 1.08 V, 85 C) zt_bias's iref moves 0.171% for 100 mV on vdd, against 0.1%, because the master's cascode keeps only 0.14 to 0.22 V above the 0.6 V sense node.
     - moderate
     - A mirror and cascodes twice as wide read 0.156% and cost the loop margin at ff_cold, so the mirror became 1:1 with 0.1 V of degeneration, and the copy's cascode takes its gate from a replica one source-gate voltage below the sense node. The row now reads 0.065%.
     - row bias_vdd_rejection_fast_hot_low; crossing runs (doc/crossings.rst)
   * - G1
     - zt_bias's noise is its mirror's. The master of the 1:8 mirror gave 69% of the 18.6 pA/sqrt(Hz) at 1 MHz, because the loop holds the sense current and the copy repeats the master's own noise eight times over, so the tail would see about 300 pA/sqrt(Hz) before any filter.
     - serious
     - The mirror is 1:1, so the sense branch carries all of iref, and 1.07 kOhm degeneration resistors replace most of the devices' noise. zt_bias delivers 5.3 to 6.5 pA/sqrt(Hz). The tail filter (500 kOhm, 40 pF) then leaves its own resistor's noise, and the tail's current noise at 1 MHz reads 24.3 to 31.4 pA/sqrt(Hz), against 170 to 227 before.
     - bias bench (noise_1mhz_pa_rthz); model bench (tail_noise_pa_rthz); stretch row tail_fm_noise
   * - G2
     - The runs behind F1 read K_reg at 1 MHz 10 to 20% high. Longer runs fitted over four one-period windows agree with the model bench within 1.3%.
     - none (a correction of F1)
     - No fix. The model bench's 1 MHz figures stand.
     - not applicable
   * - G3
     - The spur_margin row needs K_reg x abs(H_reg) + K_dir at most 3.17 MHz/V at every corner, about 94 MHz/V of K_reg at ss_hot and 120 at ss_cold with the rejection of that landing, not 30 MHz/V as the pending list said.
     - moderate
     - Three attempts were recorded, each adding a cut to the one before, on the schematic with the extracted wiring capacitance of the tank nodes added (model bench at tt, with the quiet node then at 200 kOhm and 10 pF and the first sense resistor of zt_bias): the tail's reference from zt_bias took K_reg to 155.2 MHz/V and the spur to -35.7 dBc, the steering inverter on a quiet node to 89.6 MHz/V and -40.2 dBc, and the bank's switch drive on the same node to 41.3 MHz/V and -44.5 dBc. On the extracted core the row is met at every corner (-42.3 to -44.7 dBc).
     - model bench (k_reg_1mhz_mhz_v, spur_dbc); rows spur_margin and spur_ss_cold
   * - G4
     - CI doubled, to 216 to 231 CPU minutes and 46:45 to 50:33. The spur fault reran the whole model bench at four corners after the main run, 42% of the wall time with the other faults.
     - serious
     - The steering fault aims at spur_ss_cold, the specification's spur row at ss_cold alone, which holds the least margin, so its rerun is one corner. The model bench runs its vdd run beside the others, and three decks use KLU (N5). The clean-clone figures are in the README's CPU table.
     - README CPU table; fault steering_gate_vdd on row spur_ss_cold; ci_budget in signoff/pending while over

Paths from amplitude to frequency
---------------------------------

The figures of cases F1 and F2 on the design before any cut come from the model bench in the clean-clone CI run of 26 December 2026 at commit 7067c1c (``signoff run signoff/zambra_tank.toml``), on the extracted zt_osc with the other blocks on their schematics, at full Q and the held code 6. They are model figures. A hand run of the same bench with the prescaler still in the vdd ripple run read the same figures except K_dir (0.10, 0.45, 0.73 and 0.41 MHz/V).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure at 1 MHz
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - K_reg (MHz/V)
     - 301.8
     - 265.3
     - 399.4
     - 259.6
   * - static K_reg (MHz/V)
     - -266.0
     - -226.4
     - -346.6
     - -225.2
   * - K_I (MHz/mA)
     - 68.1
     - 57.9
     - 76.9
     - 53.2
   * - K_dir (MHz/V)
     - 0.10
     - 0.46
     - 0.75
     - 0.42
   * - regulator rejection (dB)
     - 34.4
     - 30.8
     - 33.9
     - 37.5
   * - spur (dBc)
     - -30.6
     - -27.8
     - -27.1
     - -34.3
   * - tail current noise (pA/sqrt(Hz))
     - 203.8
     - 177.3
     - 170.3
     - 227.3
   * - vreg noise (nV/sqrt(Hz))
     - 42.9
     - 51.1
     - 37.7
     - 34.5
   * - phase noise, Leeson term (dBc/Hz)
     - -116.7
     - -114.5
     - -117.1
     - -119.5
   * - phase noise, vreg term (dBc/Hz)
     - -100.8
     - -100.4
     - -99.5
     - -104.0
   * - phase noise, tail term (dBc/Hz)
     - -100.2
     - -102.8
     - -100.7
     - -101.4
   * - phase noise, every term (dBc/Hz)
     - -97.4
     - -98.3
     - -97.0
     - -99.4

The same figures after the cuts of this step come from the model bench in the clean-clone CI run of 26 December 2026 at commit 8d75dae, on the extracted zt_osc with zt_bias and the other blocks on their schematics, at full Q and the held code 6. They are model figures.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure at 1 MHz, after the cuts
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - K_reg (MHz/V)
     - 40.4
     - 39.3
     - 48.6
     - 50.8
   * - static K_reg (MHz/V)
     - -95.2
     - -102.0
     - -200.5
     - -80.4
   * - K_I (MHz/mA)
     - 66.1
     - 58.9
     - 74.4
     - 55.0
   * - K_dir (MHz/V)
     - 0.36
     - 0.16
     - 0.37
     - 0.84
   * - regulator rejection (dB)
     - 34.0
     - 30.0
     - 33.0
     - 37.3
   * - spur (dBc)
     - -44.7
     - -43.0
     - -42.7
     - -42.3
   * - tail current noise (pA/sqrt(Hz))
     - 29.9
     - 27.6
     - 24.3
     - 31.4
   * - vreg noise (nV/sqrt(Hz))
     - 43.2
     - 51.5
     - 37.9
     - 34.7
   * - phase noise, Leeson term (dBc/Hz)
     - -113.8
     - -112.6
     - -115.4
     - -115.8
   * - phase noise, vreg term (dBc/Hz)
     - -118.2
     - -116.9
     - -117.7
     - -118.1
   * - phase noise, tail term (dBc/Hz)
     - -117.1
     - -118.8
     - -117.9
     - -118.3
   * - phase noise, every term (dBc/Hz)
     - -111.2
     - -110.5
     - -112.1
     - -112.5

The static K_reg is now the larger figure, because the quiet node follows a slow step of vreg and not a 1 MHz ripple. The Leeson term rose by 1.7 to 3.7 dB with the new tail and its filter. Its cause was not traced, and it now sets the phase noise at every corner.

The runs behind cases F1 and N2 read K_reg at 1 MHz as 1.25 to 1.4 times the static figure and K_I near 80 MHz/mA at tt. The model bench reads 1.13 to 1.17 times and 68 MHz/mA. The decks of those runs are not in the project, so the difference was not traced.

The shares below come from transient runs of the schematic of zt_osc with its spirals and both buffers, code 6, vctrl 0.6 V, full Q, vreg at 0.85 V behind 2 Ohm and its decoupling, and a 1 MHz sine of 10 mV on vreg or of 40 uA drawn from the pair's common source. The frequency was read cycle by cycle and fitted as in the model bench. The decks were kept outside the project. The schematic lacks the extracted wiring capacitance and runs near 2.86 GHz, so its K values are larger than the extracted core's and show the trend only.

For K_I each part was replaced by its small-signal equivalent at the running operating point (from an AC run at 2.5 GHz), one part a run. A positive share opposes the conversion.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Part replaced (K_I share, MHz/mA)
     - tt
     - ss_cold
   * - none (K_I)
     - -91.2
     - -97.3
   * - varactor, by a series RC per gate
     - +21.9
     - +30.5
   * - off bank units, by a series RC per side
     - +3.1
     - +0.7
   * - pair junctions, by fixed capacitors
     - +0.3
     - +0.4
   * - buffers, by their input RC
     - +0.7
     - +0.2
   * - pair gate side (no linear replacement in the kit's model; estimate from a half-width pair and from the pair driven alone)
     - -74 to -81
     - -92 to -108

For K_reg one path at a time was moved to a quiet 0.85 V source, each added to the ones before. A negative share opposes the pushing. What is left after the last reaches the tank through the centre taps.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Path moved to a quiet source (K_reg share, MHz/V)
     - tt
     - ss_cold
   * - none (K_reg)
     - 428
     - 551
   * - tail reference
     - 203
     - 196
   * - bank off-plate bias
     - -10
     - -12
   * - bank switch drive
     - 98
     - 208
   * - enable, core and steering inverters
     - 93
     - 105
   * - left, through the centre taps
     - 81
     - 88

The steering inverter's share acts through the tail. A 10 mV rise of the steering gate lifts the tail's drain by 5.9 mV and its current by 8.4 uA at tt, which accounts for 77 of its 93 MHz/V, so it stays after zt_bias takes the reference. Two cuts were tried on the schematic. A pair of half the width, with the trim capacitors raised to keep the tank's capacitance, took K_I to -54.1 and -51.4 MHz/mA and K_reg to 280 and 329 MHz/V, but lowered the common source by 36 to 38 mV and raised the pair's drain-source peak at ff_cold by 45 mV, so it waits for amplitude control. The bank's switch drive fed from vreg through 500 kOhm and a 60 by 60 um MIM capacitor took K_reg to 332 and 347 MHz/V with the frequency and swing unchanged. The pair's cut is not in the design.

The design now holds the other cuts. The steering inverter and the bank's four drive inverters run from a quiet node filtered from vreg through 70 kOhm and 30 pF (a thin-oxide NMOS), bypassed while the core is off. The capacitor's gate leakage holds the node 5 to 21 mV below vreg, and a change from code 0 to 15 takes the switch gates' charge from it and dips it by 7 mV, which recovers over about 2 us. With 10 pF the dip was 21 mV and cost 32 mV of swing at ss_hot with 70% Q (osc bench, schematic). The resistor's noise reaches the node through the same filter, about 3 nV/sqrt(Hz) at 1 MHz.

Series resistance of the tank paths
-----------------------------------

The resistances below are estimates from the drawn widths and lengths in layout/zt_osc.py, layout/core.py and layout/bank.py with the kit's typical sheet resistance (TopMetal2 11, TopMetal1 18 and Metal3 88 mOhm/sq). They are not extracted and no simulation includes them.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Path
     - Drawn
     - Series resistance
   * - TopMetal2 bus, spiral port to the pair's pad
     - 8 um wide, 179 um
     - 0.25 Ohm
   * - TopMetal2 jog onto the pair's pad
     - 8 um wide, 32 um
     - 0.04 Ohm
   * - pair drain bars, fed at one end
     - Metal3, 2 um wide, about 55 um
     - about 0.8 Ohm (a third of the bar's 2.4 Ohm)
   * - bank, pad to the farthest unit
     - TopMetal1 spine 4 um wide and column strap 5.8 um wide, about 135 um together
     - about 0.5 Ohm
   * - spiral, for comparison
     - model, Q 13.9 at 2.5 GHz
     - 3.7 Ohm series at 2.5 GHz
   * - bank switch, for comparison
     - 8 um, on
     - 170 Ohm per unit

The bus and the pair's bars carry the current of the pair's own capacitance, about a quarter of the tank's, so they add roughly a tenth to the spiral's loss. As a bound, a swing run on the extracted core at ss_hot with the spirals' Q at 63% (70% less a further tenth, ``signoff sim signoff/zambra_tank.toml swing --corner ss_hot --at q_ratio=0.63``) read 0.421 V at code 15 against the 0.4 V row, so the margin left for wiring loss is small. This bound lumps the wiring loss into the spirals, so it is an estimate, not a run of the drawn wiring.
