# Controller synthesis
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/ctrl/ctrl.v
file mkdir [file dirname $netlist]

# Read the kit's cells as black boxes and the RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/ctrl.sv
synth -top ctrl -flatten

# Map the clock gate by hand
# and2b_1 takes CLK on the bottom of its NAND stack, so CLK moves no node inside the cell in
# sleep. abc prefers nor2b_1, whose input inverter would toggle on every CLK edge.
select -assert-count 1 {w:clock_gated} {%ci1:+[Y]} {t:$_ANDNOT_} {%i}
techmap -map flow/ctrl_gate.v {w:clock_gated} {%ci1:+[Y]} {t:$_ANDNOT_} {%i}

# Map flip-flops, latches and the remaining gates
# The lpflow and probe cells are kept out, as in the stock flow's platform.
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt -purge
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Refuse any generic cell that was left unmapped
select -assert-none {t:$*}
check -assert

# Check that one static gate on SLEEP stops CLK ahead of every flip-flop
select -assert-count 1 {w:clock_gated} {%ci1:+[X]} {t:sky130_fd_sc_hd__and2b_1} {%i}
select -assert-count 1 {w:SLEEP} {%co1:+[A_N]} {t:sky130_fd_sc_hd__and2b_1} {%i}
select -assert-count 1 {w:CLK} {%co1:+[B]} {t:sky130_fd_sc_hd__and2b_1} {%i}
select -assert-count 1 {w:CLK} {%co1} {c:*} {%i}
select -assert-count 3 {t:sky130_fd_sc_hd__dfrtn_1}
select -assert-count 3 {w:clock_gated} {%co1:+[CLK_N]} {t:sky130_fd_sc_hd__dfrtn_1} {%i}

# Check that PD clears SLEEP directly and reaches no clock or latch gate
select -assert-count 1 {w:PD} {%co1:+[RESET_B]} {t:sky130_fd_sc_hd__dfrtn_1} {%i}
select -assert-none {w:PD} {%co1:+[A_N,B]} {t:sky130_fd_sc_hd__and2b_1} {%i}
select -assert-none {w:PD} {%co1:+[CLK_N]} {t:sky130_fd_sc_hd__dfrtn_1} {%i}
select -assert-none {w:PD} {%co1:+[GATE]} {t:sky130_fd_sc_hd__dlxtp_1} {%i}

# Check that the delay chain on the rise of SLEEP is whole
select -assert-count 3 {t:sky130_fd_sc_hd__clkdlybuf4s50_1}

# Check that SLEEP alone opens the trim latches
select -assert-count 3 {w:SLEEP} {%co1:+[GATE]} {t:sky130_fd_sc_hd__dlxtp_1} {%i}

# Write the cell count and the netlist that the flow routes, with its buses whole
tee -o build/ctrl/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/ctrl/ctrl_flow.v

# Write the same netlist with one port a bit for the transistor netlist
splitnets -ports
opt_clean -purge
write_verilog -noattr -noexpr $netlist
