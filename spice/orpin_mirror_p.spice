* ============================================================================
* orpin_mirror_p.spice  Wide-swing PMOS cascode mirror, 1:1
* ============================================================================
.subckt orpin_mirror_p in out vdd pcas pcas2

* mirror pair
xm1 s1  in   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=1 ad=100 as=100 pd=401 ps=401 $ 0.2 V overdrive at 120 uA, 0.3% ratio sigma
xm2 s2  in   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=1 ad=100 as=100 pd=401 ps=401 $ matched to xm1

* cascodes
xm3 in  pcas s1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=1 ad=100 as=100 pd=401 ps=401 $ short, so that its overdrive fits under pcas
xm4 s4  pcas s2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=1 ad=100 as=100 pd=401 ps=401 $ matched to xm3; l=2 is avoided, its model bin loses 10% to impact ionisation

* output stack
* xm4 alone would hold 4 V from s2 to ZI at calibration (ZI = 1.0 V, VDD = 5.5 V)
* and lose 0.016 uA to impact ionisation at ff_cold, which r_z cannot afford.
* xm5 takes all but 0.5 to 1.1 V of that.
xm5 out pcas2 s4  vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=1 ad=200 as=200 pd=801 ps=801 $ wide, so that Z reaches 2.7 V at 120 uA and 4.5 V

.ends orpin_mirror_p
