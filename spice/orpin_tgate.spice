* ============================================================================
* orpin_tgate.spice  5 V transmission gate
* ============================================================================
.subckt orpin_tgate a b en enb vdd vss
xmn a en  b vss sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=2 as=2 pd=9  ps=9  $ 5 kOhm near 1.0 V, shares the load near 2.2 V
xmp a enb b vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=6 as=6 pd=25 ps=25 $ 870 Ohm worst at 2.2 to 3.2 V, ss_hot
.ends
