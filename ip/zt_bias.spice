* the mirror and amplifier run from vdd, not vreg: vref across the sense
* resistor would leave 0.25 V of vreg for the mirror, whose gate then sits near
* 0.26 V at ss_cold, below the 0.3 V tail of an nmos pair at vref; on vdd the
* mirror gets a cascode, and the cascode and the gate's capacitance to vdd keep
* iref within 0.1% for 100 mV of supply
.subckt zt_bias vdd vreg vref en iref vss

* enable
xen_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ logic only
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ logic only
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ holds the mirror off while en is low

* amplifier bias, fed from vreg so that it ignores vdd and stops with the regulator
xrbias vreg bias_top vss rppd w=0.5u l=24u b=7             $ about 100 kOhm, 4.5 uA
xbias_on bias_top en bias vss sg13_lv_nmos w=1u l=0.13u ng=1   $ opens the branch while en is low
xbias_off bias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ and empties the bias gate
xbias bias bias vss vss sg13_lv_nmos w=2u l=2u ng=1

* amplifier
xtail tail bias vss vss sg13_lv_nmos w=4u l=2u ng=2         $ two bias units, 9 uA, for slew into the 4 pF gate
xin_sense mirror sense_gate tail vss sg13_lv_nmos w=2u l=2u ng=1   $ narrow for a high gate drive, so the output stays 0.3 V above the tail at ss_cold
xin_ref gate vref tail vss sg13_lv_nmos w=2u l=2u ng=1      $ matched to xin_sense
xload_sense mirror mirror vdd vdd sg13_lv_pmos w=3u l=1u ng=1   $ the mirror unit's current density, so both drains sit alike
xload_ref gate mirror vdd vdd sg13_lv_pmos w=3u l=1u ng=1   $ matched to xload_sense

* cascode bias, tracking vdd
xcasc_sink casc bias vss vss sg13_lv_nmos w=2u l=2u ng=1    $ one bias unit
xcasc_diode casc casc vdd vdd sg13_lv_pmos w=1u l=2u ng=1   $ leaves 0.17 to 0.26 V on the mirror and at least 0.23 V on the cascodes over the corners

* mirror, 12 uA a unit
xmain_sense drain_sense gate vdd vdd sg13_lv_pmos w=8u l=1u ng=2   $ 1 um keeps the gate near 0.5 V at ss_cold
xmain_iref drain_iref gate vdd vdd sg13_lv_pmos w=64u l=1u ng=16   $ eight units
xmain_threshold drain_threshold gate vdd vdd sg13_lv_pmos w=8u l=1u ng=2   $ one unit
xcasc_sense sense casc drain_sense vdd sg13_lv_pmos w=8u l=0.5u ng=2
xcasc_iref iref casc drain_iref vdd sg13_lv_pmos w=64u l=0.5u ng=16
xcasc_threshold threshold casc drain_threshold vdd sg13_lv_pmos w=8u l=0.5u ng=2

* start-up
* the amplifier slews the gate down from vdd at its tail current, too slowly for
* the bias phase; this pull-down takes it most of the way and lets go once the
* sense node passes about 0.4 V
xsu_pullup kick vss en vdd sg13_lv_pmos w=0.5u l=12u ng=1  $ 1 to 3 uA from en, none while en is low
xsu_reset kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsu_sense kick sense vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xsu_pull gate kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1   $ weak, a stronger pull overshoots and the amplifier takes longer to pull back

* sense resistor, vref across it sets the unit
xr_sense sense vss vss rppd w=1u l=18u b=9                 $ 49 kOhm, 97 uA of iref at tt
xr_probe sense sense_gate vss rppd w=1u l=4u               $ series point for loop-gain injection, carries no dc current

* copy for the amplitude detector's threshold, vref times the resistor ratio
xr_threshold threshold vss vss rppd w=1u l=18u b=9

* compensation, and the mirror gate held to vdd at high frequency
xcomp gate vdd cap_cmim w=45u l=45u                        $ 3 pF, 65 deg at ff_cold

.ends zt_bias
