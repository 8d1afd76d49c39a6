yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang --top vref_testctl $::env(RTL)
hierarchy -check -top vref_testctl
synth -top vref_testctl -flatten

# no low-power, probe or delay cells
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
