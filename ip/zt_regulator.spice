.subckt zt_regulator vdd vref en vreg vss

* pass device
xpass vreg gate vdd vdd sg13_lv_pmos w=750u l=0.16u ng=75 $ carries 3 mA with 0.23 V across it at ss_cold, and l above minimum raises ro for line regulation

* error amplifier
xin_fb mirror fb_gate tail vss sg13_lv_nmos w=10u l=2u ng=2 $ long channel for its low threshold, which leaves the tail 0.2 V at ss_cold with vref at 0.6 V
xin_ref gate vref tail vss sg13_lv_nmos w=10u l=2u ng=2 $ matched to xin_fb
xload_fb mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ wide enough for weak inversion, so the mirror node stays 0.3 V above the tail at ss_hot
xload_ref gate mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ matched to xload_fb
xtail tail bias vss vss sg13_lv_nmos w=14u l=2u ng=7 $ seven copies of the reference device, 32 uA typical

* bias, fed from vreg so the tail ignores supply ripple and stops while en is low
xrbias vreg bias vss rppd w=0.5u l=24u b=7 $ about 100 kOhm sets 4.5 uA
xbias bias bias vss vss sg13_lv_nmos w=2u l=2u ng=1 $ reference device of the tail mirror

* divider
xr_top vreg fb vss rppd w=1u l=19.95u b=4 $ five legs, a little under 5/12 of the lower leg with its bends, so that vreg sits at 17/12 of vref with the amplifier's offset at about 9 uA
xr_bottom fb vss vss rppd w=1u l=20u b=11 $ twelve 20 um legs, one device keeps the model count low in long runs
xr_probe fb fb_gate vss rppd w=1u l=4u $ series point for loop-gain injection, carries no dc current

* compensation and decoupling
xcc gate vdd cap_cmim w=35u l=35u $ 1.8 pF dominant pole at the pass gate
xcdec vreg vss cap_cmim w=42u l=42u $ 2.6 pF, because the core now loads vreg as a current source and 9.6 pF left 49 deg at ff_cold
xcff fb vreg cap_cmim w=16u l=16u $ 0.39 pF across the upper divider, a zero near 15 MHz for the margin at ff_cold

* off state
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds the pass gate at vdd while en is low

* start-up pull-down
xsu_pullup kick vss en vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ a few uA from en, none while en is low
xsu_sense kick vreg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ releases the pull-down once vreg passes about 0.6 V
xsu_pull gate kick vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ takes the pass gate through its dead zone within 6 ns

.ends zt_regulator
