orpin settle: Iz against Ix after 100 uA steps of the sense-FET, code 32
* ============================================================================
* settle.sp  Iz settling after +100 and -100 uA steps at X
* ============================================================================
.include spice/orpin_analog.spice

* supplies
vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}

* Y drive, and the sense-FET as a Norton source from a node held at Y
* The source steps to +100 uA at 1 us, back to 0 at 2.5 us and to -100 uA
* at 4 us. Each level is held 1.5 us so that every edge starts settled.
vy      yset 0 1.8
ry      yset y 1k
vswitch yhold 0 1.8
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
save x i(vix) i(vzmeas)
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

if measured = 4
  let settle_ua = worst_100
  let settle_200_ua = worst_200
  print settle_ua
  print settle_200_ua
end
.endc
.end
