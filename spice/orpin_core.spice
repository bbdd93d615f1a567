* ============================================================================
* orpin_core.spice  Conveyor core, op-amp and both supply mirrors
* ============================================================================
.subckt orpin_core y x xfb zi vdd vss nbias pbias ncas pcas pcas2

xopamp y xfb x sup_hi sup_lo vdd vss nbias pbias pcas2 orpin_opamp
xtop   sup_hi zi vdd pcas pcas2 orpin_mirror_p
xbot   sup_lo zi vss ncas orpin_mirror_n

.ends orpin_core
