# zambra-tank

zambra-tank is a self-calibrating 2.5 GHz LC oscillator for the clock unit of an optical-link transceiver on IHP SG13G2. It runs from its own regulator on a 1.2 V supply that it shares with digital logic. At enable the regulator and the core bias settle, the NMOS cross-coupled core starts, and a small search logic picks one of 16 capacitor-bank codes by counting divided clock edges over 32 cycles of the 156.25 MHz reference. The code is then held and the varactor is left to the loop that uses the clock.

```
 vdd ──┬──────────────────────────────┬───────────────┬────────────┐
       │  zt_regulator                │               │            │
 vref ─┤  5T OTA ── PMOS pass ── vreg ┤               │            │
       │  rppd divider, decoupling    │ centre taps   │            │
       └──────────────┬───────────────┘               │            │
              zt_spiral x2 (model)                    │            │
        outp ─────────┴──────── outn                  │            │
          │  zt_osc (drawn): pair, tail mirror,       │            │
          │  RC filter, 4-bit cap_cmim bank, SVaricap │            │
          │  pair (well at vctrl)                     │            │
          ├──── zt_buffer (self-biased) ── ck_p ─────►│ zt_prescaler ÷8 ── ck_div8
          └──── zt_buffer (self-biased) ── ck_n       │            │
                                                      │            ▼
 ref_clk, en, rst_n ─────────────────────────► zt_search (SystemVerilog)
                                   band[3:0], en_reg, en_core, done ◄┘
```

## Results

Figures from `signoff run signoff/zambra_tank.toml` on 25 December 2026, worst over tt, ss_hot, ss_cold and ff_cold and, where the row asks, over full and 70% spiral Q. Every bench that holds the core simulates zt_osc as drawn and extracted (layout/zt_osc.py, then layout/extract.py), with the other blocks as transistors on their schematics and the spirals from the Greenhouse model. The column "view" says which. 
| row | limit | worst figure | where | view | state |
| --- | --- | --- | --- | --- | --- |
| function_tt (calibrated frequency error, tt) | at most 4% | 0.67% (code 6, 2.5167 GHz) | tt | extracted core | met |
| calibrated_frequency | at most 4% | 0.91% (code 6, 2.5227 GHz) | ss_cold, full Q | extracted core | met |
| band_low (code 15, vctrl 0.2 V) | at most 2.30 GHz | 2.239 GHz | ff_cold, 70% Q | extracted core | met |
| band_high (code 0, vctrl 1.0 V) | at least 2.70 GHz | 2.771 GHz | ff_cold, full Q | extracted core | met |
| band_overlap | at least 0 | 25.9 MHz | ss_hot, full Q | extracted core | met |
| band_overlap_mismatch | at least 0 | 29.3 MHz | tt, 8 mismatch samples | extracted core | met |
| swing | at least 0.4 V peak | 0.464 V (code 15) | ss_hot, 70% Q | extracted core | met |
| startup | at most 100 ns | 8.7 ns | ss_hot, 70% Q | extracted core | met |
| buffer_startup | at most 100 ns | 6.5 ns | ss_hot, 70% Q | extracted core | met |
| supply_shift (1.08 to 1.32 V at the calibrated code) | at most 1 MHz | 0.27 MHz | ss_hot, 70% Q | extracted core | met |
| supply_current | at most 10 mA | 2.61 mA | tt | extracted core | met |
| regulator_stability | at least 45 deg | 63.7 deg | ff_cold | extracted core as load | met |
| spur | at most -26 dBc | | | | not met yet: the model is not built |
| model_agreement | at most 1% | | | | not met yet: the model is not built |
| phase_noise (stretch) | at most -112 dBc/Hz | | | | not measured: the model is not built |
| search_bench, reset_test | no failures, no unknown output | | | | not met yet: the logic's benches are not built |
| flow_violations, flow_slack_slow, flow_slack_fast | none, at least 0 ns | | | | not met yet: the flow is not run |

The calibration resolves one count of the 32-cycle window (1.56% of 2.5 GHz) and one band step (about 1.5%), so a held code can sit up to one step either side of 2.5 GHz. On the earlier schematic code 7 ran at 2.4876 GHz at tt, where a window holds 63 or 64 edges depending on phase, and the search kept it 0.5% low. On the extracted core the search holds code 6 at tt, at 2.5167 GHz.

Rows of the project's own, from the same run:

| row | limit | worst figure | where | view |
| --- | --- | --- | --- | --- |
| stress_drain_source (pair, tail, steering and bank devices) | at most 1.5 V | 1.483 V | ff_cold, full Q | extracted core |
| stress_gate | at most 1.65 V | 1.555 V | ff_cold, full Q | extracted core |
| buffer_supply_capacitance (tank side, 1.08 against 1.32 V) | at most 0.23 fF | 0.115 fF | ff_cold | schematic |
| varactor_tuning (span over vctrl 0.2 to 1.0 V) | at least 1.75 bank units | 1.90 | ss_hot | extracted core |
| regulator_settling (en to 1% of vreg) | at most 150 ns | 100.5 ns | ss_hot | extracted core as load |
| regulator_level_mismatch (vreg against 17/12 of vref) | within 25 mV | 4.4 mV | tt, 8 mismatch samples | schematic |
| prescaler_range, prescaler_range_low (divide by 8 at 3.3 and 1.5 GHz) | exact | exact | every corner, 8 mismatch samples, and ff at 1.08 V and 85 C | schematic |

The drawn core alone, from `signoff run signoff/zt_osc.toml` on the same day, which ends SIGNOFF PASS:

| item | limit | figure |
| --- | --- | --- |
| core_swing (codes 0 and 15, with the spiral models and vreg at 0.85 V behind 2 Ohm and its decoupling) | at least 0.4 V peak | 0.456 V at ss_hot, 70% Q |
| drc (the kit's main and maximal KLayout decks) | no error | none |
| lvs (the kit's KLayout deck, because of the SVaricap) | match | match, 60 transistors |
| pex (own extraction against Magic's capacitance) | at least half | passed |
| area | | 30,348 um2 (121.2 by 250.4 um) |

The extraction step prints the wiring capacitance on the tank nodes: 170.8 fF on outp (73.2 fF to vss, 41.5 fF to outn, 14.2 fF to the varactor gate) and 177.5 fF on outn. Two 4 um trim capacitors (about 100 fF per side) centre the bands on it.

The verdict of the whole-circuit run is SIGNOFF OPEN: every failing row is on the pending list in signoff/pending, with its reason. The drain-source stress at ff_cold leaves 17 mV of margin, so the amplitude window stays narrow. The wiring resistance of the tank paths is not extracted (capacitance only); doc/design_review.rst gives an estimate.

## Use

The kit must be installed under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45, Icarus Verilog 13, KLayout, Python 3.13 and the project's sign-off tool `signoff` on the path. The drawn core is extracted by klayout-pex 0.11.1, which the Makefile installs into a Python 3.13 virtual environment under build/kpex. Two commands do the set-up and the work on a fresh machine:

| command | what it does |
| --- | --- |
| `make calibrate` | installs the Python packages, builds the spiral netlist and the logic, and runs the whole circuit calibrating at the typical corner; it prints the held code, its frequency and the error |
| `make check` | the test command: builds everything from source (spiral netlist, logic, zt_osc's layout and its extraction), runs pytest, `signoff run` on signoff/zambra_tank.toml and signoff/zt_osc.toml, and prints signoff/pending |

`make bench BENCH=swing CORNER=ss_hot` runs one bench at one corner while designing. `make crossings` runs each block's shortest bench at the three crossings outside the locked corners (doc/crossings.rst), and `make plot` redraws doc/zt_osc_layout.png from the built layout.

`signoff` is a tool that the project needs and does not contain. It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. While open items remain, the verdict is SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which CI prints.

## Files

| path | contents |
| --- | --- |
| ip/ | one hand-written SPICE subcircuit a block, the generated spiral netlist and the top level; ip/zt_osc.spice holds the drawn core (pair, tail, filter, bank and varactor) as one flat cell |
| layout/ | layout/zt_osc.py draws zt_osc from three regions (core.py, bank.py and its own varactor region); extract.py turns klayout-pex's netlist into the one the benches simulate; plot.py draws the layout plot |
| rtl/ | the search logic in SystemVerilog |
| model/spiral.py | the Greenhouse spiral model, which writes ip/zt_spiral.spice |
| benches/ | plain ngspice testbenches, one a figure group |
| signoff/ | the sign-off configurations (zambra_tank.toml, kind models, for the whole circuit; zt_osc.toml, kind analog, for the drawn core), the copies of the locked limits and the pending list |
| tests/ | pytest, its inputs under tests/cases, and planted faults under tests/faults |
| doc/ | the design review, the design failures met on the way, the crossing runs and the layout plot (doc/zt_osc_layout.png, drawn by layout/plot.py) |

## Benches

Every bench is a plain ngspice deck in benches/, run by signoff at each corner it names (tt at 1.20 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V and -40 C, ff_cold at 1.32 V and -40 C) and, where a row asks, with the spirals' losses raised to 70% Q. Each deck leaves its time in its run log (ngspice's rusage after every analysis). The times below are ngspice's elapsed times of single runs at tt with the extracted core, in the whole `signoff run` of 25 December 2026, in which eight single-threaded runs shared eight cores, so each is close to its CPU time. That run took 138 CPU minutes for signoff/zambra_tank.toml and 5 for signoff/zt_osc.toml. The whole of .ci/run on a clean clone with an empty HOME, timed by /usr/bin/time, took 148 CPU minutes (20 minutes on eight cores), against the 200 CPU minutes that CI may use. A machine a third slower would come close to that bound, so benches still to come need time saved elsewhere first.

| bench | what it runs | prints | time at tt |
| --- | --- | --- | --- |
| calibrate | whole circuit from en, search logic in Icarus through d_cosim, vctrl 0.6 V, 1.45 us | cal_error_pct, code, done_ns, freq_ghz | 493 s |
| bands | regulator, spirals, zt_osc and both buffers, code stepped 15 to 0 every 8 ns at vctrl 0.2 and 1.0 V | band_low_ghz, band_high_ghz, overlap_mhz | 70 s |
| swing | whole circuit from a settled regulator, code 0 then 15 | swing_vpk, vds_max_v, vg_max_v | 80 s |
| startup | whole circuit from a settled regulator, en_core at 5 ns with a 50 uV differential kick, 130 ns at each of codes 0 and 15 | startup_ns, buffer_ready_ns | 86 s |
| supply | whole circuit, the calibrated code found by a sweep, then vdd at 1.08 V for 180 ns and at 1.14, 1.20, 1.26 and 1.32 V for 80 ns each, each level read over its last 40 ns | code, shift_mhz | 233 s |
| power | whole circuit at the calibrated code, mean supply current over 20 ns | idd_ma | 80 s |
| regulator | regulator with the oscillator as its load: loop gain by double injection with the tail in the dummy branch and in the pair, rejection, settling from en, settled level | phase_margin_deg, settle_ns, vreg_v, vreg_error_mv, psrr_1mhz_db, line_reg_db | 6 s |
| tank | zt_osc with the core held off, small-signal | c_side_code0_ff, c_side_code15_ff, varactor_span_ff, tuning_units | 1 s |
| buffer | one buffer from a 2.5 GHz sine through 500 Ohm at 1.08 and 1.32 V | cin_108_ff, cin_132_ff, cin_shift_ff, rin_kohm | 12 s |
| prescaler | the divider from kit inverters at 1.5, 2.5 and 3.3 GHz | div_ok_1g5, div_ok_2g5, div_ok_3g3, stage1_delay_*_ps | 13 s |
| osc (signoff/zt_osc.toml) | zt_osc alone with the spirals, vreg at 0.85 V behind 2 Ohm and its decoupling, code 0 then 15 | swing_vpk | 37 s |

The calibration schedule is set by the search logic: en passes a two-stage synchroniser, en_reg rises one reference cycle later, en_core 32 cycles after that, and each of the four bits takes 4 cycles to settle, 32 to count and 3 to read, so done rises near 1.33 us after en.

## Simulation notes

The whole-circuit decks use trapezoidal integration at reltol 1e-3 with a 10 ps step ceiling, and the calibration deck sets xtrtol to 7 because ngspice otherwise lowers trtol to 1 for the whole circuit once an XSPICE device is present. On a 300 ns profile these settings read the frequency within 0.03% of gear integration at reltol 1e-4 with a 4 ps ceiling, in half the CPU time.

The kit's SVaricap contains a well-to-substrate diode whose junction potential (0.1 V) ngspice's default temperature update takes below zero above about 52 C, and its capacitance is then NaN. Every deck that holds the tank sets tlevc to 1 on that diode model with altermod, so the diode keeps its potential and scales its capacitance by the model's own cta. Nothing changes at 27 C.

## Layout

zt_osc is drawn by layout/zt_osc.py on the kit's PCells (library SG13_dev) and written to build/layout/zt_osc.gds, which is built in CI and never committed. The varactor, its coupling capacitors and the trim capacitors sit at the top, where outp and outn leave on two 8 um TopMetal2 buses to the spirals' ports. The bank's 15 units and a shorted dummy fill a 4 by 4 common-centroid array in the middle, each bit point-symmetric about the array's centre, and every unit carries its own plate pull-down and bias resistors. The core sits at the bottom: the pair interdigitated ABBA with poly dummies at the row ends, and the tail with its reference in a common-centroid block. The control and supply ports leave on the lower edge. The cell is 121.2 by 250.4 um.

Magic cannot extract the SVaricap, so zt_osc signs off on its own netlist. `make layout` runs klayout-pex (2.5D engine, capacitance with coupling, the kit's devices kept as devices) and layout/extract.py, which ties the substrate to vss through its taps, joins parallel fingers into one device with the summed width, finger count and junction areas, splits them again where the schematic holds several equal devices, and gives the one SVaricap its schematic name so that the decks' temperature fix reaches it. The result, build/extracted/zt_osc.spice, holds the schematic's 60 transistors. Every net that a deck probes carries a label in the layout, and ip/zt_osc.spice is one flat cell, so the same paths exist in both views.

## Not built

The specification asks for an own script that measures the latch-up rule LU.b and the wide-metal spacing rules. No such script is written, because the project writes no check that signoff makes, and signoff's drc runs the kit's main KLayout deck, which holds both. The drc log of zt_osc shows the rules LU.b, M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f, TM1.b, TM2.b and TM2.bR executed, with no violation.

The Python model and its bench, the logic's self-checking bench, reset test and flow, the tank fault that moves a model figure, the logic fault and the datasheet are not built yet, and stand in signoff/pending. The divide-by-2 quadrature stage is later work.
