orpin rz: output resistance at Z in run mode, code 32
* ============================================================================
* rz.sp  Output resistance at Z with Z forced from 1.0 to 2.5 V
* ============================================================================
.include spice/orpin_analog.spice

* supplies
vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}

* Y drive, and the sense-FET as a Norton source at zero current
vy      yset 0 2.1
ry      yset y 1k
vswitch yhold 0 2.1
rsense  x yhold 20k
isense  x yhold 0
cx      x 0 1p

* Z forced in place of its load
vzforce z 0 2.5

* code 32, run mode
.include benches/run_mode.spice

.control
* current from the forcing source into Z, at the run-mode level and at the
* calibration level, so z_shift_ua is the current out of Z at 2.5 V less that
* at 1.0 V
op
set iz_run = "$&i(vzforce)"
alter vzforce dc=1.0
op
set iz_cal = "$&i(vzforce)"

* ngspice keeps a vector only in its own plot, so both are carried as text
let iz_run = -$iz_run
let iz_cal = -$iz_cal
let z_shift_ua = (iz_cal - iz_run) * 1e6
print z_shift_ua
let rz_mohm = 1.5 / abs(iz_cal - iz_run) / 1e6
print rz_mohm

* trimmed current at Z as VDD moves over its range after calibration
alter vzforce dc=2.5
alter vdd dc=4.5
op
set iz_low = "$&i(vzforce)"
alter vdd dc=5.5
op
set iz_high = "$&i(vzforce)"
let supply_shift_ua = ($iz_low - $iz_high) * 1e6
print supply_shift_ua
.endc
.end
