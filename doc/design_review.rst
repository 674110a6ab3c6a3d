Design review
=============

Cases R1 to R10 are the findings of the design review of the plan, worked out on the kit's data before any circuit was drawn. Cases C1 to C3 come from a second reading of the plan and the specification, in which nothing was simulated; each was then checked here with the shortest bench that shows it, as the last column says. Cases D1 to D6 come from a review of the first landing on the schematic, and L1 to L5 from a reading of the plan for drawing and extracting zt_osc. Case X1 was found by the crossing runs. Cases E1 to E3 come from a review of the drawn core, and M1 to M5 from a reading of the plan for the model, the logic's benches and the flow. The fixes are in the design, and every serious case has a bench figure or a row that covers it, or stands on the pending list while its part is not built.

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
     - K_dir is taken from the spirals, zt_osc, buffers, prescaler and kit drivers with vreg held by a source, and K_reg from zt_osc's own vreg pin moved with the centre taps. The planted slip draws the steering gate onto en_core in the layout.
     - model bench (k_dir_mhz_v, k_reg_mhz_v, h_reg_db, spur_dbc); fault steering_gate_vdd, drawn in the schematic and the layout, which takes the spur to -15.6 dBc at ss_cold and -16.4 dBc at ss_hot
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
