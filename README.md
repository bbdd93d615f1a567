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
own with its worst figure. All figures come from the schematic netlists, with
no layout extracted, and all were made by the `signoff run signoff/orpin.toml`
that `.ci/run` made on a fresh clone of commit af2bf18 on 2026-12-24 (the
whole sign-off took 290 s), over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot.
Mismatch rows use eight fixed-seed samples at tt. The specification holds
current_gain, nonlinearity, bandwidth and input_resistance on the extracted
transistors, so those four stay to be shown again once the core is drawn.
The last line of that run
was SIGNOFF OPEN, because the model, the logic bench and the flow of the
search logic are not built yet. Those rows are listed in signoff/pending.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| current_gain | at most 3 % | 0.054 % | ff_cold | dc |
| nonlinearity | at most 2 uA | 0.017 uA | ff_hot | dc |
| offset | at most 0.5 uA | 0.108 uA | ff_hot | top |
| offset_mismatch | at most 0.5 uA | 0.114 uA | tt, sample 5 of 8 | top |
| offset_before_calibration (stretch) | printed | 0.058 to 0.194 uA | over the corners | top |
| bandwidth | at least 5 MHz | 31.7 MHz | ss_hot | ac |
| input_resistance | at most 50 ohm | 27.1 ohm | ss_cold | ac |
| output_noise | at most 20 nA | 8.68 nA | ff_hot | noise |
| supply_current | at most 500 uA | 194.1 uA | tt | top |
| function_typical | at most 6 uA | 0.055 uA | tt | top |
| function | at most 6 uA | 0.146 uA | ff_hot | top |
| stability | at least 45 deg | 70.2 deg | ff_hot | loop |
| startup | at most 10 us | 3.31 us | ss_hot | startup |
| model_agreement | at most 0.6 uA | not built | | model |
| calibration_yield (stretch) | at least 99 % | not built | | model |
| dynamic_range (stretch) | at least 74 dB | not built | | model |
| logic_bench, logic_reset | 0 | not built | | logic |
| setup_slack, hold_slack, route_violations | 0 | not built | | flow |
| dac_lsb | 0.2125 to 0.2875 uA | 0.230 to 0.279 uA | ss_hot, ff_cold | dac |
| dac_span | at least 6.8 uA | 7.12 uA | ss_hot | dac |
| dac_carry | within 0.06 uA | 0.0004 uA | ss_cold | dac |
| dac_carry_mismatch | within 0.06 uA at 3 sigma | -0.028 uA | tt, 8 samples | dac |
| dac_zi_shift | at most 0.03 uA | 0.0094 uA | ff_cold | dac |
| comparator_decision | at most 330 ns | 3.67 ns | ss_hot | comparator |
| vref_source | at most 15 kOhm | 14.3 kOhm | ss_hot | comparator |
| bias_current | 5 to 20 uA | 5.83 to 17.87 uA | ss_cold, ff_hot | startup |
| tgate_load | at most 1000 ohm | 870 ohm | ss_hot | tgate |
| tgate_cap | at most 5000 ohm | 814 ohm | ss_hot | tgate |
| offset_large | at most 0.5 uA | 0.090 uA | tt, 3.65 uA during calibration | top |

One top run at tt, pinned to one core, took 50 s of wall-clock time
(`taskset -c 3 ngspice -b` on the deck that `make top` wrote, 2026-12-24).
In the top run at tt of that same sign-off run the search took 27.8 us from
good to done.

Two parts differ from the plan. The DAC reference is a VGS/R current alone,
because its sum with the beta-multiplier current spread more widely over the
corners. VREF carries a 4 pF MIM capacitor, equal to CAP, so that the
comparator's kickback lands alike on both inputs.

## 3 Running it

Three commands serve. The first runs the whole circuit with its logic at the
typical corner (power-up, calibration, offset and conveying). The second runs
it from both supply orders and both VDD ramps, and once more with an rst_n
pulse after calibration. The third builds everything, runs the tests and runs
the whole sign-off.

```
make top      # whole circuit at tt: signoff sim signoff/orpin.toml top --corner tt
make power    # both supply orders, 1 us and 100 us VDD ramps, and a recalibration, at tt
make check    # pytest, the core's GDS, then signoff run on orpin_core.toml and orpin.toml
```

The crossing corners are run outside CI by `make crossings`. It runs the
shortest bench of each block once at each corner of
corners/orpin_crossings.toml, three runs at a time, and writes the figures
against their rows into doc/crossings.md, failed runs included.

Both need ngspice with XSPICE d_cosim, Verilator, Magic, Python 3 with numpy and
pytest, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command
that this project needs and does not contain. .ci/run installs the packages
and calls `make check`. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is on the list of open
items, signoff/pending, which the run prints.

## 4 Files

The sources are laid out as the next table shows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block; orpin_analog and orpin wire them |
| scripts/ | orpin_dac.py, which types out the regular DAC netlist (`make netlists`), crossings_table.py, which writes doc/crossings.md, and layout_png.py, which draws the layout picture (`make layout-png`) |
| layout/ | orpin_core.tcl, the Magic script that draws the core (`make layout` writes build/layout/orpin_core.gds) |
| benches/ | ngspice decks named after the figures that they print |
| rtl/ | orpin_sar and its d_cosim wrapper |
| orpin/ | measurement code used by the benches (gain error, nonlinearity, offset) |
| tests/ | tests of the measurement code, of the search in d_cosim and of the typed-out DAC netlist; inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| corners/ | the crossing corners, a configuration that includes the sign-off one |
| doc/ | design review, design failures, the generated crossing results and the picture of the core's layout |

## 5 Layout of the core

orpin_core is drawn by layout/orpin_core.tcl, which places the kit's Magic
device generators and wires them by hand. The PMOS mirror and the op-amp's
tail and second-stage sources share one n-well at VDD at the top. Below it are
the input pair, the P follower and its replica, each in its own n-well (tail, X
and mid), then the first-stage load with the second stage, the Miller
capacitor with the zero resistor, and the N follower and its replica, each in
an isolated p-well over its own deep n-well. The NMOS mirror is at the bottom.
Every device is split into fingers of 10 um (8 um for the 8 um sources). The
mirror pairs are common-centroid ABBA rows, the NMOS mirror pair in two rows
(ABBA over BAAB), the input and load pairs are interdigitated, and every array
ends in a dummy finger on its well's net.

![orpin_core layout](doc/orpin_core_layout.png)

The picture is generated from the GDS by `make layout-png`. The figures of the
drawn core are given in the next table. They come from runs on commit ec3b848,
outside CI: `signoff run signoff/orpin_core.toml` (SIGNOFF PASS) and
`signoff sim signoff/orpin.toml` for ac at ss_hot and dc at tt, both on the
extracted core with the other blocks as schematics.

| Figure | Drawn core | Schematic | Source |
|---|---|---|---|
| area | 20,314 um2 | | lvs, CELL.area_um2 |
| DRC errors, KLayout deck and Magic full rules | 0 | | drc |
| LVS | match | | lvs |
| gain error of the core alone, worst corner (ff_hot) | 0.0144 % (limit 0.5 %) | | core |
| bandwidth, ss_hot | 14.3 MHz | 15.2 MHz | ac |
| input resistance at 100 kHz, ss_hot | 21.6 ohm | 20.5 ohm | ac |
| gain error, tt | 0.0070 % | 0.0069 % | dc |
| INL, tt | 0.0018 uA | 0.0019 uA | dc |
