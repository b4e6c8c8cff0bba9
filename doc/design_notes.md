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

## Core layout

`layout/core.py` draws the core from the sizes in `spice/`. The unary units sit in the top and bottom rows of a 3 by 15 array, cell k at column k on top and column 14 - k below, so each pair is point-symmetric about the array centre. The C-2C segment with its trims fills the middle row, its three resistors lie in the band under it, and a ring of dummy units tied to vss surrounds the array. The finals stand in one row under the array, each bottom plate reaching its final through a met2 line in the channel beside its column, a met3 track and a met4 riser. The straps are not of equal length (169 to 392 um from a final to its farthest plate), because the two units of a pair lie up to 13 columns apart and we have not drawn a length-matched route.

**Tracks shorted three pairs of finals.** The first LVS found 43 nets against 46, each extra net holding two finals and two plates. Tracks were packed into lanes by the left edge of each line, while the via pads on a track covered the whole 1.6 um line, so neighbouring tracks in one lane touched. Lanes now reserve the full line width and 1 um between tracks.

**Snake resistors read short.** Magic's extraction takes about 0.565 um off a res_high_po_0p35 snake at each bend, so a seven-segment 305 um resistor came out at 301.61 um, 1.1% short, and LVS failed on the 1% size tolerance. Each segment is now lengthened by its share of the bends (305.04 um as extracted). The odd segment length then put vertices off the 5 nm grid (KLayout x.1b, Magic mcon.2), so every coordinate is now snapped to the grid.

**Via enclosures in the finals.** The first DRC run had 345 m2.4 and 3,300 m3.4_a errors in KLayout. The source bar ended at the guard ring's edge, leaving 0.01 um of met2 around the ring's via1, and the 2.2 um PMOS source bar was taller than the 1.6 um met3 strap over it, so the outer via2 rows had no met3. The bar now runs 0.2 um past the ring and the straps follow the bar's height.

**Top plates counted twice.** Magic takes met4 over a capm as overlap with the met3 bottom plate (84 aF/um2), although the capm itself sits between them at the top plate's potential. With the generator's full met4 sheet this put 12 to 13 fF between rf and each unary cell's bottom plate, about 6 fF a unit on top of the model's 125 fF, and raised the top-plate capacitance from 4.00 pF (schematic) to 4.25 pF at tt. The unit's top plate is now contacted by a met4 cross of two 2 um bars, which brought the coupling to 9 to 10 fF a cell and the top plate to 4.19 pF. Most of what is left should be the same count under the cross, so the extraction probably overstates the top plate by up to 0.15 pF. We have not checked this against a field solver or silicon.

**Dummy ring cut open.** Trimming the via3 array to the cross also removed the vias of the dummy units' bottom-plate contact, so one ring unit's bottom plate, with the resistors' vss ends, became a net of its own (LVS: a net with one bottom plate and three resistor ends). Only the vias over the capm are trimmed now.

**Extraction does not merge fingers.** Magic writes one device a finger, so the 20 finals came out as 1,440 MOSFETs (480 nfet_01v8, 960 pfet_01v8) against 50 in the schematic. `layout/merge_fingers.py` joins fingers with the same gate, body, model, length, finger width and pair of source and drain nets into one device with nf fingers and summed junction areas, which gives back exactly the 50 devices. Both configurations simulate that netlist (`extracted`), and `signoff run` checks that it matches the schematic. On one ampm run at tt (two runs side by side on a shared machine) ngspice took 1,023 s with the unmerged netlist, against 224 s merged and 210 s for the schematic, and the merged netlist moved spread_deg by 0.04 degree (5.07 against 5.04).

**Strap resistance.** The extraction holds capacitance only, so no bench sees the straps' resistance. From typical sheet resistances (met2 0.125, met3 and met4 0.047 ohm a square) the first drawing's 1.6 um lines, 2 um tracks and 1 um risers put 7 to 12 ohm between a final and its farthest plate, half again the final's own 17 ohm. Lines of 3 um, tracks of 4 um and risers of 2.5 um bring that to 3.7 to 6.5 ohm. The wider channels cost the series nodes 0.6 fF (n0) and 1.5 fF (n1, n2) to vss, through the longer bridges across them, and grew the core from 376 by 156 um to 406 by 178 um.

**Output power at the slow corner.** A scratch copy of the ampm bench with the plates saved, at ss_cold on the first-cut cells, gave 10.27 dBm at code 255 on the schematic and 10.00 dBm on the extracted core, with spread_deg 8.64 and 9.09. The extracted plates rise about 20 ps later (6.6 degrees), because each unary plate now carries 165 to 235 fF of wiring. About 58 fF of it couples to vddpa and 45 to 69 fF to vss, which we take to be mostly the finals' own finger-to-finger coupling (not checked apart). Retuning Ls to 7.19 nH for the extracted 4.21 pF gave back 0.18 dB (10.18 dBm, spread 8.86 degrees). The straps' resistance, about 4 to 6 ohm a cell, is not in these runs.

**Resistor end on a series node.** With each snake centred under its node, a met1 run of about 22 um joined the resistor end to the node's via stack, and n0 carried 8.0 fF to vss. Each snake now ends under its node's last series unit, which took n0 to 6.5 fF and n1 and n2 from 12.8 and 13.0 to 11.3 and 11.5 fF (before the wider lines above).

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
