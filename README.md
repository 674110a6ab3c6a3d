# zambra-tank

zambra-tank is a self-calibrating 2.5 GHz LC oscillator for the clock unit of an optical-link transceiver on IHP SG13G2. It runs from its own regulator on a 1.2 V supply that it shares with digital logic. At enable the regulator and the core bias settle, the NMOS cross-coupled core starts, and a small search logic picks one of 16 capacitor-bank codes by counting divided clock edges over 32 cycles of the 156.25 MHz reference. The code is then held and the varactor is left to the loop that uses the clock.

```
 vdd ──┬──────────────────────────────┬───────────────┬────────────┐
       │  zt_regulator                │               │            │
 vref ─┤  5T OTA ── PMOS pass ── vreg ┤               │            │
   │   │  rppd divider, decoupling    │ centre taps   │            │
   │   └──────────────┬───────────────┘               │            │
   │          zt_spiral x2 (model)                    │            │
   │    outp ─────────┴──────── outn                  │            │
   │      │  zt_osc (drawn): pair, tail mirror with   │            │
   │      │  500 kOhm / 40 pF filter and its charge   │            │
   └─ zt_bias ── iref ──►  copy, quiet node for the   │            │
          │  steering and bank drive, 4-bit cap_cmim  │            │
          │  bank, SVaricap pair (well at vctrl)      │            │
          ├──── zt_buffer (self-biased) ── ck_p ─────►│ zt_prescaler ÷8 ── ck_div8
          └──── zt_buffer (self-biased) ── ck_n       │            │
                                                      │            ▼
 ref_clk, en, rst_n ─────────────────────────► zt_search (SystemVerilog)
                                   band[3:0], en_reg, en_core, done ◄┘
```

## Results

Figures from the clean-clone CI run of 26 December 2026 at commit 8d75dae (`signoff run signoff/zambra_tank.toml`, empty HOME), worst over tt, ss_hot, ss_cold and ff_cold and, where the row asks, over full and 70% spiral Q. The column "view" says what was simulated. "Extracted core" means zt_osc as drawn and extracted (layout/zt_osc.py, then layout/extract.py), with zt_bias, the regulator, buffers, prescaler and kit drivers as transistors on their schematics and the spirals from the Greenhouse model; signoff's own table calls these rows "met on the schematic" because those other blocks are schematics. "Model" means model/oscillator.py on block runs of the same netlists at the same corner. Every row of the specification that gates is met, and the run ends SIGNOFF PASS. The clean-clone run at commit 053a28b, which only moved the model bench's core runs to an ideal iref and KLU, gave the same figures, the model's within 0.01 dB and 0.002%, and also ended SIGNOFF PASS. The stretch row on phase noise with every term counted is missed at tt and ss_hot.

| row | limit | worst figure | where | view | state |
| --- | --- | --- | --- | --- | --- |
| function_tt (calibrated frequency error, tt) | at most 4% | 0.50% (code 6, 2.5126 GHz) | tt | extracted core, other blocks on their schematics | met |
| calibrated_frequency | at most 4% | 1.28% (code 7, 2.4679 GHz) | ss_hot, 70% Q | extracted core, other blocks on their schematics | met |
| band_low (code 15, vctrl 0.2 V) | at most 2.30 GHz | 2.245 GHz | ff_cold, 70% Q | extracted core, other blocks on their schematics | met |
| band_high (code 0, vctrl 1.0 V) | at least 2.70 GHz | 2.781 GHz | ff_cold, full Q | extracted core, other blocks on their schematics | met |
| band_overlap | at least 0 | 13.4 MHz | ss_cold, full Q | extracted core, other blocks on their schematics | met |
| band_overlap_mismatch | at least 0 | 32.6 MHz | tt, 8 mismatch samples | extracted core, other blocks on their schematics | met |
| swing | at least 0.4 V peak | 0.498 V (code 15) | ss_hot, 70% Q | extracted core, other blocks on their schematics | met |
| startup | at most 100 ns | 8.3 ns | ss_hot, 70% Q | extracted core, other blocks on their schematics | met |
| buffer_startup | at most 100 ns | 6.0 ns | ss_hot, 70% Q | extracted core, other blocks on their schematics | met |
| supply_shift (1.08 to 1.32 V at the searched code) | at most 1 MHz | 0.52 MHz | ff_cold, 70% Q | extracted core, other blocks on their schematics | met |
| spur (10 mV, 1 MHz on vdd, pushing taken at 1 MHz) | at most -26 dBc | -42.3 dBc | ff_cold | model | met |
| supply_current | at most 10 mA | 3.63 mA | tt | extracted core, other blocks on their schematics | met |
| regulator_stability | at least 45 deg | 52.9 deg | ff_cold | regulator with the extracted core as load | met |
| model_agreement | at most 1% | 0.57% | ss_hot | model against extracted core | met |
| phase_noise (stretch), at 1 MHz, every term | at most -112 dBc/Hz | -110.5 dBc/Hz (estimate from .noise) | ss_hot | model | missed at tt and ss_hot, gates nothing |
| search_bench | no failed case | 0 of 37 | | Icarus, model's corner tables | met |
| reset_test | no unknown output | 0 of 2781 samples | | Icarus | met |
| flow_violations | none | 0 | | stock OpenROAD flow | met |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.218 ns, 0.117 ns | slow, fast library, 5% derate | stock OpenROAD flow | met |

The logic's own current, from one power report of the flow with the typical library at ref_clk and a 312.5 MHz ck_div8, is 0.58 mA at 1.2 V, beside the 3.63 mA of the transistors above. The transistors draw about 1 mA more than before zt_osc took iref: zt_bias takes about 0.24 mA from vdd, and the copy of four times iref that charges the tail filter runs on in operation (about 0.4 mA), so that its open switch leaks nothing onto the filter. The calibration resolves one count of the 32-cycle window (1.56% of 2.5 GHz) and one band step (about 1.5%), so a held code can sit up to one step either side of 2.5 GHz. The transistor runs held 6 or 7.

Rows of the project's own, from the same run:

| row | limit | worst figure | where | view |
| --- | --- | --- | --- | --- |
| stress_drain_source (pair, tail, steering and bank devices) | at most 1.5 V | 1.475 V | ff_cold, full Q | extracted core, other blocks on their schematics |
| stress_gate | at most 1.65 V | 1.567 V | ff_cold, full Q | extracted core, other blocks on their schematics |
| buffer_supply_capacitance (tank side, 1.08 against 1.32 V) | at most 0.23 fF | 0.115 fF | ff_cold | schematic |
| varactor_tuning (span over vctrl 0.2 to 1.0 V) | at least 1.75 bank units | 1.90 | ss_hot | extracted core |
| regulator_settling (en to 1% of vreg) | at most 150 ns | 118.3 ns | ss_hot | regulator with the extracted core as load |
| regulator_level_mismatch (vreg against 17/12 of vref) | within 25 mV | 3.4 mV | tt, 8 mismatch samples | regulator with the extracted core as load |
| prescaler_range, prescaler_range_low (divide by 8 at 3.3 and 1.5 GHz) | exact | exact | every corner, 8 mismatch samples, and ff at 1.08 V and 85 C | schematic |
| tail_gate_at_core (tail gate against the reference unit as en_core rises) | at most 1% | 0.90% | ff_cold | extracted core, other blocks on their schematics |
| tail_vreg_response (tail current per volt of vreg at 1 MHz through the tail's bias, tank nodes held) | at most 0.25 mA/V | 0.074 mA/V | ff_cold | extracted core, zt_bias on its schematic |
| bias_phase_margin (zt_bias loop, loaded by the tail's reference device) | at least 60 deg | 66.0 deg | ff_cold | schematic |
| bias_vdd_rejection (iref for 100 mV on vdd, worse of DC and 1 MHz) | at most 0.1% | 0.071% | ss_hot | schematic |
| bias_vreg_rejection (iref for 100 mV on vreg, worse of DC and 1 MHz) | at most 0.25% | 0 (vreg is not connected) | every corner | schematic |
| bias_vdd_rejection_fast_hot_low (as bias_vdd_rejection, ff at 1.08 V and 85 C) | at most 0.1% | 0.065% | ff, 1.08 V, 85 C | schematic |
| spur_margin (as spur) | at most -36 dBc | -42.3 dBc | ff_cold | model |
| spur_ss_cold (as spur, ss_cold alone, the steering fault's row) | at most -26 dBc | -42.7 dBc | ss_cold | model |
| pushing_1mhz (stretch, K_reg at 1 MHz) | at most 30 MHz/V | 50.8 MHz/V, missed | ff_cold | model bench, extracted core |
| tail_pushing_1mhz (stretch, K_I) | at most 40 MHz/mA | 74.4 MHz/mA, missed | ss_cold | model bench, extracted core |
| supply_pushing_1mhz (stretch, K_dir at 1 MHz) | at most 3 MHz/V | 0.84 MHz/V | ff_cold | model bench, extracted core |
| tail_fm_noise (stretch, K_I times the tail's noise at 1 MHz) | at most 1.5 Hz/sqrt(Hz) | 1.97 Hz/sqrt(Hz), missed | tt | model estimate from .noise |
| phase_noise_tt (stretch, every term) | at most -118 dBc/Hz | -111.2 dBc/Hz, missed | tt | model estimate from .noise |

The drawn core alone, from `signoff run signoff/zt_osc.toml` in the same CI run, which ends SIGNOFF PASS:

| item | limit | figure |
| --- | --- | --- |
| core_swing (codes 0 and 15, with the spiral models, zt_bias and vreg at 0.85 V behind 2 Ohm and its decoupling) | at least 0.4 V peak | 0.484 V at ss_hot, 70% Q |
| drc (the kit's main and maximal KLayout decks) | no error | none |
| lvs (the kit's KLayout deck, because of the SVaricap) | match | match, 69 transistors |
| pex (own extraction against Magic's capacitance) | at least half | passed |
| area | | 51,070 um2 (138.4 by 369.0 um) |

The extraction step prints the wiring capacitance on the tank nodes: 171.1 fF on outp (73.0 fF to vss, 41.5 fF to outn, 14.2 fF to the varactor gate) and 177.7 fF on outn. Two 4 um trim capacitors (about 100 fF per side) centre the bands on it.

Six planted faults are caught in the same runs: the spiral model's mutual-inductance sign (pytest), a feed-forward slip in the regulator (regulator_stability, 7.6 deg at ff_cold), the steering switch's gate wired to the vdd-level en_core in the schematic and the layout (spur_ss_cold: -18.0 dBc at ss_cold), the tail filter's capacitor returned to vreg in the schematic and the layout (tail_vreg_response: 0.39 to 0.69 mA/V against 0.25), the search keeping a bit at 63 edges (search_bench), and a misplaced via in zt_osc's layout (lvs).

The frequency follows the amplitude, and the amplitude follows vreg and the tail current. The tail's reference now comes from zt_bias through a 500 kOhm, 40 pF filter, and the steering gate and the bank's switch drive run from a quiet node filtered from vreg (70 kOhm, 30 pF), so at 1 MHz the pushing on vreg is 39.3 to 50.8 MHz/V, against 259.6 to 399.4 before, and what is left reaches the tank through the centre taps. The tail pushing is 55.0 to 74.4 MHz/mA and the direct pushing from vdd 0.16 to 0.84 MHz/V, so the spur reads -42.3 to -44.7 dBc and the project's spur_margin row (-36 dBc) is met. The tail's current noise at 1 MHz fell from 170 to 227 to 24 to 31 pA/sqrt(Hz), and the phase noise with every term counted from about -97 to -110.5 to -112.5 dBc/Hz, where the carrier's own noise gives -112.6 to -115.8 and the vreg and tail terms -116.9 to -118.8 each (model estimates). The pair's own capacitance, K_I's largest share, is not cut, and the stretch rows that wait for it stand in signoff/pending with their figures.

At ff_cold with full Q, device mismatch takes the drain-source stress above 1.5 V in four of eight fixed-seed samples, up to 1.546 V (`make mismatch-stress`, outside CI, doc/crossings.rst), where the nominal run reads 1.475 V. The amplitude window is narrow at both ends, and an amplitude loop or a tail that tracks the corner is the fix. This case stands in signoff/pending too. The wiring resistance of the tank paths is not extracted (capacitance only); doc/design_review.rst gives an estimate.

## Use

The kit must be installed under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45, Icarus Verilog 13, KLayout, Python 3.13, OpenROAD and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the project's sign-off tool `signoff` on the path. The drawn core is extracted by klayout-pex 0.11.1, which the Makefile installs into a Python 3.13 virtual environment under build/kpex. The model uses numpy, scipy and scikit-rf, and the datasheet's curves matplotlib, all from requirements.txt.

| command | what it does |
| --- | --- |
| `make calibrate` | installs the Python packages, builds the spiral netlist, the logic and zt_osc's extraction, and runs the whole circuit calibrating at the typical corner; it prints the held code, its frequency and the error |
| `make check` | the test command: builds everything from source (spiral netlist, logic, zt_osc's layout and its extraction), runs pytest, `signoff run` on signoff/zambra_tank.toml and signoff/zt_osc.toml, and prints signoff/pending |
| `make bench BENCH=swing CORNER=ss_hot` | one bench at one corner while designing |
| `make logic`, `make flow` | the search logic's Icarus benches, and its stock flow, by hand (build/logic, build/flow) |
| `make periods` | the model bench at the four corners, and its frequency tables copied to tests/cases for the logic bench |
| `make crossings` | each block's shortest bench at the three crossings outside the locked corners (doc/crossings.rst) |
| `make mismatch-stress` | the swing bench at ff_cold with full Q over 8 mismatch samples (doc/crossings.rst) |
| `make plot`, `make figures` | the layout plot, and the datasheet's curves from a whole signoff run (`SIGNOFF_RUN=` names its folder) |

`signoff` is a tool that the project needs and does not contain. It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. Open items are listed with their reasons in signoff/pending, which CI prints.

## Files

| path | contents |
| --- | --- |
| ip/ | one hand-written SPICE subcircuit a block, the generated spiral netlist and the top level; ip/zt_osc.spice holds the drawn core (pair, tail, filter, bank and varactor) as one flat cell; ip/zt_bias.spice holds the tail's reference current from vref, which the top level places between vref and zt_osc |
| layout/ | layout/zt_osc.py draws zt_osc from three regions (core.py, bank.py and its own varactor region) with one drawing helper (drawing.py); extract.py turns klayout-pex's netlist into the one the benches simulate; plot.py draws the layout plot |
| rtl/ | the search logic in SystemVerilog |
| model/ | spiral.py, the Greenhouse spiral model, which writes ip/zt_spiral.spice; oscillator.py, the system model; bench.py, its command bench; tables.py, which copies the model's frequency tables |
| benches/ | plain ngspice testbenches, one a figure group; benches/logic/ holds the Icarus benches of the search logic |
| flow/ | the stock OpenROAD flow's design configuration, SDC and read-back for the search logic |
| signoff/ | the sign-off configurations (zambra_tank.toml, kind models, for the whole circuit; zt_osc.toml, kind analog, for the drawn core), the copies of the locked limits and the pending list |
| tests/ | pytest, its inputs under tests/cases (the model's frequency tables among them), and planted faults under tests/faults |
| doc/ | the datasheet with its curves (drawn by doc/figures.py), the design review, the design failures met on the way, the crossing runs and the layout plot |

## Benches

Every deck bench is a plain ngspice deck in benches/, run by signoff at each corner it names (tt at 1.20 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V and -40 C, ff_cold at 1.32 V and -40 C) and, where a row asks, with the spirals' losses raised to 70% Q. The model, logic and flow benches are command benches. The times below come from the clean-clone CI run of 26 December 2026 at commit 053a28b, in which single-threaded runs shared eight cores, at times nine or ten of them at once: a deck's time is ngspice's elapsed time from its log, which is close to its CPU time there, and the model bench's is the sum of its runs' CPU time.

| bench | what it runs | prints | runs | time at tt | CPU in all |
| --- | --- | --- | --- | --- | --- |
| calibrate | whole circuit from en, search logic in Icarus through d_cosim, vctrl 0.6 V, 1.40 us, the first 235 ns under the error control, KLU | cal_error_pct, code, done_ns, freq_ghz, tail_gate_error_pct | 8 | 626 s | 83.8 min |
| bands | regulator, zt_bias, spirals, zt_osc and both buffers, code stepped 0 to 15 every 8 ns at vctrl 0.2 and 1.0 V | band_low_ghz, band_high_ghz, overlap_mhz | 16 | 117 s | 31.4 min |
| swing | whole circuit from a settled regulator, code 0 then 15 from 80 ns, 200 ns | swing_vpk, vds_max_v, vg_max_v | 8 | 112 s | 13.3 min |
| startup | whole circuit from a settled regulator, en_core at 5 ns with a 50 uV differential kick, 110 ns at each of codes 0 and 15, KLU | startup_ns, buffer_ready_ns | 8 | 116 s | 14.4 min |
| supply | whole circuit, a four-trial search at the corner's supply (the run stops after each trial to set the next code), then the held code at 1.08 V for 100 ns and 1.14 to 1.32 V in 70 ns steps, each level read over 70 cycles, KLU | code, shift_mhz | 8 | 248 s | 32.7 min |
| power | whole circuit, the same search, then the mean supply current over 20 ns | code, idd_ma | 1 | 112 s | 1.9 min |
| regulator | regulator with the oscillator as its load: loop gain by double injection with the tail in the dummy branch and in the pair, rejection, settling from en, settled level | phase_margin_deg, settle_ns, vreg_v, vreg_error_mv, psrr_1mhz_db, line_reg_db | 12 | 18 s | 3.6 min |
| tank | zt_osc with the core held off, small-signal | c_side_code0_ff, c_side_code15_ff, varactor_span_ff, tuning_units | 4 | 2 s | 7 s |
| tail | zt_osc with zt_bias, core on, tank nodes held at 0.85 V by a quiet source, AC at 1 MHz on vreg | tail_ma, tail_response_ma_v | 4 | about 1 s | a few seconds |
| bias | zt_bias loaded by the tail's reference device: iref, loop gain by double injection, iref's change for 100 mV on vdd and on vreg at DC and 1 MHz, its noise at 1 MHz with vref through 10 kOhm, settling from en | iref_ua, phase_margin_deg, vdd_shift_pct, vreg_shift_pct, noise_1mhz_pa_rthz, settle_ns | 4 | 2 s | 11 s |
| buffer | one buffer from a 2.5 GHz sine through 500 Ohm at 1.08 and 1.32 V | cin_108_ff, cin_132_ff, cin_shift_ff, rin_kohm | 4 | 25 s | 1.8 min |
| prescaler | the divider from kit inverters at 1.5, 2.5 and 3.3 GHz | div_ok_1g5, div_ok_2g5, div_ok_3g3, stage1_delay_*_ps | 13 | 25 s | 5.3 min |
| model | model/bench.py: 12 block runs (regulator with its rejection and noise, tank AC, driven core, static pushing on vreg, 1.36 us with a 1 MHz ripple on vreg and a 2 MHz current at the common source, 1.36 us with a 1 MHz ripple on vdd beside the others, phase-sampled noise, tail noise, the transistor run), then the model | spur_dbc, phase_noise_dbc_hz and its terms, agreement_pct, the responses at 1 MHz and the model's parameters | 4 | 811 s of ngspice (218 s and 480 s for the two ripple runs) | 54.0 min |
| logic | benches/logic/run.py: 37 search cases and the reset test in Icarus | search_failures, reset_unknown_outputs | 1 | about 2 s | about 2 s |
| flow | flow/run.py: the stock flow to the final layout on two threads, the timing read back at each corner, one power report | route_violations, slack_slow_ns, slack_fast_ns, logic_current_ua | 1 | about 90 s (a hand run timed by /usr/bin/time) | about 1.5 min |
| osc (signoff/zt_osc.toml) | zt_osc alone with the spirals and zt_bias, vreg at 0.85 V behind 2 Ohm and its decoupling, code 0 then 15 | swing_vpk | 8 | 73 s | 9.6 min |

The faults rerun their rows in a patched copy of the project, and the checks of the drawn core run the kit's decks:

| item | what it runs | time |
| --- | --- | --- |
| fault steering_gate_vdd | `make layout` (layout and extraction) and the model bench at ss_cold, for the row spur_ss_cold | about 1 minute to build, 850 s of ngspice for the model, about 9 minutes of wall time with its vdd run beside the others |
| fault tail_filter_vreg | `make layout` and the tail bench at four corners | about 1 minute |
| fault regulator_feedforward | the regulator bench at four corners | 19 s |
| fault search_threshold | the logic bench | 2 s |
| fault spiral_sign | pytest of the spiral model | 2 s |
| fault layout_vreg_via (signoff/zt_osc.toml) | `make gds` and LVS | 14 s |
| drc, lvs, pex of zt_osc | the kit's KLayout decks, Magic's capacitance for the pex comparison | 59 s (LVS 50 s) |

The whole of .ci/run on a clean clone with an empty HOME, timed by /usr/bin/time, took 271 CPU minutes and 48 minutes 15 seconds on eight cores at commit 053a28b, against the 200 CPU minutes and 30 minutes that CI may use, so the budget stands in signoff/pending. signoff's spec group took 1986 s and its faults group 694 s. The run at commit 8d75dae, the same design with the model bench's core runs still on zt_bias and the default solver, took 255 CPU minutes and 45:22 on the same host, with every deck 5 to 15% faster than in the later run, so the host's speed varies by about that much. The run before this step's circuit changes, at commit 1582e11, took 227 CPU minutes and 49:47. The steering fault now reruns the model bench at one corner instead of four, about 27 CPU minutes less, and KLU took 1 to 22% off the calibration, start-up and supply decks and the model bench's core transients, but every whole-circuit run now carries zt_bias (21 transistors and 13 poly resistors) and a larger core, so the calibration grew from 59 to 73 to 84 CPU minutes and the model bench from 9.6 to 13.5 CPU minutes a corner. The eight calibration runs took 516 to 567 s each at 8d75dae and 581 to 663 s at 053a28b, so seven of the later eight passed the 10 CPU minutes allowed for one ngspice run. A machine of two cores, the workplace's usual size, would need about 135 minutes for 271 CPU minutes, past CI's 120.

The calibration schedule is set by the search logic: en passes a two-stage synchroniser, en_reg rises one reference cycle later, en_core 32 cycles after that, and each of the four bits takes 4 cycles to settle, 32 to count and 3 to read, so done rises 1.342 us after en in every calibration run.

## Model

model/oscillator.py is a describing-function model of the oscillator, written with numpy, scipy and scikit-rf. model/bench.py is the command bench `model`: at each corner it writes its block decks around signoff's corner header and cell netlist (zt_osc as extracted), runs them one after another on one thread each, with the vdd ripple run, the longest, beside the others, and prints the model's figures. No parameter comes from the transistor run that the model is compared with, and no figure of an earlier run is typed in.

| part | what the model does | block runs at the corner |
| --- | --- | --- |
| tank | differential admittance of the spirals, zt_osc with the tail in its dummy branch, and both buffers, at every code and at vctrl 0.2, 0.6 and 1.0 V; its zero-phase frequency holds the spirals' series loss | one AC deck over 2.0 to 3.2 GHz, with vreg from the regulator's operating point |
| core | large-signal admittance of zt_osc with the core on, from the fundamental of the current under a driven differential sine, less the AC admittance at the same code and vctrl, so nothing is counted twice | driven transients at codes 0 and 15, 0.2 to 1.7 V differential peak, interpolated in code |
| frequency and swing | the swing where the real part of the sum is zero, the frequency where the imaginary part is zero | |
| search | the count of each trial, floor or ceil of f / 39.0625 MHz depending on phase, kept at 64 or more; both phases are followed, giving the held code and the code the other phase can give | |
| spur | 20 log10(f_dev / 2 MHz), f_dev = (abs(K_reg) abs(H_reg) + abs(K_dir)) x 10 mV, the pushing taken at 1 MHz | K_reg from zt_osc with its spirals, vreg held by a source that carries 10 mV at 1 MHz on its own pin and the centre taps; H_reg from an AC run of the regulator loaded by zt_osc; K_dir from the spirals, zt_osc, buffers and kit drivers with vreg held and 50 mV at 1 MHz on vdd inside 1.08 to 1.32 V. Each run reads the frequency cycle by cycle and fits its component at the ripple's frequency over one whole period after the swing has settled |
| tail pushing | K_I, the frequency's response to a current at the pair's common source | a 40 uA sine at 2 MHz drawn from the common source in the same run as the vreg ripple, fitted jointly with it |
| phase noise (estimate) | Leeson, with R_p and Q from the tank at the held code, the swing above, and a noise factor from the core's noise current, plus S_f / (2 f_m^2) for vreg's noise through K_reg and the tail's noise through K_I | .op and .noise of zt_osc at 16 phases of the driven cycle, weighted by sin squared of the phase and averaged, less the cell's own noise in the tank's bias state; .noise of the tail current (zt_osc with both tank nodes held at vreg, core on) and of vreg (the regulator loaded by the spirals and zt_osc, vref through its 10 kOhm) over 1 to 100 MHz |
| agreement | the model's frequency at its held code against the transistors | the whole circuit (regulator, spirals, extracted zt_osc, buffers, prescaler, kit drivers) with that code forced, vctrl 0.6 V, read over 20 cycles from 40 ns after en_core |

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise factor comes from .noise at frozen phases of the cycle, and the baseband terms from .noise of the tail current and of vreg turned into frequency by the responses at the ripple's frequency. The responses are taken at 1 and 2 MHz and applied at every offset. The bench's vdd carries no noise. Flicker noise is not modelled, so the curve starts at 1 MHz. The poly resistors' thermal noise was checked on a one-resistor deck of rhigh and of rppd, which gave 4kTR. The K_dir run starts with the tail in the dummy branch and turns the core on at 0.1 ns, because the circuit with vreg held has no operating point with the core on at ss_cold. The run still settles after the fit starts, which reads as 3.6 kHz of 1 MHz component with no ripple at all, so vdd carries 50 mV and the floor lies near 0.07 MHz/V. At tt K_dir reads 0.10 MHz/V, so there it is a bound. The K_dir run leaves out the prescaler, its reset inverter and the ck_div8 wire, which reach the tank only through the buffer's load. In hand runs at the four corners this read within 2.2% of the whole top level for two thirds of the CPU. The tail's response rides at 2 MHz in the vreg run, where it read within 1% of a separate 1 MHz run at every corner, and both tones are fitted together. zt_bias has no path from vreg, so in the core's transients (driven, static pushing, the vreg ripple run) an ideal source at its operating-point current, read in the regulator's run, stands in for it, and the transient decks use KLU. Run at the four corners against zt_bias and the default solver, every figure of the bench agreed within 0.09% and the bench took 2 to 9% less CPU (the vreg ripple run 17 to 19% less). A 10 ps step ceiling read K_reg within 0.02% of 5 ps, while 20 ps read it 3.7% high.

The bench also writes the model's frequency per code at vctrl 0.6 V. `make periods` runs it at the four corners and copies the tables to tests/cases/periods_<corner>.txt, where the logic bench reads them. Each table names the command and the date of the run that made it.

## Search logic

rtl/zt_search.sv holds the sequence, rtl/zt_count.sv the ck_div8 counter with its window and clear synchronisers, and rtl/zt_sync.sv the two-stage synchroniser. Three benches and a flow judge it.

| bench | what it runs |
| --- | --- |
| calibrate | the RTL in Icarus through ngspice's d_cosim, around the whole circuit on transistors |
| logic (benches/logic/run.py) | a self-checking search bench in Icarus: a behavioural oscillator whose period per code comes from a corner table, a behavioural divide-by-8 and ref_clk with a seeded phase. The checker (benches/logic/search_rule.sv) derives from the table alone the codes that the rule allows when each trial's count may be one edge either side of its ideal value, and a case passes only on one of those codes, with done asserted and the code still afterwards. Then a reset test holds rst_n low with ref_clk running and ck_div8 still, releases it, runs one calibration, and counts every sample of band, en_reg, en_core and done that is unknown |
| flow (flow/run.py) | the kit's stock OpenROAD flow (platform ihp-sg13g2) with CORNERS = slow fast, then the timing read back with one Liberty loaded at a time and a 5% derate, and one power report with the typical Liberty at ref_clk and a 312.5 MHz ck_div8 |

The search bench's 37 cases are each corner's table at four reference phases, tables scaled so that every code runs above or below 2.5 GHz, a code exactly on 2.5 GHz and half a count either side of the threshold, an oscillator that starts 30 or 80 ns late, a reset and an en toggle in a count window and in a read, and an oscillator that never starts. The last ends on code 0 with done asserted, which the bench records as today's behaviour. Two slips tried on scratch copies of the RTL while the bench was built are not caught, a settle of one cycle and a count read one cycle early, because the behavioural oscillator changes its frequency at once. The reset test is also run with rst_n low from time zero but without a falling edge; there the outputs are unknown for the 4 samples before the first ref_clk edge. That run is printed and not counted.

After synthesis only bit 6 of the count bus reaches count_read, because the rule compares the count with 64, so the flow checks five crossing paths: the window gate, the clear, that count bit, and rst_n into both stages of the ck_div8 reset synchroniser. Both corners read the flow's one parasitic extraction (6_final.spef).

## Simulation notes

The whole-circuit decks use trapezoidal integration at reltol 1e-3 with a 10 ps step ceiling, and the calibration deck sets xtrtol to 7 because ngspice otherwise lowers trtol to 1 for the whole circuit once an XSPICE device is present. On a 300 ns profile these settings read the frequency within 0.03% of gear integration at reltol 1e-4 with a 4 ps ceiling, in half the CPU time. The calibration deck runs its first 235 ns, before en_core, with ngspice's nostepsizelimit set, so the error control picks the steps, then stops, unsets it and resumes at the 10 ps ceiling. It fails if en_core rises before 235 ns. The calibration, start-up and supply decks use the KLU solver. Run at the four corners against the default solver, every figure they print agreed (codes exactly, frequencies within 0.003%), and they took 1 to 22% less CPU. The swing deck keeps the default, because its stress peaks moved by up to 4.5 mV, and the bands deck, because it ran slower. On a 350 ns profile at tt and ss_cold this moved the frequency by 0.0014% and the swing by 0.2 mV, and a whole calibration at tt held the same code with 14 to 17% less CPU.

The kit's SVaricap contains a well-to-substrate diode whose junction potential (0.1 V) ngspice's default temperature update takes below zero above about 52 C, and its capacitance is then NaN. Every deck that holds the tank sets tlevc to 1 on that diode model with altermod, so the diode keeps its potential and scales its capacitance by the model's own cta. Nothing changes at 27 C.

## Layout

zt_osc is drawn by layout/zt_osc.py on the kit's PCells (library SG13_dev) and written to build/layout/zt_osc.gds, which is built in CI and never committed. The varactor, its coupling capacitors and the trim capacitors sit at the top, where outp and outn leave on two 8 um TopMetal2 buses to the spirals' ports. The bank's 15 units and a shorted dummy fill a 4 by 4 common-centroid array in the middle, each bit point-symmetric about the array's centre, and every unit carries its own plate pull-down and bias resistors. The core sits at the bottom. The pair is interdigitated ABBA with poly dummies at the row ends. Below the steering row, the tail, its reference unit, the copy sink and the charge diode share one array of two-finger cells (8 um fingers, L = 1 um), five rows of 25 with a dummy cell at each row end, and each group is symmetric about the array's centre. The copy pair follows in two interdigitated rows in one n-well, then the 40 pF NMOS filter capacitor in six rows with the 500 kOhm rhigh beside the last. The quiet node's 30 pF capacitor stands right of the array in ten rows of three 10 um by 10 um fingers, with its 70 kOhm rhigh, one straight 23 um segment, above it. The steering inverter and the bank's four drive inverters have their pmos in n-wells on quiet, apart from the vreg wells. The control, supply and iref ports leave on the lower edge. The cell is 138.4 by 369.0 um.

Magic cannot extract the SVaricap, so zt_osc signs off on its own netlist. `make layout` runs klayout-pex (2.5D engine, capacitance with coupling, the kit's devices kept as devices) and layout/extract.py, which ties the substrate to vss through its taps, joins parallel fingers into one device with the summed width, finger count and junction areas, splits them again where the schematic holds several equal devices, and gives the one SVaricap its schematic name so that the decks' temperature fix reaches it. The result, build/extracted/zt_osc.spice, holds the schematic's 69 transistors. Every net that a deck probes carries a label in the layout, and ip/zt_osc.spice is one flat cell, so the same paths exist in both views.

## Not built

The specification asks for an own script that measures the latch-up rule LU.b and the wide-metal spacing rules. No such script is written, because the project writes no check that signoff makes, and signoff's drc runs the kit's main KLayout deck, which holds both. The drc log of zt_osc shows the rules LU.b, M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f, TM1.b, TM2.b and TM2.bR executed, with no violation.

The amplitude-to-frequency conversion through the pair's own capacitance (K_I) is split by part in the design review, but not cut, because the cut that was tried raised the pair's stress at ff_cold. K_I, the stretch rows that wait for it and the stress under mismatch stand in signoff/pending.

An amplitude loop, which would widen the amplitude window and mend the drain-source stress under mismatch at ff_cold, is not built. Neither are a calibration status output, forced-code and re-calibration modes, the layout of the regulator, buffers, prescaler and logic, and the divide-by-2 quadrature stage, which is later work.
