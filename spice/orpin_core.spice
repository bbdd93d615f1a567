* ============================================================================
* orpin_core.spice  Conveyor core, op-amp and both supply mirrors
* ============================================================================
.subckt orpin_core y x xfb zi vdd vss nbias pbias ncas pcas pcas2

xopamp y xfb x sup_hi sup_lo vdd vss nbias pbias orpin_opamp
xtop   sup_hi zi vdd pcas pcas2 orpin_mirror_p
xbot   sup_lo zi vss ncas orpin_mirror_n

* keep-alive, sup_hi to sup_lo
* Both mirrors carry this current, so it and its noise cancel at ZI. It keeps
* the off-side mirror at 10 uA or more while the other carries 120 uA, so that
* its gate settles within 100 ns. The gate sits on pcas2 and the source on
* sup_hi, both a few diode drops under VDD, so the current does not follow VDD.
* The body is on the source in an n-well of its own, so that impact ionisation
* current also returns to sup_lo.
xkeep sup_lo pcas2 sup_hi sup_hi sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=5 as=5 pd=21 ps=21 $ 0.45 to 0.7 V overdrive holds 16 to 21 uA over the corners

.ends orpin_core
