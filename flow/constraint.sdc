# mdll_ctrl (rtl/) in the kit's stock OpenROAD flow on sky130hd (flow/config.mk). Times in ns, loads in pF (the
# sky130_fd_sc_hd Liberty units). The flow times this SDC at its slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners.
current_design mdll_ctrl

# clk_ref is refclk: 100 MHz, 10 ns (specification: the 100 MHz reference).
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
# div_clk is divout: during calibration the free ring divided by 6 (architecture, section Logic: counter at /6). The
# fastest the ring may run is the architecture's figure for the TSPC counter, the ring's top at ff, about 1.7 GHz
# (architecture, blocks table, selcnt); the drawn ring measured 1203.6 MHz at ff, band 7 code 119 (the clean-clone CI
# run of commit b32b5c6, ring bench, row range_high), so the architecture's figure is the bound: 1.7 GHz / 6 =
# 283.3 MHz, taken as 3.5 ns (285.7 MHz).
create_clock -name div_clk -period 3.5 [get_ports div_clk]
# The two are asynchronous: the only crossings are the sampler's two-flop synchronisers and its count handshake
# (rtl/mdll_sampler.sv: the window into divout, busy back into refclk; the count is read as a stable bus once busy
# is low).
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div_clk]
# Jitter and the sources' edges (estimates, not measured here): refclk from refbuf, divout from selcnt's TSPC
# divider; 0.1 ns of uncertainty for setup and 0.05 ns for hold on each clock.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_input_transition 0.1 [get_ports {clk_ref div_clk}]

# 5 % derate on every cell and net delay, at both corners (the issue's figure).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs. reg_we, reg_addr and reg_wdata come from the register port, in refclk's domain: 2 ns (20 % of the period)
# after its rising edge. pd_wide is the PFD's, set at the comparison after refclk's rising edge and held between
# comparisons; the logic samples it on the falling edge: 2 ns after the rising edge (estimate of the PFD's reset
# delay plus its wire). rst_n and sleep are asynchronous: each enters through a two-flop synchroniser or an
# asynchronous clear (rtl/mdll_sync.sv; the standby flop's clear and en, DR-3), so no path from them is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {reg_we reg_addr* reg_wdata* pd_wide rst_n sleep}]
set_input_delay 2.0 -clock clk_ref [get_ports {reg_we reg_addr* reg_wdata* pd_wide}]
set_false_path -from [get_ports {rst_n sleep}]

# Outputs: the control pins of mdll_core (nsel, band, code, en, inj_en, start_n, loop_en, hold_mid) and the status
# and register read lines. Each drives a pin of the analog core or of the register port through up to about 100 um
# of wire: 10 fF (estimate). 2 ns (20 % of refclk's period) kept for the far side.
set_load 0.010 [all_outputs]
set_output_delay 2.0 -clock clk_ref [all_outputs]
