* ============================================================================
* orpin_level_shifter.spice  Cross-coupled 1.8 to 5 V level shifter
* ============================================================================
.subckt orpin_level_shifter in out outb vddl vdd vss

* input inverter on vddl
xm1  inb    in     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ drives one pull-down gate
xm2  inb    in     vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 nf=1 ad=1.5  as=1.5  pd=7    ps=7    $ 0.5 V overdrive at 1.71 V, cold

* pull-downs
xm3  latchb in     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 nf=1 ad=3    as=3    pd=13   ps=13   $ overpowers the load with 1.71 V gate drive
xm4  latch  inb    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 nf=1 ad=3    as=3    pd=13   ps=13   $ matches xm3

* cross-coupled loads
xm5  latchb latch  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, so the pull-downs win
xm6  latch  latchb vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ matches xm5

* output inverters on vdd
xm7  out    latchb vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ three switch gates and the DAC half unit
xm8  out    latchb vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ twice xm7 for the lower hole mobility
xm9  outb   latch  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ as xm7
xm10 outb   latch  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ as xm8

* wire loads, estimated
cw_inb    inb    vss 2f
cw_latchb latchb vss 2f
cw_latch  latch  vss 2f
.ends
