orpin model: DAC currents into ZI for the bit weights, the carry and the half unit
* ============================================================================
* dac.sp  DAC bit weights, code-32 residue and half unit
* ============================================================================
.csparam vdd_corner  = {vdd}
.csparam vddl_corner = {vddl}

* supplies and bias
vsupply vdd  0 {vdd}
vlogic  vddl 0 {vddl}
xbias   vdd vddl 0 nbias pbias ncas pcas pcas2 ndac pdac good orpin_bias
xdac    zi d5 d4 d3 d2 d1 d0 calh calhb vdd vddl 0 ndac pdac pcas orpin_dac

* ZI held at the run-mode level
vzi     zi 0 2.5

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

.control
let high = vddl_corner
let rail = vdd_corner
echo "* code mode current_a" > dac.txt

* run mode: code 0, each bit alone, the carry pair and full scale
foreach code 0 1 2 4 8 16 32 31 63
  let bits = $code
  let bit = 5
  while bit ge 0
    let weight = 2^bit
    if bits ge weight
      alter vbit{$&bit} dc = $&high
      let bits = bits - weight
    else
      alter vbit{$&bit} dc = 0
    end
    let bit = bit - 1
  end
  op
  echo "$code run $&i(vzi)" >> dac.txt
  destroy
end

* calibration at code 32, half unit off and on
alter vbit5 dc = $&high
alter vbit4 dc = 0
alter vbit3 dc = 0
alter vbit2 dc = 0
alter vbit1 dc = 0
alter vbit0 dc = 0
alter vzi   dc = 1.0
op
echo "32 cal $&i(vzi)" >> dac.txt
destroy
alter vcalh  dc = $&rail
alter vcalhb dc = 0
op
echo "32 half $&i(vzi)" >> dac.txt
destroy
.endc
.end
