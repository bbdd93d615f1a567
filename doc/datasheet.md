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
signoff/orpin_core.toml and signoff/orpin.toml that `.ci/run` made on a fresh
clone of commit 70a51f0 on 2026-12-25 (the CI run), unless a figure names
another run. Its corners are tt (5.0 V, 1.8 V, 27 C), ss_cold and ss_hot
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
| good | output | VDDL | 0 or VDDL | power good, low while VDD is absent or low |

The search logic, orpin_sar, has the pins in the next table. Its outputs are
buffered by sky130_fd_sc_hd__buf_2 cells into orpin.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | active-low reset, released asynchronously; a later pulse recalibrates |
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

In run mode Iz settles within 0.46 uA of Ix 100 ns after a step of 100 uA
with 1 ns edges, and within 0.20 uA after 200 ns, at Y of 1.8 and 2.4 V
(settle bench, worst at ss_cold). A code found at power-up at one end of the
temperature range leaves at most 0.21 uA at the other end (drift bench,
found at -40 C and held at 125 C at ss), and a move of VDD from 4.5 to 5.5 V
after the trim moves the offset by up to 0.073 uA (rz bench, ff_cold), and by
0.101 uA at 3 sigma over eight samples at tt. Each of these adds to the
offset after calibration that the offset rows give. The output noise figures leave out the noise of
the source's own 20 kOhm, the Y drive and the Z load, which are noiseless in
the noise bench.

## 3 Power-up and calibration

The supplies may rise in either order, with VDD ramps from 1 us to 100 us.
good rises once VDD passes the power-good trip point (good_rise, 3.88 V at
worst, 4.02 V at 3 sigma over eight samples at ss_cold) with the bias
running, and falls again below good_hold (3.58 V at worst, 3.72 V at
3 sigma). The search starts only when rst_n and good are both high, and a fall
of good restarts it. While VDDL is absent the code lines sit at 0 V and Z
carries up to 8 uA of untrimmed current.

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
40 cycles allowed. The half unit lifts the decision threshold by half an LSB,
so the search rounds and the run-mode residual lies within plus or minus
half an LSB. An exact tie leaves CAP at VREF, which does not read high, so
the lower code is kept. In the calibration plot (Section 8) VREF is pulled
by CAP at each reset, by up to 0.7 V when CAP starts far from it, and comes
back within the 1 us reset.

## 4 Characteristics

The next table gives every row of the specification and of the project with
its limit and its worst figure over the five corners. The Source column says
what was simulated. "Extracted core" is the netlist that Magic extracts from
the core's GDS with wiring capacitance, and the other blocks are schematics
with junction areas and estimated wire loads. The sign-off tool words every
row "on the schematic", although the core is extracted in every bench that
holds it (this label is listed as a tool item in signoff/pending). Mismatch
rows use eight fixed-seed samples at tt, and at ss_cold for the two
power-good rows. Every row is met except supply_shift_mismatch, which misses
its 0.1 uA by 1 nA and is listed open; its mean comes from the DAC.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| current_gain | at most 3 % | 0.058 % | ff_hot | dc | extracted core |
| nonlinearity | at most 2 uA | 0.015 uA | ff_hot | dc | extracted core |
| offset | at most 0.5 uA | 0.078 uA | ss_cold | top | extracted core, whole circuit |
| offset_mismatch | at most 0.5 uA | 0.121 uA | tt, sample 6 of 8 | top | extracted core, whole circuit |
| offset_before_calibration (stretch) | printed | 0.033 to 0.196 uA | over the corners | top | extracted core, whole circuit |
| bandwidth | at least 5 MHz | 18.0 MHz | ss_hot | ac | extracted core |
| input_resistance | at most 50 ohm | 28.4 ohm | ss_cold | ac | extracted core |
| output_noise | at most 20 nA | 9.30 nA | ff_hot | noise | extracted core, estimate from .noise |
| supply_current | at most 500 uA | 246.2 uA | tt | top | extracted core, whole circuit |
| function_typical | at most 6 uA | 0.044 uA | tt | top | extracted core, whole circuit |
| function | at most 6 uA | 0.130 uA | ff_hot | top | extracted core, whole circuit |
| stability | at least 45 deg | 66.1 deg | ff_hot | loop | extracted core |
| startup | at most 10 us | 3.94 us | ss_hot | startup | schematic (orpin_bias) |
| model_agreement | at most 0.6 uA | 0.011 uA | ff_hot | model | model against the extracted core |
| calibration_yield (stretch) | at least 99 % | 100 % | every corner | model | model |
| dynamic_range (stretch) | at least 74 dB | 77.6 dB | ff_hot | model | model, noise estimated from .noise |
| logic_bench | 0 failures | 0 | | logic | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | logic | RTL in Icarus |
| setup_slack | at least 0 ns | 7.32 ns | slow Liberty corner | flow | routed sky130_fd_sc_hd netlist |
| hold_slack | at least 0 ns | 0.123 ns | fast Liberty corner | flow | routed netlist |
| route_violations | 0 | 0 | | flow | routed netlist |
| core_gain | at most 0.5 % | 0.0097 % | ff_cold | core | extracted core alone, ideal bias |
| model_against_null | at most 0.5 | 0.096 | ss_hot | model | model against the extracted core |
| rz_output | at least 50 MOhm | 73.6 MOhm | ff_hot | rz | extracted core |
| supply_shift | within 0.1 uA | -0.073 uA | ff_cold | rz | extracted core, whole analog circuit |
| supply_shift_mismatch | within 0.1 uA at 3 sigma | -0.101 uA, open | tt, 8 samples | rz | extracted core, whole analog circuit |
| settling | at most 1 uA | 0.462 uA | ss_cold | settle | extracted core, whole analog circuit |
| trim_drift | at most 0.5 uA | 0.211 uA | ss_cold | drift | extracted core, whole circuit |
| dac_lsb | 0.2125 to 0.2875 uA | 0.232 to 0.283 uA | ss_hot, ff_cold | dac | schematic (orpin_dac, orpin_bias) |
| dac_span | at least 6.8 uA | 7.18 uA | ss_hot | dac | schematic |
| dac_carry | within 0.06 uA | 0.00035 uA | ss_cold | dac | schematic |
| dac_carry_mismatch | within 0.06 uA at 3 sigma | 0.025 uA | tt, 8 samples | dac | schematic |
| dac_half | 0.4 to 0.6 | 0.463 to 0.475 | ss_hot, ff_cold | dac | schematic |
| dac_zi_shift | at most 0.03 uA | 0.0092 uA | ff_cold | dac | schematic |
| comparator_decision | at most 330 ns | 3.67 ns | ss_hot | comparator | schematic |
| vref_source | at most 15 kOhm | 14.3 kOhm | ss_hot | comparator | schematic |
| bias_current | 5 to 20 uA | 5.86 to 18.4 uA | ss_cold, ff_hot | startup | schematic |
| good_hold | at most 4.0 V | 3.58 V | ss_cold | good | schematic |
| good_rise | at most 4.25 V | 3.88 V | ss_cold | good | schematic |
| good_hold_mismatch | at most 4.0 V at 3 sigma | 3.72 V | ss_cold, 8 samples | good | schematic |
| good_rise_mismatch | at most 4.25 V at 3 sigma | 4.02 V | ss_cold, 8 samples | good | schematic |
| tgate_load | at most 1000 ohm | 869.8 ohm | ss_hot | tgate | schematic |
| tgate_cap | at most 5000 ohm | 814.5 ohm | ss_hot | tgate | schematic |
| level_shifter_rails | at most 100 mV | 0.017 mV | ff_cold | level_shifter | schematic |
| level_shifter_rise | at most 20 ns | 1.30 ns | ss_hot | level_shifter | schematic |
| level_shifter_fall | at most 20 ns | 1.70 ns | ss_hot | level_shifter | schematic |
| offset_large | at most 0.5 uA | 0.129 uA | tt, -3.65 uA in calibration | top | extracted core, whole circuit |
| power_up_offset | at most 0.5 uA | 0.078 uA | ss_cold 1 us ramp, VDDL first | power | extracted core, whole circuit |
| power_up_search | search ends (1) | 1 in all 12 cases | tt, ss_cold and ff_hot | power | extracted core, whole circuit |
| recalibration_offset | at most 0.5 uA | 0.078 uA | ss_cold | power | extracted core, whole circuit |
| recalibration_search | search ends again (1) | 1 in all 3 cases | tt, ss_cold and ff_hot | power | extracted core, whole circuit |

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise and the dynamic range are estimates from
.noise in the calibrated state (codes 32 and 63, the worse one). The noise
bench lists each device's share of the worse code. At ff_hot the largest is
the DAC reference's xvgs (2.98 nA of 9.30 nA, at code 63), then nine devices
of the extracted core, renumbered by the extraction (0.97 nA each). At
every corner four to eight devices that the kit gives negative thermal
noise have negative shares (a level shifter's NMOS at every corner,
xtg_load's NMOS at ff_cold), each smaller than 0.005 nA in magnitude, and
together they hide less than 0.0001 % of the figure, so the row is judged on the figure as printed. The drawn core
occupies 20,314 um2.

Outside the five corners, at the crossings of the specification's ranges
(doc/crossings.md, `make crossings` on commit 73e277d), every row is met
except dac_lsb and dac_span with the DAC reference's transistors and
resistor crossed, and dac_lsb at ss, -40 C and 5.5 V. These are listed in
signoff/pending with their figures. Those runs held the keep-alive resistor
that the PMOS later replaced, so their core figures are of that version.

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
| mirror input current at Ix = 0, follower and keep-alive (uA) | 38.87 | 28.91 | 40.76 | 39.49 | 60.40 |
| op-amp offset Vos (uV) | 5.8 | 11.0 | 18.3 | 3.5 | 4.8 |
| top mirror error at that current (%) | 0.014 | 0.005 | 0.027 | 0.009 | 0.192 |
| bottom mirror error at that current (%) | 0.005 | 0.006 | 0.076 | 0.005 | 0.254 |
| DAC LSB (uA) | 0.254 | 0.247 | 0.232 | 0.283 | 0.273 |
| half unit (uA) | 0.119 | 0.116 | 0.107 | 0.134 | 0.128 |
| DAC current at code 32 (uA) | -0.042 | -0.170 | -0.003 | -0.063 | 0.098 |
| extra current out of ZI at 1.0 V against 2.5 V (uA) | 0.0034 | 0.0062 | 0.0036 | 0.0117 | 0.0204 |
| output noise, 1 kHz to 1 MHz (nA rms) | 7.89 | 6.99 | 8.01 | 7.98 | 9.30 |
| dc_error_ua, model against transistors (uA) | 0.0023 | 0.0032 | 0.0028 | 0.0018 | 0.0106 |
| null_error_ua, Iz = Ix against transistors (uA) | 0.046 | 0.181 | 0.029 | 0.069 | 0.128 |
| calibration yield (%) | 100 | 100 | 100 | 100 | 100 |
| dynamic range (dB) | 79.0 | 80.1 | 78.9 | 78.9 | 77.6 |

The calibration yield replays the search of orpin_sar, register for
register, over 1,000 fixed-seed samples at each corner. Each sample draws
the mirror ratios, the op-amp offset, the DAC's common LSB, bit weights,
source and half unit, and the comparator offset about the corner's own
values, and the yield is the share whose offset after calibration is within
0.5 uA at every Y. The spreads come from the bench's own block runs with the
kit's mismatch switch on, over 16 fixed seeds at the same corner. At tt they
are 0.92 % (top mirror at its current at Ix = 0), 0.52 % (bottom mirror),
3.3 mV (Vos), 1.8 % (LSB), 0.011 uA (carry step) and 3.7 mV (comparator),
one sigma. At tt the residual offsets have a sigma of 0.074 uA and lie from
-0.132 to +0.148 uA.

The drift bench replays the same search in the model with the parameters of
block runs at the corner's temperature, and the residual with that code held
with the parameters of block runs at the other end of the range. Its
prediction agrees with the transistors within 0.012 uA at every corner, as
README.md, Section 2.1, shows. The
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
| dac_reference_half | the DAC reference resistor drawn at half its length | dac_lsb, 0.459 to 0.561 uA over the corners |
| half_unit_gates | the gates of the half unit's two switches swapped in the script that types out the DAC netlist, so the half unit feeds ZI in run mode and not in calibration | dac_half, -0.463 to -0.475 over the corners |
| layout_mirror_column | the two metal3 columns of the top mirror drawn at one x, shorting its two source nets | LVS of the core (signoff/orpin_core.toml) |
| logic_sync_stage | one stage of the good synchroniser dropped | logic_bench, 3234 failed checks |
| logic_kept_level | the trial bit kept on the wrong comparator level | logic_bench, 2759 failed checks |

The model follows dac_reference_half. In one run of the model bench at tt on
commit c871c22 with the patch applied (`signoff sim signoff/orpin.toml model
--corner tt`), the LSB was 0.502 uA against 0.254 uA, the half unit 0.240 uA
against 0.119 uA, and the DAC current at code 32 -0.131 uA against
-0.041 uA. The transistors' error from Iz = Ix rose from 0.045 to 0.134 uA,
and the model still agreed with them within 0.0023 uA.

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
