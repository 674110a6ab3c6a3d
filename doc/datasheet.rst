zambra-tank
===========

2.5 GHz self-calibrating LC oscillator, IHP SG13G2

Description
-----------

zambra-tank generates the 2.5 GHz clock of an optical-link transceiver. An NMOS cross-coupled core drives a tank of two TopMetal2 spirals, a 4-bit binary bank of MIM capacitors on NMOS switches and an AC-coupled SVaricap pair whose well is tuned by vctrl. The core runs from its own linear regulator (vreg, 0.85 V), so it shares the 1.2 V supply with digital logic. Its tail current is a mirror of iref, which a bias block sets from vref across a poly resistor, behind a 500 kOhm, 40 pF filter, and the steering and bank switch drives run from a node filtered from vreg, so a ripple on vreg reaches the frequency mainly through the tank's centre taps. Two self-biased buffers drive the complementary clock outputs, and a TSPC divide-by-8 prescaler feeds the search logic.

After enable the search logic binary-searches the bank against the 156.25 MHz reference. For each bit it counts ck_div8 edges over 32 reference cycles and keeps the bit when the count is at least 64, so the oscillator ends on the largest code that still runs at or above 2.5 GHz. The code is then held, done is asserted, and the varactor is left to the loop that uses the clock.

.. code-block:: text

    vdd ──┬───────────────────────────────┬───────────────┐
          │  zt_regulator                 │               │
    vref ─┤  5T OTA, PMOS pass ─── vreg   │               │
          └──────────────┬────────────────┘               │
                 zt_spiral x2, centre tap at vreg         │
           outp ─────────┴──────── outn                   │
             │  zt_osc (drawn): pair, tail mirror,        │
    zt_bias ─► iref, RC filter, quiet drive node,         │
             │  4-bit bank, SVaricap pair                 │
             ├── zt_buffer ── ck_p ──► zt_prescaler ÷8 ── ck_div8
             └── zt_buffer ── ck_n                        │
                                                          ▼
    ref_clk, en, rst_n ──────────────────────────► zt_search
                          band[3:0], en_reg, en_core, done

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - shared with digital logic
   * - vref
     - input
     - analog
     - regulator reference, 0.60 V through 10 kOhm
   * - vctrl
     - input
     - analog
     - varactor well control, 0.2 to 1.0 V, 0.6 V at mid-control
   * - ref_clk
     - input
     - vdd, CMOS
     - 156.25 MHz reference
   * - en
     - input
     - vdd, CMOS
     - enable, passes a two-stage synchroniser
   * - rst_n
     - input
     - vdd, CMOS
     - asynchronous reset, released synchronously in each clock domain
   * - ck_p, ck_n
     - output
     - vdd, CMOS
     - 2.5 GHz clock, each rated for a sg13g2_inv_4 and 20 fF
   * - ck_div8
     - output
     - vdd, CMOS
     - ck_p divided by 8, also the search logic's count clock
   * - band[3:0]
     - output
     - vdd, CMOS
     - held bank code
   * - done
     - output
     - vdd, CMOS
     - asserted when the code is held

The internal enables en_reg (regulator, zt_bias and the tail filter's charge) and en_core (tail steered into the pair) come from the search logic and are driven into the analog blocks by sg13g2_buf_2 cells. The core, bank and varactor run from vreg. The buffers, prescaler and logic run from vdd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - reference vref
     -
     - 0.60 V
     -
   * - varactor control vctrl
     - 0.2 V
     - 0.6 V
     - 1.0 V
   * - reference clock ref_clk
     -
     - 156.25 MHz
     -

Calibration sequence
--------------------

All times are in cycles of ref_clk (6.4 ns).

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Phase
     - Cycles
     - Time
   * - en through its synchroniser, en_reg asserted
     - 2
     - 13 ns
   * - regulator, zt_bias and the tail filter (charged by a copy of iref) settle, then en_core
     - 32
     - 205 ns
   * - core start-up and buffer bias, then the first trial code (band[3] set)
     - 16
     - 102 ns
   * - each bit: settle after the code change
     - 4
     - 26 ns
   * - each bit: count window of ck_div8 edges
     - 32
     - 205 ns
   * - each bit: count frozen, read and compared with 64
     - 3
     - 19 ns
   * - en to done, four bits
     - 206
     - 1.32 us

A target outside the bank's range ends on code 0 or 15 with done asserted. If the oscillator never starts, no ck_div8 edge arrives and the search ends on code 0 with done asserted. Deasserting en or rst_n restarts the sequence.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the corners tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with resistors and capacitors at their matching extremes, and over the spirals at their stated Q and at 70% of it where the row asks. Typical is tt with full Q. Every figure comes from the clean-clone CI run of 26 December 2026 at commit 8d75dae (``signoff run signoff/zambra_tank.toml``). The source column says what was simulated: "extracted core" means zt_osc as drawn and extracted, with zt_bias, the regulator, buffers, prescaler and kit drivers as transistors on their schematics and the spirals from their Greenhouse model; "model" means model/oscillator.py on block runs of the same netlists at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 14 23

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Source
   * - calibrated frequency error from 2.500 GHz, vctrl 0.6 V
     - 0.00%
     - 0.50%
     - 1.28%
     - at most 4%
     - extracted core, search in the loop
   * - held code
     - 6
     - 6
     - 7
     -
     - extracted core, search in the loop
   * - en to done
     - 1.342 us
     - 1.342 us
     - 1.342 us
     -
     - extracted core, search in the loop
   * - lowest band, code 15 at vctrl 0.2 V
     - 2.155 GHz
     - 2.207 GHz
     - 2.245 GHz
     - at most 2.30 GHz
     - extracted core
   * - highest band, code 0 at vctrl 1.0 V
     - 2.781 GHz
     - 2.799 GHz
     - 2.847 GHz
     - at least 2.70 GHz
     - extracted core
   * - overlap of adjacent bands
     - 13.4 MHz
     - 32.9 MHz
     - 41.5 MHz
     - at least 0
     - extracted core
   * - differential tank swing, smaller of codes 0 and 15
     - 0.498 V
     - 0.877 V
     - 1.149 V
     - at least 0.4 V peak
     - extracted core
   * - drain-source stress, pair, tail and bank devices
     -
     - 1.389 V
     - 1.475 V
     - at most 1.5 V
     - extracted core
   * - gate stress
     -
     - 1.395 V
     - 1.567 V
     - at most 1.65 V
     - extracted core
   * - start-up, en_core to 90% of the swing
     - 4.7 ns
     - 6.2 ns
     - 8.3 ns
     - at most 100 ns
     - extracted core
   * - buffer ready, en_core to full-swing ck_p
     - 0.7 ns
     - 0.9 ns
     - 6.0 ns
     - at most 100 ns
     - extracted core
   * - frequency change over vdd 1.08 to 1.32 V, held code
     - 0.06 MHz
     - 0.26 MHz
     - 0.52 MHz
     - at most 1 MHz
     - extracted core
   * - supply current at 1.2 V, running, transistors
     -
     - 3.63 mA
     -
     - at most 10 mA
     - extracted core
   * - search logic current at 1.2 V, beside the above
     -
     - 0.58 mA
     -
     -
     - flow power report, typical library, ref_clk 156.25 MHz, ck_div8 312.5 MHz
   * - spur from 10 mV of ripple at 1 MHz on vdd, pushing taken at 1 MHz
     - -44.7 dBc
     - -44.7 dBc
     - -42.3 dBc
     - at most -26 dBc
     - model
   * - phase noise at 1 MHz offset, every term (estimate)
     - -112.5 dBc/Hz
     - -111.2 dBc/Hz
     - -110.5 dBc/Hz
     - at most -112 dBc/Hz (stretch, missed at tt and ss_hot)
     - model, Leeson and baseband terms from .noise
   * - model frequency against the transistors at the held code
     - 0.03%
     - 0.33%
     - 0.57%
     - at most 1%
     - model and extracted core
   * - pushing on vreg at 1 MHz, K_reg
     - 39.3 MHz/V
     - 40.4 MHz/V
     - 50.8 MHz/V
     -
     - model bench, zt_osc with its spirals
   * - tail pushing, K_I (2 MHz, within 1% of 1 MHz)
     - 55.0 MHz/mA
     - 66.1 MHz/mA
     - 74.4 MHz/mA
     -
     - model bench, zt_osc with its spirals
   * - direct pushing from vdd at 1 MHz, K_dir
     - 0.16 MHz/V
     - 0.36 MHz/V
     - 0.84 MHz/V
     -
     - model bench, vreg held
   * - regulator rejection at 1 MHz, loaded by zt_osc
     - 30.0 dB
     - 34.0 dB
     - 37.3 dB
     -
     - model bench
   * - regulator phase margin, worst load state
     - 52.9 deg
     - 57.5 deg
     - 65.2 deg
     - at least 45 deg
     - regulator with zt_osc as load
   * - regulator settling, en to 1% of vreg
     - 56.5 ns
     - 81.7 ns
     - 118.3 ns
     - at most 150 ns
     - regulator with zt_osc as load
   * - varactor span, vctrl 0.2 to 1.0 V
     - 1.90 units
     - 2.23 units
     - 2.66 units
     - at least 1.75 bank units
     - extracted core, core held off
   * - tail gate against its reference as en_core rises
     - 0.39%
     - 0.64%
     - 0.90%
     - at most 1%
     - extracted core, search in the loop

Under device mismatch at tt (8 fixed-seed samples) the band overlap stays at least 32.6 MHz and vreg within 3.4 mV of 17/12 of vref, and the prescaler divides by 8 at 1.5 and 3.3 GHz in every sample. At ff_cold with full Q, mismatch takes the drain-source stress above 1.5 V in four of eight samples, up to 1.546 V (``make mismatch-stress``, outside CI). That case is unmet and stands in signoff/pending.

The calibration resolves one count of the 32-cycle window (1.56% of 2.5 GHz) and one band step, so the held code can sit one step either side of 2.5 GHz, depending on the phase of the window against ck_div8. The model holds code 6 at every corner.

The frequency follows the amplitude, so slow disturbances of vreg and of the tail current become frequency modulation. The table gives the responses at 1 MHz and the baseband noise at each corner, at the held code 6 with full Q, from the model bench on the extracted core. The pushing on vreg at 1 MHz is 0.24 to 0.63 times its static value, because the quiet node that feeds the steering gate and the bank's switch drive follows a slow step of vreg but not a 1 MHz one, and what is left reaches the tank through the centre taps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - At 1 MHz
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

The phase noise is an estimate. ngspice has no periodic noise analysis, so the Leeson term's noise factor comes from .noise of the core at 16 frozen phases of the driven cycle, weighted by the tank's sensitivity, and the baseband terms from .noise of the tail current and of vreg turned into frequency by K_I and K_reg. The bench's vdd carries no noise. Flicker noise is not modelled, so the curve starts at 1 MHz. K_dir lies within a few times the measurement's floor of about 0.07 MHz/V.

Search logic
------------

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Check
     - Result
     - Run
   * - self-checking search bench, 37 cases on the model's corner tables
     - no failure
     - Icarus, benches/logic/run.py
   * - reset test, unknown band, en_reg, en_core or done
     - none in 2781 samples
     - Icarus, benches/logic/run.py
   * - stock OpenROAD flow, violations after detailed routing
     - none
     - flow/run.py, ihp-sg13g2
   * - worst setup or hold slack, slow library, 5% derate
     - 0.218 ns
     - flow/run.py, read back with one corner loaded
   * - worst setup or hold slack, fast library, 5% derate
     - 0.117 ns
     - flow/run.py, read back with one corner loaded

The flow places 247 standard cells (46 flip-flops) on a die of 130 by 130 um. ref_clk is constrained at 6.4 ns and ck_div8 at 2.42 ns, the prescaler's 3.3 GHz top divided by 8. The window gate, clear and count bus cross between the clocks with a bound of one destination period each and no hold check.

Curves
------

.. figure:: frequency_per_code.png

   Frequency per band code at vctrl 0.6 V at each corner, from the model; the crosses are the transistor runs at the held code (extracted core). CI run of 26 December 2026.

.. figure:: swing.png

   Differential tank swing, the smaller of codes 0 and 15, at each corner with full and 70% spiral Q (extracted core). CI run of 26 December 2026.

.. figure:: frequency_supply.png

   Frequency change against vdd at the code that the supply bench's search holds, relative to 1.08 V, at each corner with full and 70% spiral Q (extracted core). The levels are plotted as the bench prints them, to 10 kHz. CI run of 26 December 2026.

.. figure:: phase_noise.png

   Phase noise against offset at the model's held code, every term at each corner (left) and each term at tt (right). This is an estimate from .noise, Leeson's term with the tail's and vreg's noise through the 1 MHz responses, not a periodic noise analysis. CI run of 26 December 2026 at commit 8d75dae.

Layout
------

.. figure:: zt_osc_layout.png

   zt_osc as drawn by layout/zt_osc.py: varactor, coupling and trim capacitors at the top, the 4 by 4 common-centroid bank in the middle, the pair, the tail array, the copy pair and the tail filter at the bottom, the quiet node's filter column on their right.

zt_osc measures 138.4 by 369.0 um (51,070 um2). It passes the kit's KLayout DRC (main and maximal decks) and LVS against ip/zt_osc.spice, with 69 transistors. The spirals are not drawn: they are modelled and sit outside the cell, one side apart, on the TopMetal2 buses that leave the top edge. The regulator, buffers, prescaler and the search logic's cells are not drawn in this release.
