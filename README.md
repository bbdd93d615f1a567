# orpin

orpin is a current-sense front end for the sense-FET of a 5 V buck converter's
power switch, built on SKY130. It is a second-generation current conveyor
(CCII+): a two-stage Miller op-amp in unity gain holds X, the sense-FET's
drain, at Y, the switch's drain (1.8 to 2.5 V), and its push-pull output stage
draws its supply through two wide-swing cascode mirrors whose outputs meet at
Z, so the current taken out of X (up to plus or minus 100 uA) appears at a
high-impedance Z. At power-up a 6-bit current DAC at Z is trimmed by a
rounding successive-approximation search that integrates the Z current on a
4 pF MIM capacitor and reads its sign with a StrongARM comparator. The search
is SystemVerilog, co-simulated in ngspice through d_cosim with Verilator.

The architecture follows Tarim and Kuntman, "Design of an Improved Current
Conveyor Employing a High Performance Operational Amplifier" (Section 2), in
which an op-amp's supply currents are sensed by complementary cascode mirrors.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
            VDD (4.5-5.5 V)                          VDDL (1.71-1.89 V)
             |                                         |
        [mirror_p]--in--+        +--------------+   [orpin_sar]  SystemVerilog in d_cosim
             |out       |        | orpin_bias   |    clk rst_n good cmp -> code[5:0] cal rst_cap cmp_clk done
 Y --[opamp +]   N follower      | beta-mult.,  |          |       ^
 XFB-[opamp -]   |               | DAC ref,good |--good--->+       |
             X --+-- X pin (sense-FET, 20 kOhm Norton)     |   [comparator] StrongARM + SR latch
             |   P follower                                |
        [mirror_n]--in--+                                  |
             |out                                          |
   ZI <------+------ [dac] 6 bit, half unit while cal <----+ code (1.8 V levels)
   ZI --[tg_load]-- Z pin (load 2 kOhm || 1 pF to 2.5 V)   on when cal = 0
   ZI --[tg_cap]--- CAP --[cap_mim_m3_1 4 pF]-- VSS        on when cal = 1
   CAP --[tg_reset]-- VREF 1.0 V [orpin_vref]              on when rst_cap = 1
   cal, rst_cap --[level_shifter x2]--> 5 V drive of the three gates and the DAC's half unit
```

## 2 Results

The table gives every row of the specification and every row of the project's
own with its worst figure. All were made by the `signoff run` of
signoff/orpin_core.toml, signoff/orpin_comparator.toml and signoff/orpin.toml
that `.ci/run` made on a fresh clone of commit 397885e on 2026-12-25, over the
corners tt, ss_cold, ss_hot, ff_cold and ff_hot. All three runs ended SIGNOFF
PASS. The whole of that `.ci/run` (tests, both GDS files and the three
sign-off runs) took 38 min 19 s of wall-clock time on 8 cores, while `make
crossings` (three runs at a time) and two review runs shared the cores. A
later `.ci/run` on a fresh clone of commit d5629a6, whose only changes are
the layout scripts' shared procedures (the same GDS, shape for shape) and
text, had the 8 cores to itself and took 26 min 36 s; all three runs ended
SIGNOFF PASS with every figure of report.json equal to those above. Mismatch rows use eight fixed-seed samples at tt, and at ss_cold for
current_gain_mismatch and the two power-good rows. In every bench of
signoff/orpin.toml the core and the comparator are the netlists that Magic
extracts from their GDS, with wiring capacitance, and the other blocks are
schematics with junction areas and estimated wire loads; the Source column
says which one a row is judged on, and which rows come from the model. The
datasheet, doc/datasheet.md, gives the pins, the operating conditions, the
model's parameters at each corner and the plots. The open items of
signoff/pending, which `make check` prints before the sign-off runs, are
three budgets and checks of the design review (Section 2.1) and the
sign-off's label of extracted rows.

| Row | Limit | Worst | Where | Bench | Source |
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

The sign-off words every row of signoff/orpin.toml "on the schematic", and
its spec/values.csv gives "schematic" as the netlist of each, although
orpin_core and orpin_comparator have their layouts and `parasitics = "c"`
there. What the decks ran was read from their cells.spice: in the CI run on
397885e every bench that holds the core gives it as "orpin_core, extracted
by Magic", and every bench that holds the comparator gives it as
"orpin_comparator, extracted by Magic". The model and drift benches
simulate the extracted core only for the transfer and the whole-circuit
runs that they are compared with, and the op-amp and mirror schematics
alone for the model's parameters. That label is listed in signoff/pending
as a tool item.

### 2.1 A converter's cases

The rows below the specification's own cover what a buck converter puts to
the part. At the switch's turn-on Y and the sense-FET's drain rise from 1.8
to 2.4 V in 5 ns while Ix steps by 100 uA. 100 ns after that edge Iz is
within 0.553 uA of Ix at worst (ss_cold, the -100 uA edge, turn_on_settling)
and within 0.235 uA after 200 ns. By then X has followed Y, so that
(Y - X)/20 kOhm and 1 pF times dX/dt together come to 0.11 uA or less at
every corner, and X slews at 21.9 V/us or more each way at ss_cold. The
op-amp's tail and second stage run at 40 uA. The second stage's added
20 uA enters the P follower's gate beside the replica string, so the
followers' Iq stays at 20 uA, and the Miller capacitor is 0.8 pF with a
5.85 kOhm zero resistor (doc/failures.md, Sections 1.5 to 1.7). The loop's
unity-gain frequency at ss_hot is 25.5 MHz, against 20 MHz planned, and its
phase margin there 70.7 degrees (53.0 at ff_hot). With Y held, Iz is within
0.453 uA of Ix 100 ns after a 100 uA step (settling).

The budget gives the core's own settling 0.5 uA of the turn-on row's 1 uA.
At the -100 uA turn-on edge at ss_cold it takes 0.563 uA (Iz - Ix less the
two terms of X), the tail of the off-side NMOS mirror, so that line is
listed open (design review R41) while the row is met.

The DAC's unit current comes from a new reference over n+ diffusion, the
kit's tightest resistor. A PTAT cell sets the dVBE of a 1:8 pair of 5 V
parasitic PNPs across one resistor and a follower sets one VBE across
another of the same type, and their sum cancels the resistor's temperature
coefficient. The LSB is 0.2464 uA at tt and 0.2247 to 0.2753 uA over the
five corners, and it moves -0.6 % from ss_cold to ss_hot and +0.4 % from
ff_cold to ff_hot. Its code-32 current moves by at most 0.0043 uA from
VDD 4.5 to 5.5 V, because the feeders of pdac are cascoded from VDDL, so
supply_shift_mismatch is met (doc/failures.md, Sections 2.5, 3.15 to 3.17).
The reference and the op-amp's added sources take the supply current at tt
from 246 to 307.5 uA.

A code found at power-up at one end of -40 to 125 C leaves at most
0.234 uA at the other end (trim_drift, ff_cold to 125 C), and 0.254 uA
with 2 uA through the source during the search and after it (trim_drift_large,
ff_hot to -40 C with -2 uA). The model's prediction of each is given
beside it in the next table.

| Corner | Source current | Code found | Held at | Offset held, transistors | Offset held, model |
|---|---|---|---|---|---|
| ss_cold | 0 | 31 | 125 C | 0.176 uA | 0.174 uA |
| ss_cold | +2 uA | 40 | 125 C | 0.153 uA | 0.151 uA |
| ss_cold | -2 uA | 22 | 125 C | 0.199 uA | 0.197 uA |
| ss_hot | 0 | 32 | -40 C | 0.193 uA | 0.194 uA |
| ss_hot | +2 uA | 41 | -40 C | 0.227 uA | 0.229 uA |
| ss_hot | -2 uA | 23 | -40 C | 0.159 uA | 0.160 uA |
| ff_cold | 0 | 31 | 125 C | 0.234 uA | 0.223 uA |
| ff_cold | +2 uA | 39 | 125 C | 0.031 uA | 0.020 uA |
| ff_cold | -2 uA | 24 | 125 C | 0.163 uA | 0.151 uA |
| ff_hot | 0 | 32 | -40 C | 0.173 uA | 0.174 uA |
| ff_hot | +2 uA | 39 | -40 C | 0.093 uA | 0.093 uA |
| ff_hot | -2 uA | 25 | -40 C | 0.254 uA | 0.254 uA |

The top mirror's pair keeps at least 0.2 V over vdsat, as the headroom rule
of the architecture asks, everywhere but at ss, -40 C, 4.5 V and
Ix = +100 uA, where the keep-alive's current leaves it about 0.09 V
(design review R33). It stays saturated there, and the rule is restated
for it: in place of the margin, the gain is held over mismatch at that
corner, 1.31 % at 3 sigma over eight samples against 3 %
(current_gain_mismatch). The op-amp of this release holds Iq, so the
mirrors' currents and that margin are those of the earlier release. The
power-good trip point holds its limits at 3 sigma over mismatch at the
lowest supply, the half unit that makes the search round is a row of its
own, and offset_large runs at every corner with both signs of the current
seen in calibration.

The five planted faults of signoff/orpin.toml and the two layout faults were
all caught in the same runs, as the next table shows.

| Fault | Slip | Caught by |
|---|---|---|
| bias_kick_gate | the start-up device of orpin_bias has its gate on the wrong net | bias_current, 1.7e-6 uA at ss_cold |
| dac_reference_half | the PTAT resistor of the DAC reference at half its length | dac_lsb, 0.333 to 0.464 uA over the corners |
| half_unit_gates | the gates of the half unit's two switches swapped in the script that types out the DAC netlist | dac_half, -0.460 to -0.468 over the corners |
| layout_mirror_column | the top mirror's two metal3 columns drawn at one x | LVS of the core |
| comparator_pmos_gates | the PMOS latch pair's gate lines swapped in the comparator's layout, so both devices are diodes | LVS of the comparator |
| logic_sync_stage | one stage of the good synchroniser dropped | logic_bench, 3234 failed checks |
| logic_kept_level | the trial bit kept on the wrong comparator level | logic_bench, 2759 failed checks |

The model follows dac_reference_half. A run of the model bench at tt on a
copy of commit 397885e with the patch applied (`signoff sim -j 1
signoff/orpin.toml model --corner tt`), beside the CI run's figures at tt,
gave the next table.

| Model figure at tt | Without the fault | With it |
|---|---|---|
| DAC LSB | 0.246 uA | 0.389 uA |
| half unit | 0.115 uA | 0.183 uA |
| DAC current at code 32 | -0.104 uA | -0.166 uA |
| null_error_ua, the transistors against Iz = Ix | 0.107 uA | 0.169 uA |
| dc_error_ua, the model against the transistors | 0.0025 uA | 0.0020 uA |
| calibration yield | 100 % | 100 % |
| dynamic range | 79.5 dB | 78.8 dB |

At the crossing corners (doc/crossings.md, `make crossings` on commit
b6911ba, the netlists of the CI run, 62 runs) every row is met. There the
LSB lies from 0.2213 uA (ff transistors, high passives, 125 C) to 0.2791 uA
(ss transistors, low passives, -40 C), the span is at least 6.86 uA, and
turn_on_settling is at most 0.508 uA. Two items of the design review stay
open beside R41. Over mismatch at the crossing of ff transistors with high
passives the span falls to 6.77 uA in two of the eight samples, under the
6.8 uA budget, and no centring of the LSB meets that together with
dac_lsb_mismatch at the opposite crossing (R43). The startup row watches
the bias alone, while the DAC reference settles up to 15.8 us after VDD
reaches 4.5 V; good rises at least 18 us later in the reviewer's runs, but
no row holds that margin (R44).

In the top runs of the CI run the search took 27.0 to 27.9 us from good to
done. One top run at tt, pinned to one core, took 50 s of wall-clock time
(`taskset -c 3 ngspice -b` on the deck that `make top` wrote, 2026-12-24,
with the core as a schematic).

VREF carries a 4 pF MIM capacitor, equal to CAP, so that the comparator's
kickback lands alike on both inputs; this part differs from the plan.

## 3 Running it

Four commands serve. The first runs the whole circuit with its logic at the
typical corner (power-up, calibration, offset and conveying). The second runs
it from both supply orders and both VDD ramps, and once more with an rst_n
pulse after calibration. The third builds everything, runs the tests and runs
the whole sign-off. The fourth remakes the datasheet's plots from the run
that the third leaves in build/signoff/orpin.

```
make top        # whole circuit at tt: signoff sim signoff/orpin.toml top --corner tt
make power      # both supply orders, 1 us and 100 us VDD ramps, and a recalibration, at tt
make check      # pytest, both GDS, then signoff run on orpin_core.toml, orpin_comparator.toml and orpin.toml
make datasheet  # the plots in doc/, from build/signoff/orpin
```

A single bench runs at one corner with `signoff sim signoff/orpin.toml
BENCH --corner tt`. On commit e9fea19 the model bench (model) took 4 min 5 s
at tt on one core and the logic bench (logic) 1.3 s; the flow of orpin_sar
(flow) took 66 s on two cores in the CI run. The drift bench (drift) took
3 min 20 s to 3 min 50 s a corner on one core in runs on the working tree
before commit 78198c6, most of it the whole-circuit search.

The crossing corners are run outside CI by `make crossings`. It runs the
shortest bench of each block once at each corner of
corners/orpin_crossings.toml, three runs at a time, and writes the figures
against their rows into doc/crossings.md, failed runs included.

Both need ngspice with XSPICE d_cosim, Verilator, Icarus Verilog, Magic,
Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, KLayout, Python 3
with numpy, pytest and matplotlib, the sky130A PDK under $PDK_ROOT, and
`signoff`, the sign-off command that this project needs and does not contain. .ci/run installs the packages
and calls `make check`. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is on the list of open
items, signoff/pending, which the run prints.

## 4 Files

The sources are laid out as the next table shows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block; orpin_analog and orpin wire them |
| scripts/ | orpin_dac.py, which types out the regular DAC netlist (`make netlists`), crossings_table.py, which writes doc/crossings.md, layout_png.py, which draws the layout pictures (`make layout-png`), and datasheet_plots.py, which draws the datasheet's plots (`make datasheet`) |
| layout/ | orpin_core.tcl and orpin_comparator.tcl, the Magic scripts that draw the core and the comparator, and shapes.tcl, the drawing procedures that both source (`make layout` writes both GDS files under build/layout/) |
| benches/ | ngspice decks named after the figures that they print (drift.sp is the held-code deck of the drift bench); bias_loads.spice, run_mode.spice and orpin_logic.spice, the bias's gate loads, the circuit in run mode at code 32 and the circuit with its search logic, which several decks include; model/, the block decks of the model bench; logic/ and logic.py, the Icarus testbenches of orpin_sar and the command that runs them |
| rtl/ | orpin_sar and its d_cosim wrapper |
| flow/ | the OpenROAD-flow-scripts configuration and constraints of orpin_sar, and run.py, which runs the flow and prints its slack and violations |
| orpin/ | measurement code used by the benches (gain error, nonlinearity, offset); model.py, the model, and model_bench.py, the block runs that feed it |
| tests/ | tests of the measurement code, the model, the datasheet plots, the search in d_cosim and the typed-out DAC netlist; inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| corners/ | the crossing corners, a configuration that includes the sign-off one |
| doc/ | the datasheet and its plots, design review, design failures, the generated crossing results and the pictures of the two layouts |

## 5 Layout of the core

orpin_core is drawn by layout/orpin_core.tcl, which places the kit's Magic
device generators and wires them by hand. The PMOS mirror and the op-amp's
tail and second-stage sources share one n-well at VDD at the top. Below it are
the input pair, the P follower and its replica, each in its own n-well (tail, X
and mid), then the first-stage load with the second stage, the Miller
capacitor with the zero resistor, and the N follower and its replica, each in
an isolated p-well over its own deep n-well. The keep-alive PMOS, from sup_hi to
sup_lo, lies in its own n-well in the gap above the N follower. The NMOS
mirror is at the bottom. Every device is split into fingers of 10 um (8 um
for the tail, second-stage and slew sources, 2.5 um for the keep-alive,
whose well must clear the deep n-wells). The zero resistor is two 11.5 um
segments side by side beside the 20 by 20 um Miller capacitor. The
mirror pairs are common-centroid ABBA rows, the NMOS mirror pair in two rows
(ABBA over BAAB), the input and load pairs are interdigitated, and every array
ends in a dummy finger on its well's net.

![orpin_core layout](doc/orpin_core_layout.png)

The picture is generated from the GDS by `make layout-png`. The figures of the
drawn core are given in the next table, from the CI run on commit 397885e
(Section 2).

| Figure | Drawn core | Check |
|---|---|---|
| area | 20,314 um2 | lvs, orpin_core.area_um2 |
| wiring capacitance extracted | 2,474 fF, no resistors | pex |
| DRC errors | 0 | drc |
| LVS | match, 30 devices and 11 ports | lvs |
| gain error of the core alone, worst corner (ff_cold) | 0.0097 % (limit 0.5 %) | core_gain |

Runs outside CI on commit ec3b848 (`signoff sim signoff/orpin.toml ac
--corner ss_hot`, with orpin_core once extracted and once as its schematic)
compared the two: bandwidth 14.3 MHz extracted against 15.2 MHz on the
schematic, and input resistance at 100 kHz 21.6 ohm against 20.5 ohm. The
dc bench ramps Ix slowly in a transient rather than sweeping it, because
every point of a DC sweep needed gmin stepping in the class-AB loop; it took
23 s at tt on the extracted core (orpin design failures, Section 4).

## 6 Layout of the comparator

orpin_comparator is drawn by layout/orpin_comparator.tcl, which places the
kit's Magic device generators and wires them by hand, mirrored about a
vertical centre line. The tail switch is at the bottom, split into two 2 um
fingers in its own substrate ring. Above it the native input pair is one
common-centroid row (dummy, A, B, B, A, dummy) of 5 um fingers inside a
thick-oxide tap ring, with its tracks in the order vss, drain_p, tail,
drain_m, vss, so both drains have the same neighbours. Next come the NMOS
latch pair, one symmetric row with a dummy at each end, and the PMOS latch
pair and the four precharge switches in two rows of one n-well, with the
clock on both sides of the precharge row. The latch-node buffers and the SR
latch sit on top, latch_p's half on the left and latch_m's on the right.
Second-metal shields over the ring edges keep each latch row's gate lines
at the same distance from a rail. The latch nodes must carry equal wiring,
because a few tenths of a femtofarad of imbalance is an offset of
millivolts (doc/failures.md, Section 2.6).

![orpin_comparator layout](doc/orpin_comparator_layout.png)

The figures of the drawn comparator are given in the next table, from the
CI run on commit 397885e (Section 2).

| Figure | Drawn comparator | Check |
|---|---|---|
| area | 1,102 um2 (19.5 by 56.5 um) | lvs, orpin_comparator.area_um2 |
| wiring capacitance extracted | 158.5 fF, no resistors | pex |
| DRC errors | 0 | drc |
| LVS | match, 23 devices and 6 ports | lvs |
| decision time with 5 mV of either sign, worst corner (ss_cold) | 7.06 ns (limit 330 ns) | decision_time |
| layout fault comparator_pmos_gates | caught | lvs |
