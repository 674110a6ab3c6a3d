Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made. Figures come from ngspice on the schematic unless an entry says that they come from the extracted core (zt_osc drawn by layout/zt_osc.py and extracted by layout/extract.py).

Calibration run over its CPU budget
   The first whole-circuit calibration at tt had used more than 10 CPU minutes at a third of its 1.45 us. Three causes added up. ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is present, a 4 ps step ceiling forced 100 points a cycle, and gear integration at reltol 1e-4 converged slowly. A 300 ns profile showed 0.9 s of CPU per simulated ns, 85% of it in device evaluation. The calibration deck now sets xtrtol to 7, a 10 ps ceiling and trapezoidal integration at reltol 1e-3. On the same profile this halved the time, and the frequency stayed within 0.03% of the tight setting, where gear at reltol 1e-3 read 0.45% low through its numerical damping.

Regulator line regulation at ss_hot
   The first OTA load, a 4/2 um PMOS mirror, needed 0.68 V of source-gate voltage and left the diode-side input device 0.13 V of drain-source voltage, in triode, so vdd set its current and the line regulation was 21.7 dB. The loads became 10/1 um devices in weak inversion, which gave 37 dB.

Regulator line regulation at the slow corners
   The OTA bias was taken from en, which follows vdd through logic, so the tail current followed the supply and the line regulation stayed under 40 dB. The reference branch is now fed from vreg, and the pass device is 0.16 um long, which gave 48 dB or more.

Regulator settling from en
   The start-up pull-down took the pass gate to its running level while the core still drew almost nothing, vreg overshot to vdd, and the OTA recovered at only 1.9 mV/ns, so settling took 155 to 182 ns against 150 ns. The compensation capacitor went from 5.4 to 1.8 pF, the OTA tail from 10 to 18 uA, and the pull-down was strengthened.

Regulator phase margin read high
   Voltage-only injection at the feedback gate read the margin 10 to 12 deg high, because the divider's 19 kOhm source impedance is not small against the gate's impedance at 20 to 30 MHz. The bench now uses double injection (a series and a shunt current at the same point), which matched the analytic return ratio of a test loop. The true margin at ff_cold was then 49.7 deg, and a 0.39 pF feed-forward capacitor across the upper divider, a zero near 15 MHz, brought it to 63 to 68 deg.

Varactor model at high temperature
   Every bench that held the tank voided at ss_hot with "timestep too small" in the varactor. The kit's SVaricap carries a well-to-substrate diode with a junction potential of 0.1 V, and ngspice's default temperature update (tlevc 0) takes that potential below zero from about 52 C, where the depletion capacitance becomes NaN. Holding the well with an ideal source was tried and rescued the AC analysis but not the transient. The model already gives the linear coefficient cta for its capacitance, so every bench that holds the tank now sets tlevc to 1 on that diode model with altermod before its analyses. The diode then keeps its 0.1 V potential and scales its capacitance by cta. At 27 C nothing changes, and a varactor bench at -40 and 40 C moved its current by 0.36% and 0.05%. The kit files and ip/ are untouched.

Search logic ran at twice the reference rate
   The first calibration run asserted done at 676 ns instead of about 1.33 us. The input bridges had separate low and high thresholds, so each clock edge passed through an unknown level, and Verilog counts both 0 to x and x to 1 as rising edges. The bridges now have one threshold at half the supply.

Tail reference spread
   The 4 um PMOS enable switch of the core's reference branch dropped 120 to 150 mV, so the tail current varied 1.64:1 between ss_hot and ff_cold. A 20 um switch and a 40/0.5 um reference device brought the spread to 1.32:1.

Core overstress at ff_cold
   A 1.7 mA tail with the spiral's full Q drove the pair to 1.67 V drain to source at ff_cold. The tail was cut to 1.4 mA typical, below the plan's 1.5 to 2.0 mA, and the pair was widened to 96 um at 0.13 um to keep a small-signal loop gain of 2.3 at ss_hot with 70% Q.

Tail out of headroom
   The first 16 um pair needed 0.68 V of gate-source voltage, which pushed the tail into triode at 0.14 V. A wider pair and tail fixed it.

Bank pull-down overstress
   Plate pull-downs returned to ground saw 1.54 V drain to source when off. They now return to the bit's bias node, which sits at vreg when the bit is off.

Slow bank turn-on
   A 0.5 um bias inverter could not pull sixteen plates low within 4.5 ns at ss_hot, so band 8 measured above band 7 and the band bench's ordering guard voided the run. A 4 um inverter NMOS and 50 kOhm plate resistors fixed it.

Oscillator CPU time
   Pull-downs and bias resistors repeated in every bank unit doubled the oscillator's CPU time. One pull-down and one resistor pair per bit, scaled with its units, took a 60 ns run from 22 to 12 s.

Buffer stuck at a rail at the slow corners
   One self-biased inverter feeding a DC-coupled taper ran below threshold at ss_cold and had no gain at 2.5 GHz. Its rectified swing moved the mean level, and the later stages latched low at ss_cold and high at ss_hot. Every gain stage is now AC-coupled with split gates, each gate biased halfway between the output and its own rail by two equal rhigh legs.

Buffer capacitance moved with vdd
   A 4 um first inverter driving a stage of twice its size moved the tank-side capacitance by 0.8 fF at tt and 1.7 fF at ss_cold between 1.08 and 1.32 V, about 0.8 to 1.7 MHz. A 1.2 um first stage brought it to 0.04 to 0.12 fF.

Buffer gain limited by rhigh capacitance
   Each 100 kOhm bias leg adds about 1.7 fF at 2.5 GHz, more than a 1.2 um gate, which held a split stage's gain near 1.3. Shorter legs loaded the output more. The legs stayed at 100 kOhm, the stages got two and three fingers, and a third split stage was added.

Prescaler edge check always failed
   The prescaler bench counted the clock edges before the first output edge as a period. The count now starts at the first output edge.

Varactor gate bias too slow
   The supply bench read 31 MHz of shift over 1.08 to 1.32 V at tt, and the frequency kept rising through a 1.5 us run at a constant supply. The varactor gates follow the 0.85 V step of the tank nodes when the regulator starts, and their 200 kOhm bias behind 3.2 pF of coupling and varactor capacitance settles with a time constant near 640 ns, so the gates were still 0.5 V above ground at the first trial. The bias resistors are now 30 kOhm (about 100 ns, for a Q loss near 2.5%). The benches other than the calibration now start from an operating point with the regulator on, so they see no such step.

Supply reached the tail through the steering gate
   The first whole run of signoff read 0.9 MHz of shift over 1.08 to 1.32 V at tt with full Q but 4 to 11 MHz at the slow corners and at 70% Q (11.3 MHz at ss_cold with 70% Q), and 1.506 V drain to source at ff_cold with full Q. Copies of the ss_cold supply deck with one group of devices at a fixed supply each found the cause: with the two enable drivers fixed the shift fell to 1.3 MHz, while the bank drivers, the buffers with the prescaler, and the regulator's own supply each moved it by less than 0.4 MHz. The steering switch's gate was the en_core driver's output at vdd, so its drop, the common source of the pair and the amplitude moved with the supply, and at 1.32 V it also raised the pair's peak. The steering gate now comes from an inverter on vreg, like the dummy's, with the switch widened from 30 to 60 um; the same copies then read 0.78 MHz at ss_cold with 70% Q, 1.34 V drain to source at ff_cold with full Q and 0.53 V of swing at ss_hot with 70% Q at code 15.

Supply reached the bank through the switch gates
   After the steering fix the second whole run of signoff still read 1.0 to 1.5 MHz of shift at six of the eight corner and Q pairs (1.54 MHz at ss_cold with full Q, 1.25 MHz at tt with full Q), falling steadily from 1.14 to 1.32 V. The same fixed-supply copies at tt with full Q and code 6 found it: with the four bank drivers fixed the five levels read within 0.02 MHz, while the enable drivers, the buffers with the prescaler and the regulator's own supply each left the shift near 1.3 MHz. The bank switch gates were the bank drivers' outputs at vdd, so the on-switches' resistance, and with it the bank's effective capacitance, moved with the supply. Each bit's bias cell now holds a second inverter on vreg that drives its switch and pull-down gates, so the bank sees the regulated rail only; `signoff sim` of the supply bench at tt with full Q then read 0.045 MHz. The on-switches now run at 0.85 V of gate drive, which took the ss_hot swing with 70% Q at code 15 from 0.53 to 0.49 V and raised the code-6 frequency at tt by 6 MHz.
   The same copies showed the 1.08 V level reading 0.9 MHz low at a fixed supply, because its window opened 35 ns after en_core while the regulator and the tail were still settling. The supply bench now holds 1.08 V for 100 ns more before it measures.

Bank plate nets across the array
   The first extraction of zt_osc read band_high at 2.276 GHz at ss_hot (2.789 GHz on the schematic) and c_side_code0_ff at 1380 fF at tt against 852 fF on the schematic. Each bit's plate nodes were shared by all of the bit's units, and the common-centroid array spreads those units over every row, so every plate net ran through every channel and carried 99 to 163 fF of wiring against 41 fF of MIM per unit. An off unit then added most of its MIM to the tank. Each unit now carries its own pull-down and its own pair of bias resistors, so no plate node leaves its unit, and only the gate drive and the bias node of each bit are shared. The plate nets now carry 4.7 to 5.6 fF. This adds 11 pull-downs and 22 rhigh resistors, the choice that an earlier entry (oscillator CPU time) had reversed. On the schematic of the core alone (osc bench, tt) the run took 29.0 s against 24.8 s before.

Bands low on the extracted core
   With the plate nets mended the extracted core read band_high at 2.501 GHz and band_low at 2.036 GHz at ss_hot, because the drawn wiring adds about 170 fF to each tank node, of which 42 fF couples outp to outn and so counts twice. The 7.5 um trim capacitors (342 fF per side) were taken out, which gave 2.917 to 3.059 GHz for band_high and a band_low of 2.349 GHz at ff_cold with 70% Q. Two 4 um trim capacitors (about 100 fF per side) now centre the bands: band_low at most 2.269 GHz and band_high at least 2.774 GHz over the four corners and both values of Q (extracted core).

Bank switch gate kicked below ground
   The first extracted swing runs read 1.774 V of gate stress at ff_cold with full Q against 1.65 V (1.600 V on the schematic). The peak came 0.2 ns after the code step at 100 ns: as a bit turned on, its bias node fell by 0.85 V in a fraction of a nanosecond and, through 43 fF of channel wiring beside the bit's drive line, pulled the switch gates to -0.31 V while the plates stood at their peak. A wider drive NMOS or a 100 fF hold capacitor on the drive line left the dip near -0.2 V. The bank's channels now carry the drive lines, a vss line and the bias lines in that order, and each line stops past its last connection, so no drive line has more than 2.1 fF to a bias line. The extracted core then read 1.547 V. The drive lines now sit closer to each other (drive2 to drive3 15.9 fF), which no bench exercises at a bit turning off.

Band bottom at the slow-MOS fast-passives crossing
   The crossing runs on the extracted core read band_low at 2.307 GHz at slow_mos_fast_passives (ss, 1.08 V, 85 C, low MIM capacitance), against at most 2.30 GHz, where the first cut's schematic had read 2.331 GHz. The low MIM capacitance shrinks the bank more than the slow transistors add. Each unit capacitor is now 5.2 by 5.6 um instead of 5.2 by 5.2 um, which adds about 8% to the bank's range and almost nothing to an off unit. band_low then read 2.276 GHz there, band_high at least 2.742 GHz at fast_mos_slow_passives, and varactor_tuning fell from 2.06 to 1.90 units at ss_hot against 1.75 (extracted core, `signoff sim benches/crossings.toml bands tank` over the locked corners and the crossings).

Drain-source stress under mismatch at ff_cold
   The swing bench at ff_cold with full Q over 8 fixed-seed mismatch samples (``make mismatch-stress``, extracted core) read up to 1.520 V of drain-source stress, and four samples above 1.5 V, where the nominal run reads 1.491 V. The tail current is set for the swing at ss_hot with 70% Q, and at ff_cold the same current leaves only 9 mV of margin, which mismatch in the core and the regulator takes up. This is not fixed. It needs a wider amplitude window (an amplitude loop, or a tail current that tracks the corner), and the case stands in signoff/pending until then.

Supply spur at the slow corners
   The first run of the model bench (extracted core) read a spur of -25.1 dBc at ss_cold and -26.03 dBc at ss_hot against -26 dBc. The pushing on vreg is -225 to -347 MHz/V, far above the 10 MHz/V of the plan, because the tail's reference current is set by a resistor from vreg, so the swing follows vreg at 2.1 to 2.9 V/V and the core's capacitance moves with the swing. The direct pushing from vdd is below 1 MHz/V, so the spur is set by the regulator's rejection at 1 MHz, which was 27.7 dB at ss_hot and 30.7 dB at ss_cold. The regulator's amplifier tail now holds seven copies of its reference device instead of four (32 uA typical instead of 18 uA), which raised the rejection at 1 MHz by 3 dB at every corner (30.8 dB at ss_hot, 33.9 dB at ss_cold) and lowered the worst phase margin from 63.7 to 56.5 deg at ff_cold. The nominal drain-source stress at ff_cold with full Q rose from 1.483 to 1.491 V. The larger current also raised vreg by 2 to 3 mV through the amplifier's offset, and the upper divider resistor was shortened from 20.15 to 19.95 um to bring vreg back within 1.1 mV of its earlier level at every corner. The model bench then read -28.9 dBc at ss_hot and -28.0 dBc at ss_cold (``signoff sim signoff/zambra_tank.toml model --corner ss_hot,ss_cold``). A tail reference that does not follow vreg would remove the cause, and is not built.

Supply bench held the wrong code at the slow corners
   The first four-trial search in the supply and power benches read each trial 3 ns after its code step, and the first at 28 ns after en_core. In the clean-clone CI run of 26 December it held code 3 at ss_hot and code 8 at ss_cold, where the calibration held 6 and 7, because a bit turning off leaves its plates to recover through their 50 kOhm resistors and the amplitude and varactor bias are still settling early on (trial code 4 read 2.476 GHz at ss_hot, against about 2.59 GHz settled). The supply row still passed, at a code that the search would not hold. The first trial is now read 20 ns after its step and each later one 10 ns after, and `signoff sim` of the supply bench at ss_hot and ss_cold then held code 6 at both (extracted core).

Planted steering slip refused as an extraction
   The steering-gate fault was first drawn in the layout alone. signoff then refused the extracted netlist as not an extraction of zt_osc, because its en_core port also drove the steering gate, so the spur row gave no value instead of failing. The patch now makes the same slip in ip/zt_osc.spice and in layout/core.py, as a designer's slip in both views would be, and the spur row fails (-15.6 dBc at ss_cold).

Model bench stopped on a recovered singular matrix
   With the steering fault in place, the transistor run of the model bench at ss_cold printed a singular-matrix warning at the operating point, which dynamic gmin stepping then got past, and the bench counted the warning as a failed run, so the spur row had no value at that corner. The bench now counts a singular matrix only when no completed gmin or source stepping follows it (tests/test_oscillator.py holds both cases), and every line with an error still fails the run.

Tail reference too slow to start
   The first sizing of zt_bias let its amplifier slew the mirror gate down from vdd at the amplifier's tail current alone. With a 4.5 uA tail and 2 um mirror devices, iref had reached only 40% of its final value 400 ns after en, against a bias phase of 205 ns. A start-up pull-down now takes the mirror gate most of the way and lets go once the sense node passes about 0.4 V, the mirror devices are 1 um long and the amplifier's tail carries 9 uA. A stronger pull-down (1/0.5 um) overshot the gate to 0.15 V and took about 300 ns to recover at ff_cold, so the pull device is 0.5/1 um. iref now settles within 64 to 127 ns of en with vreg already up (bias bench, schematic).

Direct pushing read at its own floor
   The first 1 MHz run on vdd carried 10 mV, as the vreg run does, and read K_dir as 0.38 MHz/V at tt. A run with no ripple at all read a 1 MHz component of 3.6 kHz from the held circuit's own settling (the tail filter after its late start, the varactor's gate bias), which is 0.36 MHz/V at 10 mV, so the figure was almost all floor. The run now carries 50 mV centred inside 1.08 to 1.32 V, which puts the floor near 0.07 MHz/V. The same run at a 20 ps step ceiling read 7.6 MHz/V, 75 times the 10 ps figure, so the vdd run keeps the 10 ps ceiling (extracted core, hand decks of the model bench's vdd run at tt).

Tail reference supply rejection at fast_hot_low
   The crossing runs of zt_bias read iref moving 0.171% for 100 mV on vdd with fast devices at 1.08 V and 85 C, against 0.1%, where the locked corners read at most 0.077% (schematic, ``signoff sim benches/crossings.toml bias``). The sense resistor held its end of the master cascode at 0.6 V, so at 1.08 V that cascode kept only 0.14 to 0.22 V of drain-source voltage, and the master's and the copy's drains moved apart with vdd by about 7 mV per 100 mV. A mirror and cascodes twice as wide read 0.156% and took the loop margin to 59.3 deg at ff_cold, so that change was not kept. The block now has a 1:1 mirror degenerated by 0.1 V in place of the cascoded 1:8 mirror, and the copy's cascode takes its gate from a replica one source-gate voltage below the sense node, so both mirror devices see the same drain voltage. The same crossing run now reads 0.065%, and the locked corners 0.036 to 0.071%.

Tail reference noise through its mirror
   The first zt_bias delivered 16.6 to 20.8 pA/sqrt(Hz) at 1 MHz, two thirds of it from the master of its 1:8 mirror, whose own noise the loop holds on the sense branch and the copy repeats eight times over. The 1:1 mirror above carries all of iref in the sense branch and replaces most of the devices' noise by that of 1.07 kOhm degeneration resistors, and delivers 5.3 to 6.5 pA/sqrt(Hz) at the four corners and 7.2 at fast_hot_low (bias bench, schematic).

Charge switch off at ss_cold
   The tail filter's charge switch sits at 0.3 to 0.37 V. With its gate driven to vreg through the core's enable inverter, its gate-source voltage at ss_cold was about 0.5 V with the body effect, so the switch barely conducted and the tail gate reached only 91% of the reference's level by en_core (charge bench at ss_cold, schematic). A p-channel switch on the inverted signal was no better at that level. The switch is now driven by an inverter of en_core that is supplied from en itself, which gives 1.2 V in the bias phase and ground once the core runs, and the tail gate sits within 0.31 to 0.88% of the reference at en_core at the four corners (schematic), 0.39 to 0.90% on the extracted core.

Filter resistor as a leakage sense
   A first charge path dumped the copy of iref to ground once the core ran, so its switch held the full tail-gate voltage while open. The switch's subthreshold leakage then flowed through the 500 kOhm filter resistor, and the tail gate settled 1.5% below the reference at ss_hot (operating point, schematic). The copy now runs in operation too, so the open switch sees almost no voltage, and the tail's pull-down is 1 um long.

Regulator margin with a current-source load
   Once the tail took its reference from zt_bias and its steering gate from the quiet node, the core stopped drawing a current that moves with vreg, and the regulator lost the damping that this conductance gave its output pole. With the pair on, its phase margin at ff_cold fell from about 57 deg to 49.2 deg (regulator bench, schematic). The decoupling capacitor went from 9.6 to 2.6 pF, which gave 54.4 to 66.5 deg with unchanged rejection at 1 MHz and settling within 118 ns (52.9 to 65.2 deg with the extracted core as load).

Tail current through the steering gate
   With its reference filtered, the tail current still moved by 0.92 to 1.03 mA per volt of vreg at 1 MHz with the tank nodes held still (tail bench, schematic). The steering switch runs in triode with its gate at vreg, so vreg set its on-resistance and with it the tail's drain, and the tail in weak inversion has an output conductance near 1 mA/V from drain-induced barrier lowering. Twice the switch width and a 2 um tail each took off less than a third. The steering inverter and the bank's switch drive now run from a quiet node filtered from vreg through 200 kOhm and 10 pF, and the response fell to 0.048 to 0.075 mA/V (0.046 to 0.074 mA/V on the extracted core).

Swing lost to the quiet node
   With 10 pF on the quiet node, the step from code 0 to 15 took the switch gates' charge from it and left it 21 mV low for microseconds, so the bank's switches ran with less drive and the swing at ss_hot with 70% Q fell from 0.559 to 0.527 V (osc bench, schematic). The node now has 30 pF behind 70 kOhm, with the same time constant and about the same leakage drop, and the dip is 7 mV (0.547 V).

Model bench lines split by ngspice's notes
   When the model bench began to run its vdd run beside the others, it sent ngspice's stdout and stderr to one file to read each run's own CPU time. ngspice writes its gmin-stepping notes to stderr unbuffered and its printed values to stdout in blocks, so a note landed inside "noise_phase6 = ..." and the bench failed at ss_hot with no value for that line. stdout and stderr now go to separate files, which are joined after the run, and a test with a stand-in ngspice holds the case.

