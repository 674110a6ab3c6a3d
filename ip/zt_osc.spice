* one bank unit, about 39 fF per side switched, with its own plate bias so
* that no plate node runs across the array
.subckt zt_tank_unit outp outn drive bias plate_p plate_n vss
xcap_p outp plate_p cap_cmim w=5.2u l=5.6u                 $ 44 fF, bottom plate on the switch side
xcap_n outn plate_n cap_cmim w=5.2u l=5.6u                 $ same
xswitch plate_p drive plate_n vss sg13_lv_nmos w=8u l=0.13u ng=4   $ 170 ohm on at 0.85 V of gate drive, unit q about 19 at 2.5 GHz
* the pull-down returns to the bias node, not ground, so its drain-source
* stays inside 1.5 V when off; the n plate follows through the closed switch
xpull plate_p drive bias vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ pulls the plates down within 0.5 ns
xbias_p plate_p bias vss rhigh w=0.5u l=17u b=0            $ 50 kOhm, 2.5 ns recovery; the loss only lowers q at the top codes
xbias_n plate_n bias vss rhigh w=0.5u l=17u b=0            $ same
.ends zt_tank_unit

* off-node bias on vreg, switch gate drive on the filtered quiet node
* switch gates driven from vdd moved the on-resistance, and the frequency, by 5 MHz/V of supply,
* and from vreg by about 100 MHz/V of vreg at 1 MHz
.subckt zt_tank_bias band bias drive vreg quiet vss
xpmos bias band vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1     $ charges the off plates through their resistors
xnmos bias band vss vss sg13_lv_nmos w=4u l=0.13u ng=2       $ sinks sixteen plates within 1 ns when bit 3 turns on
xdrive_p drive bias quiet quiet sg13_lv_pmos w=4u l=0.13u ng=2 $ bit 3 has about 130 fF of switch and pull-down gates
xdrive_n drive bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ same
.ends zt_tank_bias

.subckt zt_osc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref vss

* enable inverters on vreg, 1.2 V inputs leave their pmos off
xen_p en_b en vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1       $ logic only
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ logic only
xcore_p core_b en_core vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1   $ drives the dummy gate and the steering inverter
xcore_n core_b en_core vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ same

* reference, one unit of the tail, fed by zt_bias
xref_diode iref iref vss vss sg13_lv_nmos w=80u l=1u ng=10   $ weak inversion near 0.3 V, so the tail keeps its headroom

* tail filter
* 500 kOhm against 40 pF puts the resistor's noise at 0.7 nV/sqrt(Hz) on the tail gate at
* 1 MHz and takes zt_bias's noise down 40 dB there; every leakage onto tail_gate drops
* across the resistor, so the switch and the pull-down below are held where they leak nothing
xfilter_res iref tail_gate vss rhigh w=0.5u l=20.5u b=7          $ 500 kOhm, 7 bends
xfilter_cap vss tail_gate vss vss sg13_lv_nmos w=320u l=13u ng=32   $ thin oxide in inversion, about 40 pF in 4200 um2
xtail_off tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=1u ng=1   $ holds the tail off while en is low, long for low leakage

* charge path: iref alone would charge the filter in about 150 ns, so a copy of four
* times iref into four reference units holds the filter at the reference's level until en_core
* the copy runs in operation too, so the open switch sees no voltage and leaks nothing,
* and en_core steps no load on vreg
xcopy_sink copy_gate iref vss vss sg13_lv_nmos w=320u l=1u ng=40      $ four units, 0.4 mA
xcopy_diode copy_gate copy_gate vreg vreg sg13_lv_pmos w=320u l=1u ng=40   $ long for a close copy, wide so the sink keeps 0.25 V of drain at ss_cold
xcopy_source charge copy_gate vreg vreg sg13_lv_pmos w=320u l=1u ng=40     $ matched to xcopy_diode
xcharge_diode charge charge vss vss sg13_lv_nmos w=320u l=1u ng=40    $ four units at the reference's density, so charge sits at its level
* the switch sits at 0.3 to 0.37 V, where a gate at vreg leaves it off at ss_cold, so its
* gate comes from an inverter of en_core supplied from en itself: 1.2 V in the bias
* phase, ground in operation and while en is low, and never vdd while the core runs
xcharge_on_p charge_on en_core en en sg13_lv_pmos w=1u l=0.13u ng=1     $ logic only, its well on en
xcharge_on_n charge_on en_core vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ logic only
xcharge_switch charge charge_on tail_gate vss sg13_lv_nmos w=20u l=0.13u ng=4   $ carries no current once charged, 0.85 V of drive settles 40 pF within the bias phase

* tail, 16 units of the reference device, four times the earlier area for its flicker noise
xtail tail tail_gate vss vss sg13_lv_nmos w=1280u l=1u ng=160   $ saturated down to 0.1 V

* quiet supply for the steering gate and the bank's switch drive
* a steering gate on vreg moved the tail's drain through the switch's on-resistance, about
* 1 mA/V of tail current at 1 MHz. The capacitor's gate leakage drops up to 20 mV across the
* resistor, and a change of code takes its switch gates' charge from the node
xquiet_res vreg quiet vss rhigh w=0.5u l=23u b=0                 $ about 70 kOhm, 2 us with the capacitor
xquiet_cap vss quiet vss vss sg13_lv_nmos w=300u l=10u ng=30     $ thin oxide, about 30 pF, so code 0 to 15 dips it 7 mV
xquiet_on quiet steer_gate vreg vreg sg13_lv_pmos w=4u l=0.13u ng=2   $ bypass while the core is off

* steering between the pair and the dummy branch
* the steering gate is driven from the quiet node, never vdd: driven from vdd its drop moved
* the common source with the supply, 11 MHz over 1.08 to 1.32 V at ss_cold
xsteer_p steer_gate core_b quiet quiet sg13_lv_pmos w=4u l=0.13u ng=2   $ charges the steering gate within 0.3 ns, well on quiet too
xsteer_n steer_gate core_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1     $ same
xsteer tail steer_gate source vss sg13_lv_nmos w=60u l=0.13u ng=30  $ twice the width it had with its gate at vdd
xdummy vreg core_b tail vss sg13_lv_nmos w=40u l=0.13u ng=20     $ keeps the tail drain near its running level with the tail at 1.4 mA in the bias phase

* cross-coupled pair
xpair_p outp outn source vss sg13_lv_nmos w=96u l=0.13u ng=48   $ near weak inversion for gm at the small tail current
xpair_n outn outp source vss sg13_lv_nmos w=96u l=0.13u ng=48   $ same

* bank bias
xbias0 band0 bias0 drive0 vreg quiet vss zt_tank_bias
xbias1 band1 bias1 drive1 vreg quiet vss zt_tank_bias
xbias2 band2 bias2 drive2 vreg quiet vss zt_tank_bias
xbias3 band3 bias3 drive3 vreg quiet vss zt_tank_bias

* bank, bit k has 2^k units on one gate drive and one bias node
xunit0 outp outn drive0 bias0 plate_p0 plate_n0 vss zt_tank_unit
xunit1a outp outn drive1 bias1 plate_p1a plate_n1a vss zt_tank_unit
xunit1b outp outn drive1 bias1 plate_p1b plate_n1b vss zt_tank_unit
xunit2a outp outn drive2 bias2 plate_p2a plate_n2a vss zt_tank_unit
xunit2b outp outn drive2 bias2 plate_p2b plate_n2b vss zt_tank_unit
xunit2c outp outn drive2 bias2 plate_p2c plate_n2c vss zt_tank_unit
xunit2d outp outn drive2 bias2 plate_p2d plate_n2d vss zt_tank_unit
xunit3a outp outn drive3 bias3 plate_p3a plate_n3a vss zt_tank_unit
xunit3b outp outn drive3 bias3 plate_p3b plate_n3b vss zt_tank_unit
xunit3c outp outn drive3 bias3 plate_p3c plate_n3c vss zt_tank_unit
xunit3d outp outn drive3 bias3 plate_p3d plate_n3d vss zt_tank_unit
xunit3e outp outn drive3 bias3 plate_p3e plate_n3e vss zt_tank_unit
xunit3f outp outn drive3 bias3 plate_p3f plate_n3f vss zt_tank_unit
xunit3g outp outn drive3 bias3 plate_p3g plate_n3g vss zt_tank_unit
xunit3h outp outn drive3 bias3 plate_p3h plate_n3h vss zt_tank_unit

* varactor pair, ac coupled with the gates at ground and the well at vctrl
xcouple_p gate_p outp cap_cmim w=44u l=44u                $ 2.9 pF, ten times the varactor at its largest
xcouple_n gate_n outn cap_cmim w=44u l=44u                $ same
xvaractor gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10   $ 300 to 200 fF per gate over vctrl 0.2 to 1.0 V
* the gates follow the 0.85 V step of the tank nodes at regulator start-up, so their
* bias must settle well inside the 340 ns from en to the first trial: 30 kOhm gives
* about 100 ns, for a Q loss near 2.5%
xgate_p gate_p vss vss rhigh w=0.5u l=11u b=0             $ 30 kOhm
xgate_n gate_n vss vss rhigh w=0.5u l=11u b=0             $ same

* trim, per side at code 0 and vctrl 0.6 V: 100 fF centres the bands on the extracted core
* the two caps are laid opposite ways so the bottom plates balance
xfixed_a outp outn cap_cmim w=4u l=4u                       $ 25 fF across, 50 fF per side
xfixed_b outn outp cap_cmim w=4u l=4u                       $ same

.ends zt_osc
