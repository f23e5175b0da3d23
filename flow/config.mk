# timbre_ctrl on ASAP7, stock OpenROAD flow
# flow/run.sh passes this file as DESIGN_CONFIG, by its absolute path.

TIMBRE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TIMBRE_ROOT := $(abspath $(TIMBRE_FLOW)/..)

export PLATFORM         = asap7
export DESIGN_NAME      = timbre_ctrl
export DESIGN_NICKNAME  = timbre_ctrl

# Read the SystemVerilog with slang
export VERILOG_FILES      = $(sort $(wildcard $(TIMBRE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TIMBRE_FLOW)/timbre_ctrl.sdc

# Map for the reference clock
# The flow would take the first -period of the SDC. The prescaler domain is a
# few registers that repair meets at its own period, with LVT cells.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Synthesise at the slow corner
export CORNER = WC

# Use the kit's LVT cells beside its RVT cells, RVT first
# The fine dither's add, carry and clamp miss the prescaler clock with RVT
# cells alone (Design failures, Dither over the fastest prescaler rate).
export ASAP7_USE_VT = RVT LVT

# Repair at the slow and the fast corner
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
# A site of padding each side of a cell eases pin access on M1 and M2.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Leave the ports unbuffered
# A buffer at early and another at p took 65 of the 90 ps from early to p.
export DONT_BUFFER_PORTS = 1

# Global route with less of M2
# The detailed router's first two passes dominate the flow's CPU time, and
# fewer M2 straps leave it fewer violations to repair (Design failures, Flow
# over its time budget).
export FASTROUTE_TCL = $(TIMBRE_FLOW)/fastroute.tcl

# Skip the per-stage metric reports, which no figure reads
export SKIP_REPORT_METRICS = 1

# Repair with margins, in ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Repair after the tree against port budgets that follow it
# SDC_FILE is unset by the clock tree stage, so the SDC travels as TIMBRE_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TIMBRE_FLOW)/post_cts.tcl
export TIMBRE_SDC             = $(TIMBRE_FLOW)/timbre_ctrl.sdc
