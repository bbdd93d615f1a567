* ============================================================================
* orpin_comparator.spice  StrongARM comparator with SR output latch
* ============================================================================
.subckt orpin_comparator inp inm clk out vddl vss

* tail switch
xm1  tail    clk     vss     vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1 ad=2    as=2    pd=9  ps=9  $ well above the pair's current

* input pair
* Native thick-oxide devices take CAP up to 5 V on their gates. Their drains
* are held at or below vddl by the precharge and the latch, so no thin-oxide
* device sees the input swing.
xm2  drain_p inp     tail    vss  sky130_fd_pr__nfet_05v0_nvt w=10  l=1.5  nf=1 ad=5    as=5    pd=21 ps=21 $ 1.5 mV threshold mismatch, mid-bin L
xm3  drain_m inm     tail    vss  sky130_fd_pr__nfet_05v0_nvt w=10  l=1.5  nf=1 ad=5    as=5    pd=21 ps=21 $ matches xm2

* cross-coupled latch
xm4  latch_p latch_m drain_p vss  sky130_fd_pr__nfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ long for matching, speed is ample
xm5  latch_m latch_p drain_m vss  sky130_fd_pr__nfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ matches xm4
xm6  latch_p latch_m vddl    vddl sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ long for matching
xm7  latch_m latch_p vddl    vddl sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ matches xm6

* precharge
* Threshold mismatch of these switches reaches the input as they release, so
* they are long. Their clock feedthrough lifts the precharged nodes about
* 0.4 V above vddl for a nanosecond after each rising clock edge.
xm8  latch_p clk     vddl    vddl sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ halves the offset of a minimum device
xm9  latch_m clk     vddl    vddl sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ as xm8
xm10 drain_p clk     vddl    vddl sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ as xm8
xm11 drain_m clk     vddl    vddl sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1 ad=2    as=2    pd=9  ps=9  $ as xm8

* latch node buffers
* Equal inverter loads on both latch nodes. A gate of the SR latch there would
* load them according to its own state and give several mV of hysteresis.
xm12 set     latch_p vddl    vddl sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.5  as=0.5  pd=3  ps=3  $ small load on the latch node
xm13 set     latch_p vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.25 as=0.25 pd=2  ps=2  $ half of xm12
xm14 reset   latch_m vddl    vddl sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.5  as=0.5  pd=3  ps=3  $ as xm12
xm15 reset   latch_m vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.25 as=0.25 pd=2  ps=2  $ as xm13

* output latch, NOR pair
xm16 stack_p reset   vddl    vddl sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=1    as=1    pd=5  ps=5  $ two in series drive one buffer input
xm17 out     outb    stack_p vddl sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=1    as=1    pd=5  ps=5  $ as xm16
xm18 out     reset   vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.25 as=0.25 pd=2  ps=2  $ one buffer input
xm19 out     outb    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.25 as=0.25 pd=2  ps=2  $ as xm18
xm20 stack_m set     vddl    vddl sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=1    as=1    pd=5  ps=5  $ as xm16
xm21 outb    out     stack_m vddl sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=1    as=1    pd=5  ps=5  $ as xm16
xm22 outb    set     vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.25 as=0.25 pd=2  ps=2  $ as xm18
xm23 outb    out     vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.25 as=0.25 pd=2  ps=2  $ as xm18

.ends
