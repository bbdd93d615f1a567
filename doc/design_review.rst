====================
orpin design review
====================

1 Result
========

The plan was reviewed before any design work by reviewers who were given only
the requirements and the plan. Each finding below came with a worked failing
case. The plan was fixed for every finding, and no limit of the
specification was eased. A second reading of the plan later added two cases
(S1 and S2).

The table gives each finding with the run that covers it. A run named as
"later" does not exist yet and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An offset of +1.24 uA ends the search at code 36 with +0.24 uA left,
       although code 37 leaves -0.01 uA. The search truncates, so the
       residual lies between 0 and one LSB.
     - high
     - A half-unit (0.125 uA) cascoded PMOS source on ZI while cal = 1, so
       that the search rounds.
     - top bench offset rows at every corner; the logic's cosim test
       (tests/test_cosim.py) with targets that must round; the Icarus logic
       bench, row logic_bench, with both exact half-LSB ties.
   * - R2
     - An offset of -0.01 uA drops the MSB and ends at code 31, so the
       31-to-32 step error (0.18 uA at 3 sigma with 2.5 um\ :sup:`2` units)
       adds to the residual, about 0.5 uA at Y = 2.4 V.
     - high
     - Unit sinks sized for a carry error of at most 0.06 uA at 3 sigma, and
       the carry error given its own line in the offset budget.
     - dac bench, rows dac_carry (every corner) and dac_carry_mismatch
       (8 samples at tt).
   * - R3
     - At ff_hot a DAC unit copied from the beta-multiplier alone grows 1.5
       to 1.9 times, the LSB reaches 0.4 uA and LSB/2 takes 0.2 uA of the
       0.5 uA offset.
     - high
     - A temperature-compensated DAC reference, within 15% of 0.25 uA at
       every corner. The plan summed the beta-multiplier current with a VGS/R
       current. The built reference is the VGS/R current alone, which spread
       less over the corners.
     - dac bench, rows dac_lsb and dac_span at every corner.
   * - R4
     - An uncascoded 8 uA PMOS source loses about 0.24 uA when ZI moves from
       1.0 V in calibration to 2.5 V in run mode.
     - high
     - Cascoded DAC sources, steering switches kept saturated from ZI = 0.95 V,
       and 50 MOhm or more at ZI.
     - dac bench, row dac_zi_shift; top bench offset rows.
   * - R5
     - With the sense-FET off during calibration the search never sees the
       current that the op-amp offset drives through 20 kOhm in run mode,
       so 6 mV of offset leaves about 0.54 uA.
     - high
     - The sense-FET conducts with zero drain current during calibration.
       Every bench keeps the Norton 20 kOhm in place.
     - top bench offset and offset_mismatch rows, calibrated with the
       20 kOhm in place.
   * - R6
     - At ss_cold, 4.5 V and -100 uA the P follower falls into triode when
       headroom is worked at the quiescent current, and at +100 uA the N
       follower runs out of gate drive.
     - high
     - Followers and mirrors sized for 0.25 V of overdrive at 100 uA or
       less, cascode biases set for 100 uA, the N follower's body on its
       source, tg_load of 1 kOhm or less.
     - dc bench rows current_gain and nonlinearity at every corner with Y up
       to 2.5 V; loop bench at -100, 0 and +100 uA; tgate bench row
       tgate_load.
   * - R7
     - VDDL is up, rst_n is released at 2 us and VDD ramps over 100 us. The
       search runs without bias, clears every bit and ends at code 0 with
       8 uA at Z.
     - high
     - A good signal from the bias, low while VDD is absent and rising at
       least 10 us after VDD passes about 4.2 V. It passes two flops and is
       ANDed into rst_n, and a fall of good restarts the search.
     - top bench, whose VDD ramp ends after rst_n rises; power bench, rows
       power_up_offset and power_up_search (both supply orders, VDD ramps
       of 1 us and 100 us, at tt and ff_hot).
   * - R8
     - At ss_cold VREF is 0.95 V against a 1.0 V threshold of a 5 V NMOS
       input pair, and a 5 mV decision takes about 2.5 us.
     - medium
     - A native 5 V NMOS input pair (nfet_05v0_nvt), which keeps the thick
       oxide that CAP's swing needs.
     - comparator bench, row comparator_decision at every corner.
   * - R9
     - The top bench's run time was not budgeted against CI's 30 minutes.
     - medium
     - Each top run within 4 minutes of one core at tt, calibration started
       as soon as good rises, and steps of at most 10 ns between source
       breakpoints.
     - the top run time recorded in the README with the run that made it.
   * - S1
     - A bias whose start-up only kicks the loop through a capacitor starts
       on a 1 us ramp but stays dead on a 100 us ramp. Its final current is
       then leakage, already settled, so the settling time alone passes.
     - high
     - A level-sensing start-up that stays on while the loop carries no
       current. The startup bench also prints the settled bias current of
       each ramp, held between 5 and 20 uA.
     - startup bench, rows startup and bias_current at every corner.
   * - S2
     - VREF had no source-resistance limit. A 94 kOhm divider leaves 7% of
       the previous trial's excursion on CAP, so an offset of +3.65 uA keeps
       bit 4 wrongly and ends at -0.35 uA.
     - high
     - VREF's source resistance held to 15 kOhm or less, so CAP resets
       through tg_reset and the divider with time constants to spare. By
       hand from the worst figures (14.3 kOhm of source, 0.81 kOhm of
       tg_reset, CAP and VREF's own 4 pF): about 0.12 us, so 1 us leaves
       under 0.1% of the last excursion, below 2 mV after a 1.9 V swing,
       small beside the offset budget.
     - comparator bench, row vref_source; top bench case with 3.65 uA
       through the source during calibration, row offset_large.

2 Review of the first circuit and of the plan for the drawn core
=================================================================

The first circuit was reviewed against its runs, and the plan for the drawn
core against the built netlists and the sign-off tool's documentation, by
reading only. The table gives the findings that this release repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - ff_hot, run mode, code 32, Ix = 0: forcing Z from 1.0 to 2.5 V moved
       Iz by 0.071 uA (21 MOhm), against 50 MOhm and 0.03 uA in the offset
       budget, so the search's rounding threshold moved by as much.
     - medium
     - A longer NMOS mirror with longer cascodes, and a second PMOS cascode
       at the top mirror's output on its own bias line (pcas2), which keeps
       the first cascode out of impact ionisation at ZI = 1.0 V.
     - rz bench, row rz_output at every corner; the power-up rows at
       ff_hot.
   * - R11
     - The dc bench took 2 min 41 s at tt on the schematic, and a planted
       fault aimed at dc reruns it at all five corners.
     - low
     - Planted circuit faults aim at startup (orpin_bias), the layout
       fault at LVS. The CI time is recorded once the core is drawn.
     - the CI run time in the README, with the run that made it.
   * - R14
     - Once orpin_core has its layout, every bench simulates the netlist
       extracted from the GDS, so a fault planted in the core's schematic
       alone moves no figure, and one in the layout script with no rebuild
       leaves the GDS unpatched.
     - high
     - The circuit fault goes into orpin_bias, which is not drawn. The
       layout fault patches the layout script and rebuilds with
       make layout.
     - the [[fault]] entries of both configurations, each caught in
       signoff run.
   * - R15
     - orpin_opamp ties five bodies off the rails (xfoln and xfolp on X,
       xrepn and xrepp on mid, the input pair on tail). A layout with only
       the N follower in deep n-well fails LVS on xrepn's body, and retying
       it to vss multiplies the class-AB quiescent current.
     - medium
     - Isolated p-wells over deep n-well for xfoln and xrepn, separate
       n-wells for xfolp, xrepp and the input pair, each with its own
       dummies, deep n-wells 6.3 um apart, the schematic's bodies kept.
     - LVS and DRC of the core's own configuration.

3 Review of the r_z repair and the drawn core
=============================================

The repair of R10 added a second PMOS cascode on a new bias line to the top
mirror, so it was reviewed in turn, together with the drawn core, by working
cases through the extracted netlist. No finding is high or medium. R17 and
R19 are open. Their figures are met with margin, and their fixes change the
bias and the op-amp, which come with the next release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - ss_cold, 4.5 V, Y = 2.5 V, Ix = +100 uA, Z = 2.70 V: the top
       mirror's xm2 keeps 0.11 V over its vdsat, against 0.2 V in the
       plan, while xm4 idles with 1.08 V. VDD - pcas2 is two stacked VSG
       and spans 2.48 to 3.07 V over the corners. Iz at +100 uA moves by
       0.018 uA as Z goes from 2.4 to 3.0 V, so no row moves.
     - low
     - Open. pcas2 from a replica of the output leg, so that s4 sits a fixed
       step below s2, and pcas lowered by about 0.1 V.
     - dc and rz at the crossing corners (make crossings).
   * - R18
     - The crossing runs held no dc or rz bench, and no corner had slow
       PMOS at -40 C and 5.5 V, where the output cascodes lose most to
       impact ionisation (r_z 84.9 MOhm there, met but seen by no run).
     - low
     - dc and rz added to the crossing runs, and the crossing x_ss_cold_high
       (ss, -40 C, 5.5 V).
     - make crossings, doc/crossings.md.
   * - R19
     - Loop bench at ss_hot: the op-amp's unity gain lies at 6.9 to 7.1 MHz
       extracted and 7.2 to 7.5 MHz on the schematic, against the plan's
       10 MHz. Phase margin 70 to 73 deg, bandwidth row met.
     - low
     - Open. The budget line is to be restated from the simulated figure,
       or the input pair's gm raised.
     - loop bench at ss_hot.
   * - R20
     - The layout script defined the procedure tap twice, and the first
       definition was never used.
     - low
     - The first definition was deleted. The GDS is unchanged (compared
       shape for shape).
     - reading the script.

4 Review of the plan for the model and the logic
=================================================

The plan for the model, the logic bench and the planted faults was reviewed
against the built circuit. The table gives the findings and the runs that
now cover them. R14 is in Section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Every corner: on the built circuit \|Iz - Ix\| stays near 0.27 uA or
       less over plus and minus 100 uA, so a null model Iz = Ix, or one with
       the offset's sign swapped, meets the 0.6 uA of model_agreement. The
       plan also took the follower currents from the core run that the model
       is compared with.
     - high
     - The model bench prints null_error_ua, the error of Iz = Ix at the same
       corner, beside dc_error_ua, and the project row model_against_null
       holds their ratio to at most 0.5 at every corner. The follower split
       comes from orpin_opamp alone with ammeters on sup_hi and sup_lo, each
       mirror's ratio from that mirror alone, and the transfer it is compared
       with from a separate run of the dc bench's deck, the whole circuit with
       the extracted core.
       The planted fault dac_reference_half doubles the DAC step, and the
       model's printed LSB and code-32 current follow it.
     - model bench, rows model_agreement and model_against_null at every
       corner; fault dac_reference_half (README, Section 2); tests in
       tests/test_model.py that a doubled or sign-swapped mirror error fails
       the ratio.
   * - R13
     - A model row has no samples, so the model bench runs at plain corners,
       whose header has the kit's mismatch switch off. Every block run then
       simulates identical devices, every spread is zero, and the yield is
       that of the nominal case alone.
     - medium
     - The model bench copies the corner's header with MC_MM_SWITCH = 1 and
       each of 16 fixed seeds, reruns its block decks under each, prints
       every spread (sigma_mirror_p_pct, sigma_mirror_n_pct, sigma_vos_mv,
       sigma_lsb_pct, sigma_carry_ua, sigma_cmp_mv), and exits non-zero if a
       spread is zero or two samples are identical.
     - model bench at every corner, the spreads it prints.
   * - R16
     - With one good_sync stage the search starts one clock earlier. Final
       codes, rounding at both half-LSB ties, the stops at 0 and 63 and the
       restarts are unchanged, and done comes 27 cycles after rst_n and good
       instead of 28, inside 40, so a bench of final codes alone passes.
     - low
     - The logic bench checks every output at every cycle against the timing
       table: cal and rst_cap rise on the third rising edge after rst_n and
       good are both high, rst_cap falls at 4b+2, cmp_clk rises at 4b+4, and
       done rises at search cycle 25.
     - logic bench, row logic_bench; fault logic_sync_stage, caught by
       logic_bench.


5 Review of the signed-off IP against a converter's cases
==========================================================

The signed-off IP was reviewed as a part in a buck converter would use it,
by reading the design and its runs and by short mismatch and settling runs.
The table gives the findings and the runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - ss_cold, good bench over 8 fixed-seed samples: rise_v from 3.83 to
       4.30 V (sigma about 0.18 V), so two samples miss good_rise and
       3 sigma lies over the lowest supply. Such a part never raises good
       at 4.5 V and never calibrates.
     - high
     - The comparator of power good was rebuilt around long devices in strong
       inversion: a PMOS sense stack of two 10/20 devices over the resistor
       string, its 1:1 copy against four 3/20 sinks on ndac, and the DAC
       reference's mirror at 12/12. The rising threshold's sigma at ss_cold
       fell from 189 to 44 mV (doc/failures.md, Section 3.14).
     - good bench, rows good_rise and good_hold at every
       corner and good_rise_mismatch and good_hold_mismatch at 3 sigma over
       eight samples at ss_cold; power bench, the power-up and
       recalibration rows at ss_cold as well as tt and ff_hot.
   * - R22
     - With the half unit dead the search truncates and leaves up to one
       LSB (0.28 uA); with its two gates swapped it leaves up to an LSB and
       a half (0.415 uA at ff_cold). Both pass every offset row, since only
       offset_large forced the code away from 32, at tt alone.
     - medium
     - The half unit over the LSB is a row (dac_half, 0.4 to 0.6) at every
       corner. offset_large runs at every corner with +3.65 and -3.65 uA
       through the source during calibration. The planted fault
       half_unit_gates swaps the two gates in the script that types out the
       DAC netlist.
     - dac bench, row dac_half; top bench, row offset_large at every corner
       and both signs; fault half_unit_gates, caught by dac_half.
   * - R23
     - The top bench checked only that done first rose before 104 us. A
       search undone by a fall of good returns to code 32 with done low, and
       the offset rows then read the untrimmed offset and pass.
     - medium
     - The top bench counts the edges of cal and done on the sampled
       vectors: exactly one rise of each, done risen before 104 us and high
       with cal low from then to the end of the run. Otherwise it prints no
       figure, and every row of the bench fails.
     - top bench, every row at every corner.
   * - R24
     - Run mode, code 32, Y = 1.8 V, a 0 to +100 uA step with 1 ns edges:
       Iz - Ix is 2.73 uA 100 ns after the edge at ss_hot (0.81 to 1.64 uA
       at the other corners). The class-AB stage starves the off-side NMOS
       mirror, which recovers at its weak-inversion gm with a tail of about
       95 ns.
     - medium
     - A keep-alive current from sup_hi to sup_lo, the two mirror
       inputs, which both mirrors carry, so that it and its noise cancel at
       ZI. The off-side mirror keeps 11 uA or more. It was first a resistor
       and is now a PMOS with its gate on pcas2 (R32; doc/failures.md,
       Section 1.4). r_z, noise, bandwidth, input resistance, stability and
       gain rows still hold.
     - settle bench, row settling at every corner
       (at most 1 uA 100 ns after 0 to +100 uA and 0 to -100 uA steps at Y
       of 1.8 and 2.4 V), with the figure at 200 ns printed beside it.
   * - R25
     - A code found at power-up at one end of the temperature range was
       never run at the other. At ss, code 31 found at -40 C leaves
       0.203 uA at 125 C, and at ff code 32 leaves 0.132 uA at 125 C.
     - medium
     - A bench that runs the whole circuit's search at the corner's own
       end of -40 to 125 C, then holds that code in run mode at the other
       end, and prints the model's prediction of the same figure beside the
       transistors'.
     - drift bench, row trim_drift (at most 0.5 uA) at
       ss_cold, ss_hot, ff_cold and ff_hot, with drift_model_ua printed.
   * - R26
     - The model added the ZI shift from the rz bench to the current into
       CAP with the wrong sign, which moved its calibration threshold by
       twice the shift (0.031 uA at ff_hot).
     - low
     - The model bench turns the sign of the rz deck's figure and prints
       it as cal_shift_ua, the extra current out of ZI at 1.0 V.
     - tests/test_model.py, a case of known sign.
   * - R27
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
       .noise can read low, and no run listed the contributors.
     - low
     - The noise bench runs its noisier code again with each device's share
       integrated over the band (sqrnoise, so that a negative share stays
       signed), and its post script prints the ten largest shares, every
       negative one, and the figure without the negative ones.
     - noise bench at every corner, its post log; doc/failures.md, Section
       5.

6 Review of the repairs
=======================

The repairs of Section 5 changed the core and the bias, so each change was
reviewed in turn by working cases through the changed netlists, with short
runs of the benches and decks of the reviewer's own. The table gives the
findings. The review of the power-good comparator found no fault in the
circuit: good stayed low while the bias and the DAC reference came up on
either ramp at every corner and at the crossings, held through calibration
at 4.5 V with low passives with an offset of 3 sigma on its sinks, and held
through dips of 0.3 and 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - x_sf_cold, dac bench: dac_span is 6.804 uA, met since the DAC
       reference's mirror was lengthened, but signoff/pending still listed
       it as missed at 6.77 uA.
     - low
     - The crossing record was made again and the open items follow it.
     - make crossings, doc/crossings.md; signoff/pending.
   * - R31
     - ff_hot, Ix = +-100 uA: with the keep-alive the on-side mirror carries
       up to 137 uA, past the model's mirror runs, which stopped at 130 uA
       and were held at their last value. model_agreement read 7.01 uA.
     - high
     - The mirror runs reach 170 uA, and the model refuses a mirror current
       outside its run.
     - model bench, rows model_agreement and model_against_null at every
       corner; tests/test_model.py.
   * - R32
     - tt, 8 fixed-seed samples, code 32, Ix = 0: the keep-alive
       resistor's current rose 6.3 uA per volt of VDD and cancelled at ZI
       only to the mirrors' mismatch, so the trimmed offset moved with a
       sigma of 0.084 uA/V (0.011 uA/V without it). At 3 sigma a part
       trimmed at 4.5 V and run at 5.5 V used 0.25 uA of the offset budget.
     - medium
     - The keep-alive is a PMOS from sup_hi to sup_lo with its gate on
       pcas2. Its VSG lies between two nodes that hang from VDD, and the
       spread fell to 0.011 uA/V. A pair of bias copies, a sink and a
       source, was tried and left 1.26 uA of static offset.
     - rz bench, rows supply_shift (every corner) and
       supply_shift_mismatch (3 sigma over eight samples at tt), the
       change of Iz as VDD moves from 4.5 to 5.5 V. The mismatch row is
       missed by 1 nA and listed open; its mean is the DAC's
       (doc/failures.md, Section 2.5).
   * - R33
     - ss_cold, 4.5 V, Ix = +100 uA: the top mirror's xm1 and xm2 keep
       0.090 V over their vdsat (0.107 V before the keep-alive), under the
       0.2 V of the plan's headroom rule. Both stay saturated, and no gain
       row moves.
     - low
     - The rule is restated for this pair (README, Section 2.1): it keeps
       at least 0.2 V over vdsat everywhere but at ss, -40 C, 4.5 V and
       +100 uA, where it keeps about 0.09 V and stays saturated. The
       op-amp of R34 holds Iq, so the mirrors' current and this margin are
       unchanged. Instead of a margin, the gain is held over mismatch at
       that corner.
     - dc bench, row current_gain_mismatch (3 sigma over eight samples at
       ss_cold, at most 3 %), beside current_gain at every corner.


7 Review of the plan for the switch edge and the DAC reference
===============================================================

The plan for the switch's turn-on edge, the DAC reference and the drawn
comparator was reviewed against the design as built, by reading, hand
calculation and runs kept outside the project. R34 came from those runs,
and R35 to R39 from the reading of the plan. The table gives the findings
and the runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Run mode, code 32, peak-current-mode cycles at 1 MHz: at each
       turn-on Y rises from 1.8 to 2.4 V in 5 ns while the source steps to
       40 uA. X slewed at about 3.5 V/us at ss_cold and rang, so 100 ns
       after the edge Iz - Ix was -15.1 uA at ss_cold and +35.0 uA at tt.
       Until X follows, (Y - X)/20 kOhm never reaches Z.
     - high
     - The op-amp's tail and second stage run at 40 uA. The second
       stage's added 20 uA enters gatep beside the replica string
       (xslew1, xslew2), so Iq stays at 20 uA. The Miller capacitor is
       0.8 pF with a 5.85 kOhm zero resistor, drawn as two segments
       (doc/failures.md, Sections 1.5 to 1.7).
     - settle bench, row turn_on_settling at every corner (at most 1 uA
       100 ns after Y rises 1.8 to 2.4 V in 5 ns with 0 to +100 uA and
       0 to -100 uA steps).
   * - R35
     - The settling row was given wholly to X, although the core's own
       tail was already 0.46 uA and a ring near 10 MHz reads 63 uS through
       the 1 pF at X.
     - high
     - The budget splits 0.45 uA for (Y - X)/20 kOhm and 1 pF dX/dt and
       0.5 uA for the core. The bench prints both terms at 100 ns beside
       Iz - Ix, and X's slew. The loop's unity-gain frequency at ss_hot is
       25.5 MHz with 70.7 degrees (extracted, commit ab04177).
     - settle bench printout; loop bench, row stability.
   * - R36
     - Raising the second stage's source alone would raise Iq with it,
       through 1:1 replicas: about 410 uA of supply at tt and 20 MOhm of
       r_z at ff_hot.
     - medium
     - Iq is held by the slew sources of R34. The mirrors carry 38.9 uA
       at Ix = 0 at tt, as before (model bench, commit ab04177), and the
       supply at tt rose by the 40 uA of tail and slew sources and the new
       reference (README, Section 2).
     - rz bench, row rz_output at every corner; top bench, row
       supply_current; dc bench, row current_gain_mismatch.
   * - R37
     - The plan's draft took resistor spreads from files that the
       sign-off does not load. In the loaded models res_high_po spreads
       +13.8 and -14.8 %, so the LSB read 0.181 to 0.347 uA at the
       crossing corners.
     - high
     - A new reference over n+ diffusion, the kit's tightest resistor
       (10 % each way): a PTAT cell of a 1:8 pair of pnp_05v5 sets dVBE
       across one resistor and a follower sets one VBE across another, and
       their sum, trimmed in ratio, cancels the resistor's temperature
       coefficient. The LSB is centred at 0.246 uA at tt
       (doc/failures.md, Sections 3.15 to 3.17).
     - dac bench, rows dac_lsb and dac_span at every corner and at the
       crossing corners (make crossings), row dac_lsb_mismatch (3 sigma
       over eight samples at tt).
   * - R38
     - ss, search at -40 C with 3.65 uA through the source, code held at
       125 C: LSB/2, the core's drift, 4 % of LSB drift on 3.65 uA and Y
       add to 0.45 to 0.51 uA against 0.5 uA.
     - medium
     - The LSB moves -0.6 % from ss_cold to ss_hot and +0.4 % from
       ff_cold to ff_hot (dac bench, commit 70b5270), under the plan's 4 %.
       The drift bench runs the search and holds the code with +2 and
       -2 uA through the source.
     - drift bench, row trim_drift_large at ss_cold, ss_hot, ff_cold and
       ff_hot.
   * - R39
     - The planted fault dac_reference_half edited the resistor that the
       new reference removes, the comparator's wire-load capacitors would
       fail its LVS, the comparator had no locked configuration, and the
       new runs lengthen CI.
     - low
     - The fault halves xrptat, the PTAT resistor, and raises the LSB by
       about 58 % (no single resistor of the new reference doubles it).
       The comparator's wire loads went when it was drawn, and
       signoff/orpin_comparator.toml includes the locked limits. The CI
       time is in the README.
     - signoff run (faults, LVS, lock); the README's CI time.


8 Review of the turn-on repair and the new DAC reference
========================================================

The new op-amp and the new DAC reference were reviewed in turn, each by
working cases through the merged netlists with the project's benches and
with decks of the reviewer's own, kept outside the project. No finding is
high. R41, R43 and R44 are open and listed in signoff/pending. The review
found no fault in the headroom of the new tail and slew sources at ss_cold
and Y = 2.5 V, the switch's turn-off edge, short off-times at 1 MHz, the
loop at ff_hot, the reference's start-up on both ramps and after VDD dips
to 1.5 to 3.0 V, its loop gain, its junction leakage at 125 C and its noise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R40
     - tt, rz bench over eight samples on the merged netlist:
       supply_shift_mismatch reads -0.030 uA at 3 sigma, met, but
       signoff/pending still listed it, and a listed row that nothing
       fails turns the verdict to SIGNOFF FAIL.
     - medium
     - The line was taken off the open items, and doc/failures.md,
       Section 2.5, closed with that run.
     - signoff run of signoff/orpin.toml.
   * - R41
     - ss_cold, settle bench, the -100 uA turn-on edge, on the op-amp's
       own branch (commit d73f8f0): Iz - Ix is -0.525 uA at 100 ns, with
       (Y - X)/20 kOhm -0.016 uA and 1 pF dX/dt -0.006 uA, so the core's
       own settling is -0.535 uA against its 0.5 uA share of the budget.
       The same edge with Y held gives -0.424 uA. In the CI run on commit
       397885e, with the new reference, the share is -0.563 uA. The row
       (1 uA) is met.
     - low
     - Open. The share is the tail of the off-side NMOS mirror and ncas
       (doc/failures.md, Section 1.4). More keep-alive current would
       shorten it, at a cost in r_z and noise.
     - settle bench, whose log gives the three terms for each edge; the
       row turn_on_settling.
   * - R42
     - The README and the datasheet gave the figures of the CI run on
       commit 70a51f0, before the new op-amp and reference (supply
       246 uA against 288 uA at tt, stability 66.1 against 52.9 degrees
       at ff_hot), and no turn-on row.
     - low
     - Both were made again from the CI run of this release, with the new
       rows.
     - README, Section 2; doc/datasheet.md, Section 4.
   * - R43
     - x_ff_hot_rc_high, dac bench over the project's eight samples: the
       span is 6.773 and 6.792 uA in samples 5 and 4 (6.863 uA nominal),
       and 6.713 uA at 3 sigma over 30 samples, under the 6.8 uA of the
       plan's budget. A 6.8 uA span needs an LSB of 0.2194 uA there, and
       dac_lsb_mismatch at x_ss_cold_rc_low (0.2862 uA at 3 sigma over
       30 samples) leaves less than 0.5 % to scale the LSB up, against the
       1.3 % needed.
     - low
     - Open. The reference's own mismatch (the PTAT cell's mirror and the
       output copies) must fall by about a third, or the span budget be
       restated at what the trim needs. The nominal span rows are met at
       every corner and crossing.
     - None yet; a dac_span row over mismatch at the crossing corners
       would.
   * - R44
     - ss_cold, 1 us VDD ramp, one DAC unit's copy on ndac: the reference
       reaches 1 % of its final current 15.8 us after VDD reaches 4.5 V
       (13.1 us at tt), while the startup row, at most 10 us, watches
       only nbias. good rises 63.6 us after the ramp, so no search runs on
       an unsettled reference, but no row holds that margin.
     - low
     - Open. The startup bench is to print the time from ndac settling to
       good rising, with a row on a least margin.
     - None yet; the reviewer's runs show 18 us or more of margin at
       ss_cold, tt, ff_hot and x_ss_cold_high.


9 Review of the power-up statements
===================================

Runs kept outside the project found a rule for rst_n missing from the
datasheet's power-up statements, and two of those statements false. The
finding was repaired in the datasheet alone, and no run of the project
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R45
     - A search during VDDL's ramp, with rst_n tied to VDDL, fails the
       offset row. good can follow VDDL up with VDD absent. Z conveys
       nothing while VDDL is absent.
     - medium
     - Datasheet, Sections 1 and 3, restated.
     - None; documents only.
