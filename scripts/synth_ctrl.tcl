# Synthesis of sarcap_ctrl to sky130_fd_sc_hd, run from the project root by 'make ctrl'
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cell views, so that Yosys knows the pin directions of mapped cells
read_liberty -lib $liberty

read_slang rtl/sarcap_ctrl.sv --top sarcap_ctrl
hierarchy -check -top sarcap_ctrl
synth -top sarcap_ctrl -flatten

# Mapping
# Keep to plain gates and reset flops: the SPICE netlist is simulated at transistor level,
# and low-power, tristate, delay, probe and multi-output cells only slow that down
set avoid {*lpflow* *probe* *dlygate* *dlymetal* *clkdlybuf* *einv* *ebuf* *dlx* *dlr* *sdf* *edf* *fa_* *ha_* *macro*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# Constants and ports for the SPICE conversion
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

check -assert
tee -o build/ctrl/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/ctrl/sarcap_ctrl.v
