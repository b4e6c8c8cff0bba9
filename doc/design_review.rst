Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
specification and the plan. Each finding below came with a failing case, and
the plan was changed before the blocks were sized. A second review of the plan
added case 10, a review of the first cut and of the revised plan added
cases 11 to 17, and a review of the drawn design and of the second revision
added cases 18 to 32. Cases 22, 26, 27 and 28 belong to the unit-cell
floorplan and the assembled macro, which are not built yet, so no run covers
them. The last column names the test or run that covers each finding
now. A "sign-off run" is the one whose figures stand in the README's results
table. Scratch runs were made with `signoff sim` on the same commit, and each
names its corner.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss, -40 C the kit's standard thresholds leave a stacked
       complementary receiver with no headroom at 1.62 V, and with a fixed
       0.9 V input common mode the PMOS inputs are below threshold.
     - serious
     - Inputs AC-coupled through MIM capacitors and biased at the receiver's
       own trip point through res_high_po; lvt input pairs.
     - Sign-off run: rxstart 2.5 to 6.9 ns and rxloop 90 to 98 degrees at
       all four corners, tx 10.69 dBm at ss_cold on the extracted core. Duty cycle at the leaves
       50 to 52% at all four corners from the div bench's scratch runs.
   * - 2
     - The LSB and dummy pre-drivers drive half a final, so their edges lead
       the unary edges by 23 to 52 ps at ss, -40 C, and AM-PM steps between
       codes 128 and 143.
     - serious
     - A gate-only copy of the missing half final sits beside each half final
       on the same gate net, so every pre-driver sees the unary load. b0 to
       b2 later got full finals, because their plates drive series nodes
       that follow them less than rf does.
     - Gate edges of unary, LSB and dummy cells within 1 ps at tt and ss_cold
       (first cut, scratch run of the core at code 255), and within 0.5 ps
       on the extracted core (scratch, tt and ss_hot). ampm prints the plate
       offsets as lsb_skew_ps. In the sign-off run b3 is within 1.6 ps of a
       unary plate, and b0 lags by 4.3 ps at tt, 11.3 ps at ss_cold, 10.2 ps
       at ss_hot and 1.3 ps at ff_hot (pending, against 15.6 ps at ss_hot
       with a half final). b0 weighs 1/256 of full scale, and ampm at every
       corner includes its effect.
   * - 3
     - The C-2C series nodes touch only capacitor plates, so the DC matrix is
       singular, ngspice falls back to a transient operating point and the
       wake-up counter can start anywhere.
     - serious
     - A res_high_po from each series node to vss (304 kohm in the first
       cut, 100 kohm since the segment was trimmed); every bench that holds
       the control block keeps rst_n low for its first 5 ns.
     - tx at all four corners in the sign-off run, which noted no
       transient operating-point fallback. Scratch tx runs at tt with the
       series nodes started at +0.5 V and at -0.5 V (.ic, the operating
       point converged by gmin stepping): both gave 86.339 ns and
       11.905 dBm, the same as the run started at the operating point. The
       nodes decay with about 25 ns.
   * - 4
     - The divider's first stage toggles at 915 MHz, and a kit flip-flop needs
       a longer low pulse than the clock gives at ss, -40 C.
     - serious
     - A purpose-built static latch pair clocked by the complementary tree
       taps, held in reset while the receiver is off.
     - div bench at fc and 1.3 fc with the project row div_ratio = 0, met
       at all four corners in the sign-off run.
   * - 5
     - Power-down needed a running LO: with the code drained on sclk, an LO
       that stops soon after en falls leaves the receiver biased, far above
       the power-down limit.
     - serious
     - en low clears code, u, b and ready asynchronously and drops rx_en at
       once; release stays synchronous to sclk.
     - standby's second entry (en low, LO stopped 5 ns later) at ff_hot:
       the sign-off run. The logic bench drops en with sclk stopped and
       checks rx_en, ready, u and b low at once (logic_bench, sign-off
       run), and its planted fault makes the shutdown synchronous.
   * - 6
     - A driver sized for 40 ohm saturates near 7.5 mA, so its edge at code
       16 is about 25 ps later than at code 255.
     - serious
     - Finals sized for at least 15 mA in saturation at the slow corners.
       Measured, this was not enough (case 10); the clock path now carries
       the opposite delay (case 12).
     - Scratch core transient at codes 16 and 255 at ss_hot (design notes);
       ampm_spread at every corner in the sign-off run.
   * - 7
     - pfet_01v8 at L = 0.15 um leaks 44 nA/um at ff, 85 C, 1.98 V, so the
       final PMOS alone would draw about 200 uA in power-down.
     - serious
     - Every PMOS between a rail and an off node is pfet_01v8 at L = 0.18 um
       or hvt; lvt devices in the receiver are cut off by switches.
     - standby at ff_hot in the sign-off run.
   * - 8
     - The MIM model's edge term makes a half-length Cu/2 differ from half a
       Cu, which moves the boundary DNL over the capacitor corners.
     - minor
     - Every array capacitor is built from one Cu/2 unit, instanced
       separately.
     - dnl_unary at ss_cold (cap high) with 10 mismatch samples in the
       sign-off run (0.292 LSB in the first cut, before the trims of case
       13). With the trimmed segment, scratch runs gave 0.047 LSB, the worst
       of 10 samples at ss, -40 C with res and cap low, and 0.021 LSB at tt
       with res and cap low. The ladder equations give -0.038 LSB at cap
       high and +0.018 LSB at cap low.
   * - 9
     - Long stepped transients and fault reruns push CI far past its aim.
     - minor
     - 12 carrier cycles a code in ampm; short benches for faults.
     - Bench times and the CPU total of the sign-off run in the README.
       Scratch ampm runs at tt: spread_deg 0.694 degrees at 12 cycles a code
       and 0.685 at 40 (the last 8 of each 40 measured), 0.009 degrees
       apart.
   * - 10
     - At Cu = 400 fF one cell at code 16 moves 0.61 pC, so its edge is late
       against code 255 by more than the AM-PM budget allows, and larger
       drivers then cost the efficiency limit.
     - serious
     - Cu reduced to 250 fF (4 pF at the top plate, series inductor
       7.56 nH, retuned to 7.21 nH for the extracted 4.20 pF). The measured delay difference at ss_hot fell from 11.7 to
       8.2 degrees, still over the budget. The rest is cancelled in the
       clock path (case 12).
     - Scratch core transient at codes 16 and 255, ss_hot, both Cu values,
       and a sizing study (design notes); ampm_spread at every corner in
       the sign-off run (8.4 degrees at ss_cold in the first cut).
   * - 11
     - The bottom plates ran at 62% duty at ss_cold and 57% at tt. The NAND's
       single PMOS and the second inverter's PMOS both set the falling plate
       edge and were slow, so nothing cancelled them; sin(pi D) cost 0.6 dB
       of pout at ss_cold.
     - serious
     - Each plate edge now passes two PMOS stages (NAND clock PMOS and p2
       for the falling edge, p1 and the final PMOS for the rising one), and
       n1 sets the centre. ampm prints the worst plate duty at code 255
       over a unary plate, b0 and b3.
     - Project row plate_duty (at most 2 points from 50%) at every corner
       in the sign-off run. Crossed corners within 0.7 points (design
       notes).
   * - 12
     - The load phase rose with the code (0.035 degrees a code at ss_cold,
       8.4 degrees), and buying it back with drive cost about 35 mW.
     - serious
     - Each thermometer line closes a transmission gate onto a 2.6 um MIM on
       the last trunk node, and b3 and b2 smaller ones, so the shared edge
       is delayed as cells turn on. Finals then sized for efficiency
       (PMOS 240 to 120 um), with a trade table in the design notes.
     - ampm_spread at every corner in the sign-off run on the extracted
       core: 0.58 to 1.16 degrees at tt and ff_hot, 2.91 at ss_hot and 4.00
       at ss_cold, where the phase still rises with the code (the loads were
       sized at tt on the schematic, where the corners gave 0.14 to 2.0
       degrees). Scratch ampm runs at the seven crossed corners.
   * - 13
     - The segment weighed 0.979 of a unary cell, +0.28 LSB at every unary
       boundary, and a whole unit moves a bit by 0.3 LSB.
     - serious
     - Trim MIMs across the series capacitors, sized on the drawn core's
       extracted parasitics: 2.0 and 2.95 um from ladder.size_trims, and
       2.68 um across n2-rf, where the dnl bench centres the unary
       boundaries because the equations leave out the plates' coupling to
       rf. Series-node resistors shortened to 100 kohm.
     - dnl_unary with 10 samples at ss_cold in the sign-off run on the
       extracted core (0.106 to 0.127 LSB), and dnl_max_lsb 0.10 to 0.15 LSB
       at the four corners. The ladder test that holds the trims to
       size_trims is a listed miss (pending).
   * - 14
     - No bench switched an LSB bit alone, so b1 and b2 crossed would pass
       every row.
     - serious
     - The dnl bench adds the steps from code 0 to 1, 2, 4, 8 and 16 and
       prints bit_error_lsb.
     - Project row lsb_bit_weight (at most 0.25 LSB) at every corner in the
       sign-off run, 0.052 to 0.072 LSB on the extracted core. The planted
       fault crosses b1 and b2 in the array netlist, the layout script
       draws the same crossing from it, LVS still matches, and the row
       catches it (2.03 LSB at tt in a scratch run of the patched copy).
   * - 15
     - With 0.22 dB of pout margin at ss_cold, the drawn core's straps and
       routing could take pout_full below its limit.
     - serious
     - The duty fix (case 11) and the resized finals took pout at ss_cold
       from 10.22 to 10.70 dBm on the schematic. Ls is retuned to the
       extracted top plate (7.21 nH for 4.20 pF at tt).
     - pout_full at every corner in the sign-off run on the extracted core:
       10.62 dBm at ss_hot, the least, and 10.69, 10.83 and 10.89 dBm at
       ss_cold, ff_hot and tt. Retuning Ls was worth 0.16 dB at ss_hot
       (scratch ampm runs, design notes).
   * - 16
     - 179 CPU-minutes for the schematics alone, with two tx runs repeating
       the ss corners, and an extracted final could multiply its device
       count.
     - serious
     - pout_full read from ampm's last step, so tx runs only at the four
       corners, and tx ends 140 ns after en (a later wake-up fails).
       The circuit fault aims at the short dnl bench. The extracted
       fingers are merged back into one device a final.
     - CPU total in the README (case 25). Before the work on cases 18 to
       32 the whole of .ci/run took 177.2 CPU-minutes and 31.0 minutes on 8
       cores with the model, agree, logic and flow benches and all four
       faults, on the extracted core.
       agree reuses ampm's deck with 6 periods a code (about 3 CPU-minutes
       a corner with its block runs, within 0.004 dB of ampm's amplitudes), and the model
       fault aims at the 1-minute model bench. One ampm run at tt took
       168 s on the merged extracted core against 158 s on the schematic,
       and 1,023 s with the fingers unmerged (design notes).
   * - 17
     - With the PMOS at twice the NMOS's on-resistance, the plate duty moves
       with the code, which the trunk loads cannot remove.
     - minor
     - Duty held at full code, where pout is read; the spread is recorded.
     - ampm prints duty16_pct beside the full-code duty in the sign-off
       run (49.2 to 50.2% at code 16 on the extracted core).
   * - 18
     - Plate-to-plate wiring coupling is load while the other plate is held
       and none once both switch, so p0's edges move by 6 to 10 ps over the
       code, and the model folded every coupling into a fixed power term.
     - serious
     - AM-PM term 2 in the model: each plate's coupling to every other
       plate from the core's netlist (p0 111 fF, p7 27 fF), dropped when both
       switch. The unit-cell floorplan that removes the long tracks comes
       next.
     - agree prints the model's phase error at the 16 codes and each term's
       share, and the project row model_phase_error holds it at 1 degree
       (sign-off run: 0.97, 0.83, 0.36 and 1.10 degrees at tt, ss_cold, ss_hot and ff_hot; pending). A scratch agree run at ss_cold with
       every plate coupling moved to vss (commit 6864f85) took the
       transistors' spread from 3.93 to 2.28 degrees and the model's from
       2.82 to 1.45, so the model has term 2's effect within 0.22 degree.
   * - 19
     - A held cell carries its unit's share of the array current through its
       NMOS, so rf turns against a switching plate by omega Cu R_held
       (1 - n/16).
     - serious
     - AM-PM term 3: each cell enters the model through its complex
       admittance, with on-resistances from the block runs and nothing
       fitted.
     - agree prints rf against p0 beside the formula. At code 16 (commit
       dc3f782) the transistors give 1.98, 2.49, 3.61 and 1.43 degrees at
       tt, ss_cold, ss_hot and ff_hot, the formula 1.34, 1.53, 2.24 and
       1.15, and the model 2.09, 2.59, 3.75 and 1.52. The rest is p0's
       coupling carried through the held NMOS and term 4. The check within
       0.2 degree of the formula belongs to the unit-cell extraction.
   * - 20
     - AM-PM was signed off without mismatch and with ideal supplies, while
       one of three mismatch samples at ss_cold gave 5.11 degrees.
     - serious
     - The ampm_mismatch row (3 fixed-seed samples of ampm's deck on agree's
       6-period steps) and `make mismatch` (5 samples of the full bench);
       MOS decoupling of 219 pF on vddpa and 201 pF on vdd in the macro; the
       supply bench behind 1 nH and 0.1 ohm on each rail.
     - Sign-off run: ampm_mismatch 3.69, 3.23 and 3.83 degrees in its three samples, supply_pout 10.47 dBm and
       supply_ampm 1.07 degrees at ss_cold, with the codes stepped upward
       from zero; after a step from full code to code 16 the package rings
       and AM-PM fails the limit (no bench holds that case). `make mismatch` (commit
       7a9c509, the same deck): 3.23 to 4.73 degrees over 5 samples, with
       the plate duty more than 2 points off in two of them (pending).
   * - 21
     - u and b settle anywhere within 2.185 ns of sclk, so a bit that changes
       while its leaf clock is high cuts a plate pulse or starts it late.
     - serious
     - A retime bank of 19 flops on the trunk node and a latch in each cell,
       in the product at 291 MOSFETs instead of the first cut's 656 (design
       notes, Retime bank and cell latch).
     - Sign-off run: retime_pulse 98.84% at ss_cold and 99.70% at ff_hot,
       with the flops' slave gates at 0.84/1.68 um after six attempts on
       the keeper, latch and output left a bit half taken 10 to 15 ps
       before the trunk edge at 96.4% (design notes). The wrong-phase latch
       fault gives 84.36% and 95.33% and is caught.
   * - 22
     - The drawn core costs 6.8 mW against the schematic.
     - serious
     - Unit cells, each unit's half final and pre-driver beside it.
     - Not built yet.
   * - 23
     - One latch per cell still passes a late pulse when a bit lands within
       its D-to-Q delay of the leaf edge.
     - serious
     - As case 21: the bank retimes every line, and the cells' latches take
       the retimed bits while their clocks are low.
     - As case 21. In the sign-off run the code lines change only at the
       trunk's rising edge, and AM-PM fell to 3.52 degrees at ss_cold.
   * - 24
     - The dnl bench holds every clock high, which never passes a code
       through a latch, so its figures would be lost.
     - serious
     - A clocked dnl deck (low to load, high to apply, each read a step
       from code 0), in CI with the latch. dnl_post fails on a full-scale
       step under 50 mV.
     - On the cells without the latch the clocked deck agreed with the
       clock-high one within 0.003 LSB at the four corners and in two
       samples (scratch runs of commit ecadfa0), and with the latch within
       0.002 LSB at ss_cold, tt and ff_hot (design notes). Sign-off run:
       dnl_unary 0.142 LSB worst of 10 samples. tests/test_dnl_post.py
       feeds dnl_post a still top plate.
   * - 25
     - The CPU budget did not close: about 50 CPU-minutes could be
       recovered, and the new benches would add about 60.
     - serious
     - The lock's row split drops the repeated slow-corner ampm runs;
       standby, div and rxstart end once their rows are decided; tx ends
       115 ns after en; ampm and supply step 8 periods a code; the
       mismatch row runs the 6-period deck.
     - The clean-clone CI run in the README (commit 7fa7837), with the retime bank, its bench and its fault in: 112.4 CPU-minutes and 33.6 minutes on 8 cores, with at most four runs side by side, against 154.6 and 47.1 for the run of commit e409f17 before the cuts. A second run of the same circuit (commit abaf019) gave the same figures in 141.9 CPU-minutes and 41.9 minutes, the machine running slower. Further cuts: ampm on 6 periods a code, inverters on the stepped data lines, longer maximum steps in tx, div, rxstart and standby, then a 15 ps step in ampm, agree, supply and retime and 8 measured periods in tx (design notes, Bench run times).
   * - 26
     - Removing the straps alone cannot reach 30% at tt.
     - serious
     - Finals re-sized on the unit-cell extraction.
     - Not built yet. The model's power split at tt is in the design notes
       (Model, Results).
   * - 27
     - Macro LVS and the benches would use the synthesised control block
       while the routed one holds repair buffers and a clock tree.
     - serious
     - The routed netlist in spice/sarcap.spice.
     - Not built yet.
   * - 28
     - Half finals on b0 to b2 would bring back b0's 15.6 ps lag.
     - minor
     - b0 to b2 keep full finals in the unit cells.
     - Not built yet. Today's lsb_skew_ps is in the sign-off run
       (4.3, 11.3, 10.2 and 1.4 ps at tt, ss_cold, ss_hot and ff_hot, pending against 3 ps).
   * - 29
     - Fitting term 3 to the whole fall of rf against p0 would count 0.7
       degree twice.
     - minor
     - Term 3 from the formula, each plate's coupling lag in term 2.
     - agree prints each term's share at the 16 codes (sign-off run, agree
       logs), and tests/test_model.py holds the model's term 3 to the
       formula within 10%.
   * - 30
     - The kit's nfet_01v8 models no gate current, so standby cannot show
       the decoupling's gate leakage.
     - minor
     - A hand estimate beside the measured figure.
     - Sign-off run: standby 0.59 uA at ff_hot with the decoupling in,
       plus at most 0.53 uA of gate leakage by hand (design notes,
       Decoupling).
   * - 31
     - The plan's output ceiling was 0.3 dB low.
     - minor
     - Ceiling corrected to 11.53 dBm at 1.62 V with typical capacitors.
     - The model bench prints the ideal SCPA at every corner (sign-off run:
       12.48, 11.36, 11.36 and 13.24 dBm at tt, ss_cold, ss_hot and ff_hot).
   * - 32
     - Documents quoted figures from other runs.
     - minor
     - Every figure names its run.
     - The README, datasheet and this table take their figures from the
       clean-clone CI run that the README names.
