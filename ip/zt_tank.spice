* one bank unit, about 36 fF per side switched
.subckt zt_tank_unit outp outn band node_p node_n vss
xcap_p outp node_p cap_cmim w=5.2u l=5.2u                $ 41 fF, bottom plate on the switch side
xcap_n outn node_n cap_cmim w=5.2u l=5.2u                $ same
xswitch node_p band node_n vss sg13_lv_nmos w=8u l=0.13u ng=4   $ 170 ohm on at 0.85 V of gate drive, unit q about 19 at 2.5 GHz
.ends zt_tank_unit

* off-node bias and switch gate drive, both on vreg
* switch gates driven from vdd moved the on-resistance, and the frequency, by 5 MHz/V of supply
.subckt zt_tank_bias band bias drive vreg vss
xpmos bias band vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1     $ charges the off plates through their resistors
xnmos bias band vss vss sg13_lv_nmos w=4u l=0.13u ng=2       $ sinks sixteen plates within 1 ns when bit 3 turns on
xdrive_p drive bias vreg vreg sg13_lv_pmos w=4u l=0.13u ng=2 $ bit 3 has about 130 fF of switch and pull-down gates
xdrive_n drive bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ same
.ends zt_tank_bias

.subckt zt_bank outp outn band0 band1 band2 band3 vreg vss

* bank bias
xbias0 band0 bias0 drive0 vreg vss zt_tank_bias
xbias1 band1 bias1 drive1 vreg vss zt_tank_bias
xbias2 band2 bias2 drive2 vreg vss zt_tank_bias
xbias3 band3 bias3 drive3 vreg vss zt_tank_bias

* bank, bit k has 2^k units sharing its plate nodes
xunit0 outp outn drive0 plate_p0 plate_n0 vss zt_tank_unit
xunit1a outp outn drive1 plate_p1 plate_n1 vss zt_tank_unit
xunit1b outp outn drive1 plate_p1 plate_n1 vss zt_tank_unit
xunit2a outp outn drive2 plate_p2 plate_n2 vss zt_tank_unit
xunit2b outp outn drive2 plate_p2 plate_n2 vss zt_tank_unit
xunit2c outp outn drive2 plate_p2 plate_n2 vss zt_tank_unit
xunit2d outp outn drive2 plate_p2 plate_n2 vss zt_tank_unit
xunit3a outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3b outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3c outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3d outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3e outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3f outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3g outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit
xunit3h outp outn drive3 plate_p3 plate_n3 vss zt_tank_unit

* plate pull-down and bias, one set per bit scaled with its units
* the pull-downs return to the bias node, not ground, so their drain-source
* stays inside 1.5 V when off; the n plates follow through the closed switches
xpull0 plate_p0 drive0 bias0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pulls the plates down within 0.5 ns
xpull1 plate_p1 drive1 bias1 vss sg13_lv_nmos w=1u l=0.13u ng=2 $ same per unit
xpull2 plate_p2 drive2 bias2 vss sg13_lv_nmos w=2u l=0.13u ng=4 $ same per unit
xpull3 plate_p3 drive3 bias3 vss sg13_lv_nmos w=4u l=0.13u ng=8 $ same per unit
xbias_p0 plate_p0 bias0 vss rhigh w=0.5u l=17u b=0         $ 50 kOhm per unit, 2.5 ns recovery; the loss only lowers q at the top codes
xbias_n0 plate_n0 bias0 vss rhigh w=0.5u l=17u b=0         $ same
xbias_p1 plate_p1 bias1 vss rhigh w=1u l=17u b=0           $ 25 kOhm, same per unit
xbias_n1 plate_n1 bias1 vss rhigh w=1u l=17u b=0           $ same
xbias_p2 plate_p2 bias2 vss rhigh w=2u l=17u b=0           $ 12.5 kOhm, same per unit
xbias_n2 plate_n2 bias2 vss rhigh w=2u l=17u b=0           $ same
xbias_p3 plate_p3 bias3 vss rhigh w=4u l=17u b=0           $ 6.3 kOhm, same per unit
xbias_n3 plate_n3 bias3 vss rhigh w=4u l=17u b=0           $ same

.ends zt_bank

.subckt zt_tank outp outn band0 band1 band2 band3 vctrl vreg vss

xbank outp outn band0 band1 band2 band3 vreg vss zt_bank

* varactor pair, ac coupled with the gates at ground and the well at vctrl
xcouple_p gate_p outp cap_cmim w=44u l=44u                $ 2.9 pF, ten times the varactor at its largest
xcouple_n gate_n outn cap_cmim w=44u l=44u                $ same
xvaractor gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10   $ 300 to 200 fF per gate over vctrl 0.2 to 1.0 V
* the gates follow the 0.85 V step of the tank nodes at regulator start-up, so their
* bias must settle well inside the 340 ns from en to the first trial: 30 kOhm gives
* about 100 ns, for a Q loss near 2.5%
xgate_p gate_p vss vss rhigh w=0.5u l=11u b=0             $ 30 kOhm
xgate_n gate_n vss vss rhigh w=0.5u l=11u b=0             $ same

* fixed capacitance, per side at code 0 and vctrl 0.6 V, typical:
*   pair and core wiring 263 fF, spiral 40 fF, buffer 3 fF,
*   coupled varactor 230 fF, off bank 76 fF, bus and plates 25 fF,
*   this pair of caps 342 fF, 980 fF in all for 2.84 GHz at the top band.
* the two caps are laid opposite ways so the bottom plates balance
xfixed_a outp outn cap_cmim w=7.5u l=7.5u                   $ 86 fF across, 171 fF per side
xfixed_b outn outp cap_cmim w=7.5u l=7.5u                   $ same

.ends zt_tank
