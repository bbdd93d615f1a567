* ============================================================================
* orpin_mirror_p.spice  Wide-swing PMOS cascode mirror, 1:1
* ============================================================================
.subckt orpin_mirror_p in out vdd pcas

* mirror pair
xm1 s1  in   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=1 ad=100 as=100 pd=401 ps=401 $ 0.2 V overdrive at 120 uA, 0.3% ratio sigma
xm2 s2  in   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=1 ad=100 as=100 pd=401 ps=401 $ matched to xm1

* cascodes
xm3 in  pcas s1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=1 ad=100 as=100 pd=401 ps=401 $ short, so that its overdrive fits under pcas
xm4 out pcas s2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=1 ad=100 as=100 pd=401 ps=401 $ matched to xm3

* wire loads, estimated
cw_in  in  vdd 10f
cw_s1  s1  vdd 5f
cw_s2  s2  vdd 5f
.ends orpin_mirror_p
