# nosto_logic synthesis onto sky130_fd_sc_hd

yosys -import

set liberty $::env(LIBERTY)
set output $::env(OUTPUT)

# Read the kit cells and the design
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top nosto_logic rtl/nosto_logic.sv
hierarchy -check -top nosto_logic

# Map onto the kit, leaving out the low-power and probe cells
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*}
synth -top nosto_logic -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Tie constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

write_json $output.json
write_verilog -noattr -noexpr $output.v
