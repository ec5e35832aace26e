# Control logic on ref at 250 MHz (times in ps, loads in fF)
current_design cinch_quad_logic

set ref_period 4000
set io_budget [expr {0.2 * $ref_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The fb counter runs on the divided ring. During the band search the fastest band over N = 12 gives up
# to 494 MHz (5.92 GHz at ss_hot), so fb is timed at 500 MHz rather than at its locked 250 MHz.
create_clock -name fb -period 2000 [get_ports fb]

# fb and ref are unrelated until lock. Only the gate (one two-flop synchroniser) and the count cross,
# and the count is read only after the gate has been shut for longer than the synchroniser's latency.
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# Sign-off margin on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port, synchronous to ref
set_input_delay  $io_budget -clock ref_clk [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay $io_budget -clock ref_clk [get_ports {reg_rdata[*] lock ready}]

# Codes and controls to the analog blocks, which settle over many reference cycles
set_output_delay $io_budget -clock ref_clk [get_ports {band[*] ndiv[*] hold power_down trim_90[*] trim_180[*] trim_270[*]
    duty_0[*] duty_90[*] duty_180[*] duty_270[*] det_sel[*] duty_sel[*] det_short det_swap det_offset[*] det_clk det_en}]

# det_out is the comparator's decision on det_clk's rising edge and is read on the next ref edge.
# Half the cycle is left for det_clk's wire and the comparator.
set_input_delay [expr {0.5 * $ref_period}] -clock ref_clk [get_ports det_out]

# rst_n, en and phase_ok have no relation to ref and each enters through a two-flop synchroniser
set_false_path -from [get_ports {rst_n en phase_ok}]

set_load 1.0 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
