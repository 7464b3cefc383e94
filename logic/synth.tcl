# Synthesis of dac_logic to sg13g2_stdcell, run as yosys -c logic/synth.tcl

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/logic
file mkdir $build

# read
yosys read_liberty -lib $liberty
yosys read_slang rtl/dac_logic.sv --top dac_logic
yosys hierarchy -check -top dac_logic

# generic synthesis
yosys synth -top dac_logic -flatten
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# technology mapping
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants become tie cells and every output port gets its own driver, so
# that no two ports of the SPICE subcircuit share a net.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# checks
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_dl*
yosys tee -o $build/stat.txt stat -liberty $liberty

yosys write_json $build/dac_logic.json
yosys write_verilog -noattr $build/dac_logic.v
