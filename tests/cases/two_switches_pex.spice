* four fingers in the layout that the schematic holds as two switches of two fingers each
.SUBCKT two_switches p g n b sub!
X$1 b sub! ptap1
X$2 p g n sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=4e-13 ad=4e-13 ps=4e-06 pd=4e-06
X$3 n g p sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=4e-13 ad=4e-13 ps=4e-06 pd=4e-06
X$4 p g n sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=4e-13 ad=4e-13 ps=4e-06 pd=4e-06
X$5 n g p sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=4e-13 ad=4e-13 ps=4e-06 pd=4e-06
X$6 b b b sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=4e-13 ad=4e-13 ps=4e-06 pd=4e-06
.ENDS two_switches
