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

`layout/core.py` draws the core from the sizes in `spice/`. The unary units sit in the top and bottom rows of a 3 by 15 array, cell k at column k on top and column 14 - k below, so each pair is point-symmetric about the array centre. The C-2C segment with its trims fills the middle row, its three resistors lie in the band under it, and a ring of dummy units tied to vss surrounds the array. The finals stand in one row under the array. Each bottom plate comes down a met2 line in the channel beside its column to a met3 track in a lane under the array, and each final climbs to its track on a met4 riser. Every path from a final to one of its plates has the same length, 309.5 um to a unary plate and 220.1 um to a segment plate, and `make layout` prints them. The core measures 394.3 by 190.2 um.

A unary cell's track joins the lines of its two units, and the riser lands on it through a met5 bridge at the tap. The tap is the point where both lines are equally far from the final once we count the B unit's shorter climb (two rows, 42.7 um), so it sits 21.35 um from the array centre on the A unit's side for every cell. The finals are assigned to the cells so that the longest path is as short as we could make it (the outer pairs take the central finals), and every shorter path is padded to that length. A hairpin in the riser, up past its lane and back down, pads both paths of a cell and needs no lane of its own. Where one path alone is short, its track runs on past the line, steps into the lane above and comes back (a U-turn). Only the two central pairs (p6 and p7) need a U-turn, because their lines are closer together than the 42.7 um to be made up.

Every bench simulates Magic's C-only extraction of this drawing, with each final's fingers merged back into one device (the core cell of `signoff/sarcap.toml`), and the schematic's array holds no estimated loads. `signoff/core.toml` judges the core alone: DRC in both decks, LVS, the merged netlist against the schematic, and the top-plate capacitance. Its planted fault leaves the met4 bridge into one unary unit's top plate out, and LVS catches it.

**Tracks shorted three pairs of finals.** The first LVS found 43 nets against 46, each extra net holding two finals and two plates. Tracks were packed into lanes by the left edge of each line, while the via pads on a track covered the whole 1.6 um line, so neighbouring tracks in one lane touched. Lanes now reserve the full line width and 1 um between tracks.

**Snake resistors read short.** Magic's extraction gives a res_high_po_0p35 snake less length than its segments add up to, and LVS allows 1%. On the first cut's seven-segment 305 um resistor the loss was 3.39 um, which we first took as 0.565 um a bend. The 100 um resistors are two segments, so that rule lengthened them by only 0.57 um, they extracted at 96.53 um, and LVS failed. Snakes of two to seven segments, generated and extracted alone in Magic, lose 4.16 - 0.13 (n - 1) um for n segments, almost independent of the bends. The script now adds that loss to the segments (two of 52.02 um, 100.01 um as extracted). Segment lengths are kept on a 10 nm step, and every coordinate is snapped to the 5 nm grid, because an odd length once put vertices off it (KLayout x.1b, Magic mcon.2).

**Stale netlist after a failed extraction.** When the resistors failed LVS, `make extracted` stopped but left the merged netlist of the previous run in build/extracted, and `signoff run` simulated that, with the old 240 um PMOS. The rule now deletes both netlists before it extracts, and make deletes a target whose recipe failed. With the netlist missing, `signoff run` of the core configuration fails on pex and on the cap row.

**Via enclosures in the finals.** The first DRC run had 345 m2.4 and 3,300 m3.4_a errors in KLayout. The source bar ended at the guard ring's edge, leaving 0.01 um of met2 around the ring's via1, and the 2.2 um PMOS source bar was taller than the 1.6 um met3 strap over it, so the outer via2 rows had no met3. The bar now runs 0.2 um past the ring and the straps follow the bar's height.

**Top plates counted twice.** Magic takes met4 over a capm as overlap with the met3 bottom plate (84 aF/um2), although the capm itself sits between them at the top plate's potential. With the generator's full met4 sheet this put 12 to 13 fF between rf and each unary cell's bottom plate, about 6 fF a unit on top of the model's 125 fF, and raised the top-plate capacitance from 4.00 pF (schematic) to 4.25 pF at tt. The unit's top plate is now contacted by a met4 cross of two 2 um bars, which brought the coupling to 9 to 10 fF a cell and the top plate to 4.19 pF. Most of what is left should be the same count under the cross, so the extraction probably overstates the top plate by up to 0.15 pF. We have not checked this against a field solver or silicon.

**Dummy ring cut open.** Trimming the via3 array to the cross also removed the vias of the dummy units' bottom-plate contact, so one ring unit's bottom plate, with the resistors' vss ends, became a net of its own (LVS: a net with one bottom plate and three resistor ends). Only the vias over the capm are trimmed now.

**Extraction does not merge fingers.** Magic writes one device a finger, so the 20 finals came out as 1,440 MOSFETs (480 nfet_01v8, 960 pfet_01v8) against 50 in the schematic. `layout/merge_fingers.py` joins fingers with the same gate, body, model, length, finger width and pair of source and drain nets into one device with nf fingers and summed junction areas, which gives back exactly the 50 devices. Once the core is in sign-off, both configurations simulate that netlist (`extracted`), and `signoff run` checks that it matches the schematic. On one ampm run at tt (two runs side by side on a shared machine) ngspice took 1,023 s with the unmerged netlist, against 224 s merged and 210 s for the schematic, and the merged netlist moved spread_deg by 0.04 degree (5.07 against 5.04).

**Strap resistance.** The extraction holds capacitance only, so no bench sees the straps' resistance. From typical sheet resistances (met2 0.125, met3 and met4 0.047 ohm a square) the first drawing's 1.6 um lines, 2 um tracks and 1 um risers put 7 to 12 ohm between a final and its farthest plate, half again the final's own 17 ohm. Lines of 3 um, tracks of 4 um and risers of 2.5 um bring that to 3.7 to 6.5 ohm. With the equal-length straps (met5 bridges at 0.0285 ohm a square) a unary path has 6.5 to 8.3 ohm to its A unit and 5.2 to 7.0 ohm to its B unit, and a segment path 4.4 to 5.5 ohm (as `make layout` prints them for the drawing with full finals on b0 to b2). The A path carries 42.7 um more of the met2 line, so equal lengths do not give equal resistance, and we have not matched the resistance. The wider channels cost the series nodes 0.6 fF (n0) and 1.5 fF (n1, n2) to vss, through the longer bridges across them, and grew the core from 376 by 156 um to 406 by 178 um.

**Output power at the slow corner.** A scratch copy of the ampm bench with the plates saved, at ss_cold on the first-cut cells, gave 10.27 dBm at code 255 on the schematic and 10.00 dBm on the extracted core, with spread_deg 8.64 and 9.09. The extracted plates rise about 20 ps later (6.6 degrees), because each unary plate now carries 165 to 235 fF of wiring. About 58 fF of it couples to vddpa and 45 to 69 fF to vss, which we take to be mostly the finals' own finger-to-finger coupling (not checked apart). Retuning Ls to 7.19 nH for the extracted 4.21 pF gave back 0.18 dB (10.18 dBm, spread 8.86 degrees). The straps' resistance, about 4 to 6 ohm a cell, is not in these runs.

**Resistor end on a series node.** With each snake centred under its node, a met1 run of about 22 um joined the resistor end to the node's via stack, and n0 carried 8.0 fF to vss. Each snake now ends under its node's last series unit, which took n0 to 6.5 fF and n1 and n2 from 12.8 and 13.0 to 11.3 and 11.5 fF (before the wider lines above).

**A U-turn for every short path.** The first equal-length routing fed each unary track straight from its riser and padded every short path with a U-turn into the lane above its track. Most cells needed one on both paths, each U-turn needed room in the lane above, and the lanes grew from 16 to 33 (a core 254 um tall). A met5 bridge from the riser to the balanced tap, with a hairpin in the riser for what both paths lack, left U-turns on two cells and 17 lanes.

**Risers under the taps.** Every tap on one side of the centre lies at the same x, so a riser or its hairpin leg under that column would short to the met4 pad of another lane's tap. While the two central cells had their taps on their own lines there were four tap columns, and no arrangement of the finals that we tried kept every riser clear of them. Those two cells now tap at 21.35 um like the rest (their U-turn makes up the difference either way), and the assignment of finals counts a clash as a cost and may shift the row by up to 8 um.

**Narrow U-turn step.** The 2 um met3 step between a track and the lane above gave four met3.3c errors in Magic (metal within 0.4 um of wide metal), at the U-turns of p6 and p7. The step is now 4 um wide, like the tracks.

**Tracks coupling across a narrow lane gap.** With 0.5 um between lanes, neighbouring tracks coupled up to 29 fF (p0 and p14) and the unary plates carried 128 to 224 fF. A 1 um gap brought that to 130 to 214 fF for 8 um more height, and 1.5 um gained little more (129 to 206 fF) for another 8 um.

**Supply straps.** vddpa and vss run along the row of finals on met5, 15.7 and 9.2 um wide and 394 um long, with vss also up both ends of the row to the dummy ring. At code 255 the vddpa supply carries 19.6 mA on average, 40.4 mA rms and 171 mA at its peak at ff_hot (tx bench of the sign-off run, over the last 16 periods), and 13.7 mA, 23.3 mA and 75 mA at ss_hot. The kit's technology LEF allows met5 10.17 mA/um average and 22.34 mA/um rms at 90 C, so the vddpa strap could carry 160 mA average and 350 mA rms, about eight times what it sees. The strap's 0.72 ohm from end to end drops about 7 mV on the average current and about 60 mV at the peak at the far end when it is fed from one end, so the supply should reach it from above along its length. The vss strap returns the same current and allows 94 mA average.

### Extracted core

The top-plate capacitance comes from the cap bench of `signoff run signoff/core.toml` on the drawing that was signed off (see the README), and the rest is read from its merged netlist.

| Corner | Top-plate capacitance (pF) |
|---|---|
| tt | 4.196 |
| ss_cold | 4.742 |
| ss_hot | 4.741 |
| ff_hot | 3.679 |

| Net | To vss (fF) | All wiring (fF) |
|---|---|---|
| n0 | 7.21 | 29.3 |
| n1 | 12.95 | 45.5 |
| n2 | 13.10 | 46.4 |
| rf | 48.0 | 214.7 |
| unary plates p0 to p14 | | 135 to 220 (mean 185) |
| b0 to b2 plates (full finals) | | 106, 114, 121 |
| b3 and dummy plates (half finals) | | 86, 76 |

Most of a series node's wiring is its coupling to the next node up and to its own bit plate, which is mostly Magic's count of the met4 cross over each capm (see above), 5 to 6 fF a unit. The resistor model adds 1.77 fF on each node end. About half of a unary plate's wiring is the final's own metal (31 fF to vddpa, 5 fF to the gate and much of the 40 fF to vss). The series inductor in `benches/network.spice` is retuned from 7.56 nH (4.0 pF, the schematic) to 7.21 nH, which resonates the extracted 4.20 pF at tt. On the first extraction this gave pout_dbm at ss_hot and 1.62 V 10.62 dBm against 10.46 dBm with 7.56 nH (scratch ampm runs at commit 972f556).

The trims below were sized on the drawing before the b0 to b2 finals grew to full size. That change moved only the driven plates, and the series nodes kept 7.21, 12.95 and 13.10 fF to vss.

With these parasitics the first trims (2.0, 2.2 and 2.45 um, sized on the schematic's estimated loads) leave the segment light. `netlist_segment` reads only the capacitance to vss, and from it `size_trims` picks larger xtrim1 and xtrim2 (the drawn trims' estimated bottom plates were taken off the nodes first, since the sizing puts them back). Counting also the coupling to the other plates as load, and the own-plate coupling as part of every unit, gives a boundary DNL of +0.17 to +0.29 LSB with the drawn trims and asks for larger trims still. Both variants were later drawn and simulated on the drawing with equal straps (below).

| Capacitor corner | Bits b0 to b3 (LSB), first trims | Boundary DNL (LSB) | size_trims, capacitance to vss only (um) | size_trims, every coupling counted (um) |
|---|---|---|---|---|
| nominal | 0.969, 1.937, 3.935, 8 | +0.160 | 2.00, 2.95, 3.35 | 2.00, 3.26, 3.75 |
| high | 0.980, 1.954, 3.953, 8 | +0.114 | 2.00, 2.76, 3.12 | 2.00, 3.05, 3.50 |
| low | 0.956, 1.917, 3.914, 8 | +0.214 | 2.15, 3.19, 3.62 | 2.16, 3.52, 4.04 |

**Trims from the ladder equations made the simulated DNL worse.** The equal-strap routing left the series nodes as they were, so the ladder figures above still held. We drew each variant's nominal sizes and ran the dnl testbench at tt on the extracted core (`signoff sim signoff/sarcap.toml dnl --corner tt --samples 0`, scratch runs on the layout of commit 73c156e with only the trims changed). Our reading of the second variant adds the own-plate coupling to the unit, the coupling to the next node to the series capacitor and every other coupling to the node's load. It gives 2.15, 3.32 and 3.79 um, a little above the sizes in the table, which we could not reproduce exactly.

| Trims (um) | From | Ladder boundary DNL, nominal (LSB) | dnl_max_lsb | Boundary DNL in the run (LSB) | bit_error_lsb |
|---|---|---|---|---|---|
| 2.00, 2.20, 2.45 | estimated parasitics | +0.160 | 0.164 | -0.039 to +0.164 | 0.064 |
| 2.00, 2.95, 3.35 | size_trims, capacitance to vss only | 0.000 | 0.228 | -0.228 to -0.026 | 0.072 |
| 2.15, 3.32, 3.79 | size_trims, every coupling counted | -0.092 | 0.332 | -0.332 to -0.130 | 0.078 |
| 2.00, 2.95, 2.88 | xtrim2 from the runs above | +0.080 | 0.137 | -0.137 to +0.065 | 0.064 |
| 2.00, 2.95, 2.68 | xtrim2 from the runs above (drawn) | +0.110 | 0.101 | -0.101 to +0.101 | 0.060 |

Two things that the equations leave out set the simulated boundaries. xb3 couples 6.0 fF to rf against 4.9 fF for each unary unit, so b3 reads 0.06 to 0.07 LSB heavy in every run (code 0 to 8). The unary cells also differ in their own coupling to rf (7.9 fF for p14, 11.0 fF for p10 and p11, 9.5 to 10.3 fF for the rest, the same in the unequal drawing), which spreads the 15 boundaries over about 0.2 LSB whatever the trims. The boundaries come in pairs that follow that coupling, p14's boundary (239 to 240) lowest and p10's and p11's highest. With the sizes from capacitance to vss, codes 1, 2 and 4 step within 0.012 LSB of their ideal, so we kept xtrim0 and xtrim1 from them and took xtrim2 down to 2.68 um, which centres the boundaries at tt. The spread between the unary cells comes from the array's top-plate wiring, which this pass did not change.

With those trims, `PYTHONPATH=python python3 -m sarcap.ladder build/extracted/core_merged.spice` on the extraction of commit 0e96886 gives these netlist figures:

| Capacitor corner | Bits b0 to b3 (LSB) | Full scale + 1 LSB (unary cells) | Boundary DNL (LSB) |
|---|---|---|---|
| nominal | 0.985, 1.968, 3.937, 8 | 0.9922 | +0.110 |
| high | 0.996, 1.986, 3.955, 8 | 0.9959 | +0.063 |
| low | 0.972, 1.948, 3.916, 8 | 0.9880 | +0.165 |

**Shorter straps cost the common centroid.** We drew a variant of the floorplan in which both units of a unary cell stand in one column, on the top and bottom rows, with the columns taken from the centre outwards in code order. The pair shares one met2 line in the channel beside its column, and the feed from the final joins that line halfway between the two units, so both units see the same length. It passed DRC and LVS. The table sets it against the point-symmetric drawing with equal straps (layout of commit 73c156e with the trims of commit 0e96886, wiring read from the merged netlist of `make extracted`, top plate from the cap bench of `signoff run signoff/core.toml --out build/h5_core`, SIGNOFF PASS). The point-symmetric drawing with unequal straps had 162 to 389 um from a final to its farthest plate, 135 to 206 fF on a unary plate (mean 180 fF) and 65 to 122 fF on an LSB plate (mean 90 fF), in a core of 377.0 by 178.2 um.

| Figure | Point-symmetric pairs, equal straps | Pairs in one column |
|---|---|---|
| Final to a unary plate (um) | 309.5 for every plate | 94 to 136 |
| Final to a segment plate (um) | 220.1 for every plate | |
| Wiring on a unary plate (fF) | 135 to 220 (mean 185) | 89 to 107 |
| Wiring on an LSB plate (fF) | 76 to 121 (full finals on b0 to b2) | 57 to 70 |
| n0, n1, n2 to vss (fF) | 7.2, 13.0, 13.1 | 6.4, 11.4, 11.4 |
| n1, n2 to unary plates (fF) | 4.1, 4.2 | 8.2, 8.2 |
| Top plate at tt, cap bench (pF) | 4.196 | 4.189 |
| Core (um) | 394.3 by 190.2 | 377.0 by 119.7 |

The series nodes are where they were. With the old trims the new routing gave n0, n1 and n2 exactly the 7.21, 12.91 and 12.96 fF to vss of the unequal drawing, and the larger xtrim1 of commit 0e96886 adds its bottom plate to n2. The wiring still differs from plate to plate, although every path has the same length. A cell's track spans at least the distance between its two lines (12 um for p7, 269 um for p14), so the outer cells' tracks are crossed by more lines, and p0, p13 and p14 couple about 103 fF to other plates against 25 fF for p8. The inner cells' padding sits in riser hairpins away from the other wires. Equal wiring would need every cell to carry the same metal, which the point-symmetric pairs with one final a cell do not allow.

Most of what is left on a unary plate in the variant is the final's own (31 fF to vddpa, 5 fF to the gate and much of the 40 fF to vss) and Magic's count of about 9 fF to rf, so no floorplan takes it far below 90 fF. The variant gives up the common centroid of the unary cells, since each cell's centroid sits on its own column. The centre-out order only keeps a linear gradient across the array from building up (at most 7 column steps against 28 in plain order). We keep the point-symmetric floorplan. Two half-size finals for each cell, one beside each unit, would keep the centroid and shorten every strap, but they change the schematic.

### Benches on the extracted core with equal straps

These runs simulate the merged extraction of commit 0e96886 (half finals on every LSB plate, series inductor still 7.56 nH) through `signoff sim` outside sign-off. The dnl figures come from `--corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/h5_dnl`, the mismatch row from `--corner ss_cold --samples 10 --out build/h5_dnl_mc`, and the schematic column from the tables of the C-2C section below.

| Corner | dnl_max_lsb | bit_error_lsb | Schematic dnl_max_lsb / bit_error_lsb |
|---|---|---|---|
| tt | 0.101 | 0.060 | 0.013 / 0.012 |
| ss_cold | 0.118 | 0.052 | 0.035 / 0.017 |
| ff_hot | 0.149 | 0.072 | 0.022 / 0.011 |
| ss_cold, 10 mismatch samples | 0.109 to 0.131 | 0.045 to 0.057 | 0.038 to 0.061 / 0.015 to 0.017 |

The boundary DNL is set by the unary cells' different coupling to rf (see the trims above), not by the straps. A scratch copy with the unequal straps of commit 972f556 and the same trims gave the same tt figures within 0.0001 LSB. At ff_hot the boundaries run from -0.083 to +0.149 LSB, about 0.04 LSB higher than at tt, and the largest is again p10's and p11's pair. We looked at rf and five plates over the last 24 ns of that run, and every level is flat before the next source edge.

The ampm runs are `--corner tt,ss_hot -j 2 --out build/h5_ampm`. The schematic column is the results table of the unit-cell section (commit 799f06c).

| Corner | spread_deg | pout_dbm | duty_error_pct | duty16_pct | lsb_skew_ps | Schematic spread_deg / pout_dbm / lsb_skew_ps |
|---|---|---|---|---|---|---|
| tt | 0.59 | 11.78 | 0.14 | 50.19 | 9.5 | 0.70 / 11.91 / 8.5 |
| tt at 1.62 V | 1.25 | 10.80 | 0.26 | 49.65 | 12.1 | 0.50 / 10.93 / |
| ss_hot (1.62 V) | 2.94 | 10.46 | 0.63 | 49.17 | 16.3 | 1.37 / 10.63 / 15.0 |

**Equal straps cost AM-PM in the extraction.** A scratch copy with the unequal straps of commit 972f556 and the same trims gave spread_deg 0.37 at tt (0.99 at 1.62 V) and 2.70 at ss_hot, with pout_dbm 11.79, 10.80 and 10.46 and lsb_skew_ps 8.7, 11.1 and 15.2. The equal straps therefore cost 0.23 to 0.26 degree of spread and about 1 ps of b0 skew, with no change in power. The extraction holds no resistance, so the benches see only what the straps moved in capacitance, and the new routing put more of it on the first cells of the code (p0 from 185 to 212 fF, p1 from 181 to 204 fF) and on the b0 plate (p15 from 76 to 92 fF). The first cells set the phase at low codes, and we think their extra load is what widens the spread, but we have not checked that apart. The straps' resistance, which the equal lengths were drawn for, is not in any of these runs. Against the schematic the extracted core about doubles the spread at ss_hot, because the trunk loads were sized without this wiring.

### LSB finals

At code 255 the b0 to b2 plates crossed mid-swing later than a unary plate although their gates switched within 0.5 ps of it. A scratch copy of the ampm bench that holds code 255 from the start and saves the final gates, the five LSB plates and rf showed why. The series nodes follow their plates less than rf does, because the termination unit holds n0 towards vss, so a half final on b0 moves more charge for its width than a unary final. The same plates overshoot both rails (b0 from -0.04 to 1.70 V at ss_hot on a 1.62 V supply), kicked by their series node. The gate-only copy beside each half final already loads the pre-driver like a full final, so a full final on b0 to b2 costs no gate charge. b3 sits on rf like a unary unit and keeps its half final.

| Rising-edge lag against p0 at code 255 (ps) | b0 | b1 | b2 | b3 |
|---|---|---|---|---|
| Half finals, tt | 8.5 | 5.3 | 4.3 | 0.9 |
| Full finals on b0 to b2, tt | 3.4 | 1.8 | 1.7 | 1.1 |
| Half finals, ss_hot | 15.6 | 9.9 | 7.3 | 1.1 |
| Full finals on b0 to b2, ss_hot | 8.8 | 6.1 | 5.2 | 1.0 |

These are scratch runs on the extraction of commit 972f556, each plate read at the middle of its own swing. In the sign-off run the worst of b0 and b3 (lsb_skew_ps) is 4.1 ps at tt, 11.1 ps at ss_cold, 9.8 ps at ss_hot and 1.4 ps at ff_hot, still above the 3 ps of design review case 2 at three corners. b0 weighs 1/256 of full scale, so 11 ps (3.7 degrees) turns its phasor by less than 0.02 degree at the output.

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

The other lessons of the first cut still hold in the clocked testbench (section Retime bank and cell latch). The level before a step is read up to the clock's source edge, because the gate kick reaches rf before the first plate edge, and the post script stops if the read after it reaches the clock's fall or a plate's fall reaches the next read.

## Unit cell, finals and trunk loads

The second pass sized these blocks for three things at once: a bottom-plate duty cycle of 50% at full code, a load phase that does not move with the code, and efficiency.

### Finals

The vdd rail drew more than half of the first cut's power (34.9 of 61.8 mW at tt), mostly to charge the pre-drivers and the finals' gates, and the final PMOS is about three quarters of that gate capacitance. We halved it to 120 um (L = 0.18 um), which puts its on-resistance at about twice the NMOS's at tt, and scaled the pre-drivers with it. The trade below comes from a scratch bench with the receiver, tree, cells, core and network at codes 16, 143 and 255. Efficiency there is the load power over the vdd and vddpa power at code 255, without the divider and control block. These runs had no trunk loads and an 8 um NAND PMOS in the three new rows, and the phase column is the uncompensated change from code 16 to 255.

| Final NMOS/PMOS (um) | Last pre-driver (um) | Efficiency, tt | Efficiency, ff_hot | pout, ss_cold (1.62 V) | Plate duty, ss_cold | Phase change, ss_cold |
|---|---|---|---|---|---|---|
| 48/240 (first cut) | 16/48 | 24.8% | 22.7% | 10.22 dBm | 62.0% | 8.4 deg |
| 48/160 | 14/40 | 29.0% | 26.4% | 10.80 dBm | 49.9% | 10.0 deg |
| 48/120 (chosen) | 12/34 | 31.2% | 28.7% | 10.67 dBm | 47.7% | 11.6 deg |
| 40/100 | 10/28 | 33.7% | 31.1% | 10.59 dBm | 50.2% | 13.7 deg |

We took 48/120. The 40/100 sizing misses the 10.6 dBm we want at ss_cold before the drawn core takes its share, and 48/160 gives up 2 to 2.5 points of efficiency for 0.13 dB. The larger phase change of the smaller finals is cancelled in the clock path.

### Duty cycle

Four stages set each plate edge. A rising plate follows the NAND's NMOS stack, p1, n2 and the final's PMOS. A falling plate follows the NAND's clock PMOS, n1, p2 and the final's NMOS. Each path therefore holds two PMOS stages, and we sized them so that a slow PMOS corner delays both plate edges by about the same time. The NMOS sizes then set the centre, and n1 is the one we trimmed. The receiver, the tree and the trunk loads are part of the same path, so every figure below was taken at the plate with the loads switched on.

### Trunk loads

Each thermometer line closes a transmission gate onto a 2.6 um square MIM on x3, the node that drives the leaves. b3 and b2 switch 1.4 and 1.0 um squares. As cells turn on, x3 carries more load and the shared edge comes later, which cancels the finals' edge that runs late while few cells switch. At tt a 2 um square gave a flat phase from code 16 to 255 (0.07 degrees in a scratch run). We then took 2.6 um, so that the phase error left at ss_cold and at ff_hot is about equal and opposite. The loads cost about 1 mW at tt.

The b3 and b2 MIMs are smaller than a half and a quarter of the unary one, because the gate's own capacitance does not shrink with the MIM. With 1.84 and 1.3 um squares the phase moved by 0.18 degrees from code 128 to 143 at tt, against 0.05 degrees for one more unary cell (code 128 to 144, scratch run). With 1.4 and 1.0 um squares it moves by 0.07 degrees. The larger loads had hidden part of the slope at ss_cold (spread 1.84 against 2.01 degrees now), but they overshot at the other corners.

### Results

From ampm runs of the schematic at commit 799f06c. pout_dbm is the load power at code 255. The slow corners already sit at 1.62 V.

| Corner | spread_deg | pout_dbm | pout_dbm at 1.62 V | duty_error_pct | duty16_pct | lsb_skew_ps |
|---|---|---|---|---|---|---|
| tt | 0.70 | 11.91 | 10.93 | 0.26 | 50.31 | 8.5 |
| ss_cold | 2.01 | 10.70 | 10.70 | 0.60 | 49.83 | 15.4 |
| ss_hot | 1.37 | 10.63 | 10.63 | 0.51 | 49.32 | 15.0 |
| ff_hot | 1.54 | 12.68 | 10.85 | 0.09 | 50.31 | 5.5 |

The loads track the supply as well. spread_deg at 1.62 and 1.98 V is 0.50 and 0.78 at tt, 2.01 and 0.17 at ss_cold, 1.37 and 0.14 at ss_hot, and 1.65 and 1.54 at ff_hot. The phase still rises with the code at the slow corners and falls at ff_hot, so the loads scale between corners a little less than the finals' edge does.

The whole circuit in the tx bench gave the figures below. The ff_hot run is from commit d3fda4a, whose b3 and b2 loads were the larger ones. At the slow corners, whose supply is already 1.62 V, we read the first run with benches/tx_post.py and stopped its repeat.

| Corner | Commit | efficiency_pct | pout_dbm | supply_mw | wakeup_ns | pout_dbm at 1.62 V |
|---|---|---|---|---|---|---|
| tt | 799f06c | 30.09 | 11.91 | 51.5 | 86.3 | 10.93 |
| ss_cold | 799f06c | 31.23 | 10.70 | 37.6 | 90.7 | 10.70 |
| ss_hot | 799f06c | 29.25 | 10.63 | 39.6 | 89.6 | 10.63 |
| ff_hot | d3fda4a | 27.63 | 12.68 | 67.1 | 85.2 | 10.85 |

The b0 plate lags the unary plate by far more than the 3 ps we aimed for (lsb_skew_ps). Its Cu/2 sits on n0, which follows the top plate less than rf does, so the half final moves more than half a unary cell's charge, and the narrower PMOS made that worse. b0 weighs 1/256 of full scale, so this barely moves the phase. Full finals on b0 to b2 later took the lag at tt from 8.5 to 3.4 ps (see LSB finals in the core layout section).

### Failures met

**Plate duty of 62% at ss cold.** The NAND's single 3 um PMOS was far slower than its stack (gated_n high for 41% of the period), and p2 at three times n2 was slow at ss cold (g high for 38%). Both set the falling plate edge, so nothing cancelled them. Pairing the PMOS stages as above fixed it.

**Trunk loads on x2 overcompensated.** The first loads went on x2, which drives only the x3 gate and the taps. A 2 um square MIM behind its gate turned a phase change of +6.5 degrees at tt into -16 degrees, and larger loads pulled the leaf duty down to 35%. By our estimate the gate's own capacitance alone came close to the load needed there. On x3 the loads are larger than the gate's capacitance, and the MIM sets them.

**Duty spread between the slow corners.** After the first balance the plates ran at 50.4% at ss_cold and 47.0% at ss_hot, beyond the 1-point window. The receiver runs 0.9 points lower at ss hot, the tree's PMOS stages added 1.9 points at ss cold, and the NAND's stacked NMOS slows more at 85 C than its PMOS does. A NAND of twice the size, wider PMOS in x3 and the leaves (80 and 8 um), and a narrower n1 brought the spread down to about 1.1 points.

**Trunk loads move the duty.** The loads delay the rising edge of x3 (PMOS) more than its falling edge, which raised the full-code plate duty at ss_cold by 0.36 points when we took them from 2 to 2.4 um squares. We centred the duty with the loads on, by trimming n2.

## Retime bank and cell latch

The control block changes u and b on sclk, and the lines settle anywhere within half an sclk period, so a bit that changes while its leaf clock is high starts a plate pulse late or cuts one short. We retime every line twice. A bank of 19 flops in `pa` takes each line on the rising edge of x3, the trunk node that drives the leaves, and the trunk loads and the cells take the retimed lines (ru0 to ru14, rb0 to rb3). Each cell then passes its bit through a latch while its leaf clock is low and holds it on the NAND's gates while the clock is high. The bank adds 251 MOSFETs and the latches 40, 291 in all on a `pa` of 362.

### Bank

Each flop has 13 devices. The master is a transmission gate open while x3 is low, an inverter and a clocked keeper that closes the loop only while the gate is shut, so its node m is static. The slave is a transmission gate open while x3 is high and an output inverter, and its node s is dynamic while x3 is low and refreshed every carrier period. The bank shares one inverter for x3's complement (ckb) and one for en's (clr).

| Device | Size (W/L, um) | Why |
|---|---|---|
| Master gate | NMOS 0.42/0.15 on ckb, PMOS 1.26/0.18 on x3 | At ss_cold the PMOS has only 0.6 V of overdrive to raise m |
| Master inverter | 0.84/0.15 and 0.84/0.18 | Equal widths put the trip point low, on the weak side of the gate |
| Keeper | Clocked inverter, NMOS 0.42/0.15 on x3 and mb, PMOS 0.84/0.18 on ckb and mb | Off while the gate is open, so nothing is ratioed; a weak keeper that is always on (0.42/2 um) left a half-taken bit unresolved at ff_hot (a 27% pulse) |
| Clear | NMOS 0.42/0.15 on m, gate on clr | |
| Slave gate | NMOS 0.84/0.15 on x3, PMOS 1.68/0.18 on ckb | At 0.42/0.84 um, q moved up to 200 ps into x3's high phase after a half-taken bit, and the cells' latches closed on a half level (below) |
| Output inverter | 2/0.15 and 4/0.18 | About 25 fF of line, trunk load and cell latch; at 1/2 um q rose in 280 ps at ss_cold, which left the latch too little of the phase |
| ckb inverter | 4/0.15 and 12/0.18 | The master's NMOS conducts until ckb falls, so ckb falls fast |
| clr inverter | 0.42/0.15 and 0.84/0.18 | |

The ckb inverter sets how long after x3 rises a data edge can still reach m. With a 2/4 um inverter, bits landing 60 to 80 ps after x3 rose were half taken at ss_cold and left plate pulses of 55 to 90% of a half period, and with 4/4 um (and x3's PMOS at 88 um) bits landing about 40 ps after it left pulses down to 34% (scratch retime runs). The runs with 4/12 um had none.

A value caught halfway as x3 rises is resolved by the master's inverter and keeper while x3 is high. At ss_cold this is slow, because the thresholds there (0.73 V and -1.01 V) add up to more than the 1.62 V supply, so both devices of each inverter are barely on near its trip point. The retime runs below show what is left of it.

In power-down the receiver's output is low, so x1 is high, x2 low and x3 high. The master is then closed and the slave open, and clr pulls m low, so every q is at vss and no cell sees a stale code when the clock starts again. A scratch deck of `pa` with en held low for 5 ns, the LO running and every data line high through a kit buffer checked 121 nodes of the trunk, bank, latches and leaves at tt, ss_cold and ff_hot (circuit of commit da9f3ab, which differs from the built one only in x3's PMOS). Every q sat within 1.2 uV of vss, x3 at vdd, and no node between 10% and 90% of vdd.

The bank and the latches put about 56 um of gate on x3, which slows its rising edge more than its falling one at the slow corners. With x3's PMOS at 80 um, as before, the plate duty at code 255 rose to 51.2 to 51.4% at ss_cold. We widened it and ran ampm again (scratch runs):

| x3's PMOS | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 80 um | 50.3 to 50.4% | 51.2 to 51.4% | | 49.9 to 50.0% |
| 88 um | 49.2 to 49.4% | 49.3 to 49.6% | 48.1 to 48.4% | 49.2 to 49.3% |
| 84 um | 49.7 to 49.9% | 50.2 to 50.5% | 48.9 to 49.1% | |
| 82 um (built) | 50.0 to 50.1% | 50.7 to 50.9% | 49.3 to 49.5% | 49.7 to 49.8% |

The spread between ss_cold and ss_hot is about 1.5 points, so 82 um leaves the least error at the two.

### Cell latch

The latch is one transmission gate from the retimed line to the NAND's data input (dl), NMOS 1/0.15 with its gate on x3 and PMOS 2.5/0.18 with its gate on the leaf clock. Above vdd less the NMOS's threshold the PMOS raises dl alone, and at 0.84 um it took dl to only 1.0 to 1.3 V within the half period at ss_cold, so the NAND turned on slowly and the plate pulse started late. x3 is high exactly while the leaf is low, so the cell needs no inverter of its own. While the leaf is high, dl holds the bit on the NAND's gates for half a period. The dummy cell's latch passes vss.

### Retime testbench

`benches/retime.py` runs `benches/retime.sp` (receiver, tree, bank, cells, core and network) twice. A probe of 14 carrier periods finds the trunk's rising edges and the kit buffers' delays on u0 and b0, with both lines toggling every period from period 3, as in the sweep, because with the lines held the trunk edge came 5 ps later in the sweep than in the probe. The sweep then toggles u0 and b0 with opposite levels once a period, first at the probe's phase until 15 periods have passed, then with the data edge at 5 ps steps from 155 ps before to 155 ps after a trunk edge, and at 8 phases over the rest of the period. The other 17 lines are held at vss. The dense steps run from 175 ps before to 175 ps after a trunk edge. It prints the shortest pulse on p0 and on b0's plate as a share of a half period, an absent pulse counting as whole. The run fails when the data edges of one sense (rising on u0 and b0 together, or falling) leave a gap wider than 7.5 ps anywhere within 150 ps of the trunk edge, when a far phase gives no pulse, and on a missing or garbled raw file.

While the master is open its gate loads the line, so a kit buffer's rising edge comes up to 21 ps later, and its falling edge earlier, than the probe's delays put it (ss_cold), and one probe delay can't place every edge within 5 ps. A second sweep in a scratch run, with each source edge moved by the error that the first one measured, placed every edge within 3 ps except seven, which missed by up to 11.5 ps, at twice the run time. So the bench judges where the edges really landed. With u0 and b0 at opposite levels, each sense of edge gets one line's edge at every offset, and the widest gap over both corners was 6.4 ps.

### Results

ampm on the built circuit at the slow corners (scratch runs of commit aeea3e1's circuit, one corner each beside three other runs of ours):

| ampm | spread_deg | duty_error_pct | pout_dbm | duty16_pct | Without the bank (README run of e34a730): spread, duty error |
|---|---|---|---|---|---|
| ss_cold | 3.578 | 0.867 | 10.687 | 49.51 | 3.997, 0.870 |
| ss_hot | 2.433 | 0.773 | 10.621 | 49.01 | 2.914, 0.636 |

The bank and latches cut AM-PM by 0.4 to 0.5 degrees at the slow corners, because the trunk loads now switch on lines that change at one carrier phase. The README gives every corner from the final CI run.

The retime bench on the first built circuit, with the slave gate at 0.42/0.84 um (scratch runs of commit aeea3e1's circuit, about 3.6 minutes a corner beside one other run):

| Corner | Shortest pulse, p0 | Shortest pulse, b0's plate | Widest gap between real offsets |
|---|---|---|---|
| ss_cold | 98.8% (whole pulses 98.9%) | 96.4%, after a data edge 13 ps before the trunk edge (whole pulses 100.4%) | 6.4 ps |
| ff_hot | 99.95% | 100.1% | under 5 ps |

The row held at ff_hot and missed by 1.6 points at ss_cold. A bit that lands 5 to 15 ps before the trunk edge is half taken, the keeper pulls m back, and mb, s and q move only once it has, about 200 ps late. The latch then has less of the phase to charge dl, and at ss_cold, where the thresholds add up to more than the supply, a plate pulse starts late. The slave gate carries that late bit from mb to s, and at 0.42/0.84 um it was the slowest stage left in the path. At twice that width (built) q follows mb sooner, and the row holds at both corners (scratch runs at the 10 ps step, commit 80494e1 with the wider gate):

| Corner | Shortest pulse, p0 | Shortest pulse, b0's plate | Widest offset error |
|---|---|---|---|
| ss_cold | 98.90%, a whole pulse (data edge 238 ps after the trunk edge) | 100.22% | 20.2 ps |
| ff_hot | 99.96% | 100.03% | 8.5 ps |

With the latch fault applied the same circuit gave 84.65% at ss_cold, so the fault is caught. ampm at ss_cold read 3.441 degrees, a duty error of 0.93 point and 10.687 dBm, against 3.578, 0.867 and 10.687 with the narrower gate (scratch runs). In the clean-clone CI run of commit 7fa7837, at the 15 ps step, retime read 98.84% at ss_cold and 99.70% at ff_hot, and the latch fault 84.36% and 95.33%, so signoff counts it caught. The README gives every corner from that run.

### Attempts at the retime row

Each row is one `signoff sim` run of retime at ss_cold in a scratch worktree, on the sizes shown and otherwise the circuit as built, at the 10 ps maximum step. The slave gate was 0.42/0.84 um in the first six.

| Keeper | Latch gate (NMOS/PMOS, um) | Flop output (um) | Slave gate (um) | p0 | b0's plate | ff_hot |
|---|---|---|---|---|---|---|
| 0.42/2 um NMOS, 0.42/1 um PMOS, always on | 0.42/0.84 | 1/2 | 0.42/0.84 | 95.1% | 92.3% | 27.1% (p0) |
| clocked, 0.42 and 0.84 um | 0.42/0.84 | 1/2 | 0.42/0.84 | 90.9% | 98.2% | 99.99% |
| clocked, 0.84 and 1.26 um | 0.42/0.84 | 1/2 | 0.42/0.84 | 89.8% | 97.8% | |
| clocked, 0.42 and 0.84 um | 1/2.5 | 2/4 | 0.42/0.84 | 98.8% | 96.4% | 99.95% |
| clocked, 0.84 and 1.26 um | 1/2.5 | 2/4 | 0.42/0.84 | 98.9% | 92.9% | |
| clocked, 0.42 and 0.84 um | 1.5/4 | 3/6 | 0.42/0.84 | 93.1% | 94.0% | |
| clocked, 0.42 and 0.84 um (built) | 1/2.5 | 2/4 | 0.84/1.68 | 98.9% | 100.2% | 99.96% |
| clocked, 0.42 and 0.84 um | 1/2.5 | 2/4 | 0.84/2.52 | 98.9% | 98.2% | |

The sixth circuit pulsed both plates every period through the whole sweep, which we did not explain in the time, so it was dropped. The third circuit with u1 to u7 held high instead of low gave 84.8% and 97.2%, with whole unary pulses of 98.1 to 98.8% instead of 97.0 to 97.4%, so a lone plate's shorter pulse is not what fails the row. A stronger keeper moves the half-taken case from one plate to the other without removing it. The wider slave gate removes it: the half-taken bit still resolves late in the master, but it then reaches q and the latch in time. At three times the width the widest gate loads mb, which the keeper must regenerate, and b0's plate fell back to 98.2%.

### Clocked dnl

With a latch in every cell the dnl deck can no longer hold the clock high and step the data lines, since the latch never opens. The deck now clocks the cells: low for 1.05 ns, while the latches load a code and every plate sits at vss, then high for 1.05 ns to apply it, so each read is a step from code 0 on the top plate's kept charge (35 codes, 76.5 ns). The clock reaches all 20 cells from a 50-ohm source, as the LO does, and x3 is its complement from a kit inverter. A kit inverter of 16 fingers took 0.4 ns to raise the 0.55 pF of clock input at ss_cold, and the run grew by as much a code. The data lines come through sky130_fd_sc_hd__inv_1 from inverted sources, 0.25 ns after each clock fall, and the dummy's line is tied to vss. The level after a step is read from 0.3 to 0.5 ns past the last plate edge, where rf has settled to within 0.01 LSB at ss_cold, and the level before it in the last 0.2 ns before the clock's source edge.

| dnl | Clocked deck (aa77ccc, ss_cold at da9f3ab) | Clock-high deck (3fa1147) |
|---|---|---|
| ss_cold, dnl_max_lsb | 0.1196 | 0.1181 |
| ss_cold, bit_error_lsb | 0.0515 | 0.0517 |
| ss_cold, lsb_mv | 6.2466 | 6.2466 |
| ss_cold, seconds a run | 55.7 beside two other runs of ours, 82.4 side by side with the other deck | 60.1 with no other run of ours, 84.7 side by side with the other deck |
| tt, dnl_max_lsb and bit_error_lsb | 0.1015, 0.0597 | 0.1015, 0.0597 |
| ff_hot, dnl_max_lsb and bit_error_lsb | 0.1489, 0.0718 | 0.1497, 0.0721 |

Side by side under the same load the clocked deck took 3% less time than the clock-high one. With the earlier read windows (0.5 to 0.8 ns after the last edge, 0.3 ns before) the clocked deck needed 2.5 ns a code and took 1.4 times as long. We ran no mismatch samples and no ss_hot run of the clocked deck.

### History

A first cut of the bank and latch (merge 1b26c1f, reverted in 54ea792) used 21-device flops with a clocked-inverter master and clocked holds, and a 10-device latch with a keeper and its own clock inverter. It held the retime row (98.24% at ss_cold, 100.29% at ff_hot) and caught the latch fault, but its 656 devices made every bench that holds the cells run 2.5 to 2.7 times longer, because the transient already steps at its 10 ps maximum almost everywhere and the time follows the device count.

### Failures met

**Master that could not be written at ss_cold.** With a 0.42/1 um keeper and a 0.42 um PMOS in the gate, m rose only to 0.47 V against a high d, so no plate ever pulsed. A 2 um keeper with a 0.84 um gate PMOS reached 0.88 V and still did not flip.

**Keeper sourced from ckb.** Tying the keeper's NMOS source to ckb stops it fighting the gate while the master is open, but then it passes about 20 uA from ckb into every line that is low. With 17 lines low the 2/4 um ckb inverter sagged to 0.9 V at ss_cold and no flop worked. With both keeper sources on the clock lines the fight went, but bits were half taken and left pulses of 0 to 78%.

**Half-taken bits after the trunk edge.** See the ckb inverter above.

**Runt at ff_hot from the always-on keeper.** With the 0.42/2 um keeper a bit half taken 10 to 20 ps before the trunk edge left a 27.1% pulse at ff_hot, since the long keeper regenerated m far too slowly. The clocked keeper at minimum length removed it (99.95%).

**Latch too weak to raise dl at ss_cold.** The waveforms of the runt at ss_cold (scratch run with m, mb, q, dl, the leaf and the pre-driver saved) showed q rising 200 ps late after a half-taken bit and dl reaching only 1.0 V by the leaf's rising edge, through the 0.84 um PMOS. The latch's gate went to 1/2.5 um and the flop's output to 2/4 um, which took p0's shortest pulse from 90.9 to 98.8%.

**Trunk loads on the slave node.** To save the 34 devices of the trunk loads' own inverters, a scratch branch took each load's PMOS gate from its flop's slave node s, which is q's complement. ampm read 3.36 degrees at ss_cold (its time was not measured apart from other load), but retime gave a 26.75% pulse on p0 at ss_cold. The waveforms showed why: the PMOS gate and its channel, coupled to x3, slowed s through the slave gate, q fell for 400 ps, and the cell's latch closed on dl at 0.9 V, so the NAND pulled gated_n down slowly and the next plate pulse was a runt. With the slave gate at 0.84/1.68 um it gave 94.6%, and at 0.84/2.52 um 93.7%, so the loads keep their inverters.

## Model

`model/sarcap_model.sv` maps the code lines (u and b) to the amplitude and phase of the fundamental at the 50-ohm load, with real numbers, and simulates in Icarus. It reads its parameters from a file (`+params=`), which the model bench writes at its own corner from the core's netlist and the two block runs below. It is built as we reason about the amplifier.

- Each switching plate makes a pulse between vss and vddpa. Its fundamental is (2/pi) vdd sin(pi D), times the loss of a trapezoid's edges, at the phase of the mean of its two edges' step times (below). D is the lone cell's plate duty, moved by the difference of the plate's rising and falling edges from the lone cell's.
- A plate's edges follow its own load. It moves the charge on its unit less the part that the unit's node follows (rf for a unary plate, the series node for an LSB plate), on its final's junctions and its wiring, and on its coupling to every plate that is held. A coupling to a plate that switches with it carries no charge.
- The lone plate's edges in the clock run give the edge at any other load. The block run times each edge from its leaf to 2, 4, ... 98% of the swing. Up to half the swing the final is saturated and its current is taken as a function of time alone, so a plate with k times the lone load reaches a fraction a of its swing when the lone plate reached k a. Beyond half the swing the final is a resistance, and the rest of the edge scales with the load. The plate's phase is that of the ideal step with the same fundamental, the mean of its crossing times over the swing.
- The array sums the plates at rf through each cell's complex admittance. A switching plate is a source at its own node, because its final's resistance is already in its edges. A held plate reaches vss through its NMOS, rn, and carries the current of its couplings to the switching plates, so it moves with them and drives its unit as a small source of its own. The C-2C segment is reduced from its LSB end, each series node being a source behind its admittance to ground, seen one series capacitor further up. This is the nodal reduction of Azam, CMOS Digital Transmitters for Emerging Applications, section 2.4.2.4, with complex admittances, and the series-node resistors are left out because their conductance is under 1% of the nodes' admittance at fc. The b3 and termination finals are half size.
- The source impedance is the array's admittance, plus each switching final's on-resistance, (rn + rp)/2 because it conducts through PMOS and NMOS in turn, times the square of its plate's share of the array. That series part carries the load current, whose drop on a switching plate is not in its edges.
- The series inductor and the L-match, each at a Q of 15 and read from the bench's network fixture, carry the load current. Off resonance they also move rf during the plates' edges, which speeds both edges of a plate or slows both. The model takes rf's swing beyond the plates' own steps from a first pass over the code, and moves each edge by the charge that its unit then carries before the half-swing crossing.
- The trunk loads add the measured full-code trunk delay in proportion to the lines that are high (one for each thermometer line, a half for b3 and a quarter for b2).
- The supply power is what the source delivers into the network, the charge shared between switching and held capacitance, x (1 - x) C vdd^2 fc, each switching plate's wiring less its coupling to the other switching plates, charged from vddpa, and the clock path and switching cells' power from the block run.

### AM-PM terms

The architecture names four terms of AM-PM, and the model carries each of them.

| Term | Cause | In the model |
|---|---|---|
| 1 | A lone plate moves its unit against the held array, while at full code rf follows | The unit's part of each plate's load, through the lone edge's shape |
| 2 | Plate-to-plate wiring coupling is load while the other plate is held and none once both switch | The coupling part of each plate's load, read from the core's netlist (p0 couples 111 fF to other plates, p7 27 fF) |
| 3 | The held cells' NMOS turns the array's Thevenin voltage | Each held cell's complex admittance, and the current of its couplings through it |
| 4 | The capacitor corner puts the array off resonance with the fixture's inductor, so the code-dependent source resistance turns the load phase | The network at the corner's capacitance, on the load current and on the plates' edges |

The held-cell formula of Luo et al., Nonlinear Analytical Model for Switched-Capacitor Class-D RF Power Amplifiers, is omega Cu (R_switching - R_held)(1 - n/16) against the switching instant. The switching final's own part of it, omega Cu R_switching (1 - n/16), is the plate's lag behind its source, and the model has that in the plate's edges (terms 1 and 2). So against a switching plate rf leads by omega Cu R_held (1 - n/16), with R_held = rn from the DC block run. `model.held_cells_turn_deg` gives the formula, and a test holds the model's term 3 to it within 10%. The model's term 3 is larger than the formula by the coupling current that the held NMOS also carries (about 0.6 degree at code 16 and tt).

`agree` prints each term's share at every code: the model's phase with every term less its phase without that one, both against code 255 (`+terms=` leaves a term out). Without term 1 the unit's load keeps the share of the array that the plate moves alone. Without term 2 every coupling stays load. Without term 3 the held cells' resistance moves into the series resistance, so the Thevenin voltage stays real. Without term 4 the series inductor is retuned at every code.

### Parameters

| Parameter | From |
|---|---|
| cu, cb, ct, cs | Each plate's MIMs and wiring to its own node in the core's netlist (the merged extraction), the MIMs at the corner's capacitor corner |
| cn, ctop | Every other capacitance on a series node or on rf, and the resistor model's end capacitance |
| cplate | Every other capacitance on a plate |
| cpp | The part of cplate between two plates, one value for each ordered pair (index 20 k + j) |
| rn, rp | DC run of final 0, 50 mV from the rail |
| cnode | AC point at fc of final 0's plate with rf at vss (unit, wiring, junctions and overlaps) |
| duty0, rise_edge, fall_edge | Cell 0 switching alone in the clock run |
| trunk, pclock, pclock_full, pcell | The same run, trunk loads off and on, cell 0 on its own supply |
| ls, lm, cm, q | benches/network.spice |

A full final's junctions and overlaps are cnode less cu and cplate of plate 0 (65 fF at tt, 69 fF at ss_cold), and a half final has half of them.

### Results

From the agree and model benches of commit dc3f782 (`signoff sim signoff/sarcap.toml agree --corner C`, and the model bench at tt and ss_cold), on the extracted core. The clean-clone CI run of commit e34a730 gave every figure of the table again to the digit shown, and the model bench's figures at ss_hot and ff_hot come from it. A term's share is its share of the phase at code 16 against code 255.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Worst phase error at the 16 codes (deg) | 0.587 | 1.030 | 0.176 | 1.091 |
| Worst amplitude error at the 16 codes (dB) | 0.021 | 0.041 | 0.041 | 0.015 |
| Model AM-PM spread over the 16 codes (deg) | 1.10 | 2.90 | 2.72 | 0.61 |
| Transistor AM-PM spread in agree's transient (deg) | 0.75 | 3.93 | 2.90 | 0.64 |
| Term 1 share (deg) | -6.18 | -8.39 | -8.78 | -5.07 |
| Term 2 share (deg) | -1.96 | -2.33 | -2.48 | -1.85 |
| Term 3 share (deg) | +1.85 | +2.02 | +2.96 | +1.64 |
| Term 4 share (deg) | -0.20 | -0.75 | -0.80 | +0.18 |
| 16-QAM EVM, model (%) | 0.31 | 0.67 | 0.68 | 0.23 |
| 16-QAM EVM, transistors' 16 codes interpolated (%) | 0.21 | 1.11 | 0.72 | 0.35 |
| Model full-code power (dBm) | 11.87 | 10.70 | 10.64 | 12.66 |
| Model full-code efficiency (%) | 28.5 | 28.5 | 27.2 | 27.4 |
| Model 256-code INL (LSB) | 0.67 | 0.81 | 0.36 | 0.55 |
| agree wall-clock time, two runs side by side (min:s) | 4:52 | 4:48 | 4:51 | 5:15 |

The trunk loads give the opposite of terms 1 and 2, about +6.4 degrees at tt and +8.5 at ss_cold, which the table leaves out. The phase error is under 1 degree at tt and ss_hot and misses the project row by 0.03 degree at ss_cold and 0.09 at ff_hot (pending). The model's AM-PM against the code is steeper than the transistors' at tt and ff_hot and flatter at ss_cold.

The amplitude agrees within 0.05 dB at every corner and code, against the specification's 0.3 dB. The model now charges no coupling between two switching plates, which takes the plates' wiring at tt from 9.0 to 5.5 mW, so the model's efficiency at full code reads 28.5% at tt and ss_cold against the tx bench's 26.4 and 27.5%. At tt it splits 54.0 mW as 20.3 mW into the network and switches (15.4 mW of it reaching the load), 0.2 mW of charge sharing, 5.5 mW of plate wiring and 28.0 mW of drive. The 4.3 mW that the model now misses against the tx bench is not traced, and the finals' crowbar current, which the model does not have, is the first candidate.

The model's EVM is within a factor of 1.5 of the transistors' at tt (1.49 times, high) and ss_hot, and low by 1.65 times at ss_cold and 1.54 times at ff_hot. At these levels the EVM is almost all AM-PM. At ss_cold the model's spread is 0.74 times the transistors'. At ff_hot the spreads agree (0.61 and 0.64 degrees), but the transistors' phase rises from code 16 to 143 and falls back by 255, while the model's rises all the way. Both are the remaining error in the plates' edges (below). The transistors' figure interpolates between 16 codes, so it is itself approximate.

### Terms 2 and 3 apart

**Term 2.** A scratch agree run at ss_cold on a copy of the netlist in which each of the 153 plate-to-plate capacitors is replaced by one to vss at each end (`scripts/plate_couplings_to_vss.py`, run with `-D netlist=` into build/scratch/vss_ss_cold) gave the transistors' AM-PM spread as 2.28 degrees against 3.93 on the netlist as extracted, and the model's (commit 6864f85) as 1.45 against 2.82. At code 16 against code 255 the couplings move the load phase by -1.62 degrees in the transistors and by -1.84 in the model, so the model has term 2's whole effect within 0.22 degree. It puts more of it into the plates, though. The couplings move p0's own phase by -3.11 degrees in the transistors and -3.96 in the model, and rf against p0 by +1.46 and +2.12 degrees, the held plates' share through their NMOS. Without the couplings the phase error is 1.33 degrees at code 16, nearly all in p0's edge, whose shift the model gives 1.9 degrees short. The run took 4:19 (wall clock) and is not part of CI.

**Term 3.** The agree bench also prints the phase of rf against p0 in the transistors' stepped run, against code 255, beside the formula omega Cu R_held (1 - n/16) with the block runs' rn and the netlist's Cu. At ss_cold, for example:

| Code | 16 | 64 | 128 | 191 | 239 |
|---|---|---|---|---|---|
| rf against p0, transistors (deg) | 2.49 | 2.38 | 1.99 | 1.14 | 0.23 |
| Formula (deg) | 1.53 | 1.22 | 0.81 | 0.41 | 0.10 |

| At code 16 (deg) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rf against p0, transistors | 1.98 | 2.49 | 3.61 | 1.43 |
| Formula | 1.34 | 1.53 | 2.24 | 1.15 |
| rf against p0, model (its phase less its plate 0 with the load current's drop) | 2.09 | 2.59 | 3.75 | 1.52 |

rf leads p0 by more than the formula at every corner. The held NMOS also carries p0's coupling to its plate (111 fF), which adds omega R_held 111 fF, 0.6 degree at tt and 0.9 at ss_hot. Term 4 adds or takes off 0.1 to 0.3 degree, and at the slow corners p0's own share of the load current's drop through its final moves p0 itself. With all three the model's rf against p0 is within 0.14 degree of the transistors' at every corner, so term 3 is taken from the formula and nothing in it is fitted.

**Where the error is left.** Scratch runs of agree's stepped deck with every plate and leaf 0 saved (build/scratch/probe_CORNER, `build/scratch/probe.py`, on the block runs' corner files) split the transistors' phase into the leaf, p0 against its leaf, and rf against p0. The leaf's shift is the trunk delay of the block run within 0.11 degree at every corner, and rf against p0 is the model's within 0.14 degree as above. What is left is p0's own edge. Taking the final's current as a function of time predicts the half-swing crossings' shift from code 16 to 255 within +1.0 ps at tt, -2.6 at ss_cold, -2.3 at ss_hot and +2.9 ps at ff_hot (a mean of 25.1, 39.1, 39.3 and 18.6 ps in the transistors).

A scratch transient splits that further (build/scratch/full_CORNER, 25 s of CPU a corner, not committed). It holds two copies of the core, each gate driven by its own cell and each cell's clock by a kit buffer, with no tree, no trunk loads and no network (rf to vss through 1 Mohm). Only cell 0 switches in one copy and every cell but the dummy in the other. p0's half-swing crossings moved by 24.4, 34.2, 35.0 and 19.2 ps between the two copies at tt, ss_cold, ss_hot and ff_hot, so the current taken as a function of time over-predicts the bare final's shift by 1.7 to 2.3 ps at every corner. In the stepped transient the load moves p0 by 27.2, 43.1, 42.9 and 19.8 ps against its leaf, once the trunk loads' part (below) is added back. So with the network in place the full-code edges come a further 2.9, 8.9, 8.0 and 0.7 ps earlier. At full code rf swings by about 1.15 V beyond the plates' own step at ss_cold, and its fundamental describes that swing well: 85 ps before p0's half-swing crossing rf moves by 4.3 V/ns in the transient and in its fundamental alike, and at the crossing by 1.5 V/ns. The model moves each edge by rf's swing over the edge's first half, which gives about 1.5 ps at the slow corners, so most of the 8 to 9 ps is not explained yet. We think the rest is the load current that each unit carries into its plate before the edge: as the outgoing device turns off, that current starts the plate moving before the incoming one conducts, and the lone plate, which carries a sixteenth of it, does not show this. The two errors cancel in part, which leaves about 1.1 degrees at ss_cold and ff_hot. A block run of the core at full code with the network in place would measure what the model now has to estimate, and is the next step.

The trunk loads also slow the leaf's edge, so in the clock run the plate moves more than the leaf when the loads switch on: by 2.1 ps at tt, 4.0 at ss_cold, 3.6 at ss_hot and 1.2 ps at ff_hot (mean of the rising and falling edges, from the agree runs' clock runs at commit 6864f85). The model takes the trunk delay at the leaf, as the block run defines it, so it leaves this out, and the p0 shifts above include it. With the trunk delay taken at the plate instead (a scratch evaluation of the model of commit dc3f782 on the same runs) the worst phase error would be 0.17, 2.27, 1.29 and 0.73 degrees. So the edges' error at the slow corners is about 1.2 degrees larger than the committed figures show, and the leaf's trunk delay hides that part of it.

### Attempts at the 1-degree row

Every attempt below carries terms 2, 3 and 4 as above and changes only how a plate's edge follows its load (term 1 and the coupling part of term 2). The figures are the worst phase error at the 16 codes. The third and fourth rows come from agree runs of commits 6864f85 and dc3f782, and the first row's ss_hot and ff_hot figures from agree runs of the working tree before commit 6864f85. The others come from a scratch script that runs the model on the block runs and stepped transients of those runs and of agree runs of commit ecadfa0 (tt and ss_cold), which gave the agree runs' figures to the printed digit.

| Edge against load | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Constant edge current, the lone plate's load times 0.8 vdd over its 10 to 90% time | 0.76 | 0.91 | 0.38 | 1.29 |
| Current as a function of time over the whole edge | 0.63 | 1.48 | 0.84 | 1.11 |
| Current as a function of time to half swing, the rest scaled with the load, rf's slope at the half-swing crossing | 0.56 | 1.11 | 0.31 | 1.03 |
| The same with rf's swing over the edge's first half (committed) | 0.59 | 1.03 | 0.18 | 1.09 |
| The committed model with the trunk delay taken at the plate instead of the leaf | 0.17 | 2.27 | 1.29 | 0.73 |

The constant current gives ss_cold best but misses by 1.3 degrees at ff_hot, because at light loads the finals' edges are limited by their gates. Taking the current as a function of time over the whole edge cuts the lone edge's slow tail off as soon as the load falls below the lone one, so the model's phase rose by 0.8 degree from code 16 to 32 at ss_cold, where the transistors' rises by 0.4. Scaling the tail with the load removed that jump. Taking rf's swing over the edge instead of its slope at one instant moved 0.1 degree from ss_cold to ff_hot. The last row is not a fix but shows the trunk delay's part (above). The best worst-corner figure is 1.09 degrees at ff_hot (committed model, commit dc3f782).

The model has not changed since. With the retime bank in, the clean-clone CI run of commit e409f17 gave 0.80, 0.85, 0.28 and 1.13 degrees at tt, ss_cold, ss_hot and ff_hot, and the run of commit 7fa7837, with the bank's wider slave gates and agree's transient at a 15 ps step, 0.97, 0.83, 0.36 and 1.10 degrees. At tt agree read 0.926 degree at a 10 ps step and 0.971 at 15 ps (Bench run times), so about a tenth of the rise at tt comes from the step and the rest from the circuit, which moved the transistors' phase against the model's.

### Against the ideal SCPA

The model bench also prints the ideal SCPA of Azam, section 2.4.1 (equations 2.5 to 2.11): lossless switches at 50% duty behind the same array capacitance and the same network at a Q of 15. At full code it gives 12.48 dBm at tt and 11.36 dBm at 1.62 V (ss corners), with 79.7% efficiency, which is the network's own loss. Against that, the model loses 0.6 to 0.7 dB of power to the finals' resistance and the plate edges, and its efficiency is about a third of the ideal one because the drive (receiver, tree, pre-drivers and final gates, 28 mW at tt) and the plates' wiring (5.5 mW) are not in the ideal equations.

### Model yield

`make yield` runs the model bench at tt and 1.62 V and then 200 fixed-seed samples of the model's array (scripts/model_yield.py). Each unit, series capacitor and the termination gets the kit's MIM mismatch, 0.47% over the square root of the area in um2, and each series-node, top-plate and plate parasitic a 5% spread, which is our estimate. doc/model_yield.md holds the record, rerun with the four-term model at commit e34a730 (about 33 minutes on one core, outside CI). It gives a 256-code INL against the end-point line of 0.73 LSB nominal and at most 0.78 LSB over the samples (0.68 and 0.72 with the model before the four terms). Mismatch alone moves it by at most 0.075 LSB, so the INL is the finals' compression and not the array. All 200 samples are within 1 LSB.

### Failures met

**Icarus compared the parameter names wrongly.** A `case` on a `string` read by `$fscanf` stopped with operand-width errors at run time and left every parameter at its default, so the first model run gave 1 mV at the load. The names are now read into a packed vector, and the model bench fails on any line with ERROR or FATAL.

**The trunk share was summed in one bit.** `u[0] + u[1] + ...` is sized by its widest operand, so the count of thermometer lines was taken modulo 2 and the trunk delay followed the code's parity. The phase then zig-zagged by 0.7 degree between neighbouring codes. `$countones(u)` fixed it.

**The term breakdown passed the bench's own reading to the model.** The model bench adds the array's capacitance to its parameters after the first run, and the extra runs without each term wrote it into the parameter file, so the model stopped on an unknown parameter after the block runs (an agree run at ff_hot). `term_shares` now leaves it out, and a test passes it in.

**Icarus has no unpacked structs.** A complex type as a struct did not compile, so the model's complex arithmetic is two tasks on (real, imaginary) pairs.

## Model block runs

The model takes its device and timing figures from two short runs at its own corner, made by `run_blocks` in `python/sarcap/blocks.py` on the cells that signoff hands a command bench. Both decks live in `benches/` (model_final.sp and model_clock.sp). The Python copies each into the run folder with includes of the corner's header, the kit's standard cells where the deck uses them, and the cells after its title line, and writes a `.spiceinit` with one thread, `ng_nomodcheck` and `ngbehavior=hsa`. It also adds lines to each deck's .control block that echo those settings, and a run that lacks them, exits with an error, prints an error line or leaves a short raw file is refused. The agree bench's transient goes through the same writer and runner (`write_deck` and `run_deck`).

### One final at DC

We bias unary final 0 of the extracted core. Its plate p0 is an internal net of the core, so the deck forces it through its flattened name (`xon_n.p0`), which ngspice joins to the core's own net. Four copies of the core carry the four biases, so one operating point gives every figure. The gates are driven from ideal sources at the rails, and rf goes to vss through 50 ohm in place of the network's inductors.

| Key | Unit | Gate | Plate | Figure |
|---|---|---|---|---|
| r_on_n | ohm | vdd | 50 mV | 50 mV over the plate current |
| r_on_p | ohm | vss | vddpa - 50 mV | 50 mV over the plate current |
| i_sat_n | A | vdd | vdd/2 | plate current |
| i_sat_p | A | vss | vdd/2 | plate current |

### Receiver, tree and one cell

The clock run holds rx, the tree with every leaf loaded by its cell, the core, and the network with its 50-ohm load. The LO and the receiver enable are those of the ampm bench. Cell 0's data line is high through a sky130_fd_sc_hd__buf_2 and every other cell's is low, so only p0 switches. The tree's trunk-load lines (u0 to u14, b2 and b3) are driven apart from the data lines, each through its own buf_2, and rise together after 26 carrier periods. The run ends 8 periods later. Figures come from two windows of 6 periods, the last ones before the step (loads off) and the last ones of the run (loads on), and the deck saves only l0, g0 and p0.

Edge positions are taken with `measure.edge_phases`, the circular mean of a waveform's crossings modulo the period. A delay is then the later edge's position less the earlier one's, modulo one period, so no crossing has to be paired with its neighbour.

| Key | Unit | Measured |
|---|---|---|
| duty | fraction | Share of the period that p0 spends above vdd/2, loads off |
| duty_loaded | fraction | The same with the loads on |
| plate_rise_s, plate_fall_s | s | p0 from 10 to 90% of vddpa and back, loads off |
| edge_delay_rise_s, edge_delay_fall_s | s | From l0's crossing of vdd/2 to p0's crossing of vdd/2 in the same sense, loads off |
| trunk_delay_s | s | Mean of trunk_delay_rise_s and trunk_delay_fall_s, the shift of l0's rising and falling crossings from loads off to loads on |
| period_s | s | Mean spacing of l0's rising crossings, as a check of 1/fc |
| rise_edge_s, fall_edge_s | s | From l0's crossing of vdd/2 to p0's crossing of 2, 4, ... 98% of its swing in the same sense, loads off, 49 values each |

The edge tables are refused unless the times rise with the level, so a plate that rings back through a level or never reaches it stops the model bench. At ss_cold the rising edge takes 4.0 ps from 2 to 4% of the swing, 2.3 ps for each 2% through the middle and 22 ps from 96 to 98%, so the lone edge starts on its gate's ramp and ends on the final's resistance (clock run of the agree bench at commit 6864f85).

The agree bench runs ampm's deck with 6 periods a code (`stepped_deck`), and also saves rf, so that it can print rf against p0. At commit dc3f782 an agree run took 4:48 to 5:15 (wall clock, 284 to 312 s of CPU) and a model run 1:15 to 1:16 (73 to 75 s), two runs side by side on the shared machine, whose load varied. The same benches at commit 6864f85 took 4:05 to 4:22 (244 to 260 s) and 1:08 to 1:10 (67 to 69 s). The five extra Icarus runs for the term breakdown take about 25 s of that.

The leaf duty still drifts for about 15 periods after the clock starts (48.5 to 48.75% at ss_cold), so a window that ended after 16 periods read the plate duty 0.2 points low. With the step after 26 periods, a scratch run at ss_cold with the step after 34 periods changed duty by 0.02 points and trunk_delay_s by 0.2 ps. The edges settle within two periods of the step.

### Results

From `signoff sim` of a scratch command bench that calls `run_blocks` at commit 3bb2a87, on the extracted core. CPU time is that of the whole command, both ngspice runs included.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| r_on_n (ohm) | 16.86 | 16.85 | 24.76 | 16.44 |
| r_on_p (ohm) | 33.40 | 42.70 | 42.76 | 28.72 |
| i_sat_n (mA) | 21.14 | 16.75 | 13.85 | 25.90 |
| i_sat_p (mA) | 14.75 | 8.28 | 10.23 | 21.19 |
| duty (%) | 50.21 | 49.56 | 49.18 | 50.26 |
| duty_loaded (%) | 50.08 | 50.08 | 49.33 | 49.99 |
| plate_rise_s (ps) | 77.0 | 111.1 | 107.2 | 63.3 |
| plate_fall_s (ps) | 60.4 | 74.6 | 84.9 | 53.0 |
| edge_delay_rise_s (ps) | 238.7 | 337.5 | 333.5 | 189.6 |
| edge_delay_fall_s (ps) | 251.4 | 346.6 | 349.2 | 201.3 |
| trunk_delay_s (ps) | 20.7 | 27.5 | 26.4 | 16.8 |
| trunk_delay_rise_s (ps) | 21.5 | 23.5 | 25.5 | 18.4 |
| trunk_delay_fall_s (ps) | 20.0 | 31.5 | 27.4 | 15.2 |
| period_s (ps) | 1092.9 | 1092.9 | 1092.9 | 1092.9 |
| CPU time (s) | 47 | 42 | 43 | 43 |

At ss_cold the waveforms are clean. The leaf starts toggling 4.7 ns into the run, and p0 swings from -0.05 to 1.69 V with one crossing of each level a period. g0 rises in 184 ps and falls in 95 ps (10 to 90%), and its slow rise turns into a plate fall of 75 ps through the final's NMOS. The leaf itself runs at 47.7 to 49.5% over the four corners, below the 50 to 52% that the receiver's netlist comments give, and the cell's balance absorbs this at the plate.

The planted fault `tests/faults/predriver_half_width.patch` puts the PMOS of the cell's first inverter (xp1) at 5 um, the width that the tree's rule of a PMOS twice the NMOS would give. Its rising plate edge comes 45 to 106 ps later and its falling edge 9 to 16 ps earlier, so the lone cell's duty falls well outside 2 points of 50% at every corner. The patched figures come from the same scratch bench on a copy of commit 3bb2a87 with the patch applied.

| Lone-cell plate duty (%) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| As designed | 50.21 | 49.56 | 49.18 | 50.26 |
| xp1 at half width | 43.34 | 38.50 | 39.61 | 45.35 |

## Corners, mismatch and crossed corners

The first runs below are on the schematic at commit 6d2ac85, before the core was drawn, and the later ones on the extracted core. They were made with `signoff sim` outside CI.

**Crossed corners.** `make crossed` runs each block's shortest bench (rxstart, rxloop, div, dnl, ampm and tx) at seven corners that the specification's ranges allow but sign-off does not hold, with every row judged there. Nothing failed, so no crossed case became a row. The table gives the worst or most telling figures, with pout at 1.62 V from ampm's last step.

| Corner | pout at 1.62 V (dBm) | Efficiency (%) | AM-PM (deg) | Plate duty error (points) | Wake-up (ns) | rx start-up (ns) | rx phase margin (deg) | dnl / bit error (LSB) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | 10.70 | 30.1 | 0.15 | 0.47 | 86.3 | 4.7 | 86.7 | 0.037 / 0.016 |
| ff, -40 C, 1.62 V | 10.93 | 30.5 | 1.49 | 0.19 | 86.3 | 3.6 | 88.2 | 0.022 / 0.012 |
| ff, 85 C, 1.62 V | 10.85 | 28.7 | 1.63 | 0.25 | 86.3 | 3.6 | 95.3 | 0.020 / 0.012 |
| tt, -40 C | 10.97 | 31.1 | 0.79 | 0.44 | 86.3 | 3.6 | 87.1 | 0.013 / 0.010 |
| tt, 85 C | 10.89 | 29.2 | 0.67 | 0.08 | 86.3 | 3.6 | 92.5 | 0.009 / 0.010 |
| ss, -40 C, 1.62 V, res and cap low | 10.84 | 30.7 | 1.31 | 0.12 | 89.6 | 4.7 | 103.0 | 0.029 / 0.014 |
| ff, 85 C, 1.98 V, res and cap high | 10.74 | 27.5 | 0.78 | 0.15 | 86.3 | 3.6 | 89.3 | 0.039 / 0.017 |

The blocks that hold the core (dnl, ampm and tx) ran again at the seven crossings on the extracted core, on the circuit of commit 2370b13 (`signoff sim benches/crossed.toml dnl ampm tx --corner ... --samples 0`). Nothing failed there either. The receiver, tree and divider benches do not hold the core, so their figures above stand.

| Corner, extracted core | pout at 1.62 V (dBm) | Efficiency (%) | AM-PM (deg) | Plate duty error (points) | Wake-up (ns) | dnl / bit error (LSB) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | 10.69 | 26.5 | 1.03 | 0.47 | 86.3 | 0.120 / 0.051 |
| ff, -40 C, 1.62 V | 10.91 | 26.6 | 0.62 | 0.25 | 86.3 | 0.150 / 0.072 |
| ff, 85 C, 1.62 V | 10.83 | 25.2 | 0.58 | 0.37 | 86.3 | 0.151 / 0.072 |
| tt, -40 C | 10.93 | 27.2 | 0.75 | 0.46 | 86.3 | 0.101 / 0.060 |
| tt, 85 C | 10.85 | 25.7 | 0.75 | 0.09 | 86.3 | 0.102 / 0.060 |
| ss, -40 C, 1.62 V, res and cap low | 10.80 | 26.8 | 1.28 | 0.37 | 89.6 | 0.156 / 0.073 |
| ff, 85 C, 1.98 V, res and cap high | 10.74 | 24.5 | 0.50 | 0.06 | 86.3 | 0.124 / 0.051 |

The divider divided by exactly 4 at fc and 1.3 fc at all seven. The standby bench was not run at the crossings, because its own corner (ff, 1.98 V, 85 C) is already where the transistors leak most.

**AM-PM with mismatch.** The ampm bench with the tree leaves saved ran at ss_cold with 3 mismatch samples of the default seed. spread_deg was 2.04, 3.16 and 2.19 degrees (2.02 without mismatch) and pout 10.69 to 10.70 dBm. Between the 19 leaves that drive active cells the rising edges spread by 4.7, 4.0 and 6.8 ps and the falling ones by 3.5, 5.0 and 3.7 ps, against under 0.02 ps without mismatch, so the leaves miss the 3 ps target under mismatch (pending). The plate duty at code 255 moved too. Its worst error was 0.20, 1.37 and 2.17 points, so one sample is outside the 2-point row that holds the nominal corners (pending). The narrow n1 of the first pre-driver inverter, which sets the duty's centre, is the likely cause, and we have not yet checked it apart from the rest. The dummy cell's leaf (l19) leads by about 4 ps even without mismatch, because its NAND's data input is held low, but its plate never switches.

**AM-PM with mismatch on the extracted core.** The same three samples on the extracted core (ampm at ss_cold, `--samples 3`, on the circuit of commit 2370b13) gave spread_deg 3.85, 5.11 and 3.85 degrees (4.01 without mismatch), pout 10.68 to 10.69 dBm, a worst plate duty error of 0.39, 1.25 and 2.44 points, and lsb_skew_ps of 9.0, 13.5 and 14.9 ps. The third sample stays outside the 2-point duty row (pending), and the spread stays inside the 6-degree limit in every sample.

**Series nodes started away from vss.** tx at tt with the three series nodes started at +0.5 V and at -0.5 V (`.ic`, the operating point still converged by gmin stepping) gave 86.339 ns and 11.905 dBm, the same as the run from the operating point. The nodes decay with about 25 ns, well before the wake-up ends.

**Cycles a code.** ampm at tt with 40 carrier periods a code, the last 8 measured, gave spread_deg 0.685 degrees against 0.694 with 12 periods, so 12 periods are enough.

## Decoupling

The macro carries its own MOS decoupling (`spice/decap.spice`, instance `xdecap` of the `sarcap` level): thin-oxide nfet_01v8 with the gate on the rail and drain, source and body on vss. Fingers are 6 by 4 um. A gate length of 4 um keeps the channel's series resistance well below the capacitor's reactance at fc while the gate still carries 7.9 fF/um² (AC run at 915 MHz and 1.8 V). Each rail has four pieces, one for each free corner beside the array and the finals' row, and each piece is three copies of 88 or 96 fingers.

| Rail | Size | Sized for | Capacitance at 1.8 V, tt / ss / ff (AC run) | Gate area |
|---|---|---|---|---|
| vddpa | 12 x 576/4 um | 18 pC a period within the plates' rising edges, 5% droop at 1.62 V | 219.2 / 219.0 / 219.4 pF | 27,650 um² |
| vdd | 12 x 528/4 um | 16 pC a period for the receiver, tree, pre-drivers and the finals' gates, 5% droop at 1.62 V | 200.9 / 200.7 / 201.1 pF | 25,340 um² |

As a plan for the macro, the 0.053 mm² of gate takes about 0.066 mm² once diffusion contacts, spacing and guard rings are added (25%, our estimate), somewhat less than the drawn core's own 0.075 mm² (394 by 190 um). The plan places it where no device sits, in the corners beside the array and under the supply straps of the finals' row.

**Gate leakage.** The kit's nfet_01v8 models no gate current (igcmod = 0), so no bench can show it, and we estimate it by hand. The oxide is 4.15 nm (toxe of the model card), and the kit gives no gate current density for it. We take 1e-3 A/cm² at 1.98 V in inversion as a bound, which we believe is generous for direct tunnelling through an oxide that thick. The 5.3e-4 cm² of gate then leaks at most 0.53 uA at ff, 1.98 V and 85 C, and likely far less. Drain, source and body sit at vss, so the decoupling adds no junction leakage.

| Power-down current at ff, 1.98 V, 85 C | uA |
|---|---|
| standby bench with the decoupling in, worse copy (reset with the LO running) | 0.59 |
| Decoupling gate leakage, hand estimate (bound) | 0.53 |
| Total | 1.12 (limit 25, target 5) |

The standby figure is from `signoff sim signoff/sarcap.toml standby --corner ff_hot` at commit 91412c7, 60 to 80 ns after entry. It is higher than the 0.525 uA that the old bench read 100 ns after entry, because vdd's current is still falling slowly (by 4.5% between its two windows).

### Failures met

**No model for a 347-finger device.** A single device of 1735 um in 347 fingers of 5 um stopped ngspice with "could not find a valid modelname". In single-device AC runs every device of 200 fingers or more failed, with 5 or 6 um fingers, while 110 fingers of 6 um worked. Fingers are now 6 um wide, and each piece is three copies (`m = 3`) of at most 96 fingers.

## Supply bench

The supply bench (`benches/supply.sp`, `benches/supply_post.py`) runs ampm's stepped transient behind a package model. Each of vdd, vddpa and vss reaches the board through one bond wire of 1 nH and 0.1 ohm, and the macro's decoupling sits inside it. The receiver, tree, cells and core are the `pa` level, the network and load sit on the board, and u, b and en come through sky130_fd_sc_hd__buf_2 on the rails inside the package, as they would from the control block. The code stays at zero for the first 37 carrier periods, with the receiver enabled from 1 ns, and then steps upward through ampm's 16 codes from 16 to 255, 8 periods each, the last 4 measured. The post script takes pout, AM-PM and the plate duty with ampm's own code at these times and adds the peak-to-peak of each rail against vss inside the package over every step's measured periods. The supply_ampm row holds for this order only (datasheet, Integration).

At ss_cold (`signoff sim signoff/sarcap.toml supply --corner ss_cold`, commit 754a568) against ampm with ideal supplies on the same circuit (the run without mismatch of `make mismatch`, commit cf22cf1):

| Figure | Ideal supplies (ampm) | Behind the package (supply) |
|---|---|---|
| pout at code 255 | 10.688 dBm | 10.478 dBm |
| AM-PM over the 16 codes | 4.006 deg | 1.761 deg |
| Plate duty at code 255, worst distance from 50% | 0.871 points | 0.368 points |
| vddpa ripple, worst step (code 143) | | 34.2 mV |
| vdd ripple, worst step | | 29.9 mV |

The waveforms at ss_cold show what sets these. At code 255 vddpa inside the package dips by about 25 mV at each rising plate edge and recovers within the period, 1.5% of 1.62 V, and its mean is 4 mV below the board supply. The plates still swing from rail to rail with clean edges (p0 at 49.66% duty). The largest ripple, 34 mV, follows the step from code 128 to 143, where the LSB cells join. Averaged over a carrier period, the rails then ring at the bond wires' resonance with the decoupling (about 240 MHz, 4 ns) by a few mV and settle within about 15 ns. The ground inside the package moves by -71 to +84 mV at the carrier, more than either supply against it, because the array's return current flows through the vss bond wire. pout is 0.21 dB below the ideal-supply run. We have not separated the ground bounce's share of that from the supplies' droop. AM-PM is lower behind the package (1.76 against 4.01 degrees). With ideal supplies the phase rises steadily over the codes. Behind the package it rises by 1.8 degrees from code 16 to 143 (2.7 with ideal supplies) and then stays within 0.3 degree, and the whole curve lags by about 3.4 degrees. The larger ripple at the high codes seems to delay the plates' edges there, which works against the finals' early edges, but we have not checked that apart. We take that as luck of this package model, not as a design margin.

### Failures met

**Last ripple window outside the run.** The last step's measured periods end on the run's last time point, and rounding put the window's end a few attoseconds past it, so the post script refused the run. The window check now allows a part in 1e9 of the run.

## AM-PM under mismatch

AM-PM has its least margin at ss_cold, and one of three mismatch samples of the full ampm bench gave 5.11 degrees there, so CI now holds a mismatch row. To fit the CI time, the ampm_short command bench runs ampm's deck with agree's shorter steps (6 carrier periods a code, 4 settling and 2 measured, `blocks.stepped_deck`) through the header and netlist that signoff gives each sample, and takes the spread with `measure.spread_deg`. The row ampm_mismatch holds it at ss_cold over 3 fixed-seed samples (max 6 degrees). The bench lists the leaf cells that `pa` holds (rx, clktree, cell and core), so any leaf added to `pa` must be added to its `cell` list too.

`make mismatch` runs the full ampm bench at ss_cold without mismatch and over 5 fixed-seed samples, judges spread, plate duty and pout in each, and records every sample, failures included, in the AM-PM under mismatch record (`doc/ampm_mismatch.md`).

| Sample at ss_cold | ampm_short spread (deg) | ampm_short pout (dBm) | Full ampm spread (deg) | Full ampm plate duty error (points) | Full ampm pout (dBm) |
|---|---|---|---|---|---|
| none | | | 4.006 | 0.871 | 10.688 |
| 1 | 3.775 | 10.689 | 3.848 | 0.394 | 10.689 |
| 2 | 5.041 | 10.678 | 5.114 | 1.251 | 10.678 |
| 3 | 3.825 | 10.676 | 3.846 | 2.441 | 10.676 |
| 4 | | | 4.223 | 3.587 | 10.648 |
| 5 | | | 4.106 | 2.427 | 10.677 |

ampm_short is from `signoff sim signoff/sarcap.toml ampm_short --corner ss_cold` at commit 91412c7, and the full bench from `make mismatch` at commit cf22cf1. The samples of the same number share their seed, and the short deck reads 0.02 to 0.07 degrees less than the full one, with the same pout within 0.001 dB. The spread stays under 6 degrees in all five samples (5.11 at worst), but the plate duty at code 255 is more than 2 points from 50% in three of them (3.59 at worst). The plate_duty row holds only the nominal corners, so this adds to the open item on plate duty under mismatch.

ampm_short has since gone: ampm itself runs the 6-period deck, and its 3 samples at ss_cold are the ampm_mismatch row, so `make mismatch` now runs the deck that CI runs over 5 samples. Its record of commit 7a9c509 (the retime bank with the wider slave gates, at the 15 ps step, 7.9 minutes at `-j 2`):

| Sample at ss_cold | Spread (deg) | Plate duty error (points) | pout (dBm) |
|---|---|---|---|
| none | 3.518 | 0.935 | 10.681 |
| 1 | 3.688 | 2.514 | 10.651 |
| 2 | 3.230 | 0.903 | 10.681 |
| 3 | 3.829 | 1.826 | 10.668 |
| 4 | 3.329 | 2.024 | 10.660 |
| 5 | 4.725 | 1.846 | 10.674 |

Samples 1 to 3 give the CI run's figures of commit 7fa7837 to the digit. The spread is at most 4.73 degrees against 5.11 before the bank, and two samples still put the plate duty more than 2 points from 50% (2.51 and 2.02), against three before.

### Failures met

**Duplicate run in the first `make mismatch`.** The first version judged the locked ampm rows alongside the sample rows. With `--corner ss_cold` in place of each row's corners, pout_full (held at 1.62 V) added a run at ss_cold and 1.62 V, which repeats the corner's own run. The mismatch configuration now runs ampm's deck under its own bench name (ampm_full) with its own rows, so it makes exactly one run without mismatch and one a sample.

## Bench run times

A whole CI run took 175 to 177 CPU-minutes. To make room for the supply, mismatch and retime benches, the standby, div and rxstart runs now end once their rows are decided. Each ends in a way that fails, or gives no figure, when its event falls outside the window, so a run never passes only because it stopped early.

**standby.** en rises at 6 ns, and both copies enter power-down at 96 ns, as soon as they are in Run at code 255 (ready rose at 84.1 ns at ff_hot, and the code reaches the cells one sclk period later). The deck refuses a figure if ready rose later than 5.5 ns before entry. The current is averaged over two windows of 9 carrier periods from 60 ns after entry, whole periods so that the LO coupling of the copy that keeps its LO averages out. If the two windows differ by more than 5% (or 20 nA), the current has not settled and the run gives no figure. The run ends at 176 ns instead of 240 ns. Most of its time goes to the wake-up of the two copies with their control blocks, which the entries from Run cannot avoid.

**div.** The rising sclk edges are counted over 32 carrier periods from 20 ns at fc and at 1.3 fc (8 expected), and the run ends 55.5 ns into the transient, just after the window at fc. A divider that stops, divides wrongly or starts an sclk period late gives another count.

**rxstart.** The run ends 40 ns after en. Start-up is still taken against the mean duty of the last 10 cycles, and a receiver that is disturbed within those cycles gives no figure, so a start-up beyond about 25 ns fails. The figures are unchanged (2.48, 3.62, 4.73 and 6.92 ns at ff_hot, tt, ss_hot and ss_cold).

Scratch copies checked the failing side. rxstart ended 11 ns after en gave no figure at ss_cold (6 and 9 rising edges), div with en delayed to 22 ns counted 7 sclk edges at both frequencies at tt (ratio_error = 1), and standby with a 30 ns wait refused its figure (below).

Each bench below ran once, alone among our runs, with `signoff sim ... -j 1` (1 to 4 other ngspice runs of other work were on the 8 cores, load 2.3 to 5.9). Minutes are from the run folders' file times, and the commit is the one each ran on.

| Bench | Runs in CI | Before, minutes a run (CI) | Now, minutes a run | Commit |
|---|---|---|---|---|
| standby | 1 (ff_hot) | 17.1 | 12.3 | 91412c7 |
| div | 4 | 5.1 to 5.6 | 2.3 to 2.6 (9.9 in all) | 91412c7 |
| rxstart | 4 | 3.0 to 3.9 | 1.05 to 1.15 (4.4 in all) | 91412c7 |
| supply (new) | 1 (ss_cold) | | 6.3 | 754a568 |
| ampm_short (new) | 3 samples at ss_cold | | 2.3 to 2.6 (7.8 in all) | 91412c7 |

From the 177 CPU-minutes of the last clean-clone run, the duplicate slow-corner ampm runs save about 10, standby 4.8, div about 11.5 and rxstart about 9.4 (the minutes above, which ran beside fewer other runs than CI has). Supply and ampm_short add 14.1. Two more cuts followed. tx now ends 115 ns after en, which gave the same figures at tt as the run to 140 ns (86.339 ns, 11.874 dBm and 26.43% against 26.429%, scratch runs of commit e430c6a), while a maximum step of 20 ps there moved the efficiency by 0.1 point and was not taken then (it is now, below). ampm and supply now step 8 carrier periods a code, 4 settling and 4 measured, instead of 12:

| ampm on the circuit as landed | 12 periods a code | 8 periods a code |
|---|---|---|
| tt, spread_deg | 0.751 | 0.749 |
| tt, pout_dbm and duty_error_pct | 11.874, 0.236 | 11.874, 0.235 |
| ss_cold, spread_deg | 4.006 | 3.997 |
| ss_cold, pout_dbm and duty_error_pct | 10.688, 0.871 | 10.688, 0.870 |

The 12-period figures are from the README's last run and `make mismatch` (commit cf22cf1), the 8-period ones from scratch runs of the same circuit. On the retime branch the two gave 4.673 and 4.624 degrees at ss_cold.

The clean-clone CI run of commit e34a730 then took 176.3 CPU-minutes and 28.9 minutes on 8 cores (`/usr/bin/time -v bash .ci/run`), of which the bench runs took 162.4 (README, Benches and run times). In CI every run took a third longer than alone, with eight side by side (div 3.1 to 3.4 minutes against 2.3 to 2.6, standby 14.6 against 12.3), which is most of the gap to our estimate of about 150. The budget does not close by 26 CPU-minutes (pending). The largest runs left are tx (37.8 CPU-minutes in all), ampm (27.3), agree (21.7, which repeats the model bench's block runs) and dnl (19.5, 14 runs). Shorter maximum steps are no way out for the benches that measure phase or static steps (Retime bank and cell latch, Run time), but div and rxstart still step at 5 ps, and their rows count edges and time a start-up to a few ns.

### Where the time goes

ngspice spends its time evaluating the devices. A profile of ampm's deck at tt (four codes, `rusage all`, the deck of commit e34a730) took 87.5 s, of which 67.9 s went to loading the matrix, 7.7 s to factoring it and 2.3 s to solving it, over 7,580 time points at the 10 ps maximum step with 3.6 Newton iterations each. The deck holds 484 MOSFETs, and 126 of them were the 21 kit buffers that drive the data lines. SKY130's models give every instance its own model card, so each run holds about 400 MB, and runs side by side contend for memory. The same deck (two codes) took 68 s of CPU alone, 70 to 74 s with four side by side, 84 to 93 s with six and 88 to 91 s with eight. ngspice's options did not help: bypass, abstol 1e-10, vntol 1e-5, gear integration and reltol 2e-3 each changed the time by under 10%. So a run costs its MOSFETs times its time points, and the cuts below take devices and points that no figure needs.

| Change | Figures before and after | Minutes a run alone, after |
|---|---|---|
| ampm on 6 periods a code (4 settling, 2 measured) from 20 periods, agree's timing, instead of 8 from 37 | tt: 0.749 and 0.758 deg, 11.874 dBm both, duty error 0.235 and 0.257 points. ss_cold: 3.997 and 3.936 deg, 10.688 dBm both, 0.870 and 0.898 points | 2.1 |
| ampm's and supply's data lines through sky130_fd_sc_hd__inv_1 (2 MOSFETs) instead of buf_2 (6), from inverted sources | supply at ss_cold: 1.813 and 1.822 deg, 10.477 dBm both | supply 3.2 |
| ampm_mismatch on ampm's own samples, so ampm_short and its copy of the deck are gone | the same deck and seeds | |
| tx at a 20 ps maximum step instead of 10 ps | tt: 26.43 and 26.33%, 11.874 and 11.867 dBm, 58.25 and 58.39 mW, wake-up 86.339 ns both | 4.5 |
| tx and standby with code 255 at DC on the code pins, without eight buffers a copy | a static input | |
| div and rxstart at 20 ps instead of 5 ps | div at ss_cold: ratio error 0. rxstart at ss_cold: 6.917 ns both | 0.75 and 0.3 |
| standby at 50 ps instead of 20 ps | ff_hot: 0.591 and 0.589 uA | 8.5 |

The 20 ps step reads tx's efficiency 0.1 point lower, which is the safe side of both efficiency rows, and we take it now because tx is the largest bench. ampm's 6-period deck reads AM-PM 0.06 deg lower at ss_cold, within the scatter of the mismatch samples. Five periods a code with one measured was tried and refused, since the duty needs two rising crossings in its window. Every figure above is from `signoff sim` of one bench at one corner in a scratch folder, on commit 3fa1147 with the change applied, with one to three other runs on the machine.

With the retime bank, its bench and its fault added, the clean-clone CI run of commit e409f17 took 154.6 CPU-minutes and 47.1 minutes, and the run of the same circuit before it 147.7 and 45.1. Both ran at most four signoff runs side by side (`make signoff`), which the measurements above favour over eight: eight side by side would cost about a quarter more CPU time for about a third less wall time. The bench runs took 128.6 minutes, led by ampm (36.1 over 9 runs), agree (22.0), tx (21.8), dnl (11.4, 14 runs), standby (10.0) and retime (9.1). ampm's runs took 3.6 to 4.5 minutes, where the same deck without the bank and latches took 2.1 minutes alone at tt (scratch run above). Neither 150 CPU-minutes nor 30 minutes was reliably met then. The runs side by side differ by 5% between two CI runs of the same commit, most of it in the faults (471 and 571 s).

### Cuts after the retime bank

The two clean-clone runs with the bank took 147.7 and 154.6 CPU-minutes, so we looked for time points that no figure needs. Each figure below is from one `signoff sim` run of one bench at one corner in a scratch worktree, beside one to six other runs of ours; the minutes are wall time of runs under the same load, compared in pairs.

**Maximum step of the stepped decks.** ampm, agree (through ampm's deck), supply and retime now step at most 15 ps instead of 10 ps. Against a 5 ps run at tt the 10 ps run was already converged (AM-PM 0.490 against 0.502 degrees), and 15 ps reads every row on its safe side or within 0.03 point of it:

| Bench, corner | 10 ps | 15 ps | Minutes, 10 and 15 ps |
|---|---|---|---|
| ampm tt, spread, duty error, pout | 0.502, 0.102, 11.872 | 0.626, 0.119, 11.868 | 4.2, 3.3 |
| ampm ss_cold | 3.362, 0.880, 10.687 | 3.397, 0.892, 10.681 | 3.8, 3.2 |
| ampm ss_hot | 2.282, 0.760, 10.621 | 2.305, 0.771, 10.616 | 3.9, 2.8 |
| ampm ff_hot (pout at 1.62 V) | 0.802, 0.349, 10.832 | 0.839, 0.325, 10.829 | 4.3, 3.2 |
| agree tt, phase error and error | 0.926 deg, 0.016 dB | 0.971 deg, 0.014 dB | 6.7, 5.6 |
| supply ss_cold, spread and pout | 1.036, 10.475 | 1.072, 10.469 | 6.6, 5.0 |
| retime ss_cold, shortest pulse | 98.90% | 98.84% | |
| retime ff_hot | 99.96% | 99.70% | |

The tt and ss_cold rows of ampm ran on a scratch circuit that differs from the built one in the trunk loads' inverters (below), the others on the built circuit. A 20 ps step had read AM-PM 0.48 degree higher at tt, which is why the step had stayed at 10 ps. agree's phase error grows by 0.045 degree at tt, against a 1-degree row.

**tx over 8 periods.** tx measures its last 8 carrier periods (two sclk periods, so the control block's activity averages out) and ends 8 periods sooner, so the window still starts about 97 ns after en. Re-measured on the raw file of a scratch run at tt, the last 8 periods of the shorter window gave the same wake-up (87.43 ns), 11.867 dBm both, 58.965 against 58.949 mW and 26.068 against 26.075%.

Tried and refused:
- **A shorter lead-in.** ampm at ss_cold with 12 carrier periods before the first code read code 16 at -46.38 degrees, where 20, 40 and 60 periods read -46.73, -46.79 and -46.79, so its spread fell from 3.58 to 3.23 degrees. The receiver's bias is still settling then. 20 periods stay.
- **One measured period a code** for agree. The phase moves by up to 0.29 degree between the two measured periods at code 16, with 40 periods of lead-in as with 20, and by less at higher codes in proportion to the amplitude: a disturbance of constant size that the two-period window averages out.
- **The trunk loads on the flop's slave node** (Retime bank and cell latch, Failures met).

With these cuts and the wider slave gates, the clean-clone CI run of commit 7fa7837 took 112.4 CPU-minutes (user 6,662 s, system 83 s) and 33.6 minutes on 8 cores, at most four runs side by side. The bench runs took 96.3 minutes: ampm 23.7 (2.0 to 3.0 a run), tx 18.6, agree 15.5, dnl 9.1, standby 9.1, retime 4.3 (2.1 to 2.2 a run), supply 3.9 and flow 3.8, and the four faults 241 s of wall time. Every run is shorter than the step alone explains (ampm 2.0 to 3.0 minutes against 3.6 to 4.5 in the run of e409f17). We have not measured why; the same 4 slots held shorter runs, and less contention between them is our guess. A second clean-clone run on commit abaf019 (the same circuit and benches) gave every figure again to the digit but took 141.9 CPU-minutes and 41.9 minutes, with each bench run 1.2 to 1.55 times as long (dnl 1.55, div 1.44, agree 1.37, ampm 1.28, retime 1.21, flow 0.92). Nothing else of ours ran beside it, so the machine itself ran slower, and a run-to-run spread of that size has to fit under 150 CPU-minutes.

### Failures met

**Standby current still falling 30 ns after entry.** The first shortened run waited 30 ns. vdd's current then fell from 0.742 to 0.683 uA between the two windows, 8%, and the settling check refused the figure, so the wait is now 60 ns.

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

## Control block testbench

The control block is verified in Icarus Verilog by `benches/logic_tb.sv`, a self-checking testbench that drives sarcap_ctrl and feeds its u and b lines to the real-number model (`model/sarcap_model.sv`). The `logic` command bench (`benches/logic.py`) compiles the testbench, the RTL and the model with `iverilog -g2012`, runs them with vvp in the run's folder and passes on the two lines that the testbench prints last, `failures` and `unknown_outputs`. A missing source, a compile error or a transcript that does not end with both lines makes the command exit non-zero, so neither row can read zero by accident. No process corner bears on it, so it runs once, at tt, and takes about a second.

The testbench makes sclk on a fixed 4.37 ns grid and keeps it low until en first rises, as the divider does while it is held in reset. rst_n is low for the first 5 ns. A new code is applied after a falling sclk edge. Logic outputs are read 0.1 ns after an edge or a stimulus change, and the model's amplitude 1.2 ns after u and b change, since the model settles within 1 ns.

With en and rst_n high, the first rising sclk edge sets the first synchroniser flop, the second edge sets the second flop, and the next 16 edges are counted. ready therefore rises on the 18th rising edge, and the first code is registered on the 19th. In the testbench en rises at 10 ns and ready at 85.2 ns.

| Check | Stimulus | Passes when |
|---|---|---|
| Code path | Codes 0 to 255 in turn, then 64 codes from `$random` with seed 915, a new code every cycle | u is the thermometer of code[7:4] and b equals code[3:0] after the next rising edge and not before it. The amplitude is exactly 0.0 at code 0, rises at every step of the sweep and repeats the sweep's value for each random code |
| Code held until ready | Code 255 from time zero, en raised at 10 ns | u and b are zero and the amplitude is exactly 0.0 at every edge up to ready |
| Wake-up count | Each of the six wake-ups in the run | ready rises on exactly the 18th rising edge after en and rst_n are both high |
| en falling, sclk stopped | sclk stopped low at code 255, en dropped 9.4 ns later | rx_en, ready, u and b are low 0.1 ns after en falls and the amplitude is 0.0, and they stay so for three periods with no sclk edge |
| rst_n low mid-run | rst_n low for three rising edges at code 165, sclk running | Everything is cleared at once and stays cleared, and a full wake-up follows the release |
| en low glitch | 1.5 ns inside one sclk cycle, and 3 ns across a rising edge, while running | rx_en follows en at once, ready, u and b are cleared at once, and the full 18-edge wake-up follows |
| en high glitch | 1.5 ns inside one cycle, and 3 ns across a rising edge, from power-down | rx_en follows en at once, and ready, u, b and the amplitude stay at zero for the next 26 edges |
| Invariants | Every sclk edge and every change of en, rst_n or code | rx_en equals en and rst_n, and u and b are zero while ready is low |

Note that sclk keeps running through the glitches and through rst_n low, although the divider would stop it there. This gives the synchronous paths clock edges while they are held cleared.

### Reset test

The reset test runs in the same simulation. rst_n and en start unknown and are driven low at time zero with nonblocking assignments, so every flop already waits on its clear when awake falls. sclk does not run during reset, so only the asynchronous clear can make the outputs known. From the release of rst_n at 5 ns to the end of the run, u, b, rx_en and ready are scanned for X or Z bits at every sclk edge and at every change of en, rst_n or code. `unknown_outputs` is the number of X or Z bits found, summed over all scans.

### Planted fault

`tests/faults/shutdown_synchronous.patch` clears the flops asynchronously from rst_n alone and tests en on the clock, a slip that keeps rst_n working and rx_en following en. en low then clears ready, u and b only at the next rising sclk edge, and never while sclk is stopped. On a patched copy under /tmp the logic bench printed failures = 21 and unknown_outputs = 0. The failing checks were en falling with sclk stopped, the restart after it (ready was still high, so the code path opened on the first edge), and both en low glitches. `signoff run signoff/sarcap.toml --only faults -j 1` planted it and judged logic_bench at 21 against at most 0. That run also remade and judged the clean specification, which at one core takes about as long as a whole sign-off, so it was stopped before it finished.

These figures were made with a stand-in for the model that has the same ports and an amplitude proportional to the code's weight, because the model was not in the project yet. They must be made again once it is.

The testbench was also tried on scratch copies of the RTL with other slips (stand-in model, through `benches/logic.py`):

| Slip | failures | unknown_outputs |
|---|---|---|
| Every flop cleared on the clock only | 1483 | 779 |
| Counter cleared on the clock only | 1478 | 741 |
| Synchroniser cleared on the clock only | 2 | 0 |
| Code registered before ready | 431 | 0 |
| One synchroniser flop | 6 | 0 |
| ready one count early | 6 | 0 |
| Thermometer off by one (`>=`) | 613 | 0 |
| b1 and b0 swapped | 394 | 0 |
| rx_en from en alone | 12 | 0 |

A copy without the branch that loads zeros before ready printed no failure, which is right, because the asynchronous clear already leaves u and b at zero until ready.

### Failures met

**First draft of the fault went unknown at reset.** The first draft only moved the flops' clear from awake to rst_n and kept `if (!awake)` in their bodies. At the falling edge of rst_n a flop read awake before its continuous assignment had updated, so every flop went unknown, and the bench printed 1480 failures and 741 unknown bits. The fault was then caught by the reset test instead of by the shutdown checks. The bodies now test rst_n and en themselves, and the reset test passes under the fault.

The RTL passed every check on its first run, so no change to the control block was needed.

## Control block flow

`scripts/flow.sh OUTDIR` takes `rtl/sarcap_ctrl.sv` through the stock OpenROAD flow on sky130hd, with the configuration, constraints and two small hooks in `flow/` and the flow's work folders under OUTDIR. The flow's Yosys reads the SystemVerilog through its built-in slang front end (SYNTH_HDL_FRONTEND = slang), so the RTL goes in as it is. The `flow` bench runs the script afresh in its own folder, and `python/sarcap/flow_report.py` then reads three figures: routing DRC violations from the detailed router's report, antenna violations from the route log's last antenna check, and the worst setup and hold slack over both corners from a report that the final step writes after extraction (`flow/corner_slack.tcl`, one line for each corner and check). The router's last logged count must agree with its report. A missing or unreadable report, or a failed flow step, ends the bench with an error instead of a figure. `make flow` does the same by hand in build/flow, and `scripts/layout_png.py` drew the picture below at 600 by 600 pixels from the `6_final.gds` of the run given under Results.

![Routed control block](ctrl_layout.png)

### Floorplan and corners

Synthesis gives 67 cells of 946 um2. The core is sized for 30% utilisation (CORE_UTILIZATION = 30), which makes a 3028 um2 core in a die of 58.15 um square. Routed, the block holds 103 cells besides 44 taps and the fill, 1634 um2 or 54% of the core. Of these, 26 are flops, 39 are gates and inverters and 34 are repair buffers, among them a buf_12 on each of the 19 data lines. The clock tree has three clkbuf_16 and a bufinv_16 that CTS added as a balancing load.

| Flow corner | Liberty | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | Nearest view to ss_cold (1.62 V, -40 C). On the routed block it gave less setup slack than ss_100C_1v60 (0.224 against 0.322 ns), because its flops are slower |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | Fastest view in the kit. No view sits at ff_hot's 1.98 V, and this one gave less hold slack than ff_100C_1v95 (0.194 against 0.209 ns) |

The comparisons in the table are single-corner OpenSTA sessions on the final ODB and SPEF of a scratch run with the committed configuration, which routed to the same database as the bench run below. The flow repairs with HOLD_SLACK_MARGIN = 0.1 ns and SETUP_SLACK_MARGIN = 0.2 ns, OR_SEED = 1 and one thread. A conb_1 tie cell gets one site of padding either side before every legalisation, as sky130hd's npc.2 rule needs.

### Constraints

Every delay is derated by 0.95 early and 1.05 late, on cells and nets, clock and data alike.

| Port | Constraint | Reason |
|---|---|---|
| sclk | 4.37 ns period, 0.15 ns transition, 0.1 ns uncertainty | fc/4 at 915 MHz |
| code[7:0] | Input delay 1.311 ns max and 0.437 ns min from sclk, driven by buf_2 | The baseband launches the code on the same sclk edge, and 30% of the period covers its clock-to-output and wires |
| u[14:0], b[3:0] | 100 fF load, output delay 2.185 ns max and 0 min | A NAND input and a trunk-load switch (about 20 fF) at the end of a line of up to 400 um. Each line must settle within half the period, so a code step holds for at least two of its four carrier cycles |
| ready | 50 fF load, output delay 1.311 ns max and 0 min | Read by the baseband on sclk |
| rx_en | 50 fF load, untimed | Combinational from en and rst_n |
| en, rst_n | Driven by buf_2, false paths | Asynchronous clears. On release only the synchroniser's first stage takes a new value, because every other flop holds its cleared value until the synchroniser output rises two edges later |

Port budgets count from the sclk port, not from the mean clock arrival at the registers. The baseband takes sclk from the same net, so the block's own tree latency is a real delay on its outputs and a real shift on its inputs. The SDC therefore stays the same after the tree is built, and we kept the flow's timing repair after CTS instead of SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL that reads the constraints again.

### Results

The run is `signoff sim signoff/sarcap.toml flow --out build/h6_flow_final` on commit e4562e2.

| Figure | slow | fast | Bench |
|---|---|---|---|
| Routing DRC and antenna violations | | | 0 |
| Setup slack | 0.2235 ns | 1.4719 ns | 0.2235 ns |
| Hold slack | 0.3809 ns | 0.1894 ns | 0.1894 ns |

The worst setup path runs from a u flop through its buf_12 to the port at the slow corner, with 0.56 ns of clock latency, 0.94 ns clock-to-output and 0.36 ns in the buffer. The worst hold path is the synchroniser's second stage into the wake-up count at the fast corner. The bench took 163 s of CPU time (149 s user and 14 s system, from `/usr/bin/time -v`) and 2 minutes 42 s of wall time on one core. We did not run the kit's KLayout or Magic DRC on the flow's GDS, only the router's own check and the antenna check.

### Failures met

**Padding named no master.** `set_placement_padding -masters [get_lib_cells sky130_fd_sc_hd__conb_1]` returns one Liberty cell for each corner, and detailed placement stopped with DPL-0039 because neither names a master. The hook now gives the master's name.

**Slack of 0.11 ns on the data lines.** With buf_2 on the 100 fF lines, setup slack at ss_100C_1v60 was 0.11 ns, with a 0.77 ns edge at the port, and the flow left it because it was positive. SETUP_SLACK_MARGIN = 0.2 ns makes the repair size the flops and buffers up to dfrtp_2 and buf_12.

**Hot slow view missed the worst case.** We first took ss_100C_1v60 for the slow corner. Single-corner sessions on that run's block gave 0.151 ns of setup slack with ss_n40C_1v60 against 0.296 ns with the hot view, so the slow corner is now the cold view.

**Crowded core.** At 40% utilisation the buffers brought the routed core to 70%, and the router needed four iterations past the first to clear its last violation (75 s). At 30% it routes in 40 s with 54%, and setup slack went from 0.176 to 0.224 ns.

## Tables

**Inverter delays all NaN.** The delay was taken on the wrong edge at the stage input, which is the inverted stimulus. The falling input is now measured in the first half period.

## Output network

**`pi` undefined in parameters.** ngspice in HSPICE compatibility mode does not know `pi` in `.param` expressions, so the network's Q-of-15 resistors failed to evaluate. The fixture now defines `twopi` itself.
