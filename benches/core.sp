orpin core: current gain error of the conveyor core alone, ideal bias currents
* ============================================================================
* core.sp  Current gain of the conveyor core with ideal bias
* ============================================================================

* supplies
vdd vdd 0 {vdd}

* bias lines, 10 uA into diode-connected copies of the bias block's references
ipbias  pbias 0     10u
xpbias  pbias pbias vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17
inbias  vdd   nbias 10u
xnbias  nbias nbias 0     0     sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9
incas   vdd   ncas  10u
xncas   ncas  ncas  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1 ad=1 as=1 pd=5 ps=5
ipcas   pcas  0     10u
xpcas   pcas  pcas  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
ipcas2  pcas2 0     10u
xpcas2a pc2m  pc2m  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41
xpcas2b pcas2 pcas2 pc2m  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41

* Y held, Ix drawn out of X, ZI held at 2.5 V
vy  y  0 2.1
ix  x  0 0
vzi zi 0 2.5

xdut y x x zi vdd 0 nbias pbias ncas pcas pcas2 orpin_core

.control
save i(vzi)
let worst = 0
foreach yvolts 1.8 2.4
  alter vy dc=$yvolts
  dc ix -100u 100u 100u
  let iz = i(vzi)
  let plus = 100 * abs((iz[2] - iz[1]) / 100u - 1)
  let minus = 100 * abs((iz[1] - iz[0]) / 100u - 1)
  if plus > worst
    let worst = plus
  end
  if minus > worst
    let worst = minus
  end
end
let gain_error_pct = worst
print gain_error_pct
.endc
.end
