# Made the report_dcalc fixtures in this folder. Run from here with
#   sta -no_init -no_splash -exit generate.tcl
# The bad_*.txt files are edits of dfxtp_1_clk_q.txt made below.

read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib
read_verilog design.v
link_design arcs
create_clock -name clk -period 5 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.002 [all_outputs]

# PIN CAPACITANCES AND set_load ONLY
report_dcalc -from nand/A -to nand/Y -digits 4 > nand2_1_a_y.txt
report_dcalc -from flop/CLK -to flop/Q -digits 4 > dfxtp_1_clk_q.txt
report_dcalc -from rflop/RESET_B -to rflop/Q -digits 4 > dfrtp_4_reset_b_q.txt
report_dcalc -from latch/D -to latch/Q -digits 4 > dlxtp_1_d_q.txt
report_dcalc -from latch/GATE -to latch/Q -digits 4 > dlxtp_1_gate_q.txt
report_dcalc -from icg/CLK -to icg/GCLK -digits 4 > dlclkp_2_clk_gclk.txt

# CONSTRAINT ARCS
report_dcalc -from flop/CLK -to flop/D -digits 4 > checks.txt
report_dcalc -from flop/CLK -to flop/D -min -digits 4 >> checks.txt
report_dcalc -from rflop/CLK -to rflop/RESET_B -digits 4 >> checks.txt

# WITH WIRE CAPACITANCE FROM SPEF
read_spef design.spef
report_dcalc -from nand/A -to nand/Y -digits 4 > spef.txt
report_dcalc -from flop/CLK -to flop/Q -digits 4 >> spef.txt

# BAD TEXT
proc edit {from to pairs} {
  set f [open $from r]
  set text [read $f]
  close $f
  set f [open $to w]
  puts -nonewline $f [string map $pairs $text]
  close $f
}
edit dfxtp_1_clk_q.txt bad_line.txt {"Table value = 0.2762" "Table value at 0.2762"}
edit dfxtp_1_clk_q.txt bad_number.txt {"Delay = 0.2797" "Delay = 0.27.97"}
set f [open dfxtp_1_clk_q.txt r]
set text [read $f]
close $f
set f [open bad_truncated.txt w]
puts -nonewline $f [string range $text 0 [expr {[string last "PVT scale factor" $text] - 1}]]
close $f
