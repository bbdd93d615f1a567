* ============================================================================
* bias_loads.spice  Gates that orpin_bias drives in the whole circuit
* ============================================================================
.subckt bias_loads vdd nbias pbias ncas pcas pcas2 ndac pdac good
cnbias  nbias 0   2p
cpbias  pbias vdd 3p
cncas   ncas  0   3p
cpcas   pcas  vdd 3p
cpcas2  pcas2 vdd 2p
cndac   ndac  0   15p
cpdac   pdac  vdd 1p
cgood   good  0   10f
.ends bias_loads
