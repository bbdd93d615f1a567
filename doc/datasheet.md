# orpin datasheet

orpin is a current-sense front end on SKY130 for the sense-FET of a 5 V buck
converter's power switch. It is a second-generation current conveyor
(CCII+). X, the sense-FET's drain, is held at Y, the switch's drain, by a
two-stage Miller op-amp in unity gain. The op-amp's push-pull output stage
draws its supply through two wide-swing cascode mirrors whose outputs meet at
Z, so the current taken out of X appears at a high-impedance Z. A 6-bit
offset-binary current DAC at Z is trimmed at power-up by a rounding
successive-approximation search (orpin_sar, SystemVerilog), which integrates
the Z current on a 4 pF MIM capacitor and reads its sign with a StrongARM
comparator.

Every figure in this datasheet was made by the `signoff run` of
signoff/orpin_core.toml, signoff/orpin_comparator.toml and signoff/orpin.toml
that `.ci/run` made on a fresh clone of commit 397885e on 2026-12-25 (the CI
run), unless a figure names another run. Its corners are tt (5.0 V, 1.8 V, 27 C), ss_cold and ss_hot
(4.5 V, 1.71 V, -40 C and 125 C, high resistors and capacitors), and ff_cold
and ff_hot (5.5 V, 1.89 V, -40 C and 125 C, low resistors and capacitors).

## 1 Pins

The analog block, orpin, has the pins in the first table. The pins between
it and the search logic are at VDDL levels.

| Pin | Direction | Supply | Range | Function |
|---|---|---|---|---|
| y | input | VDD | 1.8 to 2.4 V, 2.5 V for the transfer rows | switch drain, the level that X follows |
| x | input and output | VDD | held at Y | sense-FET drain; Ix, the current taken out of X, from -100 to +100 uA |
| z | output | VDD | 2.3 to 2.7 V into the load below | Iz = Ix, valid while done = 1 |
| vdd | supply | | 4.5 to 5.5 V | op-amp, mirrors, bias, DAC, switches |
| vddl | supply | | 1.71 to 1.89 V | comparator, code inputs, power good |
| vss | ground | | 0 V | |
| code5 to code0 | input | VDDL | 0 or VDDL | DAC code, offset-binary, 32 at mid |
| cal | input | VDDL | 0 or VDDL | 1 detaches the Z load and puts ZI on CAP with the half unit on |
| rst_cap | input | VDDL | 0 or VDDL | 1 resets CAP to VREF |
| cmp_clk | input | VDDL | 0 or VDDL | comparator clock, decision on the rising edge |
| cmp | output | VDDL | 0 or VDDL | 1 when CAP is above VREF, held through precharge |
| good | output | VDDL | 0 or VDDL | power good, low while VDD is absent or low once VDDL is within its range; it can follow VDDL up during VDDL's own ramp |

The search logic, orpin_sar, has the pins in the next table. Its outputs are
buffered by sky130_fd_sc_hd__buf_2 cells into orpin.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | active-low reset, held low until VDDL is within its range, then released asynchronously; a later pulse recalibrates |
| good | input | from orpin; passes two flops and is ANDed into rst_n |
| cmp | input | from orpin |
| code[5:0], cal, rst_cap, cmp_clk | output | to orpin |
| done | output | 1 once the search has ended; Z is valid only then |

## 2 Operating conditions

The circuit is specified under the conditions in the table.

| Quantity | Range |
|---|---|
| VDD | 4.5 to 5.5 V |
| VDDL | 1.71 to 1.89 V |
| temperature | -40 to 125 C |
| Y | 1.8 to 2.4 V |
| Ix | -100 to +100 uA |
| source at X | sense-FET as a Norton source: 20 kOhm to a node held at Y, with 1 pF |
| load at Z | 2 kOhm in parallel with 1 pF to 2.5 V |
| clock | 1 MHz |

During calibration the sense-FET must conduct with zero drain current, so
that its 20 kOhm stays in place at X and the op-amp's offset over it is part
of the offset that is trimmed. The converter must hold its power switch in
that state while done = 0.

In run mode Iz settles within 0.453 uA of Ix 100 ns after a step of 100 uA
with 1 ns edges, and within 0.221 uA after 200 ns, at Y of 1.8 and 2.4 V
(settle bench, worst at ss_cold). At the switch's turn-on, where Y rises
from 1.8 to 2.4 V in 5 ns together with a step of 100 uA, Iz is within
0.553 uA of Ix 100 ns after the edge and within 0.235 uA after 200 ns (settle
bench, turn_on_settling, worst at ss_cold), because X slews at 21.9 V/us or
more each way at ss_cold (30.3 and 41.6 V/us at tt) and has followed Y by
then. A code found at power-up at one end of the temperature range leaves
at most 0.234 uA at the other end, and 0.254 uA with 2 uA through the source
during the search and after it (drift bench, worst at ff_cold and ff_hot).
A move of VDD from 4.5 to 5.5 V after the trim moves the offset by up to
0.011 uA (rz bench, ss_hot), and by 0.030 uA at 3 sigma over eight samples
at tt. Each of these adds to the offset after calibration that the offset
rows give. The output noise figures leave out the noise of
the source's own 20 kOhm, the Y drive and the Z load, which are noiseless in
the noise bench.

## 3 Power-up and calibration

The supplies may rise in either order, with VDD ramps from 1 us to 100 us.
rst_n must be held low until VDDL is within its range, because good watches
VDD alone. A search made while VDDL ramps, with rst_n tied to VDDL, fails the
offset row. good rises once VDD passes the power-good trip point (good_rise,
3.72 V at worst, 3.74 V at 3 sigma over eight samples at ss_cold) with the
bias running, and falls again below good_hold (3.43 V at worst, 3.46 V at
3 sigma). The search starts only when rst_n and good are both high, and a
fall of good restarts it. While VDDL is absent Z is not valid.

The search takes one bit in four cycles of the clock, as the next table
shows. Cycle 0 is the third rising clock edge after rst_n and good are both
high.

| Cycle | cal | rst_cap | cmp_clk | Action |
|---|---|---|---|---|
| 0 | 1 | 1 | 0 | load detached, ZI on CAP, code 32, half unit on |
| 4b+1 | 1 | 1 | 0 | trial bit b set (b = 0 for the MSB), CAP reset to VREF |
| 4b+2, 4b+3 | 1 | 0 | 0 | ZI current integrates on CAP for 2 us |
| 4b+4 | 1 | 0 | 1 | comparator decides; the bit is kept when CAP ends above VREF |
| 25 | 0 | 0 | 0 | load attached, half unit off, done = 1 |

done rises 28 clock cycles after rst_n and good are both high, within the
40 cycles allowed. In the CI run's top runs the search took 27.0 to 27.9 us
from good to done. CAP is reset to VREF, which orpin_vref divides from VDDL
as 5/9 of it (0.95 to 1.05 V over the supply range), with at most 14.3 kOhm
of source resistance. The half unit lifts the decision threshold by half an LSB,
so the search rounds and the run-mode residual lies within plus or minus
half an LSB. An exact tie leaves CAP at VREF, which does not read high, so
the lower code is kept. In the calibration plot (Section 8) VREF is pulled
by CAP at each reset, by up to 0.7 V when CAP starts far from it, and comes
back within the 1 us reset.

## 4 Characteristics

The next table gives every row of the specification and of the project with
its limit and its worst figure over the five corners. The Source column says
what was simulated. "Extracted core" and "extracted comparator" are the
netlists that Magic extracts from their GDS with wiring capacitance, and the
other blocks are schematics with junction areas and estimated wire loads.
The sign-off tool words every row of signoff/orpin.toml "on the schematic",
although the core and the comparator are extracted in every bench that
holds them (this label is listed as a tool item in signoff/pending).
Mismatch rows use eight fixed-seed samples at tt, and at ss_cold for
current_gain_mismatch and the two power-good rows. Every row is met.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| current_gain | at most 3 % | 0.058 % | ff_hot | dc | extracted core |
| nonlinearity | at most 2 uA | 0.015 uA | ff_hot | dc | extracted core |
| offset | at most 0.5 uA | 0.101 uA | ff_cold | top | extracted core, whole circuit |
| offset_mismatch | at most 0.5 uA | 0.124 uA | tt, sample 4 of 8 | top | extracted core, whole circuit |
| offset_before_calibration (stretch) | printed | 0.080 to 0.218 uA | over the corners | top | extracted core, whole circuit |
| bandwidth | at least 5 MHz | 22.1 MHz | ss_hot | ac | extracted core |
| input_resistance | at most 50 ohm | 8.08 ohm | ss_cold | ac | extracted core |
| output_noise | at most 20 nA | 8.99 nA | ff_hot | noise | extracted core, estimate from .noise |
| supply_current | at most 500 uA | 307.5 uA | tt | top | extracted core, whole circuit |
| function_typical | at most 6 uA | 0.106 uA | tt | top | extracted core, whole circuit |
| function | at most 6 uA | 0.106 uA | tt | top | extracted core, whole circuit |
| stability | at least 45 deg | 53.0 deg | ff_hot | loop | extracted core |
| startup | at most 10 us | 6.73 us | ss_cold | startup | schematic (orpin_bias) |
| model_agreement | at most 0.6 uA | 0.011 uA | ff_hot | model | model against the extracted core |
| calibration_yield (stretch) | at least 99 % | 100 % | every corner | model | model |
| dynamic_range (stretch) | at least 74 dB | 77.9 dB | ff_hot | model | model, noise estimated from .noise |
| logic_bench | 0 failures | 0 | | logic | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | logic | RTL in Icarus |
| setup_slack | at least 0 ns | 7.32 ns | slow Liberty corner | flow | routed sky130_fd_sc_hd netlist |
| hold_slack | at least 0 ns | 0.123 ns | fast Liberty corner | flow | routed netlist |
| route_violations | 0 | 0 | | flow | routed netlist |
| core_gain | at most 0.5 % | 0.0097 % | ff_cold | core | extracted core alone, ideal bias |
| decision_time | at most 330 ns | 7.06 ns | ss_cold | decision | extracted comparator alone |
| current_gain_mismatch | at most 3 % at 3 sigma | 1.31 % | ss_cold, 8 samples | dc | extracted core |
| model_against_null | at most 0.5 | 0.164 | ff_hot | model | model against the extracted core |
| rz_output | at least 50 MOhm | 73.5 MOhm | ff_hot | rz | extracted core |
| supply_shift | within 0.1 uA | 0.011 uA | ss_hot | rz | extracted core, whole analog circuit |
| supply_shift_mismatch | within 0.1 uA at 3 sigma | -0.030 uA | tt, 8 samples | rz | extracted core, whole analog circuit |
| settling | at most 1 uA | 0.453 uA | ss_cold | settle | extracted core, whole analog circuit |
| turn_on_settling | at most 1 uA | 0.553 uA | ss_cold | settle | extracted core, whole analog circuit |
| trim_drift | at most 0.5 uA | 0.234 uA | ff_cold | drift | extracted core, whole circuit |
| trim_drift_large | at most 0.5 uA | 0.254 uA | ff_hot, -2 uA in calibration | drift | extracted core, whole circuit |
| dac_lsb | 0.2125 to 0.2875 uA | 0.2247 to 0.2753 uA | ss_hot, ff_hot | dac | schematic (orpin_dac, orpin_bias) |
| dac_lsb_mismatch | 0.2125 to 0.2875 uA at 3 sigma | 0.2392 to 0.2530 uA | tt, 8 samples | dac | schematic |
| dac_span | at least 6.8 uA | 6.97 uA | ss_hot | dac | schematic |
| dac_carry | within 0.06 uA | 0.0003 uA | ss_cold | dac | schematic |
| dac_carry_mismatch | within 0.06 uA at 3 sigma | 0.030 uA | tt, 8 samples | dac | schematic |
| dac_supply_shift | within 0.03 uA | 0.0042 uA | ss_cold | dac | schematic |
| dac_half | 0.4 to 0.6 | 0.460 to 0.468 | ss_hot, ff_cold | dac | schematic |
| dac_zi_shift | at most 0.03 uA | 0.0088 uA | ff_cold | dac | schematic |
| comparator_decision | at most 330 ns | 7.05 ns | ss_cold | comparator | extracted comparator, VREF and CAP |
| vref_source | at most 15 kOhm | 14.3 kOhm | ss_hot | comparator | schematic (orpin_vref) |
| bias_current | 5 to 20 uA | 5.86 to 18.4 uA | ss_cold, ff_hot | startup | schematic |
| good_hold | at most 4.0 V | 3.43 V | ss_hot | good | schematic |
| good_rise | at most 4.25 V | 3.72 V | ss_hot | good | schematic |
| good_hold_mismatch | at most 4.0 V at 3 sigma | 3.46 V | ss_cold, 8 samples | good | schematic |
| good_rise_mismatch | at most 4.25 V at 3 sigma | 3.74 V | ss_cold, 8 samples | good | schematic |
| tgate_load | at most 1000 ohm | 869.8 ohm | ss_hot | tgate | schematic |
| tgate_cap | at most 5000 ohm | 814.5 ohm | ss_hot | tgate | schematic |
| level_shifter_rails | at most 100 mV | 0.017 mV | ff_cold | level_shifter | schematic |
| level_shifter_rise | at most 20 ns | 1.30 ns | ss_hot | level_shifter | schematic |
| level_shifter_fall | at most 20 ns | 1.70 ns | ss_hot | level_shifter | schematic |
| offset_large | at most 0.5 uA | 0.227 uA | ss_cold, -3.65 uA in calibration | top | extracted core, whole circuit |
| power_up_offset | at most 0.5 uA | 0.099 uA | tt, 1 us ramp, VDDL first | power | extracted core, whole circuit |
| power_up_search | search ends (1) | 1 in all 12 cases | tt, ss_cold and ff_hot | power | extracted core, whole circuit |
| recalibration_offset | at most 0.5 uA | 0.099 uA | tt | power | extracted core, whole circuit |
| recalibration_search | search ends again (1) | 1 in all 3 cases | tt, ss_cold and ff_hot | power | extracted core, whole circuit |

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise and the dynamic range are estimates from
.noise in the calibrated state (codes 32 and 63, the worse one). The noise
bench lists each device's share of the worse code. At ff_hot the ten largest
are devices of the extracted core, renumbered by the extraction (0.97 nA
each, of 8.99 nA). At every corner four to nine devices that the kit gives
negative thermal noise have negative shares (a level shifter's NMOS at every
corner, xtg_load's NMOS at ff_cold), each smaller than 0.005 nA in
magnitude, and together they hide less than 0.00002 % of the figure, so the
row is judged on the figure as printed. The drawn core occupies
20,314 um2 and the drawn comparator 1,102 um2.

The DAC's unit current is set by a PTAT current and a VBE current over two
n+ diffusion resistors of one type, whose sum cancels the resistor's
temperature coefficient. The next table gives the LSB, the span and the
movement of the code-32 current from VDD 4.5 to 5.5 V at each corner (dac
bench). From -40 to 125 C the LSB moves -0.6 % at ss and +0.4 % at ff.

| Corner | LSB (uA) | Span, smaller half (uA) | Code-32 current over VDD (uA) |
|---|---|---|---|
| tt | 0.2464 | 7.64 | 0.0013 |
| ss_cold | 0.2260 | 7.01 | 0.0042 |
| ss_hot | 0.2247 | 6.97 | 0.0010 |
| ff_cold | 0.2742 | 8.50 | 0.0024 |
| ff_hot | 0.2753 | 8.53 | 0.0011 |

The comparator's decision time on its own extracted netlist, with 5 mV of
either sign at VREF behind 14 kOhm and 4 pF on inm, and 5 kOhm and 4 pF on
inp, is given in the next table (decision bench of
signoff/orpin_comparator.toml).

| Corner | +5 mV (ns) | -5 mV (ns) |
|---|---|---|
| tt | 4.22 | 1.37 |
| ss_cold | 7.06 | 2.40 |
| ss_hot | 5.06 | 1.78 |
| ff_cold | 3.23 | 1.00 |
| ff_hot | 3.18 | 1.16 |

Outside the five corners, at the crossings of the specification's ranges
(doc/crossings.md, `make crossings` on commit b6911ba, the netlists of the CI
run), every row is met. The LSB there lies from 0.2213 uA (ff transistors,
high passives, 125 C) to 0.2791 uA (ss transistors, low passives, -40 C),
and within 0.2153 to 0.2872 uA at 3 sigma over eight samples; the span is
at least 6.86 uA; the turn-on row reads at most 0.508 uA. Over mismatch at
the crossing of ff transistors with high passives the span falls to
6.77 uA in two of eight samples, under the 6.8 uA of the design's budget
(design review R43, listed open).

## 5 Model

orpin/model.py gives the transfer as

Iz = (1 + a_t) Itop - (1 + a_b) Ibot + Idac(code),
with Itop - Ibot = Ix + Vos/Rs

where Itop and Ibot are the currents into the two mirror inputs (the N and P
followers' currents, each with the keep-alive's), tied to each other by
the class-AB law of the op-amp, a_t and a_b are the mirror errors, Vos the
op-amp's offset and Rs the source's 20 kOhm. Its parameters come from block
runs that the model bench makes at each corner, through the same models and
netlists as every other bench: the follower split and Vos from orpin_opamp
alone with ammeters on sup_hi and sup_lo, each mirror's output against
its input current from that mirror alone, the DAC's bit weights, half unit
and code-32 residue from orpin_dac alone, the comparator's offset by
bisection, the extra current out of ZI at 1.0 V against 2.5 V from the rz deck,
and the output noise density from the noise deck. The transfer that the
model is compared with is a separate run of the dc bench's own deck, the
whole circuit with the extracted core at Y = 1.8, 2.1, 2.4 and 2.5 V, and no
parameter is taken from it.

The table gives the parameters and the model's figures at each corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mirror input current at Ix = 0, follower and keep-alive (uA) | 38.87 | 28.92 | 40.77 | 39.49 | 60.40 |
| op-amp offset Vos (uV) | 25.0 | 113.8 | 228.8 | 25.5 | 32.2 |
| top mirror error at that current (%) | 0.013 | 0.004 | 0.027 | 0.009 | 0.192 |
| bottom mirror error at that current (%) | 0.005 | 0.006 | 0.076 | 0.005 | 0.254 |
| DAC LSB (uA) | 0.246 | 0.226 | 0.225 | 0.274 | 0.275 |
| half unit (uA) | 0.115 | 0.105 | 0.103 | 0.128 | 0.128 |
| DAC current at code 32 (uA) | -0.104 | -0.199 | -0.043 | -0.176 | -0.017 |
| extra current out of ZI at 1.0 V against 2.5 V (uA) | 0.0034 | 0.0052 | 0.0036 | 0.0113 | 0.0204 |
| output noise, 1 kHz to 1 MHz (nA rms) | 7.53 | 6.60 | 7.70 | 7.56 | 8.99 |
| dc_error_ua, model against transistors (uA) | 0.0025 | 0.0035 | 0.0034 | 0.0019 | 0.0108 |
| null_error_ua, Iz = Ix against transistors (uA) | 0.107 | 0.204 | 0.059 | 0.182 | 0.066 |
| calibration yield (%) | 100 | 100 | 100 | 100 | 100 |
| dynamic range (dB) | 79.5 | 80.6 | 79.3 | 79.4 | 77.9 |

The calibration yield replays the search of orpin_sar, register for
register, over 1,000 fixed-seed samples at each corner. Each sample draws
the mirror ratios, the op-amp offset, the DAC's common LSB, bit weights,
source and half unit, and the comparator offset about the corner's own
values, and the yield is the share whose offset after calibration is within
0.5 uA at every Y. The spreads come from the bench's own block runs with the
kit's mismatch switch on, over 16 fixed seeds at the same corner. At tt they
are 0.83 % (top mirror at its current at Ix = 0), 0.55 % (bottom mirror),
3.0 mV (Vos), 0.84 % (LSB), 0.0089 uA (carry step) and 2.4 mV (comparator),
one sigma. At tt the residual offsets have a sigma of 0.072 uA and lie from
-0.129 to +0.137 uA.

The drift bench replays the same search in the model with the parameters of
block runs at the corner's temperature, and the residual with that code held
with the parameters of block runs at the other end of the range, with the
same current through the source as the transistors' run (zero, +2 uA or
-2 uA). Its prediction agrees with the transistors within 0.012 uA in every
case, as README.md, Section 2.1, shows. The
dynamic range is a 100 uA peak sine over the output noise from 1 kHz to
1 MHz.

## 6 Search logic

The logic bench runs two testbenches in Icarus. The first checks 97
searches around a model of the trim path against the rounding rule and every
output at every cycle against the timing table of Section 3, with known
offsets across and beyond the span, both exact half-LSB ties, falls of good
during a search and rst_n pulses after done. The second releases reset with
the inputs unknown or toggling and counts unknown outputs. Both print 0.

orpin_sar goes through the stock OpenROAD flow on sky130hd (flow/run.py),
timed at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners
with a 5 % derate. The table gives its figures.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 7.32 ns | 9.09 ns |
| worst hold slack | 0.323 ns | 0.123 ns |
| routing, antenna and KLayout DRC violations | 0 | |
| cells, tap and fill cells left out | 99 (21 flip-flops) | |
| die area | 3,256 um2 | |

## 7 Planted faults

Each planted fault is a patch that the sign-off applies to a copy of the
project. The table gives what catches each in the CI run.

| Fault | Slip | Caught by |
|---|---|---|
| bias_kick_gate | the start-up device of orpin_bias has its gate on the wrong net | bias_current, 1.7e-6 uA at ss_cold |
| dac_reference_half | the PTAT resistor of the DAC reference drawn at half its length | dac_lsb, 0.333 to 0.464 uA over the corners |
| half_unit_gates | the gates of the half unit's two switches swapped in the script that types out the DAC netlist, so the half unit feeds ZI in run mode and not in calibration | dac_half, -0.460 to -0.468 over the corners |
| layout_mirror_column | the two metal3 columns of the top mirror drawn at one x, shorting its two source nets | LVS of the core (signoff/orpin_core.toml) |
| comparator_pmos_gates | the gate lines of the comparator's PMOS latch pair swapped, so that both devices are diodes | LVS of the comparator (signoff/orpin_comparator.toml) |
| logic_sync_stage | one stage of the good synchroniser dropped | logic_bench, 3234 failed checks |
| logic_kept_level | the trial bit kept on the wrong comparator level | logic_bench, 2759 failed checks |

The model follows dac_reference_half. In one run of the model bench at tt on
a copy of commit 397885e with the patch applied (`signoff sim -j 1
signoff/orpin.toml model --corner tt`), the LSB was 0.389 uA against the CI
run's 0.246 uA, the half unit 0.183 uA against 0.115 uA, and the DAC current
at code 32 -0.166 uA against -0.104 uA. The transistors' error from Iz = Ix
rose from 0.107 to 0.169 uA, and the model still agreed with them within
0.0020 uA.

## 8 Plots

The plots are made by `make datasheet` (scripts/datasheet_plots.py) from what
the CI run left in build/signoff/orpin, and each names its run. The DC
transfer at Y = 2.1 V and its deviation from the best-fit line, at the five
corners:

![DC transfer](plot_dc_transfer.png)

Iz/Ix and Zx against frequency:

![Iz/Ix and Zx](plot_ac.png)

The output noise density at Z, the worse of codes 32 and 63:

![Output noise](plot_noise.png)

One calibration at tt, with CAP, VREF and the code against time:

![Calibration](plot_calibration.png)

The model's residual offsets after calibration over 1,000 samples at tt:

![Residual offset](plot_residual.png)

The layout of the core, drawn by layout/orpin_core.tcl (`make layout-png`):

![orpin_core layout](orpin_core_layout.png)

The layout of the comparator, drawn by layout/orpin_comparator.tcl:

![orpin_comparator layout](orpin_comparator_layout.png)
