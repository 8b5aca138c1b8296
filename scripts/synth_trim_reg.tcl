yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rtl/trim_reg.synth.v

# READ
read_liberty -lib $liberty
read_slang rtl/trim_reg.sv --top trim_reg
hierarchy -check -top trim_reg

# GENERIC SYNTHESIS
synth -top trim_reg -flatten

# Only the reset flop maps directly, so the set bits become reset flops with
# an inverter on D and Q. Legalize and fold those inverters before the cell
# mapping, otherwise abc leaves a buffer wherever two of them cancel.
dfflibmap -prepare -liberty $liberty
opt -purge
abc
opt -purge

# TECHNOLOGY MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO -singleton

# NETLIST CLEANUP
splitnets
yosys rename -hide w:*
opt_clean -purge
check -assert
stat -liberty $liberty

# WRITE
file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output
