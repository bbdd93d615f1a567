* ============================================================================
* orpin_bias.spice  Beta-multiplier bias, DAC reference and power good
* ============================================================================
.subckt orpin_bias vdd vddl vss nbias pbias ncas pcas pcas2 ndac pdac good

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* references
xnbias   nbias   nbias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9                   $ nbias reference, 10 uA; consumers copy w=4 l=2
xpbias   pbias   pbias   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17                 $ pbias reference, 10 uA; consumers copy w=8 l=2

* sixteen-times side
xbeta1   beta    nbias   source  vss   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1 ad=8 as=8 pd=33 ps=33                $ four times xnbias, one of four
xbeta2   beta    nbias   source  vss   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1 ad=8 as=8 pd=33 ps=33                $ four times xnbias, one of four
xbeta3   beta    nbias   source  vss   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1 ad=8 as=8 pd=33 ps=33                $ four times xnbias, one of four
xbeta4   beta    nbias   source  vss   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1 ad=8 as=8 pd=33 ps=33                $ four times xnbias, one of four
xbetac   pbias   ncasin  beta    beta  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=8 as=8 pd=33 ps=33                $ cascode in an isolated p-well on its source, fixes the drain of xbeta as vdd moves
xrbeta   source  vss     vss           sky130_fd_pr__res_high_po    w=1 l=58                                           $ 19 kOhm, 9.97 uA at tt

* mirror into nbias
xmirror  mirror  pbias   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17                 $ matches xpbias
xmirrorc nbias   pcasin  mirror  mirror sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17                $ cascode in its own n-well on its source, fixes the drain of xmirror as vdd moves

* Impact ionization in the ss models adds several percent of drain current
* to a cascode with more than 2 V across it, and the loop multiplies that
* error. Each cascode's body sits on its own source (xbetac in an isolated
* p-well over deep n-well, xmirrorc in an n-well of its own), so its body
* current returns through the device under it and the loop does not see it:
* the current moves 0.1 % from 4.4 to 5.6 V at ss and -40 C. No diode in
* series takes headroom, and the loop runs from 1.8 V at every corner.

* cascode gates of the loop, 1.2 uA each
xncasinf ncasin  pbias   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 nf=1 ad=4 as=4 pd=17 ps=17                $ one eighth of xpbias; long, for low output conductance
xncasin  ncasin  ncasin  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=12 nf=1 ad=0.25 as=0.25 pd=2 ps=2          $ high overdrive, xbeta keeps 0.2 V of margin at ss_cold
xpcasinf pcasin  nbias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2 as=2 pd=9 ps=9                  $ one eighth of xnbias; long, for low output conductance
xpcasin  pcasin  pcasin  vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=12 nf=1 ad=0.25 as=0.25 pd=2 ps=2          $ high overdrive, xmirror keeps 0.25 V of margin at ss_cold

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* kick stays high while nbias carries less than about 1 uA, and xkick then
* feeds the current of xpbias into xnbias. It holds at any ramp rate.
xstartp1 kick1   vss     vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak pull-up, four in series, under 2 uA
xstartp2 kick2   vss     kick1   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak pull-up, four in series, under 2 uA
xstartp3 kick3   vss     kick2   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak pull-up, four in series, under 2 uA
xstartp4 kick    vss     kick3   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak pull-up, four in series, under 2 uA
xstartn  kick    nbias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9                   $ nbias copy, outruns the pull-up once the loop runs
xkick    pbias   kick    nbias   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3               $ feeds xpbias into xnbias while the loop is dead

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------

xncasf   ncas    pbias   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17                 $ pbias unit, 10 uA
xncas    ncas    ncas    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 nf=1 ad=1 as=1 pd=5 ps=5                   $ ncas reference, vtn + 0.7 V at 10 uA; mirror_n keeps 0.5 V of drain at tt
xpcasf   pcas    nbias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9                   $ nbias unit, 10 uA
xpcas    pcas    pcas    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9                   $ pcas reference, |vtp| + 0.7 V at 10 uA; mirror_p keeps 0.48 V of drain at tt

* Two diodes put pcas2 one |vtp| and a little below pcas, so that the output
* stack of mirror_p leaves 0.5 to 1.1 V across its cascode over the corners.
xpcas2f  pcas2   nbias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9                   $ nbias unit, 10 uA
xpcas2a  pc2m    pc2m    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41              $ upper diode, 0.15 V overdrive
xpcas2b  pcas2   pcas2   pc2m    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41              $ lower diode, body at vdd for a little more drop

* ----------------------------------------------------------------------------
* DAC reference
* ----------------------------------------------------------------------------

* A PTAT cell sets dVBE of a 1:8 pair of PNPs across xrptat, and a follower
* of its NMOS gate puts one VBE across xrvbe. Both resistors are n+
* diffusion, the kit's tightest over its res corners, and the two currents
* are summed into ndac in the share that cancels the resistor's own +1.4e-3
* per K. The width of 5 um is a compromise. The fet corners shift the
* diffusion width by 45 nm, which moves a 3 um resistor by 1.5 %, and the
* junction under a 6 um one leaks enough at 125 C to lift the LSB by about
* 3 % at the same current.

* xptatn1, xptatn2 and the follower xvben sit in isolated p-wells on their
* sources. Native cascodes with their gates on ng hold the drains of
* xptatn2 and xvben near ng, where the diode xptatn1 has its own, so the
* cell loses no headroom and the LSB moves 0.4 % per volt at tt. xvben runs
* at about the density of xptatn1, so vberes is within 10 mV of qe1 at tt.

* PTAT cell, 3.2 uA each side
xq1      vss     vss     qe1           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ one unit
xq2a     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2b     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2c     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2d     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2e     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2f     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2g     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xq2h     vss     vss     qe2           sky130_fd_pr__pnp_05v5_W3p40L3p40                                               $ eight units, one of eight
xrptat   ptattop qe2     vss           sky130_fd_pr__res_generic_nd w=5 l=710                                          $ 17.0 kOhm, 54 mV of dVBE at 3.2 uA
xptatn1  ng      ng      qe1     qe1   sky130_fd_pr__nfet_g5v0d10v5 w=60 l=20 nf=1 ad=30 as=30 pd=121 ps=121             $ large, its offset adds to dVBE
xptatn2  ptatnc  ng      ptattop ptattop sky130_fd_pr__nfet_g5v0d10v5 w=60 l=20 nf=1 ad=30 as=30 pd=121 ps=121           $ matches xptatn1
xptatnc  pg      ng      ptatnc  vss   sky130_fd_pr__nfet_05v0_nvt  w=10 l=1.5 nf=1 ad=5 as=5 pd=21 ps=21              $ native cascode, see above
xptatp1  ptatpc  pg      vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=1 ad=40 as=40 pd=161 ps=161             $ matches xptatp2; large, its ratio error adds to dVBE
xptatpc  ng      pcasin  ptatpc  ptatpc sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=10 as=10 pd=41 ps=41              $ cascode in its own n-well on its source
xptatp2  pg      pg      vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=1 ad=40 as=40 pd=161 ps=161             $ diode of the PTAT cell

* VBE branch, 22 uA
xvben    vbenc   ng      vberes  vberes sky130_fd_pr__nfet_g5v0d10v5 w=380 l=20 nf=1 ad=190 as=190 pd=761 ps=761          $ xptatn1 scaled to its current
xvbenc   vbed    ng      vbenc   vss   sky130_fd_pr__nfet_05v0_nvt  w=60 l=1.5 nf=1 ad=30 as=30 pd=121 ps=121          $ xptatnc at the same density
xrvbe    vberes  vss     vss           sky130_fd_pr__res_generic_nd w=5 l=1350                                         $ 32.3 kOhm
xvbep    vbed    vbed    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=1 ad=80 as=80 pd=321 ps=321           $ turns the VBE current around

* sum into ndac, 2.95 uA at tt
xrefptat refsum  pg      vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 nf=1 ad=20 as=20 pd=81 ps=81               $ half the PTAT current
xrefvbe  refsum  vbed    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21                 $ a sixteenth of the VBE current
xrefc    ndac    pcasin  refsum  refsum sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=4 as=4 pd=17 ps=17                  $ cascode in its own n-well on its source

* start-up of the PTAT cell
* A quarter of the PTAT current is compared with a sliver of nbias, and
* xptatkick feeds xptatp2 into xptatn1 until the cell carries about a third
* of its current. A detector on the voltage of ng alone let the cell go at a
* small fraction of its current on a 100 us ramp, where its loop gain is near
* one and it crept for tens of us. xptatkick also lets ng drain into pg while
* vdd falls below a volt. With ng held up by its gates and pg pulled under
* ground through the PMOS gates, the junctions of xrptat went into forward
* bias and the simulation of the ramp stopped there.
xptatsense ptatkick pg    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 nf=1 ad=10 as=10 pd=41 ps=41              $ a quarter of xptatp2
xptatsink ptatkick nbias  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3               $ about a fortieth of xnbias
xptatinvp ptatkickb ptatkick vdd  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84    $ minimum
xptatinvn ptatkickb ptatkick vss  vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84    $ minimum
xptatkick pg      ptatkickb ng    vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3               $ feeds xptatp2 into xptatn1 while ptatkick is low

* ndac, twelve DAC units at 3 uA
xndac1a  ndacm1  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac1b  ndac    ndac    ndacm1  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac2a  ndacm2  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac2b  ndac    ndac    ndacm2  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac3a  ndacm3  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac3b  ndac    ndac    ndacm3  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac4a  ndacm4  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac4b  ndac    ndac    ndacm4  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac5a  ndacm5  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac5b  ndac    ndac    ndacm5  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac6a  ndacm6  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac6b  ndac    ndac    ndacm6  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac7a  ndacm7  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac7b  ndac    ndac    ndacm7  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac8a  ndacm8  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac8b  ndac    ndac    ndacm8  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac9a  ndacm9  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac9b  ndac    ndac    ndacm9  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac10a ndacm10 ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac10b ndac    ndac    ndacm10 vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac11a ndacm11 ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac11b ndac    ndac    ndacm11 vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xndac12a ndacm12 ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xndac12b ndac    ndac    ndacm12 vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half

* The feeders of pdac see the drain voltage of the DAC's sinks through
* xpdacc, whose gate is on vddl as the steering switches' are. xpdacc sits in
* an isolated p-well on its source, so its impact-ionisation current returns
* through the feeders. With its body on vss that current reached pdac, and
* the code-32 current moved 29 nA from 4.5 to 5.5 V at tt.

* pdac, four DAC units each way at 1 uA
xpdacn1a pdacm1  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xpdacn1b pdacf   ndac    pdacm1  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xpdacn2a pdacm2  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xpdacn2b pdacf   ndac    pdacm2  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xpdacn3a pdacm3  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xpdacn3b pdacf   ndac    pdacm3  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xpdacn4a pdacm4  ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, lower half
xpdacn4b pdacf   ndac    pdacm4  vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ DAC unit, upper half
xpdacc   pdac    vddl    pdacf   pdacf sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5                   $ as xon of the DAC at four units, so the feeders see the sinks' drain voltage
xpdac1   pdac    pdac    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, 0.25 uA
xpdac2   pdac    pdac    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, 0.25 uA
xpdac3   pdac    pdac    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, 0.25 uA
xpdac4   pdac    pdac    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, 0.25 uA

* ----------------------------------------------------------------------------
* Power good
* ----------------------------------------------------------------------------

* VDD threshold, 3.63 V at tt and 3.55 V to 3.72 V over the corners, with
* 0.25 V to 0.29 V of hysteresis. The string's current is copied 1:1 by
* xsensec against four sinks on ndac. Every pair is long and in strong
* inversion, which holds the threshold within about 20 mV at 1 sigma at ss
* and -40 C. At about 2 uA the sense stack sits near its zero-temperature-
* coefficient point, so its vsg stays between 1.80 V and 1.87 V over the
* corners. The sinks hang on ndac rather than pdac, which saves two mirror
* stages of mismatch. A trial code pulls ndac down, which reads as a higher
* VDD, but CAP's reset kicks it up by about 35 mV for a moment. Held for
* 2 us, 57 mV would drop good at 4.5 V with low passives. Once good is
* up, xhyst shorts xrhyst. It takes its gate after the delay, not from clear,
* so that it is off on every power-up while the DAC reference is still weak.
xrsense  sense   sensetap vss          sky130_fd_pr__res_high_po    w=0.5 l=1108                                       $ 0.73 MOhm
xrhyst   sensetap vss    vss           sky130_fd_pr__res_high_po    w=0.5 l=165                                        $ 0.11 MOhm, an eighth of the string
xhyst    sensetap ready  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ on once good is up, a few kOhm against xrhyst
xsense1  sensem  sense   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21              $ diode, upper half; two in series for 40 um of length
xsense2  sense   sense   sensem  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21              $ diode, lower half
xsensec1 sensecm sense   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21              $ copy of xsense1, 1:1 so that no width ratio enters
xsensec2 lowb    sense   sensecm vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21              $ copy of xsense2
xsink1   lowb    ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ lower half of a DAC unit alone, about 0.55 uA
xsink2   lowb    ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ lower half of a DAC unit alone, about 0.55 uA
xsink3   lowb    ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ lower half of a DAC unit alone, about 0.55 uA
xsink4   lowb    ndac    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7              $ lower half of a DAC unit alone, about 0.55 uA
xclearn  clear   lowb    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84    $ squares up the slow comparator
xclearp  clear   lowb    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84    $ squares up the slow comparator

* delay, a quarter unit into 2.3 pF
* The PTAT cell of the DAC reference starts a few us later than the old VGS
* reference did, and at ss and -40 C the search then ended after 104 us in
* the top bench. The capacitor went from 2.9 pF to 2.3 pF to win that back.
xtimer1  timer1  pdac    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, four in series
xtimer2  timer2  pdac    timer1  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, four in series
xtimer3  timer3  pdac    timer2  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, four in series
xtimer4  timer   pdac    timer3  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=10 nf=1 ad=0.75 as=0.75 pd=4 ps=4          $ DAC PMOS unit, four in series
xctimer  timer   vss                   sky130_fd_pr__cap_mim_m3_1   w=34 l=34                                          $ 2.3 pF, about 35 us at tt
xreset   timer   clear   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ clears the delay while vdd is low
xdead    timer   kick    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ clears the delay while the loop is dead, against leakage at hot

* threshold near vtn, latched
xlatch   timer   late    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84    $ lifts timer to vdd once late falls, ends the crossover current
xinv1p   late    timer   vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84    $ weak against xinv1n
xinv1n   late    timer   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9                 $ strong, so the threshold is near vtn
xinv2n   ready   late    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3             $ minimum
xinv2p   ready   late    vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5                 $ twice xinv2n

* down to vddl
xdown    goodb   ready   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3               $ long, so a half-powered ready cannot beat xhold
xhold    goodb   vss     vddl    vddl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak pull-up, holds good low while vdd is absent once vddl passes its threshold
xoutn    good    goodb   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xoutp    good    goodb   vddl    vddl  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ twice xoutn

* wire loads, estimated
cw_mirror  mirror  vss 2f
cw_beta    beta    vss 2f
cw_source  source  vss 2f
cw_ncasin  ncasin  vss 5f
cw_pcasin  pcasin  vss 5f
cw_kick1   kick1   vss 2f
cw_kick2   kick2   vss 2f
cw_kick3   kick3   vss 2f
cw_kick    kick    vss 5f
cw_ng      ng      vss 5f
cw_pg      pg      vss 5f
cw_qe1     qe1     vss 2f
cw_qe2     qe2     vss 2f
cw_ptattop ptattop vss 2f
cw_ptatpc  ptatpc  vss 2f
cw_vbed    vbed    vss 2f
cw_vberes  vberes  vss 2f
cw_ptatnc  ptatnc  vss 2f
cw_vbenc   vbenc   vss 2f
cw_refsum  refsum  vss 2f
cw_ptatkick ptatkick vss 5f
cw_ptatkickb ptatkickb vss 2f
cw_ndacm1  ndacm1  vss 2f
cw_ndacm2  ndacm2  vss 2f
cw_ndacm3  ndacm3  vss 2f
cw_ndacm4  ndacm4  vss 2f
cw_ndacm5  ndacm5  vss 2f
cw_ndacm6  ndacm6  vss 2f
cw_ndacm7  ndacm7  vss 2f
cw_ndacm8  ndacm8  vss 2f
cw_ndacm9  ndacm9  vss 2f
cw_ndacm10 ndacm10 vss 2f
cw_ndacm11 ndacm11 vss 2f
cw_ndacm12 ndacm12 vss 2f
cw_pdacm1  pdacm1  vss 2f
cw_pdacm2  pdacm2  vss 2f
cw_pdacm3  pdacm3  vss 2f
cw_pdacm4  pdacm4  vss 2f
cw_pdacf   pdacf   vss 2f
cw_sense   sense   vss 5f
cw_sensem  sensem  vss 2f
cw_sensetap sensetap vss 2f
cw_sensecm sensecm vss 2f
cw_lowb    lowb    vss 5f
cw_clear   clear   vss 5f
cw_timer1  timer1  vss 2f
cw_timer2  timer2  vss 2f
cw_timer3  timer3  vss 2f
cw_timer   timer   vss 5f
cw_late    late    vss 2f
cw_ready   ready   vss 2f
cw_goodb   goodb   vss 5f
.ends orpin_bias
