* ============================================================================
* orpin_mirror_n.spice  Wide-swing NMOS cascode mirror, 1:1
* ============================================================================
.subckt orpin_mirror_n in out vss ncas

* mirror pair
xm1 s1  in   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=4 nf=1 ad=120 as=120 pd=481 ps=481 $ 0.2 V overdrive at 120 uA; long, for r_z at ff_hot
xm2 s2  in   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=4 nf=1 ad=120 as=120 pd=481 ps=481 $ matched to xm1

* cascodes
xm3 in  ncas s1  vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 nf=1 ad=120 as=120 pd=481 ps=481 $ l=1 gives a cascode gain of only 18 at ff_hot
xm4 out ncas s2  vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 nf=1 ad=120 as=120 pd=481 ps=481 $ matched to xm3

.ends orpin_mirror_n
