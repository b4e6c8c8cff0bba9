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

## Control block

**Outputs undriven after mapping.** Yosys had no pin directions for the kit cells, so `check` reported every output undriven after abc. Reading the Liberty with `read_liberty -lib` before synthesis fixed it.

**Low-power cell picked by abc.** abc mapped to `lpflow_isobufsrc_1`. A dont-use list now keeps the netlist to plain gates and dfrtp flops, which simulate faster at transistor level.

**Converter accepted a stray connection.** A mixed ordered connection passed the Verilog-to-SPICE converter silently. Every connection must now parse in full, or the converter stops with the line.

## Tables

**Inverter delays all NaN.** The delay was taken on the wrong edge at the stage input, which is the inverted stimulus. The falling input is now measured in the first half period.

## Output network

**`pi` undefined in parameters.** ngspice in HSPICE compatibility mode does not know `pi` in `.param` expressions, so the network's Q-of-15 resistors failed to evaluate. The fixture now defines `twopi` itself.
