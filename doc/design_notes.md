# Design notes

Failures met while building the first cut, each with its cause and the fix.

## Core and array

**AM-PM edge delay larger than budgeted.** A scratch transient of 16 cells, finals and unit capacitors at ss, 1.62 V, 85 C put the bottom-plate edge of one switching cell at code 16 later than at code 255 by 32.7 ps rising and 38.6 ps falling with Cu = 400 fF (11.7 degrees at 915 MHz), against 1.6 degrees in the AM-PM budget. The cause is the charge that a lone switching cell moves against the 15 held cells, plus a slow gate edge from the fan-out-4 pre-driver. We reduced Cu to 250 fF, which gave 23.4 and 26.6 ps (8.2 degrees). That is still over the whole 6-degree limit, so this stays open. Doubling both pre-driver inverters gave 17.1 and 23.4 ps.

**Sizing study for the edge delay.** A scratch study of 16 cells, finals and unit capacitors with the output network at ss, 1.62 V, 85 C (AM-PM read at the load by a single-bin DFT) looked for a sizing that brings this term to about 3 degrees. It is mostly charge moved against current: with an ideal 3 ps gate step the present final still shows 4.75 degrees, and the slow gate edge adds the rest. Doubling the pre-driver took the load figure from 7.6 to 4.6 degrees for about 0.47 mW a cell, and moving width from the PMOS to the NMOS (80/200 um) balanced the edges at no cost in gate power. A final 1.5 times wider with a three-stage pre-driver reached 2.7 degrees but cost about 35 mW at typical, which puts the efficiency near 15%, below the specification's 20%. Cu = 150 fF also halves the term, but the retuned series inductor then costs enough loss that ss_hot falls to 9.8 dBm. The first cut keeps its sizing, and the slow-corner AM-PM stays open for the corner work, with the doubled pre-driver and the 80/200 final as the next candidate.

**Driver current from per-um figures.** A per-um saturation current taken from a 10 um single-finger device overstated the current of the 2 um-finger final, so 44 um of NMOS gave 14.2 mA at ss, 85 C instead of 15 mA. The final was resized to 48 um from a DC run of the driver itself.

**DNL reads caught moving plates.** Reading the top plate 0.5 ns after the source edge caught the LSB plates still moving (data to plate takes 0.45 ns at tt and 0.7 ns at ss, -40 C), and DNL read 0.9 LSB. The reads are now timed from the measured bottom-plate edges.

**Drift through the series-node resistors.** Charge draining through the 300 kohm resistors while the segment was on lowered the measured steps by up to 0.06 LSB. We ordered the codes so that each step follows a small code change (0, 255, then the boundaries from 15 down to 1) and extrapolate two reads of each side to the plate edge. What is left is within 0.008 LSB.

**Gate kick and settling tail in the DNL reads.** A read 0.1 ns before the first plate crossing caught gate feedthrough (-3.6 mV before the 0 to 255 step), and the tail of a 255 to 15 swing biased the next step by 0.024 LSB. The first code of a step is now read at its source edge, and large swings come first.

**Ladder test blind to a misplaced parasitic.** Swapping the n1 and n2 parasitics went undetected because their estimates are equal. The test now swaps n0 and n2 and also flips the series capacitors, and both must disagree with ngspice.

## C-2C segment and dnl testbench

The bottom plates and resistor ends on the series nodes make the segment weigh less than one unary cell, so we put a small MIM across each series capacitor. `ladder.size_trims` picks them from the LSB end, because the ratio of bit k to bit k+1 depends only on the nodes below. With the estimated parasitics the trims are 2.0, 2.2 and 2.45 um squares (9.25, 11.05 and 13.52 fF at the nominal corner), and `PYTHONPATH=python python3 -m sarcap.ladder spice/array.spice` prints the weights for the netlist as it stands:

| Capacitor corner | b0 (LSB) | b1 | b2 | b3 | Full scale + 1 LSB (unary cells) | Boundary DNL (LSB) |
|---|---|---|---|---|---|---|
| nominal | 1.012 | 2.000 | 4.000 | 8.000 | 1.0015 | -0.012 |
| high | 1.018 | 2.010 | 4.010 | 8.000 | 1.0035 | -0.038 |
| low | 1.005 | 1.989 | 3.989 | 8.000 | 0.9992 | +0.018 |

Without the trims the same netlist gives +0.17 to +0.20 LSB at every boundary. Once the array is drawn, the sizing is rerun with `netlist_segment` on the extracted netlist.

The dnl testbench on the schematic agrees with these figures. The crossed corners were run from a scratch configuration outside sign-off.

| Corner | dnl_max_lsb | bit_error_lsb |
|---|---|---|
| tt | 0.013 | 0.012 |
| ss_cold | 0.035 | 0.017 |
| ss_cold, 10 mismatch samples | 0.038 to 0.061 | 0.015 to 0.017 |
| ss_hot | 0.035 | 0.016 |
| ff_hot | 0.022 | 0.011 |
| tt, res and cap low | 0.021 | 0.012 |
| ss, 1.62 V, -40 C, res and cap low | 0.026 | 0.014 |
| the same, 10 mismatch samples | 0.028 to 0.047 | 0.012 to 0.016 |
| ss, 1.62 V, 85 C, res and cap low | 0.025 | 0.014 |

With b1 and b2 crossed (the p16 and p17 plates swapped in a scratch copy of the array) the ss_cold run gives a bit error of 2.01 LSB while dnl_max_lsb stays at 0.035, which is why the testbench switches every LSB bit alone.

**Trim below the kit's minimum MIM.** xtrim0 only has to match the parasitic on n0, which is 3.3 fF with the 100 kohm resistors (6.8 fF with the first cut's 305 um ones). The kit's MIM generator draws nothing under 2 by 2 um (9.25 fF), so xtrim0 stays at that size and b0 comes out 1.2% heavy (0.012 LSB). Leaving it out would make b0 0.6% light, which is better on paper. We keep it because the drawn n0 will carry more wiring than the estimate, and the resize on the extracted netlist can then grow it.

**Series-node resistors shortened to 100 kohm.** The first cut used 305 um of res_high_po (304 kohm), which puts 5.3 fF on each series node, more than a unit's bottom plate. At 915 MHz a series node has about 350 ohm of reactance, so anything above a few tens of kohm fixes its DC level without loading it. The lower limit comes from the dnl testbench, which reads static steps while the nodes drain through the resistors. At 100 um (100 kohm, 1.8 fF an end) the series nodes still decay with 25 to 40 ns at ss_cold, so the drift is close to a straight line over the 2 ns around a step. Shorter resistors would also shrink xtrim1 and xtrim2, but xtrim0 is already at the minimum.

**Boundary steps read low after the resistor change.** With the drift three times faster, carrying both levels of a step to the middle of all its plate edges put the boundary DNL at ss_cold 0.018 LSB below what the single-bit steps of the same run add up to. At a boundary the unary plate rises about 0.18 ns before the segment's plates fall, and the drift rate changes when the segment's plates move, not the unary one. The post script now carries both levels to the segment's plate edges, and the boundary DNL then agrees with the bit steps within 0.001 LSB. The first cut's deck had the same bias, three times smaller at 304 kohm (0.006 LSB). As a check we ran a scratch copy of the array at ss_cold in which each resistor was replaced by its end capacitance (2.17 fF, from an AC run of the kit's model at that corner) and 1 Tohm, so nothing drifts. It gave a boundary DNL of -0.037 LSB against -0.035 LSB with the resistors, and bit errors within 0.001 LSB of theirs, so the drift leaves less than 0.002 LSB in the reads. The ladder equations give -0.038 LSB at cap high.

**Old and new testbench on one circuit.** We ran both on the first-cut array at ss_cold with the first two mismatch samples of the default seed. The old deck gave 0.2782 and 0.2785 LSB, the new one 0.2786 and 0.2789 LSB when it reads at the middle of the plate edges as the old one did, and 0.2843 and 0.2845 LSB with the reads at the segment's edges.

The other lessons of the first cut still hold in the new testbench. The level before a step is read up to its source edge, because the gate kick reaches rf before the first plate edge. The level after it is read from 0.5 to 0.8 ns past the last plate edge, clear of the settling tail, and the post script stops if that window reaches the next source edge. The codes are ordered so that every measured step starts from code 0 or follows a change of at most 17 codes, and the single large swing (0 to 255) comes before the boundaries.

## Clock path

**Receiver tails with no headroom at ss, -40 C.** Regular-threshold tails on the shared bias node need about 1.74 V of threshold sum, more than the 1.62 V supply, so the branch current collapsed. The tails are now lvt devices on the bias node, with regular-threshold series switches that cut them off the rails in power-down.

**Duty cycle of a single self-biased pair.** Its output edges are asymmetric, which put the duty cycle at the leaves at 45% at ss, -40 C. A mirrored pair with swapped inputs on the same bias node and weak cross-coupled inverters between the two outputs brought it to 50 to 52% at all four corners.

**Receiver power-down leak.** Pulling the second output high in power-down made a path from vdd through pair b, the shared bias node and pair a into the first output's pull-down (79 uA at ff, 1.98 V, 85 C). Both outputs are now pulled low, and the cross-coupled pull-downs are switched off while en is low.

**Divider divided by 3 at ss, -40 C and 1.3 fc.** The latch pass gates with PMOS at L = 0.18 um passed only about 1.2 V, so the latches lost their state. The pass-gate PMOS are at L = 0.15 um (they touch no rail, so they cannot leak to one in power-down), with stronger keepers.

**Divider toggled in reset.** With a NAND reset in both latches of the first stage the forced values disagreed, so one node followed the clock and sclk ran at the carrier rate with en low. The negative check of the div bench (divider held in reset must print a non-zero error) found it. The slave latch now resets through a NOR, so the forced values agree.

**Leaf skew under mismatch.** Leaves of 1 um NMOS spread their falling edges by 9 to 11 ps at ss, -40 C with the kit's mismatch. Leaves of 3/6 um with a rescaled trunk gave 2.8 to 3.3 ps in two samples, for about 1 mW more at typical. The falling edge can still exceed the 3 ps target under mismatch at ss, -40 C.

**Tap crossing moved by strong cross-coupling.** A 1/2 um cross-coupled pair on the divider taps moved their crossings about 30 ps apart at ss, -40 C, so the pair is minimum size.

**Initial conditions inside a subcircuit.** ngspice rejects an expression in `.ic` on a node inside a subcircuit, so rxstart instantiates `rx_core` with its bias node on a top-level net and sets that net.

## Control block

**Outputs undriven after mapping.** Yosys had no pin directions for the kit cells, so `check` reported every output undriven after abc. Reading the Liberty with `read_liberty -lib` before synthesis fixed it.

**Low-power cell picked by abc.** abc mapped to `lpflow_isobufsrc_1`. A dont-use list now keeps the netlist to plain gates and dfrtp flops, which simulate faster at transistor level.

**Converter accepted a stray connection.** A mixed ordered connection passed the Verilog-to-SPICE converter silently. Every connection must now parse in full, or the converter stops with the line.

## Tables

**Inverter delays all NaN.** The delay was taken on the wrong edge at the stage input, which is the inverted stimulus. The falling input is now measured in the first half period.

## Output network

**`pi` undefined in parameters.** ngspice in HSPICE compatibility mode does not know `pi` in `.param` expressions, so the network's Q-of-15 resistors failed to evaluate. The fixture now defines `twopi` itself.
