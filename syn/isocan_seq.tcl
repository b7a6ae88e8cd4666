# ----------------------------------------------------------------------------
# isocan_seq.tcl : Yosys synthesis of the sequencer onto sg13g2_stdcell
# ----------------------------------------------------------------------------

yosys -import

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build   $::env(BUILD)

# Read and elaborate
read_liberty -lib $liberty
read_slang rtl/isocan_seq.sv --top isocan_seq
hierarchy -check -top isocan_seq

# Generic synthesis
synth -top isocan_seq -flatten
opt_clean -purge

# Technology mapping
dfflibmap -liberty $liberty
abc -liberty $liberty

# abc leaves one pd inverter per flop. Merge them, so that one net clears
# every flop.
opt_merge -share_all
opt_clean -purge

# Constants go through tie cells, never straight to a supply.
setundef -zero
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Reports and netlists
check -assert
tee -o $build/isocan_seq.stat stat -liberty $liberty
write_verilog -noattr $build/isocan_seq.v
write_json $build/isocan_seq.json
write_spice -neg vss -pos vddd $build/isocan_seq.raw.sp
