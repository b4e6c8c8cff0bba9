# Sarcap datasheet

Sarcap is an 8-bit switched-capacitor power amplifier (SCPA) hard macro in SKY130 for the burst transmitter of a sub-GHz IoT radio. From a 915 MHz differential LO and an 8-bit amplitude code it delivers at least 10 dBm into 50 ohms at 1.62 V through an off-core series inductor and L-match. Phase modulation rides on the LO, so the macro covers polar transmitters whose phase is carried by the clock. It has an asynchronous power-down with leakage-only current and a sequenced wake-up of under 100 ns.

The macro holds a self-biased clock receiver, a tapered inverter tree, a bank of 19 flops that retimes the code lines on the trunk's rising edge, 20 unit cells (data latch, NAND gate, pre-driver and class-D final) and a capacitor array of 15 unary cells and a 4-bit C-2C segment, whose top plate is the `rf` pin, and MOS decoupling of 219 pF on vddpa and 201 pF on vdd. A control block in sky130_fd_sc_hd cells registers the code, decodes the upper nibble to thermometer lines and holds the code at zero until the clock path is alive. The core (finals and array) is drawn and every figure below that involves it comes from its extracted netlist.

![Core layout](core_layout.png)

The drawn core, 394 by 190 um (`make layout`).

![Control block after the stock OpenROAD flow](ctrl_layout.png)

The control block after the stock OpenROAD flow on sky130hd (`make flow`), 58 um square.

## Ports

| Port | Direction | Description |
|---|---|---|
| lo_p, lo_n | in | LO at fc = 915 MHz, each side a sine of at least 250 mV amplitude from 50 ohms, AC-coupled inside the receiver |
| en | in | Enable, asynchronous. High turns the receiver on at once. Low clears the code path and turns the receiver off at once, with or without an LO |
| rst_n | in | Asynchronous reset, active low |
| code[7:0] | in | Amplitude code, registered on the rising edge of sclk |
| sclk | out | fc/4 sample clock for the baseband |
| ready | out | High while the code path is released |
| rf | out | Array top plate, to the off-core series inductor |
| vddpa | supply | Final inverters, 1.62 to 1.98 V |
| vdd | supply | Receiver, tree, divider, pre-drivers and control block, at the same voltage as vddpa |
| vss | ground | Common ground |

## Modes

| Mode | Entered by | State |
|---|---|---|
| Power-down | rst_n low, or en low | Receiver off with its output low, tree static, divider in reset, code, thermometer lines and ready cleared, every bottom plate at vss. Leakage only |
| Wake | en high | Receiver on at once. The control block synchronises en on sclk (two flops) and counts 16 sclk cycles with the code held at zero |
| Run | count done | ready high. The code is registered on every rising sclk edge. The retime bank takes the decoded lines at the next rising edge of the trunk, and each cell's latch passes its bit while its clock is low, so the array changes only between whole plate pulses |

ready rises on the 18th rising sclk edge after en and rst_n are both high, and the first code is registered on the 19th. With the receiver's start-up this puts the load envelope within 5% of its final value 86 to 91 ns after en (table below).

## Specification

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

Every figure above comes from one clean-clone CI run (`.ci/run` with an empty HOME) of commit 7fa7837 on 2026-12-21, which ended SIGNOFF OPEN: every binding row was met at every corner, all four planted faults of this configuration were caught, and the project's own model_phase_error row fails at ff_hot (below). The core's own configuration ended SIGNOFF PASS in the same run, with DRC, LVS, its planted layout fault and its top-plate capacitance (4.196 pF at tt). A column such as `tt vdd=1.62` is the corner with the supply that a row sets, and `ss_cold mismatch` holds fixed-seed mismatch samples (10 for dnl_unary, 3 for ampm_mismatch). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low).

The From column says what a figure was computed on. The core (finals and array) is always its drawn layout's extraction, and the receiver, tree, divider and cells are schematics with junction areas and estimated wire loads. The model's rows come from the model with its parameters taken at that corner from the extracted core and the block runs, the logic rows from the RTL in Icarus, and the flow rows from the control block's routed layout.

The two stretch rows gate nothing. The model's 16-QAM EVM is at most 0.65%, and the transistors' own 16 codes, interpolated, give at most 1.04% (agree bench, ss_cold). The 30% efficiency at tt is missed, at 26.0%, because the drive alone takes 28.1 of the model's 54.1 mW (below). retime_pulse is the shortest plate pulse, as a share of a half period, while u0 and b0 change at every carrier phase, an absent pulse counting as whole. It holds at both corners: the shortest pulse was 98.8% at ss_cold, a whole pulse of p0 far from any data edge, and 99.7% at ff_hot, so no data edge on u0 or b0 shortened a pulse below the plates' own width by more than a fraction of a percent. supply_pout and supply_ampm come from the supply bench behind a package model (Integration), and ampm_mismatch from 3 mismatch samples of ampm's stepped transient at 6 periods a code.

## Model

`model/sarcap_model.sv` is a real-number SystemVerilog model of the amplifier for system simulation (Icarus Verilog). It takes the u and b lines of the control block and gives the fundamental's amplitude at the load and its phase. Its parameters come from the core's netlist and two short block runs at the corner in question, which the model bench makes (`signoff sim signoff/sarcap.toml model --corner tt` writes them to `model.params` in its run folder, and `+params=FILE` loads them). The design notes give its equations.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Full-code load power, model (dBm) | 11.87 | 10.70 | 10.64 | 12.66 |
| Full-code efficiency, model (%) | 28.5 | 28.5 | 27.2 | 27.4 |
| Full-code efficiency, tx bench (%) | 26.4 | 27.5 | 25.9 | 24.5 |
| Worst amplitude error against the transistors at the 16 codes (dB) | 0.021 | 0.041 | 0.041 | 0.015 |
| Worst phase error at the 16 codes (deg) | 0.59 | 1.03 | 0.18 | 1.09 |
| AM-PM spread, model (deg) | 1.10 | 2.90 | 2.72 | 0.61 |
| AM-PM spread, agree's transient (deg) | 0.75 | 3.93 | 2.90 | 0.64 |
| 16-QAM EVM, model (%) | 0.31 | 0.67 | 0.68 | 0.23 |
| 16-QAM EVM, agree's transient (%) | 0.21 | 1.11 | 0.72 | 0.35 |
| 256-code INL, model (LSB) | 0.67 | 0.81 | 0.36 | 0.55 |
| Ideal SCPA at full code (dBm) | 12.48 | 11.36 | 11.36 | 13.24 |

The amplitude agrees with the transistors within 0.05 dB at every corner, against the specification's 0.3 dB, so the model serves for power, AM-AM and efficiency. Its phase carries the four terms of AM-PM: each plate's edge against the held array, each plate's wiring coupling to the plates that are held, the held cells' on-resistance turning the array's Thevenin voltage, and the network off resonance at the capacitor corner (design notes, section Model). It follows the transistors within 0.6 degree at tt and ss_hot, but misses by up to 1.09 degrees at ss_cold and ff_hot, where the plates' own edges with the network in place are not yet modelled well enough, so its EVM there is within a factor of 1.65 of the transistors'.

We hold the model against the ideal SCPA of Azam, CMOS Digital Transmitters for Emerging Applications, section 2.4.1 (equations 2.5 to 2.11), with lossless switches at 50% duty, all of the array switching, and the same network and Q. The ideal gives 0.58 to 0.74 dB more power than the model and 79.7% efficiency, which is the network's own. The model's 28.5% at tt comes from the parts that the ideal equations leave out. At full code it splits 54.0 mW into 15.4 mW in the load, 4.9 mW lost in the finals' resistance and the network, 0.2 mW of charge sharing, 5.5 mW for the plates' own wiring and 28.0 mW for the receiver, tree, pre-drivers and the finals' gates. The tx bench draws 58.3 mW, and the 4.3 mW between them is not traced (the finals' crowbar current, which the model leaves out, is the first candidate).

`make yield` records a 200-sample model yield of the full 256-code INL at tt and 1.62 V, with the kit's MIM mismatch and a 5% spread on the parasitics (doc/model_yield.md). With the model of commit e34a730 the INL is 0.73 LSB nominal and at most 0.78 LSB, and all 200 samples are within 1 LSB. Mismatch alone moves it by at most 0.075 LSB. At the sign-off before the four terms (commit 5fcf275) the transistors bowed more than the model at the 16 codes (0.74 against 0.51 LSB at tt), so the systematic part of this record may be optimistic. That comparison was not repeated.

## Integration

**Supplies.** vdd and vddpa must be at the same voltage, 1.62 to 1.98 V. At full code and typical conditions the macro draws 59.0 mW in all (tx bench). The model splits it into about 16 mA from vddpa (the array's load and network current, and the plates' own wiring) and 16 mA from vdd (receiver, tree, pre-drivers and the finals' gates). vddpa's charge for a whole period, about 18 pC at tt, is drawn within the plates' rising edges of 40 to 80 ps, so its current peaks at a few hundred mA. The macro holds its own MOS decoupling, 220 pF on vddpa and 200 pF on vdd, which keeps each rail within 5% over a carrier period at full code.

**Supply impedance.** Beyond the macro's decoupling, each of vdd, vddpa and vss should reach a stiff supply through no more than 1 nH and 0.1 ohm, about one short bond wire each. That is what the supply bench assumes, with an ideal supply on the board side. There, at ss, -40 C and 1.62 V, with the code held at zero for the first 37 carrier periods and then stepped upward through the 16 AM-PM codes from 16 to 255, 8 periods each, the macro still gave 10.47 dBm at full code and 1.07 degrees of AM-PM, and each rail moved by at most 35 mV against the macro's own ground (CI run named under Specification). After a step from full code down to code 16, the bond wires ring with the decoupling, and the AM-PM behind this package fails the 6-degree limit. No supply impedance has yet been shown to hold the AM-PM after such steps. The array's return current flows through vss, so the macro's ground moved by up to 84 mV at the carrier against the board's (earlier run, design notes, Supply bench). A second vss bond wire or a downbond would lower that bounce (not simulated).

**LO drive.** Each of lo_p and lo_n needs a sine of at least 250 mV amplitude from a 50-ohm source at 915 MHz. The inputs are AC-coupled through 0.52 pF MIM capacitors and biased at the receiver's own trip point, so no external bias is needed. The receiver starts in under 7 ns at every corner.

**Output network.** rf is the top plate of the array. A series inductor must resonate its capacitance at fc: 4.20 pF at tt as drawn and extracted (3.68 to 4.74 pF over the corners), which takes 7.21 nH. A low-pass L-match (4.35 nH in series, 3.48 pF across the load) then presents 25 ohms to the array from 50 ohms. Every figure here assumes a Q of 15 on each of these parts. With ideal switches and all of the array switching, the network would deliver 11.6 dBm at 1.62 V with typical capacitors and 11.4 dBm with them high (the model bench's ideal SCPA). A lower Q costs power and efficiency in proportion to the extra series resistance, and Ls must be retuned if the rf routing adds capacitance.

**Code interface.** The baseband drives code[7:0] from sclk, which the macro generates (fc/4, 4.37 ns). The control block was routed for a code that arrives up to 30% of a period (1.31 ns) after the sclk edge at the macro's port and stays for at least 10% of it (0.44 ns), with the u and b lines settled within half a period (design notes, section Control block flow). The code is held at zero until ready, so the baseband can start sending at any time after en.

**Power-down entry.** Drop en (or rst_n). The code path and the receiver turn off asynchronously, so the LO may stop at the same time or before. Power-down current is leakage only, 0.71 uA at ff, 1.98 V and 85 C (standby bench, 60 to 80 ns after entry), 0.12 uA more than before the retime bank and latches. The models carry no gate current, so the decoupling's gate leakage comes on top, by hand estimate at most 0.53 uA. Every bench that holds the control block keeps rst_n low for its first 5 ns, and an integrator should do the same at power-up.

## Curves

![Power and efficiency against code at typical](power.png)

Load power and efficiency against code at tt, from the model bench of the CI run named under Specification, with the load power of the transistors at the agree bench's 16 codes. The efficiency's saw-tooth is the LSB cells, each of which costs a cell's drive for a sixteenth of a unary cell's power or less.

![AM-AM and AM-PM at the four corners](ampm.png)

AM-AM as the distance in LSB from a line through zero and the full-code amplitude, and AM-PM against code 255, at the four corners, from the ampm bench of the same run.

![Wake-up at typical](tx_wakeup.png)

Wake-up of the whole circuit at tt from the tx bench of the same run: en rises at 10 ns, ready follows the synchroniser and the count, and the load envelope settles.
