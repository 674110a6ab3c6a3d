* zambra_tank top level: analog blocks, bank drivers and clock loads

.subckt zambra_tank vdd vref vctrl en_reg en_core band0 band1 band2 band3 ck_p ck_n ck_div8 vss

* supply
xregulator vdd vref en_reg_buf vreg vss zt_regulator

* tail reference from vref, on with the regulator
xbias vdd vreg vref en_reg_buf iref vss zt_bias

* tank inductors, centre tap at vreg
xspiral_p vreg outp vss zt_spiral
xspiral_n vreg outn vss zt_spiral

* core, bank and varactors
xosc vreg outp outn band0_buf band1_buf band2_buf band3_buf vctrl en_reg_buf en_core_buf iref vss zt_osc

* clock outputs
xbuffer_p vdd outp ck_p vss zt_buffer
xbuffer_n vdd outn ck_n vss zt_buffer
xload_p ck_p_load ck_p vdd vss sg13g2_inv_4
xload_n ck_n_load ck_n vdd vss sg13g2_inv_4
* 20 fF of output routing on each clock
xwire_p ck_p vss cparasitic c=20f
xwire_n ck_n vss cparasitic c=20f

* divide by 8, held while the core is off
xprescaler vdd ck_p ck_div8 prescaler_rst vss zt_prescaler
xprescaler_rst prescaler_rst en_core_buf vdd vss sg13g2_inv_1

* control drivers from the search logic
xdrive_b0 band0_buf band0 vdd vss sg13g2_buf_2
xdrive_b1 band1_buf band1 vdd vss sg13g2_buf_2
xdrive_b2 band2_buf band2 vdd vss sg13g2_buf_2
xdrive_b3 band3_buf band3 vdd vss sg13g2_buf_2
xdrive_reg en_reg_buf en_reg vdd vss sg13g2_buf_2
xdrive_core en_core_buf en_core vdd vss sg13g2_buf_2

* estimated routing from the drivers to the bank and enables
xwire_b0 band0_buf vss cparasitic c=10f
xwire_b1 band1_buf vss cparasitic c=10f
xwire_b2 band2_buf vss cparasitic c=10f
xwire_b3 band3_buf vss cparasitic c=10f
xwire_div ck_div8 vss cparasitic c=15f

.ends zambra_tank
