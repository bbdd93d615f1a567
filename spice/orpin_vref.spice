* ============================================================================
* orpin_vref.spice  1.0 V reference divider on vddl
* ============================================================================
.subckt orpin_vref vref vddl vss

* upper leg, four units
xr1 vddl   upper1 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ 5.4 kOhm units, 12 kOhm Thevenin with nine
xr2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit
xr3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit
xr4 upper3 vref   vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit

* lower leg, five units
xr5 vref   lower1 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit, 5 of 9 gives vddl/1.8
xr6 lower1 lower2 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit
xr7 lower2 lower3 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit
xr8 lower3 lower4 vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit
xr9 lower4 vss    vss sky130_fd_pr__res_high_po w=1 l=15.5 $ unit

* kickback reservoir
* The comparator's input pair kicks both of its gates at each clock edge. A
* capacitor on vref equal to CAP makes the two kicks alike, so they cancel.
xc1 vref   vss        sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ half of 4 pF, as CAP
xc2 vref   vss        sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ half of 4 pF

* wire loads, estimated
cw_upper1 upper1 vss 2f
cw_upper2 upper2 vss 2f
cw_upper3 upper3 vss 2f
cw_lower1 lower1 vss 2f
cw_lower2 lower2 vss 2f
cw_lower3 lower3 vss 2f
cw_lower4 lower4 vss 2f
.ends
