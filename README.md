# sarcap

Sarcap is an 8-bit switched-capacitor power amplifier (SCPA) hard macro in SKY130 for the burst transmitter of a sub-GHz IoT radio. It delivers at least 10 dBm into 50 ohms at 915 MHz from a 1.62 V supply, and has a power-down state with a bounded wake-up.

A differential LO at the carrier is squared up by a self-biased receiver and spread by a tapered inverter tree to 20 unit cells. Each cell is a NAND gate that passes the clock while its data bit is set, followed by a tapered class-D inverter that switches the bottom plate of one array capacitor between vss and vddpa. Fifteen unary cells carry the four MSBs and a 4-bit C-2C segment carries the four LSBs, so the fundamental at the top plate (`rf`) steps in 256 equal parts. Off the core, a series inductor resonates the array and an L-match presents about 25 ohms to it from the 50-ohm load. A control block in sky130_fd_sc_hd cells registers the code, decodes the MSBs to thermometer lines and sequences wake-up.

```
 lo_p/lo_n ──► rx ──► clktree ──┬──► 15 unary cells ──► core: 15 x Cu         ┐
 (50 ohm, diff)                 ├──►  4 LSB cells   ──► core: C-2C segment   ├─ rf ─ Ls ─ Lm ─┬─ 50 ohm
                                ├──►  1 dummy cell  ──► core: termination    ┘                Cm
                                ├──► div (/4) ── sclk ──► ctrl ── u[14:0], b[3:0], rx_en
                                └──► retime bank (19 flops on the trunk) ◄── u, b; retimed lines to the cells' latches
 en, rst_n, code[7:0] ──────────────────────────────────► ctrl ── ready, sclk pin
```

## Results

Every figure below comes from one clean-clone CI run (`.ci/run` with an empty HOME) of commit 7fa7837 on 2026-12-21, on 8 cores. The clean-clone run of commit 1f1a769 on the same day, after which only documents and comments had changed, gave every figure of the table again to the digit and the same verdicts. The amplifier's configuration ended SIGNOFF OPEN: every binding row is met at every corner, all four planted faults of this configuration are caught, and the one row that fails is on the pending list: the project's own model_phase_error at ff_hot. The core's own configuration ended SIGNOFF PASS in the same run, with DRC, LVS, its top-plate capacitance (4.196 pF at tt) and its planted layout fault. The core (finals and array) is simulated from its drawn layout's extraction, and the rest of the circuit from its schematic. The From column says which, read from the cells that each bench's runs were given, because signoff labels every figure of this configuration as schematic (a `tool:` row in the pending list). `scripts/results_table.py` wrote this table from the run's `spec/values.csv`. A column such as `tt vdd=1.62` is the corner with the supply that a row sets, and `ss_cold mismatch` holds fixed-seed mismatch samples (10 for dnl_unary, 3 for ampm_mismatch). The datasheet (`doc/datasheet.md`) gives the same table with the ports, the model and integration notes.

| Row | Limit | tt | tt vdd=1.62 | ss_cold | ss_cold mismatch | ss_hot | ff_hot | ff_hot vdd=1.62 | From |
|---|---|---|---|---|---|---|---|---|---|
| pout_full | at least 10 dBm |  | 10.9 |  |  |  |  | 10.8 | extracted core |
| pout_full_slow | at least 10 dBm |  |  | 10.7 |  | 10.6 |  |  | extracted core |
| efficiency_full | at least 20 % | 26 |  | 27.1 |  | 25.5 | 24.1 |  | extracted core |
| dnl_unary | at most 0.5 LSB |  |  |  | 0.142 (worst of 10) |  |  |  | extracted core |
| ampm_spread | at most 6 deg | 0.581 |  | 3.52 |  | 2.31 | 0.839 |  | extracted core |
| wakeup | at most 200 ns | 87.4 |  | 90.7 |  | 89.6 | 86.3 |  | extracted core |
| pd_current | at most 25 uA |  |  |  |  |  | 0.714 |  | extracted core |
| supply_power_typ | at most 120 mW | 59 |  |  |  |  |  |  | extracted core |
| function_tt | at least 10 dBm | 11.9 |  |  |  |  |  |  | extracted core |
| function | at least 10 dBm | 11.9 |  | 10.7 |  | 10.6 | 12.7 |  | extracted core |
| rx_startup | at most 100 ns | 3.62 |  | 6.92 |  | 4.73 | 2.48 |  | schematic, no core |
| rx_stability | at least 45 deg | 90.3 |  | 95.9 |  | 97.6 | 92.5 |  | schematic, no core |
| model_agreement | at most 0.3 dB | 0.0137 |  | 0.024 |  | 0.0205 | 0.0134 |  | model against the extracted core |
| logic_bench | at most 0 | 0 |  |  |  |  |  |  | RTL and model (Icarus) |
| logic_reset | at most 0 | 0 |  |  |  |  |  |  | RTL and model (Icarus) |
| flow_violations | at most 0 | 0 |  |  |  |  |  |  | OpenROAD flow |
| flow_setup_slack | at least 0 ns | 0.224 |  |  |  |  |  |  | OpenROAD flow |
| flow_hold_slack | at least 0 ns | 0.189 |  |  |  |  |  |  | OpenROAD flow |
| evm_16qam (stretch) | at most 4 % | 0.296 |  | 0.648 |  | 0.654 | 0.22 |  | model, from the extracted core |
| efficiency_typ (stretch) | at least 30 % | 26 |  |  |  |  |  |  | extracted core |
| div_ratio | at most 0 | 0 |  | 0 |  | 0 | 0 |  | schematic, no core |
| plate_duty | at most 2 % | 0.09 |  | 0.935 |  | 0.771 | 0.325 |  | extracted core |
| lsb_bit_weight | at most 0.25 LSB | 0.0597 |  | 0.0515 |  | 0.0514 | 0.0718 |  | extracted core |
| cell_duty | at most 2 % | 0.006 |  | 0.747 |  | 1.03 | 0.084 |  | model, from the extracted core |
| model_phase_error | at most 1 deg | 0.971 |  | 0.826 |  | 0.359 | 1.1 |  | model against the extracted core |
| supply_pout | at least 10 dBm |  |  | 10.5 |  |  |  |  | extracted core |
| supply_ampm | at most 6 deg |  |  | 1.07 |  |  |  |  | extracted core |
| ampm_mismatch | at most 6 deg |  |  |  | 3.83 (worst of 3) |  |  |  | extracted core |
| retime_pulse | at least 98 % |  |  | 98.8 |  |  | 99.7 |  | extracted core |

Every transistor row is met at all four corners on the extracted core, and pout at full code has its least margin at ss_hot (10.62 dBm). The code lines are retimed on the carrier, by a bank of 19 flops at the trunk and a latch in every cell (design notes, section Retime bank and cell latch), and the trunk loads switch on the retimed lines. AM-PM at ss_cold reads 3.52 degrees nominal and 3.83 degrees in the worst of 3 mismatch samples, against 4.0 nominal before the bank. The retime bench holds its row at both corners (98.8% of a half period at ss_cold and 99.7% at ff_hot), since the flops' slave gates were widened to 0.84/1.68 um, and the cell latch clocked on the wrong phase gives 84.4% and 95.3%, so its fault is caught. Behind a package model of 1 nH and 0.1 ohm on each rail with the macro's own decoupling, the supply bench gives 10.5 dBm and 1.07 degrees at ss_cold, with the code held at zero and then stepped upward through the 16 AM-PM codes. After a step from full code down to code 16, the bond wires ring with the decoupling, and the AM-PM behind this package fails the 6-degree limit. No supply impedance has yet been shown to hold the AM-PM after such steps. The model carries the four AM-PM terms (design notes, section Model). Its amplitude agrees with the transistors within 0.03 dB, and its phase within 0.97 degrees at tt, ss_cold and ss_hot, but 1.10 degrees at ff_hot, against the project's 1-degree row (pending). The 30% efficiency stretch goal at typical is missed (26.0%), because the drive takes 28 of the model's 54 mW. `make yield` records the model's 256-code INL over 200 mismatch samples at 1.62 V in `doc/model_yield.md`, and `make mismatch` the ampm bench over 5 samples at ss_cold in `doc/ampm_mismatch.md` (commit 7a9c509: AM-PM at most 4.73 degrees, and the plate duty more than 2 points off in two samples, pending).

![Wake-up at typical](doc/tx_wakeup.png)

Wake-up of the whole circuit at typical from the run above (tx bench): en rises at 10 ns, ready after the synchroniser and the 16-cycle count, and the load envelope is within 5% of its final value 87 ns after en.

![AM-AM and AM-PM at the four corners](doc/ampm.png)

AM-AM and AM-PM against code at the four corners, from the ampm bench of the same run. `make plots` redraws these and the datasheet's power plot from the last sign-off run.

## Getting started

On a fresh machine of this kind (Debian with ngspice, Yosys, Icarus Verilog, OpenROAD and its flow under `$FLOW_HOME`, KLayout, the sky130A PDK under `$PDK_ROOT` and the `signoff` command on the PATH), from the root of a clone:

```
bash .ci/run                # installs the packages, builds everything and runs the tests and sign-off (`make check`)
make tx                     # main job: the whole amplifier at typical, through `signoff sim signoff/sarcap.toml tx --corner tt`
make flow                   # the control block through the stock OpenROAD flow, in build/flow
make yield                  # the model's 256-code INL over 200 mismatch samples at 1.62 V, recorded in doc/model_yield.md
make mismatch               # the ampm bench at ss_cold over 5 fixed-seed mismatch samples, recorded in doc/ampm_mismatch.md
```

`.ci/run` installs what the project uses (apt and pip packages) and then calls `make check`, which is the test command. `make check` builds the control block's netlist, the device tables and the drawn and extracted core, runs pytest, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (`signoff/pending`), which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `rx`, `clktree`, `div`, `retime`, `cell`, `driver`, `array`, `core`, `decap`, and the hierarchy (`pa` holds the receiver, tree, retime bank, cells and core, `sarcap` the whole macro) |
| `rtl/sarcap_ctrl.sv` | Control block |
| `flow/` | Configuration, constraints and hooks of the control block's run through the stock OpenROAD flow (`scripts/flow.sh`) |
| `layout/` | gdstk script that draws the core (`make layout`), and the merge of the extracted finals' fingers into one device each (`make extracted`) |
| `scripts/` | Synthesis of the control block and its conversion to a SPICE netlist of kit cells, the control block's OpenROAD run, the model yield, the AM-PM mismatch record, the results table, the plots and layout pictures, and a scratch tool that moves the plate couplings of a netlist to vss (used by no test or bench) |
| `benches/` | ngspice benches, their post scripts, the output network fixture, the model and agree benches with the model's testbench, and the control block's Icarus testbench with its command (`logic_tb.sv`, `logic.py`) |
| `model/` | Real-number SystemVerilog model of the amplifier (`sarcap_model.sv`) |
| `python/sarcap/` | Device and inverter tables (`tables.py`), C-2C ladder equations (`ladder.py`), raw-file measurement (`measure.py`), the model's block runs (`blocks.py`), its parameters, runs and figures (`model.py`), and figures of the OpenROAD run (`flow_report.py`) |
| `tests/` | pytest tests of the measurement code, the dnl and supply post scripts, the ladder equations, the finger merge, the model, the mismatch record and the flow report reader, and the planted faults (`tests/faults/`) |
| `signoff/` | Sign-off configurations of the whole amplifier and of the drawn core, the specification's limits, and the pending list |
| `doc/` | Datasheet, design review table, design notes, the model yield and AM-PM mismatch records, and the plots |

## Blocks

| Block | Function | Sizes |
|---|---|---|
| rx | Two self-biased complementary pairs (lvt) with swapped inputs on one bias node, AC-coupled through 0.52 pF MIM capacitors and biased at their own trip point through res_high_po; power-down switches cut every lvt device off the rails and pull the output low | Pairs 4/8 um, tails twice the pair, switches 8/16 um |
| clktree | Tapered inverter tree to 20 identical leaves, plus true and complement taps for the divider; code-switched loads on the last trunk node cancel the finals' code-dependent edge delay | Trunk 2/4, 8/16, 30/82 um; leaves 3/8 um; PMOS at L = 0.18 um; one 2.6 um square MIM behind a transmission gate a thermometer line, 1.4 and 1.0 um squares on b3 and b2 |
| div | Static divide-by-4; the first stage is a transmission-gate latch pair clocked only by the tree's taps, held in reset while the receiver is off | First stage 1/1.5 um, second half size, sclk buffer 4/8 um |
| retime | 19 flops beside the trunk, clocked by x3 (the trunk node that drives the leaves), cleared while en is low; the trunk loads and cells take the retimed lines | 13 devices a flop: transmission-gate master with a clocked keeper, transmission-gate slave 0.84/1.68 um, output inverter 2/4 um; one ckb inverter 4/12 um for the bank |
| cell | Data latch (a transmission gate on the leaf clock and x3, open while the leaf is low), NAND2 (clock, data) and a two-inverter pre-driver, rise and fall balanced to the bottom plate | Latch 1/2.5 um; NAND 5 um stack, 12 um clock PMOS; inverters 2.5/10 and 12/34 um |
| driver | Final class-D inverters; b0 to b2 have full finals, and the half final of b3 and the dummy carries a gate-only copy of the missing half | nfet_01v8 48 um, pfet_01v8 120 um at L = 0.18 um |
| array | 41 unit capacitors of Cu/2 = 125 fF (cap_mim_m3_1, 7.75 um square): 15 unary cells of two units, a 4-bit C-2C segment, trim MIMs of 2.0, 2.95 and 2.68 um across its series capacitors, and 100 kohm res_high_po from each series node to vss | 4.0 pF at the top plate on the schematic, 4.20 pF extracted at tt; series inductor 7.21 nH |
| core | 20 finals and the array, the block that is drawn (`layout/core.py`) and simulated from its extraction | 394 by 190 um as drawn |
| ctrl | Code register, 4-to-15 thermometer decoder, LSB pass-through and wake-up sequencer, synthesised to 66 sky130_fd_sc_hd cells | |
| decap | MOS decoupling on vddpa and vdd, thin-oxide nfet_01v8 with the gate on the rail, for at most 5% droop over a carrier period at full code | 219 pF on vddpa and 201 pF on vdd, 4 um gates in 6 um fingers, 0.053 mm² of gate |

![Core layout](doc/core_layout.png)

The drawn core (`make layout`, 394 by 190 um): 41 unit capacitors in a 3 by 15 array with a ring of dummies, unary pairs point-symmetric about the centre, the C-2C segment and its resistors in the middle, and the 20 finals in a row underneath with met5 supply straps. Every bottom-plate strap has the same length from its final, 309.5 um to a unary plate and 220.1 um to a segment plate, and the routing lanes between the array and the finals carry the padding. `make extracted` extracts it with Magic (capacitance only) and merges each final's fingers back into one device, and every bench that holds the core simulates that netlist. `signoff/core.toml` judges the core alone: DRC, LVS and its top-plate capacitance.

## Ports

| Port | Direction | Description |
|---|---|---|
| lo_p, lo_n | in | LO at fc = 915 MHz, each side from a 50-ohm source, sine, at least 250 mV amplitude a side, AC-coupled inside rx |
| en | in | Enable, asynchronous. High turns the receiver on at once, low clears the code path and turns the receiver off at once, with or without an LO |
| rst_n | in | Asynchronous reset, active low |
| code[7:0] | in | Amplitude code, registered on the rising edge of sclk |
| sclk | out | fc/4 sample clock for the baseband |
| ready | out | High while the code path is released |
| rf | out | Array top plate, to the off-core series inductor |
| vddpa | supply | Final inverters, 1.62 to 1.98 V |
| vdd | supply | Receiver, tree, divider, pre-drivers and control, same voltage as vddpa |
| vss | ground | Common ground |

## Operation

After en rises, the receiver starts at once and the divider begins to produce sclk. The control block synchronises en on sclk, counts 16 sclk cycles with the code held at zero and then raises ready, after which the code is registered on every rising sclk edge. en or rst_n low clears the code, the thermometer lines, ready and the receiver enable asynchronously, so the macro enters power-down even when the LO has already stopped.

## Benches and run times

Eight benches are plain ngspice decks in `benches/`, and five (model, agree, retime, logic and flow) are command benches that run the project's own scripts. Signals and clocks come through a real source impedance with real edges: the LO from 50 ohms a side (a 250 mV sine, the least the port allows), control lines and the retime bench's data lines through sky130_fd_sc_hd__buf_2, and the data lines of ampm, supply and dnl through sky130_fd_sc_hd__inv_1 (two devices instead of six, since a run's time follows its device count). A line held at one level, such as the code in tx and standby, is a DC source. The output network (`benches/network.spice`) has a Q of 15 on every element. Benches that hold the control block keep rst_n low for their first 5 ns, and idle currents come from a transient. tx, ampm and dnl write a raw file with only the nodes that their figures need, and a post script reads it through `python/sarcap/measure.py`, which takes the fundamental by a single-bin DFT over whole carrier periods after settling, and static steps from line fits on either side of the plate edges. The other decks measure in ngspice itself. The model and agree benches simulate through the header and netlist that signoff gives them, and the logic and flow benches run once, at tt (design notes, sections Model, Control block testbench and Control block flow).

| Bench | Holds | Figures |
|---|---|---|
| tx | Whole circuit with the control block and the network; rst_n released at 5 ns, en at 10 ns, code 255, run to 106 ns after en at a 20 ps maximum step, the last 8 carrier periods measured | wakeup_ns, pout_dbm, supply_mw, efficiency_pct |
| ampm | rx, tree, retime bank, cells, core and network; 16 codes from 16 to 255 from 20 periods on, 6 carrier periods each (4 settling, 2 measured), at a 15 ps maximum step; also 3 fixed-seed mismatch samples at ss_cold | spread_deg, pout_dbm (code 255), duty_error_pct, duty16_pct, lsb_skew_ps |
| supply | As ampm, behind a package model of 1 nH and 0.1 ohm on each of vdd, vddpa and vss, with the macro's decoupling, at 8 periods a code from 37 periods on, since the package rings for tens of ns, at a 15 ps maximum step | spread_deg, pout_dbm, duty_error_pct, ripple of each rail |
| dnl | Cells and core, top plate floating after a reset switch opens; the cells clocked from a 50-ohm source, low for 1.05 ns to load each code and high for 1.05 ns to apply it, data through kit inverters; steps from code 0 to 1, 2, 4, 8, 16 and 255, and to both codes of every unary boundary | dnl_max_lsb, bit_error_lsb |
| retime | Command bench: rx, tree, retime bank, cells, core and network; a 14-period probe for the trunk edge and the buffers' delays, then u0 and b0 through kit buffers toggling with opposite levels once a period, the data edge in 5 ps steps over 175 ps either side of the trunk's rising edge and at 8 phases over the rest of the period, at ss_cold and ff_hot, at a 15 ps maximum step; the edges' real offsets must cover 150 ps either side with no gap over 7.5 ps | pulse_min_pct |
| standby | Two copies of the whole circuit with the decoupling at code 255, entering power-down at 96 ns, as soon as they run: reset with the LO running, and en low with the LO stopped 5 ns later; two windows of 9 periods from 60 ns after entry, which must agree within 5% | idd_ua |
| rxstart | rx loaded by the tree, bias node started at vss and at vdd, run to 40 ns after en | startup_ns |
| rxloop | rx at its balanced operating point, self-bias loop opened with a Tian probe | phase_margin_deg |
| div | rx, tree and divider, sclk edges over 32 carrier periods at fc and at 1.3 fc | ratio_error |
| model | Command bench: one final of the extracted core at DC and with an AC point, then rx, tree, one switching cell, core and network for 34 carrier periods (`python/sarcap/blocks.py`); the core's capacitances from its netlist; the real-number model over all 256 codes in Icarus | evm_pct, pout_dbm, efficiency_pct, spread_deg, inl_lsb, cell_duty_error_pct, and the ideal SCPA's power and efficiency |
| agree | Command bench: the model bench's block runs and model, then ampm's deck | error_db, phase_error_deg, each AM-PM term's share, rf against p0 beside the held-cell formula, spread_deg and model_spread_deg, evm_pct from the transistors' 16 codes and model_evm_pct |
| logic | Command bench: the control block's self-checking testbench and reset test in Icarus Verilog around the model, no corners | failures, unknown_outputs |
| flow | Control block through the stock OpenROAD flow (`scripts/flow.sh`), run afresh in the bench's own folder, no corners | violations, setup_slack_ns, hold_slack_ns |

Wall time of each bench run in the CI run named under Results, with up to 4 runs side by side on 8 cores (from the run folders' file times, `scripts/results_table.py --times`). Each simulation is one ngspice thread, so these minutes are close to CPU minutes. The whole of `.ci/run` took 33.6 minutes and 112.4 CPU-minutes (user and system time of it and all it started, from `/usr/bin/time -v`), against the 150 aimed at. The 53 bench runs took 96.3 of them, and the rest is the build (about 2), pytest (about 2, most of it the model's tests), the core's own configuration (about 1) and the four faults of this configuration (241 s with 4 side by side): the crossed LSB bits remake the layout and extraction and run dnl at the four corners, the half-width pre-driver runs the model bench at the four corners, the wrong-phase latch runs retime at ss_cold and ff_hot, and the synchronous shutdown runs the logic bench. A second clean-clone run of the same circuit (commit abaf019, which changed only documents and the mismatch record's script) gave every figure of the table again to the digit, but took 141.9 CPU-minutes and 41.9 minutes: each bench run took 1.2 to 1.55 times as long as in the first (flow and logic excepted), so the machine's speed varied by that much between the two runs, and the budget holds with about 8 CPU-minutes to spare at the slower of them. A third clean-clone run, of commit 1f1a769 (the same circuit and benches, documents and comments changed), again gave every figure to the digit and took 44.0 CPU-minutes (user 2,582 s, system 57 s) and 13.3 minutes, each bench taking 2.0 to 3.2 times fewer minutes than in the first (rxloop excepted, last column of the table below). Only this third run met the about 30 minutes aimed at, so on this machine the same CI took 13.3 to 41.9 minutes, and the wall time stays a pending target. The two clean-clone runs before these, with the bank at a 10 ps step, took 147.7 and 154.6 CPU-minutes and 45.1 and 47.1 minutes. Since then ampm, agree, supply and retime step at most 15 ps, which reads AM-PM up to 0.12 degree higher, pout up to 0.007 dB lower and the shortest retime pulse up to 0.26 point lower than a 10 ps step, the safe side of each row, and the plate duty within 0.03 point (design notes, section Bench run times), and tx measures 8 periods instead of 16. signoff runs at most four runs side by side (`make signoff`), because each ngspice run holds a few hundred MB of per-device model cards and contends for memory: one deck took 1.07 times its CPU time alone with four side by side and 1.32 times with eight.

| Bench | Runs | Minutes a run | Minutes in all | Minutes in all, run of 1f1a769 |
|---|---|---|---|---|
| ampm | 9 | 2.0 to 3.0 | 23.7 | 7.6 |
| tx | 4 | 4.4 to 4.8 | 18.6 | 8.3 |
| agree | 4 | 3.6 to 4.3 | 15.5 | 5.5 |
| dnl | 14 | 0.5 to 0.8 | 9.1 | 3.7 |
| standby | 1 | 9.1 | 9.1 | 4.2 |
| retime | 2 | 2.1 to 2.2 | 4.3 | 1.9 |
| supply | 1 | 3.9 | 3.9 | 1.4 |
| flow | 1 | 3.8 | 3.8 | 1.2 |
| model | 4 | 0.9 to 1.0 | 3.8 | 1.2 |
| div | 4 | 0.7 to 0.9 | 3.2 | 1.1 |
| rxstart | 4 | 0.2 | 0.8 | 0.4 |
| logic | 1 | 0.3 | 0.3 | 0.1 |
| rxloop | 4 | 0.0 | 0.0 | 0.1 |
| all | 53 | | 96.3 | 36.7 |

The lock holds pout at 1.62 V from the slow corners' own ampm runs, so those corners no longer repeat their run. tx ends 106 ns after en and measures its last 8 periods, so a wake-up later than about 97 ns fails the run instead of being measured. standby, div and rxstart end once their rows are decided, and each fails or gives no figure when its event falls outside its window (design notes, section Bench run times).
