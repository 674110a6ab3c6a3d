.subckt zt_core vreg outp outn en en_core vss

* enable inverters on vreg, 1.2 V inputs leave their pmos off
xen_p en_b en vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1       $ logic only
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ logic only
xcore_p core_b en_core vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1   $ drives the dummy gate and the steering inverter
xcore_n core_b en_core vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ same

* reference branch
xref_switch ref_top en_b vreg vreg sg13_lv_pmos w=20u l=0.13u ng=10   $ 10 mV drop, a weaker switch turns corner spread into tail spread
xref_res ref_top reference vss rppd w=1u l=19.5u b=0              $ 5.1 kOhm, about 95 uA typical
xref_diode reference reference vss vss sg13_lv_nmos w=40u l=0.5u ng=10   $ wide, so its low gate voltage leaves the resistor most of vreg

* tail filter
xfilter_res reference tail_gate vss rppd w=1u l=19u b=0          $ 5 kOhm against 1 pF and the tail gate, 13 ns
xfilter_cap tail_gate vss cap_cmim w=26u l=26u                   $ 1 pF
xtail_off tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ holds the tail off while en is low

* tail, 16 units of the reference device
* 1.4 mA typical keeps the pair inside 1.5 V drain to source at ff_cold with
* full q and still starts with margin at ss_hot with 70% q (the stress and swing rows)
xtail tail tail_gate vss vss sg13_lv_nmos w=640u l=0.5u ng=160   $ saturated down to 0.1 V

* steering between the pair and the dummy branch
* the steering gate is driven from vreg, like the dummy's, so vdd never reaches the tail branch:
* driven from vdd its drop moved the common source with the supply, 11 MHz over 1.08 to 1.32 V at ss_cold
xsteer_p steer_gate core_b vreg vreg sg13_lv_pmos w=4u l=0.13u ng=2   $ charges the steering gate within 0.3 ns
xsteer_n steer_gate core_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1     $ same
xsteer tail steer_gate source vss sg13_lv_nmos w=60u l=0.13u ng=30  $ twice the earlier width, since its gate now sits at vreg, not vdd
xdummy vreg core_b tail vss sg13_lv_nmos w=20u l=0.13u ng=10     $ keeps the tail drain near its running level

* cross-coupled pair
xpair_p outp outn source vss sg13_lv_nmos w=96u l=0.13u ng=48   $ near weak inversion for gm at the small tail current
xpair_n outn outp source vss sg13_lv_nmos w=96u l=0.13u ng=48   $ same

.ends zt_core
