* the mirror and amplifier run from vdd, not vreg: vref across the sense
* resistor would leave 0.25 V of vreg for the mirror, whose gate then sits near
* 0.26 V at ss_cold, below the 0.3 V tail of an nmos pair at vref
* vreg is left unconnected: the amplifier's tail is biased from one unit of the
* mirror, which keeps iref off vreg, and the start-up pull-down acts whenever
* sense is low with en high, so no state without current can hold
* the master is degenerated rather than cascoded, since at 1.08 V a cascode leaves
* no room above the 0.6 V sense node, and the copy's cascode takes its gate from a
* replica one vsg below sense, so both mirror devices see the same drain voltage
* the mirror is 1:1 so that the sense branch carries all of iref: the master's own
* noise then reaches iref once, not eight times as with the earlier 1:8 mirror
.subckt zt_bias vdd vreg vref en iref vss

* enable
xen_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ logic only
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ logic only
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ holds the mirror off while en is low

* amplifier bias from one mirror unit
xrdeg_bias vdd source_bias vss rppd w=1u l=32u b=2         $ 25 kOhm, 24 times the mirror's degeneration
xmain_bias bias gate source_bias vdd sg13_lv_pmos w=4u l=0.5u ng=1   $ one mirror finger, 4 uA
xbias bias bias vss vss sg13_lv_nmos w=4u l=2u ng=1        $ 1 uA/um, low enough that the tail keeps its saturation at ff 85 C

* amplifier
xtail tail bias vss vss sg13_lv_nmos w=32u l=2u ng=8       $ eight bias units, 32 uA, long so that vdd does not reach the offset through the tail node
xin_sense mirror sense_gate tail vss sg13_lv_nmos w=16u l=1u ng=4   $ near weak inversion for gm, which sets the 1 MHz supply error and the noise
xin_ref gate vref tail vss sg13_lv_nmos w=16u l=1u ng=4    $ matched to xin_sense
xrload_sense vdd load_sense vss rppd w=1u l=12u b=1        $ 6.6 kOhm, 0.1 V like the mirror's, so both drains of the pair sit alike
xrload_ref vdd load_ref vss rppd w=1u l=12u b=1            $ matched to xrload_sense
xload_sense mirror mirror load_sense vdd sg13_lv_pmos w=16u l=0.5u ng=4   $ the mirror's current density
xload_ref gate mirror load_ref vdd sg13_lv_pmos w=16u l=0.5u ng=4   $ matched to xload_sense

* mirror, 1:1
xrdeg_sense vdd source_sense vss rppd w=2u l=8u            $ 1.07 kOhm for 0.1 V, whose noise replaces most of the device's
xrdeg_iref vdd source_iref vss rppd w=2u l=8u              $ matched to xrdeg_sense
xrdeg_threshold vdd source_threshold vss rppd w=1u l=16u b=1   $ eight times xrdeg_sense
xmain_sense sense gate source_sense vdd sg13_lv_pmos w=96u l=0.5u ng=24   $ wide and short for a low vsg, so the gate stays 0.2 V above the amplifier's tail at 1.08 V
xmain_iref drain_iref gate source_iref vdd sg13_lv_pmos w=96u l=0.5u ng=24   $ matched to xmain_sense
xmain_threshold threshold gate source_threshold vdd sg13_lv_pmos w=12u l=0.5u ng=3   $ one eighth of xmain_sense
xcasc_iref iref tap drain_iref drain_iref sg13_lv_pmos w=96u l=0.5u ng=24   $ the mirror's density, well on its source so the body effect cannot move drain_iref with vdd

* cascode gate
xreplica tap tap sense sense sg13_lv_pmos w=0.5u l=0.5u ng=1   $ sized with its sink so drain_iref sits within 10 mV of sense at every corner
xreplica_sink tap bias vss vss sg13_lv_nmos w=1u l=3u ng=1     $ 0.4 to 0.8 uA

* start-up
* the pull-down takes the mirror gate most of the way while the self-biased
* amplifier has no current yet, and lets go once sense passes about 0.3 V
xsu_pullup kick vss en vdd sg13_lv_pmos w=0.5u l=12u ng=1  $ 1 to 3 uA from en, none while en is low
xsu_reset kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsu_sense kick sense vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xsu_pull gate kick vss vss sg13_lv_nmos w=2u l=1u ng=1     $ settles within 91 ns at ss_hot without overshoot
xsu_tap tap kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ keeps the cascode on until the replica's sink has current

* sense resistor, vref across it sets iref
xr_sense1 sense vss vss rppd w=1u l=18.5u b=4                $ four 25.2 kOhm units in parallel, 6.3 kOhm, for a tail that keeps the pair inside 1.5 V at ff_cold
xr_sense2 sense vss vss rppd w=1u l=18.5u b=4
xr_sense3 sense vss vss rppd w=1u l=18.5u b=4
xr_sense4 sense vss vss rppd w=1u l=18.5u b=4
xr_probe sense sense_gate vss rppd w=1u l=4u               $ series point for loop-gain injection, carries no dc current

* copy for the amplitude detector's threshold, vref times the resistor ratio
xr_threshold threshold vss vss rppd w=1u l=18.5u b=9           $ the length of two sense units, 50 kOhm

* compensation, and the mirror gate held to vdd at high frequency
xcomp gate comp cap_cmim w=40u l=40u                       $ 2.4 pF
xr_zero comp vdd vss rppd w=3u l=6u                        $ 540 Ohm, a zero that gives 66 deg at ff_cold with settling under 91 ns

.ends zt_bias
