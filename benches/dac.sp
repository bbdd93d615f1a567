* orpin_dac steps and output resistance, fed by orpin_bias
* ============================================================================
* dac.sp  DAC steps, span, carry, ZI and supply shift
* ============================================================================
.csparam vdd_corner  = {vdd}
.csparam vddl_corner = {vddl}

.include benches/dac_drive.spice

* ZI held at the calibration level
vzi     zi 0 1.0

.control
let high = vddl_corner
let rail = vdd_corner

* code 0
op
set code0 = "$&i(vzi)"

* code 63
alter vbit5 dc = $&high
alter vbit4 dc = $&high
alter vbit3 dc = $&high
alter vbit2 dc = $&high
alter vbit1 dc = $&high
alter vbit0 dc = $&high
op
set code63 = "$&i(vzi)"

* code 31
alter vbit5 dc = 0
op
set code31 = "$&i(vzi)"

* code 32
alter vbit5 dc = $&high
alter vbit4 dc = 0
alter vbit3 dc = 0
alter vbit2 dc = 0
alter vbit1 dc = 0
alter vbit0 dc = 0
op
set code32 = "$&i(vzi)"

* code 32 with the half unit on
alter vcalh  dc = $&rail
alter vcalhb dc = 0
op
set code32half = "$&i(vzi)"

* code 32 at the run-mode ZI level
alter vcalh  dc = 0
alter vcalhb dc = $&rail
alter vzi    dc = 2.5
op
set code32run = "$&i(vzi)"

* code 32 in run mode at both ends of the supply
alter vsupply dc = 4.5
alter vcalhb  dc = 4.5
op
set code32low = "$&i(vzi)"
alter vsupply dc = 5.5
alter vcalhb  dc = 5.5
op
set code32high = "$&i(vzi)"

* figures in uA, as delivered into ZI
let lsb_ua          = ($code0 - $code63) / 63 * 1e6
let upper           = ($code0 - $code32) * 1e6
let lower           = ($code32 - $code63) * 1e6
let span_ua         = (upper + lower - abs(upper - lower)) / 2
let carry_error_ua  = ($code31 - $code32) * 1e6 - lsb_ua
let zi_shift_ua     = abs($code32run - $code32) * 1e6
let half_ua         = ($code32half - $code32) * 1e6
let half_ratio      = half_ua / lsb_ua
let supply_shift_ua = ($code32high - $code32low) * 1e6
echo "lsb_ua = $&lsb_ua"
echo "span_ua = $&span_ua"
echo "carry_error_ua = $&carry_error_ua"
echo "zi_shift_ua = $&zi_shift_ua"
echo "half_ua = $&half_ua"
echo "half_ratio = $&half_ratio"
echo "supply_shift_ua = $&supply_shift_ua"
.endc
.end
