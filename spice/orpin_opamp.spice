* ============================================================================
* orpin_opamp.spice  Two-stage Miller op-amp, push-pull follower output
* ============================================================================
.subckt orpin_opamp inp inm out sup_hi sup_lo vdd vss nbias pbias pcas2

* tail, 40 uA
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA

* input pair
xin1 d1    inm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=1 ad=20 as=20 pd=81 ps=81 $ gm for 25 MHz with cc at ss_hot, low offset
xin2 stage inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=1 ad=20 as=20 pd=81 ps=81 $ matched to xin1

* first-stage load
xload1 d1    d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41 $ 0.2 V overdrive at 20 uA
xload2 stage d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41 $ matched to xload1

* second stage, 40 uA
* xslew1 and xslew2 feed gatep beside the replica string, so xgain sinks 40 uA
* while Iq stays at the 20 uA of xsrc. While X rises xgain is off and all
* 40 uA charge xcc, which doubles the rising slew without raising Iq.
xsrc1  gaten pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA through the replicas
xsrc2  gaten pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA through the replicas
xslew1 gatep pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA into gatep alone
xslew2 gatep pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17 $ pbias unit, 10 uA into gatep alone
xgain gatep stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=20 as=20 pd=81 ps=81 $ twice xload2 at twice its current, no systematic offset

* class-AB bias, replicas of the followers
xrepn gaten gaten mid mid sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 nf=1 ad=30 as=30 pd=121 ps=121 $ equal to xfoln, so Iq equals the 20 uA of xsrc
xrepp gatep gatep mid mid sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=1 ad=80 as=80 pd=321 ps=321 $ equal to xfolp

* output followers
xfoln sup_hi gaten out out sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 nf=1 ad=30 as=30 pd=121 ps=121 $ 0.25 V overdrive at 120 uA; body on source, in deep n-well
xfolp sup_lo gatep out out sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=1 ad=80 as=80 pd=321 ps=321 $ 0.25 V overdrive at 120 uA; body on source

* keep-alive, sup_hi to sup_lo
* Both mirrors carry this current, so it and its noise cancel at ZI. It keeps
* the off-side mirror at 10 uA or more while the other carries 120 uA, so that
* its gate settles within 100 ns. The gate sits on pcas2 and the source on
* sup_hi, both a few diode drops under VDD, so the current does not follow VDD.
* The body is on the source in an n-well of its own, so that impact ionisation
* current also returns to sup_lo.
xkeep sup_lo pcas2 sup_hi sup_hi sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=5 as=5 pd=21 ps=21 $ 0.45 to 0.7 V overdrive holds 16 to 21 uA over the corners

* compensation
xrz1 stage zr vss sky130_fd_pr__res_high_po_1p41 l=11.5 $ about 2.9 kOhm at tt; the pair's zero holds 60 deg at ss_hot and 45 deg at ff_hot, extracted
xrz2 zr    zc vss sky130_fd_pr__res_high_po_1p41 l=11.5 $ second segment, so that the pair fits beside the capacitor
xcc zc gatep sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, 20 V/us each way at ss_cold

.ends orpin_opamp
