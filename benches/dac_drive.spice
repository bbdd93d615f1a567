* ============================================================================
* dac_drive.spice  orpin_dac with its bias, code bits and run-mode drive
* ============================================================================

* supplies
vsupply vdd  0 {vdd}
vlogic  vddl 0 {vddl}

* blocks
xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias
xdac    zi d5 d4 d3 d2 d1 d0 calh calhb vdd vddl 0 ndac pdac pcas orpin_dac

* code bits through 1 kOhm
vbit5   bit5 0 0
vbit4   bit4 0 0
vbit3   bit3 0 0
vbit2   bit2 0 0
vbit1   bit1 0 0
vbit0   bit0 0 0
rbit5   bit5 d5 1k
rbit4   bit4 d4 1k
rbit3   bit3 d3 1k
rbit2   bit2 d2 1k
rbit1   bit1 d1 1k
rbit0   bit0 d0 1k

* run mode
vcalh   calh  0 0
vcalhb  calhb 0 {vdd}
