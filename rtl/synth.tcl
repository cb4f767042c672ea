# pawretain_seq synthesis

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/seq
file mkdir $out_dir

# read the kit cells and the design
read_liberty -lib $liberty
read_slang rtl/pawretain_seq.sv --top pawretain_seq

# synthesise and map to the kit
synth -top pawretain_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# report and write
tee -o $out_dir/stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr $out_dir/pawretain_seq.v
write_json $out_dir/pawretain_seq.json
