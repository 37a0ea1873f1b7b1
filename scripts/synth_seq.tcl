# Sequencer synthesis

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir  build/seq

file mkdir $out_dir

# Load the kit cells as black boxes
puts "synth_seq: reading $liberty"
yosys read_liberty -lib $liberty

# Read the design
puts "synth_seq: reading rtl/matkap_seq.sv"
yosys read_slang -D SYNTHESIS --top matkap_seq rtl/matkap_seq.sv
yosys hierarchy -check -top matkap_seq

# Synthesize
puts "synth_seq: synthesizing matkap_seq"
yosys synth -top matkap_seq -flatten

# Map flops and logic
puts "synth_seq: mapping onto the kit cells"
# The flops without Q_N are used, because the SPICE converter needs every pin connected.
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_*
yosys abc -liberty $liberty
yosys opt_clean -purge

# Tie constants and split buses
yosys setundef -zero
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports -format _
yosys opt_clean -purge
yosys rename -enumerate

# Check and write
yosys check -assert
yosys tee -q -o $out_dir/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/matkap_seq.v
puts "synth_seq: wrote $out_dir/matkap_seq.v"
