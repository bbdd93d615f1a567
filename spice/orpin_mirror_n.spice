* ============================================================================
* orpin_mirror_n.spice  Wide-swing NMOS cascode mirror, 1:1
* ============================================================================
.subckt orpin_mirror_n in out vss ncas

* mirror pair
xm1 s1  in   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=1 ad=60 as=60 pd=241 ps=241 $ 0.2 V overdrive at 120 uA, 0.3% ratio sigma
xm2 s2  in   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=1 ad=60 as=60 pd=241 ps=241 $ matched to xm1

* cascodes
xm3 in  ncas s1  vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=1 ad=60 as=60 pd=241 ps=241 $ short, so that its overdrive fits under ncas
xm4 out ncas s2  vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=1 ad=60 as=60 pd=241 ps=241 $ matched to xm3

* wire loads, estimated
cw_in  in  vss 10f
cw_s1  s1  vss 5f
cw_s2  s2  vss 5f
.ends orpin_mirror_n
