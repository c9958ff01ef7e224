# ==============================================================================
# config.mk                      rotor_ctrl in the stock flow, ihp-sg13g2
# ==============================================================================

export DESIGN_NAME     = rotor_ctrl
export DESIGN_NICKNAME = rotor_ctrl
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

# slang reads every file at once, so the package only has to come first.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ROTOR_ROOT)/rtl/rotor_pkg.sv \
                            $(ROTOR_ROOT)/rtl/rotor_sync.sv \
                            $(ROTOR_ROOT)/rtl/rotor_gray_count.sv \
                            $(ROTOR_ROOT)/rtl/rotor_meter.sv \
                            $(ROTOR_ROOT)/rtl/rotor_lock.sv \
                            $(ROTOR_ROOT)/rtl/rotor_watchdog.sv \
                            $(ROTOR_ROOT)/rtl/rotor_regs.sv \
                            $(ROTOR_ROOT)/rtl/rotor_seq.sv \
                            $(ROTOR_ROOT)/rtl/rotor_ctrl.sv
export SDC_FILE           = $(ROTOR_ROOT)/flow/rotor_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 70
export PLACE_DENSITY    = 0.80

# Tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(ROTOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROTOR_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
