.subckt two_finger d g s b
xpair d g s b sg13_lv_nmos w=2u l=0.13u ng=2
.ends two_finger
