# sarcap

Sarcap is an 8-bit switched-capacitor power amplifier (SCPA) hard macro in SKY130 for the burst transmitter of a sub-GHz IoT radio. It delivers at least 10 dBm into 50 ohms at 915 MHz from a 1.62 V supply, and has a power-down state with a bounded wake-up.

A differential LO at the carrier is squared up by a self-biased receiver and spread by a tapered inverter tree to 20 unit cells. Each cell is a NAND gate that passes the clock while its data bit is set, followed by a tapered class-D inverter that switches the bottom plate of one array capacitor between vss and vddpa. Fifteen unary cells carry the four MSBs and a 4-bit C-2C segment carries the four LSBs, so the fundamental at the top plate (`rf`) steps in 256 equal parts. Off the core, a series inductor resonates the array and an L-match presents about 25 ohms to it from the 50-ohm load. A control block in sky130_fd_sc_hd cells registers the code, decodes the MSBs to thermometer lines and sequences wake-up.

```
 lo_p/lo_n ──► rx ──► clktree ──┬──► 15 unary cells ──► core: 15 x Cu         ┐
 (50 ohm, diff)                 ├──►  4 LSB cells   ──► core: C-2C segment   ├─ rf ─ Ls ─ Lm ─┬─ 50 ohm
                                ├──►  1 dummy cell  ──► core: termination    ┘                Cm
                                └──► div (/4) ── sclk ──► ctrl ── u[14:0], b[3:0], rx_en
 en, rst_n, code[7:0] ──────────────────────────────────► ctrl ── ready, sclk pin
```

## Results

RESULTS_TABLE

## Getting started

On a fresh machine of this kind (Debian with ngspice, Yosys, the sky130A PDK under `$PDK_ROOT` and the `signoff` command on the PATH), from the root of a clone:

```
bash .ci/run                # installs the packages, builds everything and runs the tests and sign-off (`make check`)
make tx                     # main job: the whole amplifier at typical, through `signoff sim signoff/sarcap.toml tx --corner tt`
```

`.ci/run` installs what the project uses (apt and pip packages) and then calls `make check`, which is the test command. `make check` builds the control block's netlist and the device tables, runs pytest, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (`signoff/pending`), which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `rx`, `clktree`, `div`, `cell`, `driver`, `array`, `core`, and the hierarchy `sarcap` |
| `rtl/sarcap_ctrl.sv` | Control block |
| `scripts/` | Synthesis of the control block and its conversion to a SPICE netlist of kit cells |
| `benches/` | ngspice benches, their post scripts, and the output network fixture |
| `python/sarcap/` | Device and inverter tables (`tables.py`), C-2C ladder equations (`ladder.py`), raw-file measurement (`measure.py`) |
| `tests/` | pytest tests of the measurement code and the ladder equations |
| `signoff/` | Sign-off configuration, the specification's limits, and the pending list |
| `doc/` | Design review table and design notes |

## Blocks

| Block | Function | First-cut sizes |
|---|---|---|
| rx | Two self-biased complementary pairs (lvt) with swapped inputs on one bias node, AC-coupled through 0.52 pF MIM capacitors and biased at their own trip point through res_high_po; power-down switches cut every lvt device off the rails and pull the output low | Pairs 4/8 um, tails twice the pair, switches 8/16 um |
| clktree | Tapered inverter tree to 20 identical leaves, plus true and complement taps for the divider | Trunk 2/4, 8/16, 30/60 um; leaves 3/6 um; PMOS at L = 0.18 um |
| div | Static divide-by-4; the first stage is a transmission-gate latch pair clocked only by the tree's taps, held in reset while the receiver is off | First stage 1/1.5 um, second half size, sclk buffer 4/8 um |
| cell | NAND2 (clock, data) and a two-inverter pre-driver | NAND 3 um, inverters 4/12 and 16/48 um |
| driver | Final class-D inverters; the half final of the LSB and dummy cells carries a gate-only copy of the missing half | nfet_01v8 48 um, pfet_01v8 240 um at L = 0.18 um (15 mA saturated at the slow corners) |
| array | 41 unit capacitors of Cu/2 = 125 fF (cap_mim_m3_1, 7.75 um square): 15 unary cells of two units, a 4-bit C-2C segment with estimated bottom-plate parasitics and 304 kohm res_high_po from each series node to vss | 4.0 pF at the top plate; series inductor 7.56 nH |
| core | 20 finals and the array, the block to be drawn | |
| ctrl | Code register, 4-to-15 thermometer decoder, LSB pass-through and wake-up sequencer, synthesised to 66 sky130_fd_sc_hd cells | |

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

BENCH_TABLE
