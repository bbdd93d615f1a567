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

RESULTS

## 3 Running it

Two commands serve. The first runs the whole circuit with its logic at the
typical corner (power-up, calibration, offset and conveying), and the second
builds everything, runs the tests and runs the whole sign-off.

```
make top      # whole circuit at tt: signoff sim signoff/orpin.toml top --corner tt
make check    # pytest on the measurement code and the logic, then signoff run signoff/orpin.toml
```

Both need ngspice with XSPICE d_cosim, Verilator, Python 3 with numpy and
pytest, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command
that this project needs and does not contain. .ci/run installs the packages
and calls `make check`. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is on the list of open
items, signoff/pending, which the run prints.

## 4 Files

The sources are laid out as the next table shows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block; orpin_analog and orpin wire them |
| benches/ | ngspice decks named after the figures that they print |
| rtl/ | orpin_sar and its d_cosim wrapper |
| orpin/ | measurement code used by the benches (gain error, nonlinearity, offset) |
| tests/ | tests of the measurement code and of the search in d_cosim; inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failures |
