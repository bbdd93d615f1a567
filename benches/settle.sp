orpin settle: Iz against Ix after 100 uA steps of the sense-FET, code 32
* ============================================================================
* settle.sp  Iz settling after sense-FET steps and switch edges
* ============================================================================
.include spice/orpin_analog.spice

* supplies
vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}

* Y drive, and the sense-FET as a Norton source from a node held at Y
* The source steps to +100 uA at 1 us, back to 0 at 2.5 us and to -100 uA
* at 4 us. Each level is held 1.5 us so that every edge starts settled.
* With yedge set, the switch's drain rises by that much in 5 ns at each of
* those edges and falls back at 2.5 us, as at the switch's turn-on.
.param yedge = 0
vedge   edge 0 pwl(0 0 1u 0 1.005u {yedge} 2.5u {yedge} 2.505u 0 4u 0 4.005u {yedge})
vy      yset edge 1.8
ry      yset y 1k
vswitch yhold edge 1.8
rsense  x yhold 20k
vix     x ix 0
isense  ix yhold pwl(0 0 1u 0 1.001u 100u 2.5u 100u 2.501u 0 4u 0 4.001u -100u)
cx      x 0 1p

* Z load
vzmeas z zload 0
rz     zload zref 2k
cz     zload zref 1p
vzref  zref 0 2.5

* code 32, run mode
.include benches/run_mode.spice

.control
save x yhold i(vix) i(vzmeas)
let worst_100 = 0
let worst_200 = 0
let measured = 0
foreach yvolts 1.8 2.4
  alter vy dc=$yvolts
  alter vswitch dc=$yvolts
  tran 0.5n 5.5u 0 1n

  * Iz - Ix at 100 and 200 ns after the start of each edge
  let error_ua = (i(vzmeas) - i(vix)) * 1e6
  foreach edge 1u 4u
    * meas leaves a vector unchanged when it fails, so each starts at a
    * value that no current can reach
    let at_100 = 1e30
    let at_200 = 1e30
    meas tran at_100 find error_ua at={$edge + 100n}
    meas tran at_200 find error_ua at={$edge + 200n}
    if abs(at_100) < 1e29 and abs(at_200) < 1e29
      let measured = measured + 1
      echo "Y $yvolts V, edge at $edge s, Iz - Ix $&at_100 uA after 100 ns and $&at_200 uA after 200 ns"
      if abs(at_100) > worst_100
        let worst_100 = abs(at_100)
      end
      if abs(at_200) > worst_200
        let worst_200 = abs(at_200)
      end
    end
  end
  destroy all
end

* switch turn-on, Y from 1.8 to 2.4 V with each step
alter vy dc=1.8
alter vswitch dc=1.8
alterparam yedge=0.6
reset
tran 0.5n 5.5u 0 1n
let error_ua   = (i(vzmeas) - i(vix)) * 1e6
let norton_ua  = (v(yhold) - v(x)) / 20k * 1e6
let charge_ua  = 1p * deriv(v(x)) * 1e6
let turnon_100 = 0
let turnon_200 = 0
foreach edge 1u 4u
  let at_100 = 1e30
  let at_200 = 1e30
  let resistor_100 = 1e30
  let cap_100 = 1e30
  meas tran at_100 find error_ua at={$edge + 100n}
  meas tran at_200 find error_ua at={$edge + 200n}
  meas tran resistor_100 find norton_ua at={$edge + 100n}
  meas tran cap_100 find charge_ua at={$edge + 100n}
  if abs(at_100) < 1e29 and abs(at_200) < 1e29 and abs(resistor_100) < 1e29 and abs(cap_100) < 1e29
    let measured = measured + 1
    echo "turn-on at $edge s, Iz - Ix $&at_100 uA after 100 ns and $&at_200 uA after 200 ns, (Y - X)/20k $&resistor_100 uA and 1 pF dX/dt $&cap_100 uA after 100 ns"
    if abs(at_100) > turnon_100
      let turnon_100 = abs(at_100)
    end
    if abs(at_200) > turnon_200
      let turnon_200 = abs(at_200)
    end
  end
end

* X's slew on the rising and falling switch edges, 10 to 90 %
meas tran x_rise_10 when v(x)=1.86 rise=1 td=0.9u
meas tran x_rise_90 when v(x)=2.34 rise=1 td=0.9u
meas tran x_fall_90 when v(x)=2.34 fall=1 td=2.4u
meas tran x_fall_10 when v(x)=1.86 fall=1 td=2.4u
let slew_rise_vus = 0.48 / (x_rise_90 - x_rise_10) * 1e-6
let slew_fall_vus = 0.48 / (x_fall_10 - x_fall_90) * 1e-6

if measured = 6
  let settle_ua = worst_100
  let settle_200_ua = worst_200
  let turnon_ua = turnon_100
  let turnon_200_ua = turnon_200
  print settle_ua
  print settle_200_ua
  print turnon_ua
  print turnon_200_ua
  print slew_rise_vus
  print slew_fall_vus
end
.endc
.end
