Crossings
=========

The locked corners move the transistors, the supply and the temperature together, with the resistors, MIM capacitors and HBTs at the matching extreme. Three crossings pair them otherwise. They are run by hand with ``make crossings`` and are not part of CI.

======================  =======  ======  ===========  ===================
crossing                process  supply  temperature  resistors, MIM, HBT
======================  =======  ======  ===========  ===================
fast_hot_low            ff       1.08 V  85 C         bcs
slow_mos_fast_passives  ss       1.08 V  85 C         bcs
fast_mos_slow_passives  ff       1.32 V  -40 C        wcs
======================  =======  ======  ===========  ===================

benches/crossings.toml includes signoff/zambra_tank.toml and adds these three corners, so every bench and row of the project runs there unchanged. Each block's shortest bench runs once at each crossing: regulator, tank, buffer and prescaler, then bands and swing at full and 70% spiral Q, then startup at full Q. The mismatch rows are left out with ``--samples 0``. Only fast_hot_low can be a row of the project, because its corner is ff_cold with the temperature and supply moved; the prescaler's two division rows hold it in CI.

Extracted core
--------------

The figures in this section come from ``make crossings`` on 25 December 2026, with zt_osc as drawn and extracted (layout/zt_osc.py, then layout/extract.py) and the other blocks as transistors on their schematics. They were made before zt_osc took its tail current from zt_bias and were not run again on the present design, except the tail reference's rows below. The three groups of the target are the commands below, each with ``--corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives``. Every row is met at every crossing. The prescaler's stage 1 delay has no row. It is printed so that mismatch and corners show in the divider, and can be read against the half period at 3.3 GHz (152 ps).

* ``signoff sim benches/crossings.toml regulator tank buffer prescaler --samples 0 -j 3``
* ``signoff sim benches/crossings.toml bands swing --samples 0 -j 3``
* ``signoff sim benches/crossings.toml startup --at q_ratio=1.0 -j 3``

fast_hot_low
~~~~~~~~~~~~

Fast transistors at the low supply and high temperature threaten the buffer and prescaler at low drive, the regulator's headroom and the band top. Every row is met.

=============================  ===  =========  ===========================================  =====
figure                         Q    value      limit (row)                                  state
=============================  ===  =========  ===========================================  =====
regulator.phase_margin_deg     1.0  74.9 deg   at least 45 deg (regulator_stability)        met
regulator.settle_ns            1.0  73.7 ns    at most 150 ns (regulator_settling)          met
tank.tuning_units                   2.53       at least 1.75 (varactor_tuning)              met
buffer.cin_shift_ff                 0.077 fF   at most 0.23 fF (buffer_supply_capacitance)  met
prescaler.div_ok_3g3                1          1 (prescaler_range)                          met
prescaler.div_ok_1g5                1          1 (prescaler_range_low)                      met
prescaler.stage1_delay_3g3_ps       89.9 ps    none
bands.band_low_ghz             1.0  2.219 GHz  at most 2.30 GHz (band_low)                  met
bands.band_low_ghz             0.7  2.227 GHz  at most 2.30 GHz (band_low)                  met
bands.band_high_ghz            1.0  2.772 GHz  at least 2.70 GHz (band_high)                met
bands.band_high_ghz            0.7  2.797 GHz  at least 2.70 GHz (band_high)                met
bands.overlap_mhz              1.0  36.2 MHz   at least 0 (band_overlap)                    met
bands.overlap_mhz              0.7  37.8 MHz   at least 0 (band_overlap)                    met
swing.swing_vpk                1.0  0.991 V    at least 0.4 V (swing)                       met
swing.swing_vpk                0.7  0.797 V    at least 0.4 V (swing)                       met
swing.vds_max_v                1.0  1.289 V    at most 1.5 V (stress_drain_source)          met
swing.vds_max_v                0.7  1.113 V    at most 1.5 V (stress_drain_source)          met
swing.vg_max_v                 1.0  1.446 V    at most 1.65 V (stress_gate)                 met
swing.vg_max_v                 0.7  1.319 V    at most 1.65 V (stress_gate)                 met
startup.startup_ns             1.0  5.13 ns    at most 100 ns (startup)                     met
startup.buffer_ready_ns        1.0  0.91 ns    at most 100 ns (buffer_startup)              met
=============================  ===  =========  ===========================================  =====

slow_mos_fast_passives
~~~~~~~~~~~~~~~~~~~~~~

Slow transistors at 85 C meet the passives at their bcs extreme, with low MIM capacitance, so the band set moves up. Every row is met. band_low, at 2.276 GHz, is the closest of the three crossings to its limit, and the prescaler's stage 1 delay is the longest at 134.6 ps, against the 152 ps half period at 3.3 GHz.

=============================  ===  =========  ===========================================  =====
figure                         Q    value      limit (row)                                  state
=============================  ===  =========  ===========================================  =====
regulator.phase_margin_deg     1.0  77.3 deg   at least 45 deg (regulator_stability)        met
regulator.settle_ns            1.0  79.7 ns    at most 150 ns (regulator_settling)          met
tank.tuning_units                   2.29       at least 1.75 (varactor_tuning)              met
buffer.cin_shift_ff                 0.042 fF   at most 0.23 fF (buffer_supply_capacitance)  met
prescaler.div_ok_3g3                1          1 (prescaler_range)                          met
prescaler.div_ok_1g5                1          1 (prescaler_range_low)                      met
prescaler.stage1_delay_3g3_ps       134.6 ps   none
bands.band_low_ghz             1.0  2.276 GHz  at most 2.30 GHz (band_low)                  met
bands.band_low_ghz             0.7  2.273 GHz  at most 2.30 GHz (band_low)                  met
bands.band_high_ghz            1.0  2.853 GHz  at least 2.70 GHz (band_high)                met
bands.band_high_ghz            0.7  2.887 GHz  at least 2.70 GHz (band_high)                met
bands.overlap_mhz              1.0  31.2 MHz   at least 0 (band_overlap)                    met
bands.overlap_mhz              0.7  35.3 MHz   at least 0 (band_overlap)                    met
swing.swing_vpk                1.0  0.786 V    at least 0.4 V (swing)                       met
swing.swing_vpk                0.7  0.614 V    at least 0.4 V (swing)                       met
swing.vds_max_v                1.0  1.217 V    at most 1.5 V (stress_drain_source)          met
swing.vds_max_v                0.7  1.066 V    at most 1.5 V (stress_drain_source)          met
swing.vg_max_v                 1.0  1.306 V    at most 1.65 V (stress_gate)                 met
swing.vg_max_v                 0.7  1.215 V    at most 1.65 V (stress_gate)                 met
startup.startup_ns             1.0  7.34 ns    at most 100 ns (startup)                     met
startup.buffer_ready_ns        1.0  1.31 ns    at most 100 ns (buffer_startup)              met
=============================  ===  =========  ===========================================  =====

fast_mos_slow_passives
~~~~~~~~~~~~~~~~~~~~~~

Fast transistors at the high supply and -40 C meet the passives at their wcs extreme, with high MIM capacitance. This threatens the band bottom and device stress at the largest swing. Every row is met, and band_high (2.742 GHz) and the drain-source stress (1.391 V) are the closest to their limits.

=============================  ===  =========  ===========================================  =====
figure                         Q    value      limit (row)                                  state
=============================  ===  =========  ===========================================  =====
regulator.phase_margin_deg     1.0  61.6 deg   at least 45 deg (regulator_stability)        met
regulator.settle_ns            1.0  80.1 ns    at most 150 ns (regulator_settling)          met
tank.tuning_units                   2.21       at least 1.75 (varactor_tuning)              met
buffer.cin_shift_ff                 0.133 fF   at most 0.23 fF (buffer_supply_capacitance)  met
prescaler.div_ok_3g3                1          1 (prescaler_range)                          met
prescaler.div_ok_1g5                1          1 (prescaler_range_low)                      met
prescaler.stage1_delay_3g3_ps       61.3 ps    none
bands.band_low_ghz             1.0  2.135 GHz  at most 2.30 GHz (band_low)                  met
bands.band_low_ghz             0.7  2.148 GHz  at most 2.30 GHz (band_low)                  met
bands.band_high_ghz            1.0  2.742 GHz  at least 2.70 GHz (band_high)                met
bands.band_high_ghz            0.7  2.774 GHz  at least 2.70 GHz (band_high)                met
bands.overlap_mhz              1.0  30.2 MHz   at least 0 (band_overlap)                    met
bands.overlap_mhz              0.7  32.2 MHz   at least 0 (band_overlap)                    met
swing.swing_vpk                1.0  0.923 V    at least 0.4 V (swing)                       met
swing.swing_vpk                0.7  0.757 V    at least 0.4 V (swing)                       met
swing.vds_max_v                1.0  1.391 V    at most 1.5 V (stress_drain_source)          met
swing.vds_max_v                0.7  1.256 V    at most 1.5 V (stress_drain_source)          met
swing.vg_max_v                 1.0  1.521 V    at most 1.65 V (stress_gate)                 met
swing.vg_max_v                 0.7  1.362 V    at most 1.65 V (stress_gate)                 met
startup.startup_ns             1.0  6.20 ns    at most 100 ns (startup)                     met
startup.buffer_ready_ns        1.0  0.95 ns    at most 100 ns (buffer_startup)              met
=============================  ===  =========  ===========================================  =====


Device stress under mismatch at ff_cold
---------------------------------------

The drain-source stress row is closest to its limit at ff_cold with full Q, and mismatch runs in CI only at the typical corner. ``make mismatch-stress`` runs the swing bench at ff_cold with q_ratio 1.0 over 8 fixed-seed mismatch samples (``signoff sim signoff/zambra_tank.toml swing --corner ff_cold --at q_ratio=1.0 --samples 8 -j 2 --out build/mismatch_stress``). It is not part of CI. The run below was made on 26 December 2026 after zt_osc took its tail current from zt_bias (commit 8d75dae), with zt_osc as drawn and extracted and the other blocks, zt_bias among them, as transistors on their schematics.

=======  ===============  ===============  ==============
sample   vds_max_v        vg_max_v         swing_vpk
=======  ===============  ===============  ==============
nominal  1.475 V          1.567 V          1.149 V
1        1.546 V          1.549 V          1.155 V
2        1.473 V          1.541 V          1.147 V
3        1.479 V          1.586 V          1.148 V
4        1.520 V          1.573 V          1.182 V
5        1.518 V          1.568 V          1.180 V
6        1.489 V          1.562 V          1.157 V
7        1.480 V          1.568 V          1.153 V
8        1.507 V          1.539 V          1.146 V
=======  ===============  ===============  ==============

Four of the eight samples exceed the 1.5 V drain-source limit, by up to 46 mV (sample 1). The gate stress stays inside 1.65 V in every sample, at 1.586 V worst. The nominal figure fell from 1.491 V, because zt_bias's sense resistor was lengthened by 2.8% to lower the tail at ff_cold, but the spread grew, since iref's own mismatch now moves the tail. The peaks also depend on the instant of the code change: a hand run of the swing bench at ff_cold with a sense resistor 5.6% longer than first drawn read the pair 42 mV lower but a bank pull-down at 1.506 V as the code stepped to 15. The run before zt_osc took iref read 1.491 V nominal and 1.520 V worst. The case stands in signoff/pending with its figure. The row is not eased. The fix is a design change that widens the amplitude window, an amplitude loop or a tail that tracks the corner, which is not built yet.

First cut on the schematic
--------------------------

The figures in this section come from ngspice on the first cut's schematic, before zt_osc was drawn: every block as transistors, the spirals from their model, the core's estimated wire loads already taken out, no extracted layout, and the first tank (bank plate nodes shared per bit, 5.2 um unit capacitors and 7.5 um trim capacitors). They no longer describe the design, and are kept because they found the band_low case that the tank was mended for. The runs were made on 25 December 2026 with the commands below. Runs A to C are the three groups of ``make crossings``. Run D is an earlier run of the band and swing benches that also held the band overlap's 8 mismatch samples, and gave the same figures as run B where both ran. Run E is the prescaler at the locked corners, for comparison.

===  ===========================================================================================================================================================  =========
run  command                                                                                                                                                      started
===  ===========================================================================================================================================================  =========
A    ``signoff sim benches/crossings.toml regulator tank buffer prescaler --corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --samples 0 -j 3``  17:52 UTC
B    ``signoff sim benches/crossings.toml bands swing --corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --samples 0 -j 3``                      17:52 UTC
C    ``signoff sim benches/crossings.toml startup --corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --at q_ratio=1.0 -j 3``                     17:57 UTC
D    ``signoff sim benches/crossings.toml bands swing --corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives -j 3``                                  17:20 UTC
E    ``signoff sim signoff/zambra_tank.toml prescaler --samples 0 -j 3``                                                                                          17:42 UTC
===  ===========================================================================================================================================================  =========

Each figure is held to the row of signoff/zambra_tank.toml, or of the locked limits it includes, that names it. The prescaler's stage 1 delay has no row. It is printed so that mismatch and corners show in the divider, and can be read against the half period at 3.3 GHz (152 ps).

fast_hot_low, first cut
~~~~~~~~~~~~~~~~~~~~~~~

Fast transistors at the low supply and high temperature threaten the buffer and prescaler at low drive, the regulator's headroom and the band top. Every row is met. The regulator keeps 79 mV of dropout with 3 mA drawn (run A), which no row holds.

======================================  ===  =========  ===========================================  =====  ===
figure                                  Q    value      limit (row)                                  state  run
======================================  ===  =========  ===========================================  =====  ===
regulator.phase_margin_deg              1.0  75.4 deg   at least 45 deg (regulator_stability)        met    A
regulator.settle_ns                     1.0  72.3 ns    at most 150 ns (regulator_settling)          met    A
tank.tuning_units                            2.66       at least 1.75 (varactor_tuning)              met    A
buffer.cin_shift_ff                          0.077 fF   at most 0.23 fF (buffer_supply_capacitance)  met    A
prescaler.div_ok_3g3                         1          1 (prescaler_range)                          met    A
prescaler.div_ok_1g5                         1          1 (prescaler_range_low)                      met    A
prescaler.stage1_delay_3g3_ps                89.9 ps    none                                                A
bands.band_low_ghz                      1.0  2.266 GHz  at most 2.30 GHz (band_low)                  met    B
bands.band_low_ghz                      0.7  2.279 GHz  at most 2.30 GHz (band_low)                  met    B
bands.band_high_ghz                     1.0  2.894 GHz  at least 2.70 GHz (band_high)                met    B
bands.band_high_ghz                     0.7  2.911 GHz  at least 2.70 GHz (band_high)                met    B
bands.overlap_mhz                       1.0  40.8 MHz   at least 0 (band_overlap)                    met    B
bands.overlap_mhz                       0.7  42.5 MHz   at least 0 (band_overlap)                    met    B
bands.overlap_mhz, lowest of 8 samples  1.0  40.5 MHz   at least 0 (band_overlap_mismatch)           met    D
swing.swing_vpk                         1.0  1.025 V    at least 0.4 V (swing)                       met    B
swing.swing_vpk                         0.7  0.831 V    at least 0.4 V (swing)                       met    B
swing.vds_max_v                         1.0  1.303 V    at most 1.5 V (stress_drain_source)          met    B
swing.vds_max_v                         0.7  1.132 V    at most 1.5 V (stress_drain_source)          met    B
swing.vg_max_v                          1.0  1.472 V    at most 1.65 V (stress_gate)                 met    B
swing.vg_max_v                          0.7  1.314 V    at most 1.65 V (stress_gate)                 met    B
startup.startup_ns                      1.0  4.94 ns    at most 100 ns (startup)                     met    C
startup.buffer_ready_ns                 1.0  2.72 ns    at most 100 ns (buffer_startup)              met    C
======================================  ===  =========  ===========================================  =====  ===

slow_mos_fast_passives, first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow transistors at 85 C meet the passives at their bcs extreme, with low MIM capacitance. The band set moves up, and band_low is missed at both values of Q: code 15 at a vctrl of 0.2 V runs at 2.331 GHz with full Q and 2.334 GHz with 70% Q, against at most 2.30 GHz. The tank was mended afterwards (see the extracted runs above and the design failures). Every other row is met. The prescaler's stage 1 delay is the longest of the three crossings at 134.6 ps, close to the 136.1 ps it shows at the locked ss_hot corner (run E).

======================================  ===  =========  ===========================================  ======  ===
figure                                  Q    value      limit (row)                                  state   run
======================================  ===  =========  ===========================================  ======  ===
regulator.phase_margin_deg              1.0  77.8 deg   at least 45 deg (regulator_stability)        met     A
regulator.settle_ns                     1.0  77.9 ns    at most 150 ns (regulator_settling)          met     A
tank.tuning_units                            2.41       at least 1.75 (varactor_tuning)              met     A
buffer.cin_shift_ff                          0.042 fF   at most 0.23 fF (buffer_supply_capacitance)  met     A
prescaler.div_ok_3g3                         1          1 (prescaler_range)                          met     A
prescaler.div_ok_1g5                         1          1 (prescaler_range_low)                      met     A
prescaler.stage1_delay_3g3_ps                134.6 ps   none                                                 A
bands.band_low_ghz                      1.0  2.331 GHz  at most 2.30 GHz (band_low)                  missed  B
bands.band_low_ghz                      0.7  2.334 GHz  at most 2.30 GHz (band_low)                  missed  B
bands.band_high_ghz                     1.0  2.975 GHz  at least 2.70 GHz (band_high)                met     B
bands.band_high_ghz                     0.7  3.001 GHz  at least 2.70 GHz (band_high)                met     B
bands.overlap_mhz                       1.0  38.0 MHz   at least 0 (band_overlap)                    met     B
bands.overlap_mhz                       0.7  40.2 MHz   at least 0 (band_overlap)                    met     B
bands.overlap_mhz, lowest of 8 samples  1.0  37.5 MHz   at least 0 (band_overlap_mismatch)           met     D
swing.swing_vpk                         1.0  0.834 V    at least 0.4 V (swing)                       met     B
swing.swing_vpk                         0.7  0.661 V    at least 0.4 V (swing)                       met     B
swing.vds_max_v                         1.0  1.092 V    at most 1.5 V (stress_drain_source)          met     B
swing.vds_max_v                         0.7  1.129 V    at most 1.5 V (stress_drain_source)          met     B
swing.vg_max_v                          1.0  1.312 V    at most 1.65 V (stress_gate)                 met     B
swing.vg_max_v                          0.7  1.263 V    at most 1.65 V (stress_gate)                 met     B
startup.startup_ns                      1.0  6.35 ns    at most 100 ns (startup)                     met     C
startup.buffer_ready_ns                 1.0  4.24 ns    at most 100 ns (buffer_startup)              met     C
======================================  ===  =========  ===========================================  ======  ===

fast_mos_slow_passives, first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fast transistors at the high supply and -40 C meet the passives at their wcs extreme, with high MIM capacitance. This threatens the band bottom and device stress at the largest swing. Every row is met. The drain-source stress of 1.365 V and the band top of 2.793 GHz are the closest to their limits of the three crossings.

======================================  ===  =========  ===========================================  =====  ===
figure                                  Q    value      limit (row)                                  state  run
======================================  ===  =========  ===========================================  =====  ===
regulator.phase_margin_deg              1.0  61.8 deg   at least 45 deg (regulator_stability)        met    A
regulator.settle_ns                     1.0  77.7 ns    at most 150 ns (regulator_settling)          met    A
tank.tuning_units                            2.32       at least 1.75 (varactor_tuning)              met    A
buffer.cin_shift_ff                          0.133 fF   at most 0.23 fF (buffer_supply_capacitance)  met    A
prescaler.div_ok_3g3                         1          1 (prescaler_range)                          met    A
prescaler.div_ok_1g5                         1          1 (prescaler_range_low)                      met    A
prescaler.stage1_delay_3g3_ps                61.3 ps    none                                                A
bands.band_low_ghz                      1.0  2.152 GHz  at most 2.30 GHz (band_low)                  met    B
bands.band_low_ghz                      0.7  2.170 GHz  at most 2.30 GHz (band_low)                  met    B
bands.band_high_ghz                     1.0  2.793 GHz  at least 2.70 GHz (band_high)                met    B
bands.band_high_ghz                     0.7  2.817 GHz  at least 2.70 GHz (band_high)                met    B
bands.overlap_mhz                       1.0  33.7 MHz   at least 0 (band_overlap)                    met    B
bands.overlap_mhz                       0.7  35.2 MHz   at least 0 (band_overlap)                    met    B
bands.overlap_mhz, lowest of 8 samples  1.0  33.2 MHz   at least 0 (band_overlap_mismatch)           met    D
swing.swing_vpk                         1.0  0.959 V    at least 0.4 V (swing)                       met    B
swing.swing_vpk                         0.7  0.783 V    at least 0.4 V (swing)                       met    B
swing.vds_max_v                         1.0  1.365 V    at most 1.5 V (stress_drain_source)          met    B
swing.vds_max_v                         0.7  1.140 V    at most 1.5 V (stress_drain_source)          met    B
swing.vg_max_v                          1.0  1.448 V    at most 1.65 V (stress_gate)                 met    B
swing.vg_max_v                          0.7  1.352 V    at most 1.65 V (stress_gate)                 met    B
startup.startup_ns                      1.0  6.08 ns    at most 100 ns (startup)                     met    C
startup.buffer_ready_ns                 1.0  0.94 ns    at most 100 ns (buffer_startup)              met    C
======================================  ===  =========  ===========================================  =====  ===

Tail reference
--------------

zt_bias was run at the three crossings on 26 December 2026 with ``signoff sim benches/crossings.toml bias tail --corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --schematic -j 2`` (schematic, loaded by the tail's reference device). Its mirror is 1:1 with 0.1 V of degeneration, and the copy's cascode takes its gate from a replica of the sense node, so the supply rejection that the first cascoded 1:8 mirror missed at fast_hot_low (0.171%) now holds. The block runs from vdd alone and leaves its vreg pin unconnected, so its vreg figure is zero. The tail bench in the same run gives the tail current's response to vreg through its bias, with the tank nodes held still.

======================  ==========  ============  =================  ================  ====================
crossing                iref        loop margin   vdd, 100 mV        noise at 1 MHz    tail against vreg
======================  ==========  ============  =================  ================  ====================
fast_hot_low            105.8 uA    73.4 deg      0.065%             7.2 pA/sqrt(Hz)   0.086 mA/V
slow_mos_fast_passives  105.5 uA    75.1 deg      0.066%             7.3 pA/sqrt(Hz)   0.140 mA/V
fast_mos_slow_passives  88.2 uA     72.2 deg      0.040%             5.3 pA/sqrt(Hz)   0.042 mA/V
======================  ==========  ============  =================  ================  ====================

The limits are those of the rows bias_phase_margin (at least 60 deg), bias_vdd_rejection (at most 0.1%) and tail_vreg_response (at most 0.25 mA/V). The rejection figure is the worse of DC and 1 MHz.
