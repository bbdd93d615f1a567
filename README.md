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
signoff/orpin_core.toml and signoff/orpin.toml that `.ci/run` made on a fresh
clone of commit 70a51f0 on 2026-12-25, over the corners tt, ss_cold, ss_hot,
ff_cold and ff_hot; the whole of `.ci/run` (tests, the core's GDS and both
sign-off runs) took 20 min 28 s of wall-clock time on 8 cores. The run of
signoff/orpin_core.toml ended SIGNOFF PASS. The run of signoff/orpin.toml
ended SIGNOFF OPEN: every row is met but supply_shift_mismatch, which misses
by 1 nA and is listed in signoff/pending with its cause (Section 2.1).
Mismatch rows use eight fixed-seed samples at tt, and at ss_cold for the two
power-good rows. In every bench of signoff/orpin.toml the core is the netlist
that Magic extracts from its GDS, with wiring capacitance, and the other
blocks are schematics with junction areas and estimated wire loads; the
Source column says which one a row is judged on, and which rows come from
the model. The datasheet, doc/datasheet.md, gives the pins, the operating
conditions, the model's parameters at each corner and the plots. The rows
missed at the crossing corners (doc/crossings.md) are listed in
signoff/pending, which `make check` prints before the sign-off runs.

| Row | Limit | Worst | Where | Bench | Source |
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

The sign-off words every row of signoff/orpin.toml "on the schematic", and
its spec/values.csv gives "schematic" as the netlist of each, although
orpin_core has its layout and `parasitics = "c"` there. What the decks ran
was read from their cells.spice: in the CI run on 70a51f0 all 85 runs of a
bench that holds the core give it as "orpin_core, extracted by Magic" (dc,
ac, noise, loop, rz, settle, top, power, model and drift; the other benches
hold no core). The model and drift benches simulate the extracted core only
for the transfer and the whole-circuit runs that they are compared with, and
the op-amp and mirror schematics alone for the model's parameters. That
label is listed in signoff/pending as a tool item.

### 2.1 A converter's cases

The rows below the specification's own cover what a buck converter puts to
the part. 100 ns after a step of 100 uA with 1 ns edges, Iz is within
0.462 uA of Ix at worst (ss_cold, settling), and within 0.20 uA after
200 ns. A keep-alive PMOS from sup_hi to sup_lo, which both mirrors carry,
keeps the off-side mirror out of weak inversion; before it, the figure was
2.73 uA at ss_hot (doc/failures.md, Section 1.4). A code found at power-up at
one end of -40 to 125 C leaves at most 0.211 uA at the other end (trim_drift,
ss_cold to 125 C), and the model's prediction of the same figure is given
beside it in the next table. The power-good trip point holds its limits at
3 sigma over mismatch at the lowest supply, and the power-up rows run at
ss_cold as well. The half unit that makes the search round is a row of its
own, and offset_large runs at every corner with both signs of the current
seen in calibration.

| Corner | Code found | Held at | Offset held, transistors | Offset held, model |
|---|---|---|---|---|
| ss_cold | 31 | 125 C | 0.211 uA | 0.210 uA |
| ss_hot | 32 | -40 C | 0.169 uA | 0.170 uA |
| ff_cold | 32 | 125 C | 0.072 uA | 0.061 uA |
| ff_hot | 32 | -40 C | 0.061 uA | 0.061 uA |

A move of VDD from 4.5 to 5.5 V after the trim moves the offset by -0.046
to -0.073 uA over the corners (supply_shift), and by -0.101 uA at 3 sigma
over eight samples at tt, against the project's own 0.1 uA. That figure
comes from the DAC's code-32 current, which moves 65 nA over the step, and
not from the core (doc/failures.md, Section 2.5). It stays open until the
DAC is reworked.

The six planted faults were all caught in the same runs, as the next table
shows.

| Fault | Slip | Caught by |
|---|---|---|
| bias_kick_gate | the start-up device of orpin_bias has its gate on the wrong net | bias_current, 1.7e-6 uA at ss_cold |
| dac_reference_half | the DAC reference resistor at half its length | dac_lsb, 0.459 to 0.561 uA over the corners |
| half_unit_gates | the gates of the half unit's two switches swapped in the script that types out the DAC netlist | dac_half, -0.463 to -0.475 over the corners |
| layout_mirror_column | the top mirror's two metal3 columns drawn at one x | LVS of the core |
| logic_sync_stage | one stage of the good synchroniser dropped | logic_bench, 3234 failed checks |
| logic_kept_level | the trial bit kept on the wrong comparator level | logic_bench, 2759 failed checks |

The model follows dac_reference_half. Two runs of the model bench at tt on
commit c871c22, one with the patch applied (`signoff sim signoff/orpin.toml
model --corner tt`), gave the figures in the next table.

| Model figure at tt | Without the fault | With it |
|---|---|---|
| DAC LSB | 0.254 uA | 0.502 uA |
| half unit | 0.119 uA | 0.240 uA |
| DAC current at code 32 | -0.041 uA | -0.131 uA |
| null_error_ua, the transistors against Iz = Ix | 0.045 uA | 0.134 uA |
| dc_error_ua, the model against the transistors | 0.0017 uA | 0.0023 uA |
| calibration yield | 100 % | 100 % |
| dynamic range | 80.5 dB | 78.1 dB |

The carry mismatch is a 3-sigma over eight samples; over 40 samples at tt it
is 0.031 uA (`signoff sim -j 3 signoff/orpin.toml dac --corner tt --samples
40` on commit 8598ddc).

At the crossing corners (doc/crossings.md, `make crossings` on commit
73e277d, 62 runs) every row is met except dac_lsb and dac_span where the
DAC reference's transistors and resistor are crossed, and dac_lsb at ss,
-40 C and 5.5 V; those stay open in signoff/pending with their figures and
causes. Those runs held the keep-alive resistor that the PMOS replaced
afterwards (commit 366a604), so the core's figures at the crossings are of
the resistor version; the runs of the core's benches were not made again.

One top run at tt, pinned to one core, took 50 s of wall-clock time
(`taskset -c 3 ngspice -b` on the deck that `make top` wrote, 2026-12-24,
with the core as a schematic). In the top runs of the CI run on commit
70a51f0 the search took 27.0 to 28.0 us from good to done.

Two parts differ from the plan. The DAC reference is a VGS/R current alone,
because its sum with the beta-multiplier current spread more widely over the
corners. VREF carries a 4 pF MIM capacitor, equal to CAP, so that the
comparator's kickback lands alike on both inputs.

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
make check      # pytest, the core's GDS, then signoff run on orpin_core.toml and orpin.toml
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
| scripts/ | orpin_dac.py, which types out the regular DAC netlist (`make netlists`), crossings_table.py, which writes doc/crossings.md, layout_png.py, which draws the layout picture (`make layout-png`), and datasheet_plots.py, which draws the datasheet's plots (`make datasheet`) |
| layout/ | orpin_core.tcl, the Magic script that draws the core (`make layout` writes build/layout/orpin_core.gds) |
| benches/ | ngspice decks named after the figures that they print (drift.sp is the held-code deck of the drift bench); bias_loads.spice, run_mode.spice and orpin_logic.spice, the bias's gate loads, the circuit in run mode at code 32 and the circuit with its search logic, which several decks include; model/, the block decks of the model bench; logic/ and logic.py, the Icarus testbenches of orpin_sar and the command that runs them |
| rtl/ | orpin_sar and its d_cosim wrapper |
| flow/ | the OpenROAD-flow-scripts configuration and constraints of orpin_sar, and run.py, which runs the flow and prints its slack and violations |
| orpin/ | measurement code used by the benches (gain error, nonlinearity, offset); model.py, the model, and model_bench.py, the block runs that feed it |
| tests/ | tests of the measurement code, the model, the datasheet plots, the search in d_cosim and the typed-out DAC netlist; inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| corners/ | the crossing corners, a configuration that includes the sign-off one |
| doc/ | the datasheet and its plots, design review, design failures, the generated crossing results and the picture of the core's layout |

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
for the 8 um sources, 2.5 um for the keep-alive, whose well must clear the
deep n-wells). The
mirror pairs are common-centroid ABBA rows, the NMOS mirror pair in two rows
(ABBA over BAAB), the input and load pairs are interdigitated, and every array
ends in a dummy finger on its well's net.

![orpin_core layout](doc/orpin_core_layout.png)

The picture is generated from the GDS by `make layout-png`. The figures of the
drawn core are given in the next table, from the CI run on commit 70a51f0
(Section 2).

| Figure | Drawn core | Check |
|---|---|---|
| area | 20,314 um2 | lvs, orpin_core.area_um2 |
| wiring capacitance extracted | 2,511 fF, no resistors | pex |
| DRC errors | 0 | drc |
| LVS | match, 25 devices and 11 ports | lvs |
| gain error of the core alone, worst corner (ff_cold) | 0.0097 % (limit 0.5 %) | core_gain |

Runs outside CI on commit ec3b848 (`signoff sim signoff/orpin.toml ac
--corner ss_hot`, with orpin_core once extracted and once as its schematic)
compared the two: bandwidth 14.3 MHz extracted against 15.2 MHz on the
schematic, and input resistance at 100 kHz 21.6 ohm against 20.5 ohm. The
dc bench ramps Ix slowly in a transient rather than sweeping it, because
every point of a DC sweep needed gmin stepping in the class-AB loop; it took
23 s at tt on the extracted core (orpin design failures, Section 4).
