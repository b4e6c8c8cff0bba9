Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
specification and the plan. Each finding below came with a failing case, and
the plan was changed before the blocks were sized. A second review of the plan
added case 10, and a review of the first cut and of the revised plan added
cases 11 to 17. The last column names the test or run that covers each finding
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
       all four corners, tx 10.2 dBm at ss_cold. Duty cycle at the leaves
       50 to 52% at all four corners from the div bench's scratch runs.
   * - 2
     - The LSB and dummy pre-drivers drive half a final, so their edges lead
       the unary edges by 23 to 52 ps at ss, -40 C, and AM-PM steps between
       codes 128 and 143.
     - serious
     - A gate-only copy of the missing half final sits beside each half final
       on the same gate net, so every pre-driver sees the unary load.
     - Gate edges of unary, LSB and dummy cells within 1 ps at tt and ss_cold
       (first cut, scratch run of the core at code 255). ampm prints the
       plate offsets as lsb_skew_ps: b3 within 0.2 ps of a unary plate, but
       b0 lags by 8 ps at tt and 15 ps at the slow corners, because its plate
       drives n0, which follows the top plate less than rf does, through a
       half final (pending). b0 weighs 1/256 of full scale, and ampm at
       every corner in the sign-off run includes its effect.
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
       the sign-off run. The logic bench with sclk stopped comes
       with the model; a scratch Icarus run of the RTL and of the gates
       checked the shutdown with sclk stopped.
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
       7.56 nH). The measured delay difference at ss_hot fell from 11.7 to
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
     - ampm_spread at every corner in the sign-off run; scratch ampm runs
       at 1.62 and 1.98 V at every corner (0.14 to 2.0 degrees) and at the
       seven crossed corners.
   * - 13
     - The segment weighed 0.979 of a unary cell, +0.28 LSB at every unary
       boundary, and a whole unit moves a bit by 0.3 LSB.
     - serious
     - Trim MIMs of 2.0, 2.2 and 2.45 um across the series capacitors,
       sized by ladder.size_trims on the estimated parasitics; series-node
       resistors shortened to 100 kohm.
     - dnl_unary with 10 samples at ss_cold in the sign-off run; scratch
       runs with res and cap low (case 8). On the drawn core's extracted
       parasitics the ladder equations give +0.16 LSB with these trims and
       ask for 2.00, 2.95 and 3.35 um (pending, with the layout).
   * - 14
     - No bench switched an LSB bit alone, so b1 and b2 crossed would pass
       every row.
     - serious
     - The dnl bench adds the steps from code 0 to 1, 2, 4, 8 and 16 and
       prints bit_error_lsb.
     - Project row lsb_bit_weight (at most 0.25 LSB) at every corner in the
       sign-off run. The planted fault that crosses b1 and b2 in the array
       gives 2.00 to 2.01 LSB at the four corners and is caught.
   * - 15
     - With 0.22 dB of pout margin at ss_cold, the drawn core's straps and
       routing could take pout_full below its limit.
     - serious
     - The duty fix (case 11) and the resized finals took pout at ss_cold
       from 10.22 to 10.70 dBm on the schematic. The core is drawn, but Ls
       is not yet retuned and the benches do not yet simulate the
       extraction.
     - pout_full at every corner in the sign-off run (schematic). A scratch
       ampm run on the first-cut cells lost 0.27 dB at ss_cold to the
       extracted core, and retuning Ls gave back 0.18 dB (design notes).
       The extracted core at every corner is pending.
   * - 16
     - 179 CPU-minutes for the schematics alone, with two tx runs repeating
       the ss corners, and an extracted final could multiply its device
       count.
     - serious
     - pout_full read from ampm's last step, so tx runs only at the four
       corners, and tx ends 140 ns after en (a later wake-up fails).
       The circuit fault aims at the short dnl bench. The extracted
       fingers are merged back into one device a final.
     - CPU total of the sign-off run in the README. One ampm run at tt took
       168 s on the merged extracted core against 158 s on the schematic,
       and 1,023 s with the fingers unmerged (design notes).
   * - 17
     - With the PMOS at twice the NMOS's on-resistance, the plate duty moves
       with the code, which the trunk loads cannot remove.
     - minor
     - Duty held at full code, where pout is read; the spread is recorded.
     - ampm prints duty16_pct beside the full-code duty in the sign-off
       run (49.3 to 50.3% at code 16).
