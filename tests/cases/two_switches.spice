.subckt unit p g n b
xswitch p g n b sg13_lv_nmos w=4u l=0.13u ng=2
.ends unit
.subckt two_switches p g n b
xa p g n b unit
xb p g n b unit
.ends two_switches
