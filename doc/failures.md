# orpin design failures

Each failure below was found in a simulation, and its cause and fix are
given in the order in which it was met. Sections 1.1, 1.2, 2 and 3.1 to
3.6 come from the first cut, on the schematic: a figure before a fix comes
from a `signoff sim` run of that bench on 2026-12-24, not kept, and a
figure after it from the `signoff run` of 2026-12-24 on commit af2bf18.
Later sections name their own runs; from commit af741ff on, every bench
that holds the conveyor core simulates its extracted layout. A figure in
this file is the one of the run it names, and is not updated when a later
change moves it; the README gives the figures of the latest CI run. A
limit still missed is marked open, with each attempt and its figure.

## 1 Conveyor core

### 1.1 Op-amp limit cycle with the followers inside the Miller loop

The top bench at tt showed a 56 MHz oscillation of about 0.8 V peak to peak
at X, both while VDD ramped and after calibration. The Miller capacitor ran
from the output behind the two followers back to the second stage's input,
so the followers and their mirror loads sat inside the Miller loop and added
phase that the loop bench did not see. The loop bench opens the loop at XFB,
outside that inner loop, and gave a healthy margin.

The capacitor was moved to the second stage's own output (gatep, the gate of
the followers), so the inner loop holds only the second stage. Phase margin
is now 70.2 to 77.5 degrees over the corners (loop bench), and the top bench
meets its offset and function rows at every corner. The input resistance rose
from about 0.2 ohm to at most 27 ohm (ac bench, ss_cold), within its limit.

### 1.2 Gmin stepping at every DC point

The class-AB follower pair closes a local loop, and the operating point of
the dc bench converges only through gmin stepping at each point of the sweep.
This is a convergence cost, not a design fault. With 2.5 uA steps the dc
bench took 2 min 41 s at tt (`signoff sim signoff/orpin.toml dc --corner tt`,
2026-12-24). It was left so then; Section 4 gives the later fix, a slow
ramp of Ix.

### 1.3 Output resistance at ZI at the fast corners

With Z forced from 1.0 to 2.5 V in run mode (rz bench, code 32, Ix = 0), Iz
moved by 0.035 uA at ff_cold and 0.033 uA at ff_hot (r_z of 43 and 46 MOhm,
against 50 MOhm). Two causes were found by reading each device's current at
both points. At ff_hot the NMOS cascode (l = 1) had a gain of only 18, so the
bottom mirror moved 0.017 uA. At ff_cold the PMOS cascode held 4 V from s2 to
ZI = 1.0 V and lost 0.016 uA to impact ionisation into its well. Lengthening
the PMOS cascode does not help: at l = 2 the model bin loses 10% of the drain
current at ss_cold, and l = 4 loses more than l = 1. The bottom mirror is now
240/4 with 240/2 cascodes, and the top mirror's output has a second cascode
(xm5, gate on a new bias line pcas2), which leaves 0.5 to 1.1 V on xm4. The
rz bench gave 112 MOhm at ff_hot and 144 MOhm at ff_cold, and at least 300
MOhm at the other corners (`signoff sim signoff/orpin.toml rz`, each corner,
on the schematic core of commit cb859a9). On the extracted core the CI run
on commit 1e1c101 gives 97.4 MOhm at worst (ff_hot).
The price is bandwidth, 15 MHz at ss_hot from 31.7 MHz, for the larger NMOS
mirror gates.

### 1.4 Settling after a 100 uA edge

The settle bench steps the Norton source from 0 to +100 uA and from 0 to
-100 uA with 1 ns edges, in run mode at code 32, and reads Iz - Ix 100 ns
and 200 ns after each edge (design review R24). On the netlist of commit
79f075b it gave 2.73 uA at 100 ns and 0.94 uA at 200 ns at ss_hot, Y = 1.8 V,
on the schematic, and 1.39 uA at tt on the extracted core. At +100 uA the P
follower falls to 3.4 uA at ss_hot (0.74 uA at ss_cold), because the
class-AB stage holds the two followers' gates a fixed step apart. The gate
of the NMOS mirror, two 240/4 um devices, then settles at its
weak-inversion gm.

A keep-alive resistor was put from sup_hi to sup_lo, the two mirror
inputs, in orpin_opamp. Both mirrors carry its current, so it and its noise
cancel at ZI, and the off-side mirror keeps 14 uA or more while the other
carries 120 uA. Three single resistors were tried first on the schematic,
with the results in the following table. The current raises both mirrors'
quiescent current, so r_z and the noise move against it.

| Length | Keep-alive at tt | Settling at ss_hot | r_z at ff_hot | Noise, worst |
|---|---|---|---|---|
| none | 0 | 2.79 uA | 100.1 MOhm | 8.20 nA |
| 345 um | about 8 uA | 0.999 uA | 85.7 MOhm | 8.81 nA |
| 230 um | about 12 uA | 0.588 uA | 79.9 MOhm | |
| 150 um | about 18 uA | 0.247 uA | 71.8 MOhm | 9.48 nA |

The 150 um resistor was kept, drawn as four segments of 37.5 um
(res_high_po_0p35) in the gap above the N follower, so the core's outline
did not grow. It carries 19 uA at tt and 14 to 26 uA over the corners. On
the extracted core the settle bench then gave 0.15, 0.46, 0.25, 0.17 and
0.16 uA at tt, ss_cold, ss_hot, ff_cold and ff_hot, and 0.04 to 0.20 uA at
200 ns. The worst case moved to the -100 uA edge at ss_cold, where 0.17 to
0.20 uA is the static residue at code 32 and the rest is the ncas line: the
NMOS cascodes' gate charge kicks it by 85 mV and it recovers with a time
constant of about 40 ns. It was left, within the row. The other core figures
on the extracted core were r_z 70.5 MOhm at ff_hot, noise 9.45 nA at
ff_hot, bandwidth 19.6 MHz at ss_hot and phase margin 66.2 degrees at
ff_hot, and the supply current at tt rose from 207 to 248 uA in the top
bench. These runs were `signoff sim` of each bench at each corner on the
netlist of commit 4ba4478, and are not kept; the README gives the figures
of the CI run.

The resistor's current is the drop between the two mirror inputs over its
resistance, so it rose by 6.3 uA per volt of VDD at tt, and it cancels at
ZI only as far as the two mirrors match. Over eight fixed-seed samples at
tt (a deck of the rz bench's circuit with the kit's mismatch switch on,
stepping VDD from 4.5 to 5.5 V at code 32 and Ix = 0) the trimmed offset
moved with a sigma of 0.089 uA/V, against 0.012 uA/V with no keep-alive
(design review R32). A cascoded NMOS copy of nbias sinking from sup_hi with
a cascoded PMOS copy of pbias sourcing into sup_lo was tried next: the two
copies differed by 0.3 to 1.2 uA at 20 uA, which left -0.18 to -1.26 uA at
code 32 and 0.88 uA in the settle bench at ss_hot, most of it static. The
keep-alive is now one PMOS (w=10, l=4) from sup_hi to sup_lo in orpin_core,
with its gate on pcas2 and its body on its source in an n-well of its own.
Its VSG is set between two nodes that both hang a few diode drops under
VDD, so VDD drops out, and its 0.45 to 0.7 V of overdrive holds 16 to 21 uA
over the corners at Ix = 0. The spread of the offset's slope fell to
0.011 uA/V on the schematic and 0.012 uA/V extracted, with a mean of
-0.064 uA/V that is there with no keep-alive as well. The settle bench on
the extracted core gave 0.15, 0.46, 0.32, 0.18 and 0.17 uA over the five
corners, r_z 73.6 MOhm and noise 9.30 nA at ff_hot (runs of `signoff sim`
on the netlist of commit 366a604, and decks run by hand with signoff's own
start-up file for the slope, not kept). The model's follower currents come
from orpin_opamp alone, so the model leaves the keep-alive out; it cancels
at ZI and moves only the mirrors' operating currents.

### 1.5 X behind Y at the switch's turn-on: replicas halved

The settle bench's turn-on case raises Y and the Norton source's node from
1.8 to 2.4 V in 5 ns while Ix steps 0 to +100 uA (at 1 us) or 0 to -100 uA
(at 4 us), and reads Iz - Ix 100 ns later (turnon_ua, design review R34 to
R36). On the schematic of commit def4ac6 it gave 1.10 uA at tt and 13.2 uA
at ss_cold, where X slewed at 7.1 V/us rising and 5.0 V/us falling, and the
loop's unity-gain frequency at ss_hot was 7.3 MHz with 73.7 degrees
(`signoff sim -j 1 signoff/orpin.toml settle --corner ss_cold --schematic`,
and loop at ss_hot). X rises as fast as xsrc lifts gatep against the Miller
capacitor and falls as fast as the tail pulls it, 20 uA into 1.8 pF at tt.

The tail and xsrc were raised to four pbias units each (40 uA at tt), the
Miller capacitor cut to 0.8 pF (20 x 20 um) and the zero resistor set to
l = 15 um. The replicas were halved (xrepn 30/1, xrepp 80/1) to hold Iq at
20 uA. That was wrong: a replica half the follower's width at the same
current density gives the follower twice the replica's current, so Iq went
to four times its old value (152 uA at ff_hot against 39 uA, read from an
operating point of the rz bench's deck run by hand with signoff's start-up
file). On this netlist, which was not committed (working tree on def4ac6),
the schematic gave turnon_ua 0.375 uA and 24.1/22.8 V/us at ss_cold, 25.4 MHz
and 71.1 degrees at ss_hot, but r_z fell to 28.1 MOhm at ff_hot, against
50 MOhm (`signoff sim -j 1 signoff/orpin.toml rz --corner ff_hot
--schematic`). Replicas of twice the followers' width (120 um and 320 um)
would hold Iq, at twice their area and a wider core.

### 1.6 Slew sources on gatep

The second stage's added 20 uA now enters gatep directly through two pbias
units (xslew1, xslew2) beside the replica string, so the replicas stay 1:1
with the followers and Iq stays at the 20 uA of xsrc. xgain sinks 40 uA
and stays twice xload2 at twice its current. While X rises xgain is off and
both sources charge the Miller capacitor, and while X falls the 40 uA tail
does. On the schematic of commit d74b378 the settle bench gave turnon_ua
0.449 uA at ss_cold with 29.4/22.0 V/us, the loop 23.8 MHz and 64.5 degrees
at ss_hot, and r_z 76.2 MOhm at ff_hot.

The layout (commit 685c5e1) widened the source row to four tail fingers,
two xsrc fingers and two slew fingers, each 8 um, and shrank the capacitor.
On the extracted core the turn-on figures held (0.525 uA at ss_cold, 22.6
and 21.7 V/us), but the loop lost about 10 degrees to the wiring: 57.7
degrees at ss_hot, under the plan's 60, and 42.7 degrees at ff_hot, under
the stability row's 45 (`signoff sim -j 1 signoff/orpin.toml loop --corner
ff_hot`).

### 1.7 Zero resistor doubled

A sweep of the zero resistor's length on the schematic (l = 15, 19 and 23 um)
raised the phase margin at ff_hot from 53.1 to 59.7 and 64.6 degrees and at
ss_hot from 64.5 to 71.7 and 77.9 degrees, and the unity-gain frequency
with it. The 23 um resistor would not fit between the NMOS mirror's ring and
the keep-alive's well, so it is drawn as two 11.5 um segments side by side,
joined at the top in first metal (xrz1 and xrz2, commit ab04177). The
extracted core then meets every row of the core benches at every corner, as
the following table shows. Each figure is from `signoff sim -j 1
signoff/orpin.toml BENCH --corner C` on commit ab04177, with the core
extracted from its GDS. The unity-gain frequency and the phase margin are
the lowest of the loop bench's nine points, and the slew is the 10 to 90 %
time of X on the rising and falling switch edges.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| turnon_ua | 0.270 | 0.525 | 0.176 | 0.229 | 0.189 |
| turnon_200_ua | 0.054 | 0.205 | 0.066 | 0.076 | 0.120 |
| (Y - X)/20 kOhm plus 1 pF dX/dt at 100 ns, uA, worst edge | 0.029 | 0.086 | 0.026 | 0.059 | 0.109 |
| slew rising / falling, V/us | 30.4 / 41.5 | 22.5 / 21.9 | 37.6 / 36.9 | 30.0 / 45.7 | 57.2 / 86.0 |
| settle_ua | 0.153 | 0.424 | 0.305 | 0.172 | 0.175 |
| unity-gain frequency, MHz | 29.8 | 21.8 | 25.5 | 36.6 | 41.4 |
| phase margin, degrees | 65.1 | 72.3 | 70.7 | 58.9 | 52.9 |

The worst turn-on case is the -100 uA edge at ss_cold. There X has followed
within 0.023 uA of the two terms, and the rest is the core's own settling
of the NMOS mirror and the ncas line (Section 1.4). Taken as Iz - Ix less
the two terms it is 0.535 uA, over its 0.5 uA share of the budget, while the
row's 1 uA is met (design review R41, open). With the DAC reference of
Section 3.17 the CI run on commit 397885e gave 0.553 uA for the row and
0.563 uA for the share. On the +100 uA edge X first dips by about
0.1 V, while the source takes its 100 uA before the loop answers, and
then overshoots. At tt it reaches 2.75 V 38 ns after the edge and is back
within the row by 100 ns (a copy of the settle deck run by hand with
signoff's start-up file). The rising slew on the extracted core is lower
than on the schematic (30.4 against 47.4 V/us at tt) and still above 20 V/us
at ss_cold.

The other core rows held on the same commit, extracted: bandwidth at least
22.1 MHz (ss_hot), input resistance at most 8.1 ohm (ss_cold), output noise
at most 9.30 nA (ff_hot), r_z at least 73.6 MOhm (ff_hot) and supply_shift
within 0.073 uA (ff_cold). The mirrors' current at Ix = 0, followers and
keep-alive, stays at 38.87 uA at tt (model bench), and the supply current
at tt rose from 246 to 288 uA with the extra 40 uA of tail and slew sources
(`signoff sim -j 1 signoff/orpin.toml top --corner tt --samples 0`).
The drift bench gave trim_drift 0.223 uA at ss_cold, against 0.211 uA
before, and 0.011 to 0.165 uA at the other corners (drift bench at each
corner, `--samples 0`).

## 2 Trim path

### 2.1 Comparator kickback on VREF

The comparator bench showed wrong decisions with 5 mV of input. At each clock
edge the StrongARM's input pair kicks charge into both of its gates. CAP's
4 pF took a small step while the divider's node, with only its wire load,
took a large one, so the kick appeared as an input. A 4 pF MIM capacitor on
VREF, equal to CAP, makes the two kicks alike, so they cancel. It is not a
block of the plan, and the datasheet will name it.

### 2.2 Hysteresis from the SR latch's load

The gates of the SR latch hung directly on the StrongARM's latch nodes and
loaded them according to the latch's own state, which gave several mV of
hysteresis. Each latch node now drives an equal inverter, and the inverters
drive a NOR latch.

### 2.3 Comparator mismatch

A first mismatch estimate of the comparator gave 17 mV at 1 sigma, set by
the minimum-size latch and precharge devices. They were made 1 um long and
4 um wide, and mismatch runs of the comparator bench at tt then gave about
2.7 mV at 1 sigma. Those runs were not kept and are not part of CI. The comparator's offset enters the
offset rows through the top bench's mismatch samples.

### 2.4 On resistance of tg_load

The tgate bench gave 1037 ohm for tg_load at ss_hot, above the 1 kOhm of the
plan. The gate's PMOS was widened to 12 um, and the figure is now 343 to
870 ohm over the corners (tgate bench, signoff run of 2026-12-24).

### 2.5 Offset against VDD after the trim (mended)

The rz bench now steps VDD from 4.5 to 5.5 V in run mode at code 32 and
Ix = 0 with Z held at 2.5 V, and prints the change of Iz (supply_shift_ua,
design review R32). On commit 366a604 it gave -0.046 to -0.073 uA over the
five corners (`signoff sim -j 1 signoff/orpin.toml rz --corner C --samples
0`), and -0.101 uA at 3 sigma over eight samples at tt (mean -0.065 uA,
sigma 0.012 uA), against 0.1 uA. The op-amp's offset moved by 1 uV in the
same step, so the core is not the cause. The DAC alone, in a deck of the
dac bench's circuit run by hand with ZI at 2.5 V, moved 65 nA at code 32:
its 32-unit PMOS source and its NMOS sinks follow VDD differently. No
attempt is recorded yet. The row stays open in signoff/pending until the
DAC is reworked.

The DAC's part is mended in 3.15. The feeders of pdac now see the sinks'
drain voltage through a cascode on vddl, and the dac bench prints the
movement at code 32 as supply_shift_ua. On the netlist of commit c633ede
that figure was 0.063 to 0.075 uA at tt, ss_cold and ff_hot (`signoff sim
-j 1 signoff/orpin.toml dac --corner C --samples 0` with the bench of commit
70b5270), and on commit 70b5270 it is 0.0008 to 0.0042 uA at the eleven
corners. The rz bench has not been run on that commit, so the row stays
open.

On the merged netlist of commit b6911ba (the new reference and the op-amp
of Section 1.7, core extracted) the rz bench gave supply_shift_ua
-0.0013 uA at tt and -0.030 uA at 3 sigma over eight samples there (mean
-0.0014 uA, sigma 0.0095 uA), against 0.1 uA (`signoff sim -j 2
signoff/orpin.toml rz --corner tt`), so supply_shift_mismatch is met and
no longer listed.

### 2.6 Wiring imbalance of the drawn comparator

The first drawn comparator (layout/orpin_comparator.tcl of commit 7952322,
with the buffers and the SR latch to the right of the StrongARM) passed LVS,
but with its extracted wiring it gave the same decision for both signs of
5 mV, so decision_time printed nothing at any corner (`signoff run -j 2
signoff/orpin_comparator.toml --only lvs,pex,spec` with that layout and the
bench and configuration of commit da94c08). Its extraction put 0.71 fF more
wiring on latch_m than on latch_p (23.04 against 22.33 fF), because the line
of latch_m to its buffer was 2.5 um longer and passed the other buffer, and
0.43 fF more on drain_m than on drain_p. The input pair's tracks ran drain_p,
tail, vss, drain_m, so drain_p lay beside tail (3.46 against 1.00 fF), and
the single clock column ran on the drain_p side. The latch nodes carry only
a few tens of femtofarads, so an imbalance of this size is an offset of
several mV. In the schematic, 0.5 fF added to latch_m alone moved the trip
point from between -2 and 0 mV to between -6 and -4 mV (a staircase deck run
by hand at tt, not kept).

The layout was mirrored about its centre line (commit ca5fce3). The input
pair's tracks run vss, drain_p, tail, drain_m, vss, with the two drains'
contacts facing each other; the clock runs on both sides of the precharge
row and up both sides of the block; the buffers and the SR latch sit above
the precharge row with latch_p's half on the left and latch_m's on the
right; and second-metal shields over the ring edges keep each latch row's
gate lines at the same distance from a rail, away from the clock lines.
The extraction now gives 23.68 and 23.76 fF on latch_p and latch_m and
21.00 and 20.93 fF on drain_p and drain_m, and `signoff run -j 2
signoff/orpin_comparator.toml` on commit 1e5de03 ends SIGNOFF PASS with a
decision time of 1.00 to 7.06 ns over the five corners.

The extracted wiring (about 20 fF on each latch and drain node, against the
5 and 2 fF estimated) slows the decision. On the whole-loop comparator bench
the worst decision time went from 2.96 to 4.18 ns at tt, from 1.93 to
7.05 ns at ss_cold and from 3.67 to 5.05 ns at ss_hot (`signoff sim -j 1
signoff/orpin.toml comparator --corner C`, schematic with wire loads on
commit c633ede, extracted on commit a9a8c13), against 330 ns.

## 3 Bias and power good

### 3.1 Supply sensitivity of the beta multiplier

The beta multiplier's current moved with VDD through the output conductance
of its two mirrors. A cascode was added to each (xbetac, xmirrorc).

### 3.2 Impact ionisation in the cascodes at ss

With cascodes in place, the PMOS cascode saw most of VDD across it. The ss
models add several percent of drain current to a PMOS with more than 2 V
across it, and the loop multiplies that error. A diode in series with each
cascode (xdrop, xdropn) kept both below 2.5 V at 5.5 V. (3.10 and 3.12
replace the diodes.)

### 3.3 Spread of the bias current

The settled bias current spread too widely over the corners for the DAC
reference and the comparator's budget. The beta multiplier's ratio was raised
to 16 to 1. The settled current was then 5.83 to 17.87 uA over the corners
(startup bench, row bias_current; 3.10 gives the figures after the next change).

### 3.4 Start-up pull-up too strong at -40 C

The start-up pull-up still fed current into the loop at cold corners after it
had started, so the current settled high. It is now four long devices in
series, which the loop's own nbias copy outruns once it carries current.

### 3.5 good rising with the loop dead

At hot corners the delay capacitor of the good timer charged through leakage
while the loop was still dead, so good could rise with no bias current. The
delay is now also cleared while the start-up node shows the loop dead (xdead).

### 3.6 good glitching

The delay node rose slowly through the threshold of its inverter, and good
glitched there on the slow ramp. A feedback device (xlatch) now lifts the
delay node to VDD once the inverter has switched, so good rises once. It
rises 14.3 to 64.3 us after VDD passes 4.2 V (startup bench, signoff run
of 2026-12-24).

### 3.7 DAC reference at the crossing corners (mended, see 3.15 to 3.17)

The DAC's unit current is a vgs over a res_high_po resistor, and over the
five corners the kit pairs slow transistors with high resistors, which
offsets the larger vgs. Crossed, that pairing is lost. `make crossings` of
2026-12-25 on the netlist of commit 477bf07 (repeated unchanged on commit
763711f, doc/crossings.md) gave an LSB
of 0.346 uA with ss transistors and low passives at -40 C and 0.182 uA with
ff transistors and high passives at 125 C, against 0.2125 to 0.2875 uA, and
a half span of 6.69 uA (ff, 125 C, 4.5 V, typical passives), 5.63 uA (ff,
125 C, high passives) and 6.77 uA (sf, -40 C, 5.5 V), against 6.8 uA. (An
earlier run, on commit f26e64d, also missed the LSB at ss, -40 C and 5.5 V;
3.11 mends that.) The sheet
resistance of res_high_po alone moves by -14.8% and +13.8% at its corners,
which takes a ratio of 1.34 out of the row's 1.35, so no vgs over this
resistor can hold the row at the crossed corners. It is not mended: no
attempt at the crossed corners is recorded yet, and the row stays open.

The reference was replaced by a PTAT current and a VBE current over n+
diffusion (3.15 to 3.17). On commit 70b5270 the dac bench meets dac_lsb and
dac_span at the six crossing corners, with an LSB of 0.2214 to 0.2791 uA and
a half span of 6.86 uA or more (`signoff sim -j 1
corners/orpin_crossings.toml dac --corner C`), and the section is closed.
`make crossings` has not been run on that commit.

### 3.8 good falling during calibration at ss and -40 C with low passives (comparator rebuilt in 3.14)

A whole-circuit run at ss, -40 C, VDD 4.5 V and low passives
(`signoff sim -j 1 corners/orpin_crossings.toml top --corner x_ss_cold_rc_low --samples 0`)
never ended its search. good rose at 46 us and fell at 58 us, rose again and
fell again, so done never rose. The comparator's VDD threshold was 4.44 V
there, so at 4.5 V its node low sat at 1.4 V, between the rails. When a
trial code pulls ZI to 0.12 V, the DAC's sinks pull ndac down by 20 mV
through their gate capacitance, pdac follows, and the comparator tripped.

The sense string was shortened by 7% and split. A tenth of it (xrhyst) is
shorted by xhyst once good is up, which gives 0.25 to 0.33 V of hysteresis.
xhyst takes its gate from the delay's inverter (late) rather than from
clear, so it is off on every power-up. Driven from clear, it was on at low
VDD, where the sense current already beats the weak DAC reference, and good
rose at 2.9 V at tt. A .dc sweep shows no hysteresis in this block, because
every point falls back to gmin or source stepping, which starts from zero
and lands on the rising branch. The good bench therefore ramps VDD from 0 to
5.5 V and back at 10 mV/us and takes both thresholds from the comparator's
output. It also requires good to be low below 2 V on the way up, high at
5.5 V, and low 0.1 V under the falling threshold. (It now ramps to the
corner's supply; see Section 4.)

The thresholds are given in the following table (`signoff sim signoff/orpin.toml good --corner C`,
and `corners/orpin_crossings.toml` for the crossing corners), from runs on
the netlist of that change (commit 590cec7), before 3.10 and 3.11; doc/crossings.md gives the
crossing corners' figures after them. The column
before is the same bench on the previous netlist, which had no hysteresis.

| Corner | Rising before (V) | Rising (V) | Falling (V) | Margin under 4.5 V (V) |
|---|---|---|---|---|
| tt | 3.86 | 3.65 | 3.37 | 1.13 |
| ss_cold | 4.27 | 4.03 | 3.71 | 0.79 |
| ss_hot | 4.10 | 3.86 | 3.55 | 0.95 |
| ff_cold | 3.61 | 3.42 | 3.17 | 1.33 |
| ff_hot | 3.56 | 3.34 | 3.01 | 1.49 |
| x_ss_cold | 4.34 | 4.09 | 3.78 | 0.72 |
| x_ff_hot_low | 3.36 | 3.16 | 2.86 | 1.64 |
| x_ss_cold_rc_low | 4.44 | 4.19 | 3.88 | 0.62 |
| x_ff_hot_rc_high | 3.22 | 3.03 | 2.76 | 1.74 |
| x_sf_cold | 3.19 | none | none | |

The rows good_hold (falling threshold at most 4.0 V) and good_rise (rising
threshold at most 4.25 V) hold them at the five corners. The startup bench
gives good_delay_us of 10.2 to 64.3 us over the five corners, the least at
ff_hot on the 100 us ramp. The top run at x_ss_cold_rc_low now raises good
at 46.4 us and done at 73.5 us and meets every row of the top bench (offset
0.150 uA, and 0.058 uA with 3.65 uA through the source). The top runs at tt
and ss_cold (`signoff sim -j 1 signoff/orpin.toml top --corner C --samples 0`)
raise good at 56.7 and 71.7 us, end the search 27.8 us later and meet every
row, with offsets of 0.040 and 0.077 uA.

### 3.9 Power good at sf and -40 C (mended, see 3.12)

At sf and -40 C (x_sf_cold) the DAC reference needs 2.95 V of VDD, above
the new rising threshold, so the comparator never reads VDD as low. good
there rises once the reference and the delay are up (startup bench,
32.6 to 55.3 us after 4.2 V), but a slow fall of VDD is not seen by the
comparator, and the good bench prints nothing at that corner
(`signoff sim corners/orpin_crossings.toml good --corner x_sf_cold`). The
previous threshold sat only 0.24 V above that floor. It stayed open until
3.12.

### 3.10 Start-up settling at ss, -40 C and 5.5 V

The crossing corner x_ss_cold_high (ss, -40 C, VDD 5.5 V) gave a start-up
settling time of 16.75 us on the 100 us ramp, against 10 us
(`signoff sim -j 1 corners/orpin_crossings.toml startup --corner x_ss_cold_high`).
The row counts from VDD at 4.5 V, and the ramp goes on to 5.5 V for another
18 us; the bias current followed it. A DC sweep of orpin_bias alone from
4.4 to 5.6 V at ss and -40 C moved the current from 7.13 to 7.97 uA (12 %).
Tying the body of the NMOS cascode xbetac to its source changed nothing;
tying the n-well of the PMOS cascode xmirrorc to its source (mirror) brought
the move down to 7.204 to 7.222 uA (0.25 %): its impact-ionisation current
had gone to vdd through its well, and now returns through xmirror, so the
loop no longer sees it. A second diode in series with each cascode, tried
first, flattened the current as well but left xbetac 0.23 V of drain at
4.5 V, and was dropped. The same sweep at tt, 27 C moved 0.14 % and at ff,
125 C 0.16 %; the settled current rose by 2.5 % at tt (9.69 to 9.92 uA).
The startup bench then settled in 2.23 us at x_ss_cold_high, and in 1.84 to
3.32 us over the five corners, with bias_current 5.81 to 18.33 uA (netlist
of commit f26e64d).

### 3.11 DAC reference moving with VDD at ss and -40 C

The crossings run after 3.10 (doc/crossings.md of commit f26e64d) gave an
LSB of 0.301 uA at ss, -40 C, VDD 5.5 V and typical passives, against 0.2875
uA, where the same corner at 4.5 V gave 0.286 uA. A DC sweep of orpin_bias
with a copy of one DAC unit on ndac moved its current by 5.3 % from 4.5 to
5.5 V at ss and -40 C. The cause is the one of 3.10, in the PMOS cascode of
the reference's output, xvgsoutc, which has up to 2.8 V across it. Its
n-well is now on its source (vgsoutc), and the sweep moves 0.3 %. Putting
the follower xvgsfol's body on its source, tried in the same sweep, raised
the current by 0.7 % and did not flatten it, and was not kept. The dac bench
then gave (netlist of commit afb5793) an LSB of 0.2865 uA at that corner
(`signoff sim -j 1 corners/orpin_crossings.toml dac --corner x_ss_cold_high`),
and 0.2320 to 0.2811 uA over the five corners
(`signoff sim -j 1 signoff/orpin.toml dac --corner C`). The crossed-passive
misses of 3.7 stay (0.345 uA and 0.182 uA in the crossings run on
commit afb5793).

### 3.12 Headroom of the bias and the DAC reference at sf and -40 C

The open item of 3.9: at sf and -40 C the comparator of power good never
read VDD as low. A probe of the good bench there (VDD 0 to 5.5 V and back
at 10 mV/us) showed why. The comparator's own threshold sits near 3.0 V
at that corner, and the DAC reference that sets it was only fully up at
3.2 V, because the beta multiplier was starved below that: each of its
two branches held two PMOS VSG (the diode xpbias and the series diode
xdrop, 2.75 V at -40 C) over its cascode, and the reference's output took
another VGS in xdropd. On the way down the reference fell faster than the
sense current, so the comparator never tripped.

The first attempt was a fail-safe that read a dead reference as a low
supply: a DAC PMOS unit against a long copy of nbias, pulling the
comparator's node up when the unit lost. It did not trip on the way down,
because the reference and nbias starve together, and it was removed.

The fix removes the three series diodes (xdrop, xdropn, xdropd), which
3.2 added to keep the cascodes out of impact ionisation, and puts each
cascode's body on its own source instead: xbetac in an isolated p-well,
xmirrorc and xvgsoutc in n-wells of their own. DC sweeps of orpin_bias
alone from 1.8 to 5.6 V (one copy of a DAC unit on ndac, one of xnbias on
nbias) gave:

| Corner | Bias up from | Bias move, 4.4 to 5.6 V | DAC unit up from | DAC unit move, 4.4 to 5.6 V |
|---|---|---|---|---|
| sf, -40 C | 2.2 V (was 3.4 V) | 0.15 % | 2.4 V (was 3.2 V) | 0.59 % |
| ss, -40 C | 2.4 V | 0.12 % | 2.8 V | 0.36 % |
| tt, 27 C | 2.6 V | 0.10 % | 2.6 V | 0.53 % |
| ff, 125 C | 3.2 V | 0.56 % | 3.0 V | 1.01 % |

Each 'up from' is the lowest VDD on the sweep's 0.2 V grid from which every
point up to 4.4 V is within 1 % of the value at 4.4 V; the loop itself
conducts from 1.8 V at every corner. These sweeps were run by hand on the
netlist that `signoff sim` writes, with the kit's corner models, and are not
kept in the project. On the netlist of commit 477bf07, the
good bench at x_sf_cold gives a rising threshold of 3.06 V and a falling
one of 2.85 V, and good falls 0.1 V under it
(`signoff sim -j 1 corners/orpin_crossings.toml good --corner x_sf_cold`).
Over the five corners the thresholds are 3.44 to 4.05 V rising and 3.16 to
3.74 V falling, startup settles in 1.89 to 3.93 us, bias_current is 5.86 to
18.40 uA, and dac_lsb is 0.2322 to 0.2813 uA (`signoff sim -j 1
signoff/orpin.toml BENCH --corner C` for good, startup and dac). At
x_ss_cold_high the LSB is 0.2868 uA, within 0.0007 uA of its limit.

### 3.13 Carry mismatch over eight samples at the cold crossings

The crossings run on the netlist of commit 477bf07 printed
dac_carry_mismatch (the 3-sigma carry error over the row's eight fixed-seed
samples) at 0.0625 uA at x_ss_cold, 0.0697 uA at x_ss_cold_rc_low and
0.0624 uA at x_ss_cold_high, against 0.06 uA, where the run before 3.12
gave 0.033 to 0.037 uA. The DAC is unchanged. Removing three devices from
orpin_bias, which the netlist lists ahead of the DAC, moved every later
device to other mismatch draws for the same seeds, and eight samples give
a wide estimate of a 3-sigma. Over 40 samples (`signoff sim -j 6
corners/orpin_crossings.toml dac --corner x_ss_cold_rc_low --samples 40`,
and the same on signoff/orpin.toml at ff_cold and tt) the figure is 0.0398,
0.0368 and 0.0282 uA; over the row's eight samples at tt it is 0.0480 uA.
The crossing misses stayed listed as open (crossing_dac_carry_mismatch). No
attempt is recorded: the DAC units were not enlarged. After the power-good
comparator was rebuilt (3.14), the draws moved once more, and `make
crossings` on commit 73e277d gave 0.017 to 0.036 uA at every crossing
corner, so the item is closed. The DAC units are still unchanged, and the
40-sample figures above remain the better estimate.

### 3.14 Power-good threshold over mismatch at ss and -40 C

Over the eight fixed-seed samples of the good bench at ss_cold
(`signoff sim signoff/orpin.toml good --corner ss_cold --samples 8 --schematic`
on commit 79f075b) the rising threshold ran from 3.83 to 4.30 V, with a sigma of 0.189 V, so
samples 3 and 5 missed good_rise and the mean plus 3 sigma reached 4.62 V.
To find the cause, a gate offset of one sigma of the pair's mismatch was put
on one device at a time in the bench's deck at ss_cold. The shifts are given
in the following table. The sense pair dominated because its two small
devices ran in moderate inversion, but the DAC reference alone came to about
95 mV at 1 sigma, so resizing the sense and reference devices of power good
could not reach 50 mV by itself.

| Devices | Sigma of the offset | Shift of the rising threshold |
|---|---|---|
| xsense and xsensec (4/2 against 2/2) | 5.0 mV | -230 mV |
| xvgsload and xvgsout (4/4) | 4.2 mV | +69 mV |
| xsource1 to 4 against xpdac1 to 4 (1.5/10) | 2.2 mV | +46 mV |
| xvgs (0.42/0.5) | 17.9 mV | -52 mV |

The comparator was rebuilt around long devices in strong inversion, and the
number and order of devices in orpin_bias were kept. The sense diode is a
PMOS stack of two 10/20 devices at VDD over the resistor string, and its 1:1
copy (xsensec1 and xsensec2) sources into lowb against four sinks of 3/20 on
ndac (xsink1 to 4, about 2.2 uA together). Taking the reference from ndac
rather than pdac leaves xpdacn and xpdac out of the path. xhyst becomes an
NMOS at the foot of the string, driven from ready, so it is still off on
every power-up. At about 2 uA the sense stack runs near its
zero-temperature-coefficient point, with a vsg of 1.80 to 1.87 V over the
corners, so the threshold also spreads less over the corners.

The first cut of the stack was 4/20, which put vsg at 2.15 V and the rising
threshold at 4.28 to 4.47 V, and at ss it did not trip below the supply at
all. At 10/20, with the string at 0.81 MOhm, it was 3.54 to 3.80 V with a sigma of 87 mV on the
eight samples. The remaining spread was then mostly xvgsload and xvgsout,
49 mV at 1 sigma, and xvgs, 38 mV. Both were enlarged to 12/12 at the same
W/L, which leaves the mirror 1:1. The alternatives are given in the
following table (the same eight samples, the string re-centred as below).

| xvgsload and xvgsout | Sigma of the rising threshold | LSB at x_ss_cold_high |
|---|---|---|
| 4/4 | 89 mV | 0.2868 uA |
| 20/5 | 74 mV | 0.2874 uA |
| 16/8 | 53 mV | 0.2876 uA |
| 12/12 | 44 mV | 0.2880 uA |

The longer pair loses less to channel-length modulation, because xvgsout
has only 0.75 V across it against the 1.57 V of the diode (ss, -40 C,
5.5 V), so the LSB rises by up to 0.5 % at -40 C. xvgs was not changed, because its size sets the
LSB's drift over temperature, and it is now the largest term. At the final
sizes the one-sigma shifts are -39 mV for xvgs, +16 mV for the 12/12 pair,
+10 mV for the sinks against the ndac diodes and -7 mV for the sense pair,
44 mV together. The string was lengthened by 3 % (xrsense 1108 um, xrhyst
165 um) to put the rising threshold at 3.70 V at tt.

The figures after the change, on the netlist of commit 818d302, are given
in the following table (`signoff sim signoff/orpin.toml good --corner C
--schematic`, and with `--samples 8` at ss_cold). The sensitivity table and
the table of alternatives come from runs by hand of the decks that signoff
writes, with signoff's own start-up file, and are not kept.

| Figure | Before | After |
|---|---|---|
| rising threshold over the five corners | 3.42 to 4.05 V | 3.59 to 3.88 V |
| falling threshold over the five corners | 3.16 to 3.74 V | 3.32 to 3.58 V |
| hysteresis over the five corners | 250 to 310 mV | 257 to 297 mV |
| rising threshold at ss_cold, mean and sigma of 8 | 4.052 V, 189 mV | 3.894 V, 44 mV |
| rising threshold, mean plus and minus 3 sigma | 4.62 and 3.48 V | 4.02 and 3.76 V |
| falling threshold at ss_cold, mean and sigma of 8 | 3.741 V, 170 mV | 3.601 V, 39 mV |
| falling threshold, mean plus and minus 3 sigma | 4.25 and 3.23 V | 3.72 and 3.48 V |
| hysteresis at ss_cold, mean and sigma of 8 | 311 mV, 20 mV | 293 mV, 4 mV |

The startup bench's settling time and bias_current are unchanged within
0.03 us and 0.01 uA, and good_delay_us is 14.9 to 64.4 us (was 11.6 to
64.6 us). Because the number of devices in orpin_bias is unchanged but their
types are not, the mismatch draws of every later device moved for the same
seeds, as in 3.13: dac_carry_mismatch at tt is now 0.025 uA (was 0.048 uA),
and 0.033 to 0.036 uA at the three cold crossings (were 0.062 to 0.070 uA),
with no change to the DAC.

### 3.15 DAC reference over n+ diffusion, first attempt

The VGS/R reference of 3.7 (xvgs, xrvgs and its mirror) was replaced by a
sum of two currents over the same resistor type. A PTAT cell sets the dVBE
of a 1:8 pair of pnp_05v5 devices (W3p40L3p40) across xrptat, and an NMOS
follower of the cell's gate puts one VBE across xrvbe. Both resistors are
res_generic_nd, whose sheet resistance moves 10 % each way at the res
corners of the combined continuous models, and their share in the sum
cancels the resistor's temperature coefficient of +1.42e-3 per K. In this
attempt the cell ran at 1.6 uA a side with 20/10 mirrors and a 20/10 NMOS
pair, the VBE branch at 10 uA, and both resistors were 3 um wide.

The same commit mended the supply shift of 2.5. The four NMOS feeders of
pdac had pdac on their drains, which follows VDD. They now see the drain
voltage of the DAC's sinks through xpdacc, whose gate is on vddl like the
steering switches'. With xpdacc's body on vss its impact-ionisation current
still reached pdac, and the code-32 current moved 29 nA from 4.5 to 5.5 V
at tt (`signoff sim` of a probe deck of the dac bench's circuit, not kept).
In an isolated p-well on its source that current returns through the
feeders. The dac bench prints the same movement as supply_shift_ua (code 32,
run mode, ZI at 2.5 V), held by the row dac_supply_shift, and a row
dac_lsb_mismatch holds the LSB over the eight fixed-seed samples.

The figures on commit 3524709 are given in the following table
(`signoff sim -j 1 signoff/orpin.toml dac --corner C` and `signoff sim -j 1
corners/orpin_crossings.toml dac --corner C`, each with the eight samples
that the command runs at its corner).

| Figure | Five corners | Six crossing corners |
|---|---|---|
| dac_lsb | 0.2257 to 0.2746 uA | 0.2215 to 0.2780 uA |
| dac_span | 7.00 uA or more | 6.87 uA or more |
| dac_supply_shift | 0.0009 to 0.0034 uA | 0.0007 to 0.0027 uA |
| dac_lsb_mismatch, mean less and plus 3 sigma | 0.2084 to 0.2946 uA | 0.2065 to 0.3010 uA |

Every nominal row was met. dac_lsb_mismatch was missed at the four outer
corners and at x_ss_cold_rc_low and x_ff_hot_rc_high, because the LSB's
sigma was 2.5 % at tt. Runs of the eight samples at tt with one group of
devices enlarged at a time (on the working tree after commit 3524709) took
the sigma from 2.54 % to 2.29 % with the NMOS pair at 80/20, to 1.33 % with
the cell's PMOS mirror and its output copy at 40/20 as well, and to 1.26 %
with the VBE mirror four times larger. The LSB also moved 0.8 % per volt at
tt through the drains of the cell's NMOS, which follow VDD.

### 3.16 DAC reference, second attempt

The cell's NMOS pair went to 80/20 and its PMOS mirror to 80/20, the three
NMOS of the cell and the follower into isolated p-wells on their sources,
and native cascodes (nfet_05v0_nvt, gates on ng) were put on the drains of
xptatn2 and xvben, so that both drains sit near ng like the diode xptatn1.
The natives need no bias of their own and cost no headroom, and they took
the supply sensitivity of the LSB to 0.45 % per volt at tt. A probe with the
resistors at 6 um showed the LSB rising about 3 % from -40 to 125 C. The junctions under a diffusion resistor
leak into the substrate at 125 C in proportion to its area, which grows as
the square of its width at one resistance. The resistors were set to 5 um
at twice the current (3.2 uA a side, about 20 uA in the VBE branch), which
keeps the leakage, relative to the current, below that of the 3 um
resistors at the first current,
while the 45 nm active-width shift of the fet corners moves them by 0.9 %
instead of 1.5 %.

On commit 4fcff1d (the same commands as 3.15) every dac row was met at the
eleven corners: dac_lsb 0.2228 to 0.2730 uA over the five corners and 0.2197
to 0.2777 uA at the crossings, dac_span 6.81 uA or more, and
dac_lsb_mismatch from 0.2147 to 0.2848 uA. Power good failed instead. The
cell's start-up copied the kick scheme of the beta multiplier, which lets go
once ng passes a threshold voltage. On the 100 us ramp the cell was then
left at a fraction of its current, where its loop gain is near one, and it
crept for tens of microseconds. The good bench at tt printed no figure
(`signoff sim -j 1 signoff/orpin.toml good --corner tt --samples 0` on the
netlist of commit 4fcff1d), and on the next commit, with the same start-up, the startup bench printed only
the delay of the 1 us ramp (`signoff sim -j 1 signoff/orpin.toml startup
--corner tt` on commit f7b58ce).

### 3.17 DAC reference, third attempt

Four changes followed. The follower ran at twice the current density of
xptatn1, which put vberes 64 mV under qe1 at tt and made that offset a
function of the fet corner, so the pair went to 60/20 and the follower to
380/20, and vberes is now within 10 mV of qe1 at tt. The resistors were
re-centred (xrptat 710 um, xrvbe 1350 um) so that the crossed-passive
corners sit at equal margins (commit f7b58ce). The start-up now compares a
quarter of the cell's current with about a fortieth of nbias, and kicks
until the cell carries about a third of its current (commit 5aec4c1). The
startup bench then printed both delays at the eleven corners, but the good
bench stopped with "Timestep too small" at node ptattop at six of the ten
corners it ran (tt, ff_cold and the four cold crossings), with VDD falling
below a volt. The large gate area held ng up, the PMOS
gates pulled pg under ground as VDD fell, and the path through xptatn2 took
ptattop with it until the junctions of xrptat were forward biased. In a
trial copy with an ideal resistor in place of xrptat (and the cell's PMOS
halved), the good bench at tt ended normally. The kick device now sits between pg and ng behind an inverter, as the beta
multiplier's does, so ng drains into pg while VDD falls (commit 70b5270).
The start-up devices of 5aec4c1 also reused the name xrsense of the
power-good string, which the renaming removed.

The figures on commit 70b5270 are given in the following table (the dac
commands of 3.15, `signoff sim -j 1 signoff/orpin.toml startup --corner C`
and its crossings form, `signoff sim -j 1 signoff/orpin.toml good --corner
C` and its crossings form, and `signoff sim -j 2 signoff/orpin.toml good
--corner ss_cold` for the samples).

| Figure | Five corners | Six crossing corners | Limit |
|---|---|---|---|
| dac_lsb | 0.2247 to 0.2753 uA | 0.2214 to 0.2791 uA | 0.2125 to 0.2875 uA |
| dac_span | 6.97 uA or more | 6.86 uA or more | at least 6.8 uA |
| dac_lsb_mismatch, mean less and plus 3 sigma | 0.2186 to 0.2821 uA | 0.2154 to 0.2871 uA | 0.2125 to 0.2875 uA |
| dac_carry_mismatch, 3 sigma | 0.040 uA or less | 0.040 uA or less | within 0.06 uA |
| dac_supply_shift | 0.0010 to 0.0042 uA | 0.0008 to 0.0035 uA | within 0.03 uA |
| dac_zi_shift | 0.0088 uA or less | 0.0138 uA or less | at most 0.03 uA |
| dac_half | 0.460 to 0.468 | 0.460 to 0.469 | 0.4 to 0.6 |
| good_rise | 3.55 to 3.72 V | 3.60 to 3.70 V | at most 4.25 V |
| good_hold | 3.30 to 3.43 V | 3.36 to 3.44 V | at most 4.0 V |
| bias_current | 5.86 to 18.40 uA | 6.70 to 13.59 uA | 5 to 20 uA |
| startup | 6.72 us or less | 6.48 us or less | at most 10 us |

Every row of the dac, good and startup benches is met at the eleven
corners. The LSB moves by -0.6 % from ss_cold to ss_hot and by +0.4 % from
ff_cold to ff_hot. Over the samples at ss_cold the rising threshold has a
sigma of 19 mV (44 mV before), so good_rise_mismatch reads 3.74 V and
good_hold_mismatch 3.46 V. The margins left at the crossings are small:
dac_lsb_mismatch reaches 0.2871 uA at x_ss_cold_rc_low and dac_span 6.86 uA
at x_ff_hot_rc_high. The startup bench settles later than before, in
6.72 us at ss_cold against 3.25 us on commit c633ede (`signoff sim -j 1
signoff/orpin.toml startup --corner ss_cold` on that commit).

The cell also starts later than the VGS reference did, and good rose 15.3
to 74.4 us after VDD passed 4.2 V on commit 70b5270 (14.9 to 64.4 us in
3.14). In the top bench at ss_cold good then rose at 82.3 us and the search
ended at 109.5 us, after the bench's limit of 104 us, so the bench printed
no figure (`signoff sim -j 1 signoff/orpin.toml top --corner ss_cold
--samples 0` on commit 70b5270). The delay capacitor xctimer went from
2.9 pF to 2.3 pF (commit 4c75d0d). Good now rises 10.3 to 62.7 us after VDD
passes 4.2 V at the eleven corners, the shortest on the 100 us ramp at
ff_hot, where VDD passes 3.7 V 9 us earlier. The same top run on the netlist
of commit 4c75d0d, made in a copy of the tree, has good rising at 70.6 us,
the search ending at 98.5 us, and every row of the bench met at ss_cold
(offset 0.029 uA, offset_large 0.232 uA). The top bench on commit 4c75d0d
meets every row at tt, ss_hot, ff_cold and ff_hot as well, with the search ending by
82.5 us, an offset of 0.043 to 0.100 uA and a supply current of 265.8 uA at
tt (`signoff sim -j 1 signoff/orpin.toml top --corner C --samples 0`).
On commit 4c75d0d the startup
bench gives the settling times and bias currents of the table within
0.01 us and 0.01 uA, and the good bench at ss_cold gives the same
thresholds within 1 mV.

The resistors' spread, +11.1 and -9.1 % in current, uses most of the
window, and the LSB's sigma over the eight samples at tt is 0.9 %.

## 4 Benches

The following were faults of the benches, not of the design, and are kept
here because each one hid or faked a result for a while.

| Bench | Fault | Fix |
|---|---|---|
| top | a `>` in a `let` line was read as an output redirect | compare with `gt` |
| top | good follows VDDL up during VDDL's own ramp, while rst_n is still low, and that crossing was taken for good's rise | good's rise is timed from 2 us on |
| top | the large-offset case first took its offset against Ix rather than the current the search saw | offset written as the X current less the current during calibration |
| power | a case whose search never ran wrote no offsets, so the post step failed and voided the run, and calibrated = 0 was never judged | the deck writes its calibrated flag first, and orpin.measure gives no offset, without failing, after `calibrated 0` |
| power | good's rise was read from 0 where good followed VDDL up, or was already high when VDDL settled, and printed as 0 us | good is read only after VDDL has settled, and is given that time when it is already high |
| dc | every point of the DC sweep needed gmin stepping in the class-AB loop, 100 s for one Y at tt on the extracted core and about 7 minutes a corner, and the same happened in the schematic | Ix ramps at 0.2 uA/us in a transient; the transfer agrees with the DC sweep within 3 nA at tt (gain error 0.0059 against 0.0070 %, INL 1.3 against 1.8 nA), and the bench takes 23 s |
| good | the ramp always went to 5.5 V and never used the corner's VDD, so `signoff run` of the CI run on commit 85f1daa ended in an error on good_hold and good_rise | VDD ramps to the corner's supply, holds 100 us, and good must be high over the last 10 us of the hold; thresholds after the fix on commit 4528d19, `signoff sim signoff/orpin.toml good --corner C`: rising 3.34 to 4.04 V, falling 3.01 to 3.73 V |
| model | the mirror decks swept their input current in a DC sweep, which took a gmin-stepped operating point at every step, a minute a mirror; a ramp fast enough to avoid that lost up to 30 nA to the charge of the mirrors' input gates | the inputs and Ix are staircases held 5 us a step and read at the end of each step; in runs of the mirror deck at tt by hand before commit c871c22, the mirrors then agreed with the DC sweep within 1 nA |
| model | the mirror curves began at 1 uA and were held flat below it, so at ss_cold, where the idle follower carries 0.6 uA at 110 uA of input, the model's error reached 0.276 uA against 0.176 uA for Iz = Ix (`signoff sim -j 5 signoff/orpin.toml model` on the working tree before commit c871c22) | steps from 0.1 uA and the origin added to each mirror curve; the same bench at ss_cold then gave 0.0039 uA against 0.176 uA |
| model | the model bench compared the model with a transfer from its own copy of the dc bench's netlist, stepped instead of ramped | it runs the dc bench's deck itself; against that transfer, in the CI run on e9fea19, the model's error is 0.0024 to 0.0118 uA and its ratio to the null model's 0.020 to 0.132 |
| top | the bench checked only that done first rose before 104 us, so a search undone by a fall of good, back at code 32 with done low, still had its untrimmed offset judged (design review R23) | the edges of cal and done are counted on the sampled vectors, and no figure is printed unless exactly one search ended before 104 us with done high and cal low from then to the end |
| top | the first form of that count read cal from the instant done rose; at ff_hot, with VDDL at 1.89 V, cal falls through 0.9 V 0.1 ns after done rises through it on the same clock edge, so no figure was printed (found by the drift bench, which reads the top bench's trim_code) | cal is read from 10 ns after done's rise; `signoff sim -j 1 signoff/orpin.toml top --corner ff_hot --samples 0` on commit a48d383 then met every row of the bench, with offset_large 0.041 and 0.103 uA for the two signs |
| model | the mirror runs went to 130 uA and np.interp held the last value past it; with the keep-alive the on-side mirror carries up to about 137 uA at ff_hot, so model_agreement read 7.01 uA there (design review R31, `signoff sim signoff/orpin.toml model --corner ff_hot` on commit 2466021) | the runs go to 170 uA and the model refuses a mirror current outside its run; the same bench on commit eb4ae06 gave 0.012 uA |
| model | with the PMOS keep-alive placed in orpin_core, the model's op-amp run no longer carried it, so the model's mirrors ran at the followers' currents alone; the CI run on commit 19629d0 gave model_against_null 0.671 at ss_hot (at most 0.5) | the keep-alive is part of the class-AB stage in orpin_opamp, with pcas2 as a port, so the op-amp run carries it; `signoff sim signoff/orpin.toml model --corner C --samples 0` on commit 409ac27 then gave a ratio of 0.018 to 0.096 and model_agreement of 0.0018 to 0.0106 uA over the five corners |
| model | the rz deck's z_shift_ua is the current out of Z at 2.5 V less that at 1.0 V, and the model added it unchanged as the extra current out of ZI at 1.0 V, which moved its calibration threshold by twice the shift (design review R26) | the model bench turns its sign, prints it as cal_shift_ua, and tests/test_model.py checks it on a shunt of known sign |

## 5 Negative noise shares

The noise bench runs its noisier code a second time with every device's
share integrated from 1 kHz to 1 MHz, squared so that a negative share keeps
its sign (design review R27). In the CI run on commit 70a51f0 it found
negative shares at every corner, four to eight devices each, all of them
switches or logic that the kit gives negative thermal noise: the level
shifters' xm7 (at most -0.0017 nA, ff_cold), xtg_load's NMOS (-0.0044 nA at
ff_cold), and xhyst, xinv1n and xclearn in orpin_bias (under -0.00002 nA).
Together they hide at most 0.00002 % of the figure (ff_cold), far below the
10 % at which the row would be judged on the figure without them, so
output_noise stays judged as printed. The largest share at ff_hot, the worst
corner, is the DAC reference's xvgs at code 63 (2.98 nA of 9.30 nA).

