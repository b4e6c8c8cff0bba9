Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
specification and the plan. Each finding below came with a failing case, and
the plan was changed before the blocks were sized. A second review of the plan
added case 10. The last column names the test or run that covers each finding
now. Where the covering run is at another corner, that corner is taken in the
next work (corners and mismatch), and the table says so.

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
       (scratch run of the core, code 255). The b0 bottom plate lags by 5.9 ps
       at tt because of its load in the ladder; it weighs 1/256 of full scale
       (pending). ampm at every corner in the sign-off run.
   * - 3
     - The C-2C series nodes touch only capacitor plates, so the DC matrix is
       singular, ngspice falls back to a transient operating point and the
       wake-up counter can start anywhere.
     - serious
     - A res_high_po from each series node to vss (304 kohm in the first
       cut, 100 kohm since the segment was trimmed); every bench that holds
       the control block keeps rst_n low for its first 5 ns.
     - tx at all four corners in the sign-off run, which noted no
       transient operating-point fallback. The runs with the series nodes
       started at +0.5 V and -0.5 V are not done yet (pending).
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
       0.62 uA in the sign-off run. The logic bench with sclk stopped comes
       with the model; a scratch Icarus run of the RTL and of the gates
       checked the shutdown with sclk stopped.
   * - 6
     - A driver sized for 40 ohm saturates near 7.5 mA, so its edge at code
       16 is about 25 ps later than at code 255.
     - serious
     - Finals sized for at least 15 mA in saturation at the slow corners.
       Measured, this is not enough: see case 10.
     - Scratch core transient at codes 16 and 255 at ss_hot (design notes);
       ampm in the sign-off run: 4.8 degrees at tt, 8.4 at ss_cold (open).
   * - 7
     - pfet_01v8 at L = 0.15 um leaks 44 nA/um at ff, 85 C, 1.98 V, so the
       final PMOS alone would draw about 200 uA in power-down.
     - serious
     - Every PMOS between a rail and an off node is pfet_01v8 at L = 0.18 um
       or hvt; lvt devices in the receiver are cut off by switches.
     - standby at ff_hot in the sign-off run: 0.64 uA.
   * - 8
     - The MIM model's edge term makes a half-length Cu/2 differ from half a
       Cu, which moves the boundary DNL over the capacitor corners.
     - minor
     - Every array capacitor is built from one Cu/2 unit, instanced
       separately.
     - First cut: dnl at ss_cold (cap high) with 10 mismatch samples, worst
       0.292 LSB in the sign-off run. With the trimmed segment: worst
       0.061 LSB of 10 samples at ss_cold, 0.047 LSB of 10 samples at ss,
       -40 C with res and cap low, and 0.021 LSB at tt with res and cap low
       (scratch runs); the ladder equations give -0.038 LSB at cap high and
       +0.018 LSB at cap low.
   * - 9
     - Long stepped transients and fault reruns push CI far past its aim.
     - minor
     - 12 carrier cycles a code in ampm; short benches for faults.
     - Bench times recorded in the README: the whole CI took 36 minutes.
       The 12 against 40 cycles comparison is not done yet (pending).
   * - 10
     - At Cu = 400 fF one cell at code 16 moves 0.61 pC, so its edge is late
       against code 255 by more than the AM-PM budget allows, and larger
       drivers then cost the efficiency limit.
     - serious
     - Cu reduced to 250 fF (4 pF at the top plate, series inductor
       7.56 nH). The measured delay difference at ss_hot fell from 11.7 to
       8.2 degrees, still over the budget, so AM-PM at the slow corners
       stays open.
     - Scratch core transient at codes 16 and 255, ss_hot, both Cu values,
       and a sizing study (design notes); ampm at every corner in the
       sign-off run, still 8.4 degrees at ss_cold.
