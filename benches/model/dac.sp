orpin model: DAC currents into ZI for the bit weights, the carry and the half unit
* ============================================================================
* dac.sp  DAC bit weights, code-32 residue and half unit
* ============================================================================
.csparam vdd_corner  = {vdd}
.csparam vddl_corner = {vddl}

.include benches/dac_drive.spice

* ZI held at the run-mode level
vzi     zi 0 2.5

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
