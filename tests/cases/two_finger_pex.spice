* two fingers of one nmos in the layout of a 2.5D extraction, fingers apart, with a substrate tap
.SUBCKT two_finger d g s b sub!
X$1 b sub! ptap1
X$2 d g s sub! sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=1.9e-13 ps=2.68e-06
+ pd=1.38e-06
X$3 s g d sub! sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=3.4e-13 ps=1.38e-06
+ pd=2.68e-06
Cext_1 b g 0.0005f
Cext_2 d g 0.0342f
Cext_3 sub! d 0.0551f
Cext_4 sub! g 0.1292f
Cext_5 \$I7 g 0.0010f
.ENDS two_finger
