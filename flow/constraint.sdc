source /opt/signoff/sdc.tcl

create_clock -name CK -period 5.0 [get_ports CK]

# Slot and mid-slot clocks out of the two sg13g2_lgcp_1 gates, each passing one CK pulse in two. A
# combinational clock would pulse on every CK edge and open the mid-slot latches while their inputs
# change. The source is the gate's own CLK pin, so the latency runs through CLK to GCLK and never
# through the enable register, and OpenSTA needs -master_clock to find CK from there.
create_generated_clock -name CKS -source [get_pins slot_gate.gate/CLK] -master_clock CK -edges {1 2 5} [get_pins slot_gate.gate/GCLK]
create_generated_clock -name CKM -source [get_pins mid_gate.gate/CLK] -master_clock CK -edges {3 4 7} [get_pins mid_gate.gate/GCLK]

# jitter and margin
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival CK]

# comparator decisions, launched by the strobe at CK falling
set_input_delay {*}$outside -clock_fall -max 1.5 [get_ports {CMP[*]}]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports {CMP[*]}]

# reset and enables from the host, on CK
set_input_delay {*}$outside -max 1.0 [get_ports {RST_N EN[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {RST_N EN[*]}]

# switch controls settle 0.5 ns before the comparator strobes at CK falling
set switches [get_ports {TRK[*] PRE[*] CONV[*] DNP[*] DNN[*]}]
set_output_delay {*}$outside -clock_fall -max 0.5 $switches
set_output_delay {*}$outside -clock_fall -min 0.0 $switches

# TOP and PHASE change at CK falling and settle 1 ns before the next sampling edge
set_output_delay {*}$outside -max 1.0 [get_ports {TOP[*] PHASE}]
set_output_delay {*}$outside -min 0.0 [get_ports {TOP[*] PHASE}]

# output word to the host
set_output_delay {*}$outside -max 2.0 [get_ports {DOUT[*] DVALID}]
set_output_delay {*}$outside -min 0.0 [get_ports {DOUT[*] DVALID}]

# ENL has no budget: it follows EN while RST_N is low and holds from the release, so no clock
# launches it

# The wrap latch only sets: its D is its own Q or last_token. The loop from Q back to D carries no
# change, so it is cut to keep OpenSTA from borrowing the whole open phase around it.
set_false_path -from [get_cells ring.wrap_latch.latch] -to [get_pins ring.wrap_latch.latch/D]

# Each decision latch, and the shared BIT0 latch, is open only while every gate that reads it is
# closed: its DN pair by held, the output word by DONE. Only the value held from the closing edge is
# ever read, so the latches are timed as registers on that edge and no path runs through them open.
set_disable_timing -from D -to Q [get_cells -filter {ref_name =~ sg13g2_dl*} {*DECISION* out.BIT0*}]
