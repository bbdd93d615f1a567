* ============================================================================
* orpin_dac.spice  Six-bit offset-binary current DAC at ZI
* ============================================================================
* typed out by scripts/orpin_dac.py; edit the script, not this file
.subckt orpin_dac zi d5 d4 d3 d2 d1 d0 calh calhb vdd vddl vss ndac pdac pcas

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
xinvn5    db5      d5       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xinvp5    db5      d5       vddl     vddl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xinvn
xinvn4    db4      d4       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xinvp4    db4      d4       vddl     vddl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xinvn
xinvn3    db3      d3       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xinvp3    db3      d3       vddl     vddl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xinvn
xinvn2    db2      d2       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xinvp2    db2      d2       vddl     vddl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xinvn
xinvn1    db1      d1       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xinvp1    db1      d1       vddl     vddl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xinvn
xinvn0    db0      d0       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xinvp0    db0      d0       vddl     vddl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xinvn

* ----------------------------------------------------------------------------
* Binary sinks
* ----------------------------------------------------------------------------
* A unit is two devices in series, 120 um^2 of gate in all, so that the
* 31-to-32 carry stays within 0.06 uA at 3 sigma.

* bit 0, 1 unit
xu1a      m1       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu1b      sink0    ndac     m1       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xon0      zi       d0       sink0    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.25 as=0.25 pd=2 ps=2 $ steers to zi; 0.5 um a unit, near vt at 1.71 V drive
xoff0     vdd      db0      sink0    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.25 as=0.25 pd=2 ps=2 $ steers to the dump at vdd; matches xon

* bit 1, 2 units
xu2a      m2       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu2b      sink1    ndac     m2       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu3a      m3       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu3b      sink1    ndac     m3       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xon1      zi       d1       sink1    vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ steers to zi; 0.5 um a unit, near vt at 1.71 V drive
xoff1     vdd      db1      sink1    vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ steers to the dump at vdd; matches xon

* bit 2, 4 units
xu4a      m4       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu4b      sink2    ndac     m4       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu5a      m5       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu5b      sink2    ndac     m5       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu6a      m6       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu6b      sink2    ndac     m6       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu7a      m7       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu7b      sink2    ndac     m7       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xon2      zi       d2       sink2    vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5 $ steers to zi; 0.5 um a unit, near vt at 1.71 V drive
xoff2     vdd      db2      sink2    vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5 $ steers to the dump at vdd; matches xon

* bit 3, 8 units
xu8a      m8       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu8b      sink3    ndac     m8       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu9a      m9       ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu9b      sink3    ndac     m9       vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu10a     m10      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu10b     sink3    ndac     m10      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu11a     m11      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu11b     sink3    ndac     m11      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu12a     m12      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu12b     sink3    ndac     m12      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu13a     m13      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu13b     sink3    ndac     m13      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu14a     m14      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu14b     sink3    ndac     m14      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu15a     m15      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu15b     sink3    ndac     m15      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xon3      zi       d3       sink3    vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9 $ steers to zi; 0.5 um a unit, near vt at 1.71 V drive
xoff3     vdd      db3      sink3    vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9 $ steers to the dump at vdd; matches xon

* bit 4, 16 units
xu16a     m16      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu16b     sink4    ndac     m16      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu17a     m17      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu17b     sink4    ndac     m17      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu18a     m18      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu18b     sink4    ndac     m18      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu19a     m19      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu19b     sink4    ndac     m19      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu20a     m20      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu20b     sink4    ndac     m20      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu21a     m21      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu21b     sink4    ndac     m21      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu22a     m22      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu22b     sink4    ndac     m22      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu23a     m23      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu23b     sink4    ndac     m23      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu24a     m24      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu24b     sink4    ndac     m24      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu25a     m25      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu25b     sink4    ndac     m25      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu26a     m26      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu26b     sink4    ndac     m26      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu27a     m27      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu27b     sink4    ndac     m27      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu28a     m28      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu28b     sink4    ndac     m28      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu29a     m29      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu29b     sink4    ndac     m29      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu30a     m30      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu30b     sink4    ndac     m30      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu31a     m31      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu31b     sink4    ndac     m31      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xon4      zi       d4       sink4    vss   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=4 as=4 pd=17 ps=17 $ steers to zi; 0.5 um a unit, near vt at 1.71 V drive
xoff4     vdd      db4      sink4    vss   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=4 as=4 pd=17 ps=17 $ steers to the dump at vdd; matches xon

* bit 5, 32 units
xu32a     m32      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu32b     sink5    ndac     m32      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu33a     m33      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu33b     sink5    ndac     m33      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu34a     m34      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu34b     sink5    ndac     m34      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu35a     m35      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu35b     sink5    ndac     m35      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu36a     m36      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu36b     sink5    ndac     m36      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu37a     m37      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu37b     sink5    ndac     m37      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu38a     m38      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu38b     sink5    ndac     m38      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu39a     m39      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu39b     sink5    ndac     m39      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu40a     m40      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu40b     sink5    ndac     m40      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu41a     m41      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu41b     sink5    ndac     m41      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu42a     m42      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu42b     sink5    ndac     m42      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu43a     m43      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu43b     sink5    ndac     m43      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu44a     m44      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu44b     sink5    ndac     m44      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu45a     m45      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu45b     sink5    ndac     m45      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu46a     m46      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu46b     sink5    ndac     m46      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu47a     m47      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu47b     sink5    ndac     m47      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu48a     m48      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu48b     sink5    ndac     m48      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu49a     m49      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu49b     sink5    ndac     m49      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu50a     m50      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu50b     sink5    ndac     m50      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu51a     m51      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu51b     sink5    ndac     m51      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu52a     m52      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu52b     sink5    ndac     m52      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu53a     m53      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu53b     sink5    ndac     m53      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu54a     m54      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu54b     sink5    ndac     m54      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu55a     m55      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu55b     sink5    ndac     m55      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu56a     m56      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu56b     sink5    ndac     m56      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu57a     m57      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu57b     sink5    ndac     m57      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu58a     m58      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu58b     sink5    ndac     m58      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu59a     m59      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu59b     sink5    ndac     m59      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu60a     m60      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu60b     sink5    ndac     m60      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu61a     m61      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu61b     sink5    ndac     m61      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu62a     m62      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu62b     sink5    ndac     m62      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xu63a     m63      ndac     vss      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, lower half
xu63b     sink5    ndac     m63      vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ unit, upper half
xon5      zi       d5       sink5    vss   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=8 as=8 pd=33 ps=33 $ steers to zi; 0.5 um a unit, near vt at 1.71 V drive
xoff5     vdd      db5      sink5    vss   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=8 as=8 pd=33 ps=33 $ steers to the dump at vdd; matches xon

* ----------------------------------------------------------------------------
* Fixed source, 32 units
* ----------------------------------------------------------------------------
xp1       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp2       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp3       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp4       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp5       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp6       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp7       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp8       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp9       source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp10      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp11      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp12      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp13      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp14      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp15      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp16      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp17      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp18      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp19      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp20      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp21      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp22      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp23      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp24      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp25      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp26      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp27      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp28      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp29      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp30      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp31      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xp32      source   pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ DAC PMOS unit, 0.25 uA
xpc       zi       pcas     source   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=1 ad=16 as=16 pd=65 ps=65 $ cascode, wide, so the units keep 0.3 V at ss_cold

* ----------------------------------------------------------------------------
* Half unit while calh is high
* ----------------------------------------------------------------------------
xh1       half1    pdac     vdd      vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ two DAC PMOS units in series, 0.125 uA
xh2       half2    pdac     half1    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4 $ two DAC PMOS units in series, 0.125 uA
xhc       half3    pcas     half2    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ cascode
xhon      zi       calhb    half3    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ on to zi while calh is high
xhoff     vss      calh     half3    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ dumps to vss while calh is low

* wire loads, estimated
cw_db0      db0      vss 2f
cw_db1      db1      vss 2f
cw_db2      db2      vss 2f
cw_db3      db3      vss 2f
cw_db4      db4      vss 2f
cw_db5      db5      vss 2f
cw_sink0    sink0    vss 5f
cw_sink1    sink1    vss 5f
cw_sink2    sink2    vss 5f
cw_sink3    sink3    vss 5f
cw_sink4    sink4    vss 5f
cw_sink5    sink5    vss 5f
cw_m1       m1       vss 2f
cw_m2       m2       vss 2f
cw_m3       m3       vss 2f
cw_m4       m4       vss 2f
cw_m5       m5       vss 2f
cw_m6       m6       vss 2f
cw_m7       m7       vss 2f
cw_m8       m8       vss 2f
cw_m9       m9       vss 2f
cw_m10      m10      vss 2f
cw_m11      m11      vss 2f
cw_m12      m12      vss 2f
cw_m13      m13      vss 2f
cw_m14      m14      vss 2f
cw_m15      m15      vss 2f
cw_m16      m16      vss 2f
cw_m17      m17      vss 2f
cw_m18      m18      vss 2f
cw_m19      m19      vss 2f
cw_m20      m20      vss 2f
cw_m21      m21      vss 2f
cw_m22      m22      vss 2f
cw_m23      m23      vss 2f
cw_m24      m24      vss 2f
cw_m25      m25      vss 2f
cw_m26      m26      vss 2f
cw_m27      m27      vss 2f
cw_m28      m28      vss 2f
cw_m29      m29      vss 2f
cw_m30      m30      vss 2f
cw_m31      m31      vss 2f
cw_m32      m32      vss 2f
cw_m33      m33      vss 2f
cw_m34      m34      vss 2f
cw_m35      m35      vss 2f
cw_m36      m36      vss 2f
cw_m37      m37      vss 2f
cw_m38      m38      vss 2f
cw_m39      m39      vss 2f
cw_m40      m40      vss 2f
cw_m41      m41      vss 2f
cw_m42      m42      vss 2f
cw_m43      m43      vss 2f
cw_m44      m44      vss 2f
cw_m45      m45      vss 2f
cw_m46      m46      vss 2f
cw_m47      m47      vss 2f
cw_m48      m48      vss 2f
cw_m49      m49      vss 2f
cw_m50      m50      vss 2f
cw_m51      m51      vss 2f
cw_m52      m52      vss 2f
cw_m53      m53      vss 2f
cw_m54      m54      vss 2f
cw_m55      m55      vss 2f
cw_m56      m56      vss 2f
cw_m57      m57      vss 2f
cw_m58      m58      vss 2f
cw_m59      m59      vss 2f
cw_m60      m60      vss 2f
cw_m61      m61      vss 2f
cw_m62      m62      vss 2f
cw_m63      m63      vss 2f
cw_source   source   vss 10f
cw_half1    half1    vss 2f
cw_half2    half2    vss 2f
cw_half3    half3    vss 2f
.ends orpin_dac
