# mdll_ctrl (rtl/) through the kit's stock OpenROAD flow on sky130hd: synthesis, floorplan, place, clock tree, route,
# finish. flow/run.py runs `make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>` in a build folder; the flow
# itself is used as installed, never copied or edited.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SNOOZE_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end
export VERILOG_FILES      = $(sort $(wildcard $(SNOOZE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# The flow's own two corners, from the kit's Liberty (architecture, bench table: ss_100C_1v60 and ff_n40C_1v95);
# synthesis maps on the platform's typical Liberty, every repair and report after it sees both corners.
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A few hundred cells: 40 % of the core, the stock gcd's figure
export CORE_UTILIZATION = 40
# Hold repaired to 0.1 ns above zero, so that the fast corner keeps a margin after routing's parasitics
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT  = 100
# The flow's only seed
export OR_SEED = 1

# Adders left to ABC's delay mapping, as the stock gcd does: the platform's map (cells_adders_hd.v) turns every adder
# into a ripple chain of ha and fa cells: in the first run of this flow the divout counter's chain took 4.5 ns at
# the slow corner against 3.5, and the fit's set-up (mdll_fit, num to reach) 13.2 ns against 10 (docs/failures.md)
export ADDER_MAP_FILE :=

# Each corner's worst setup and hold paths after the final report (reports/.../6_corners.rpt, read by flow/run.py)
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corners.tcl
