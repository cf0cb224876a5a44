# ---------------------------------------------------------------------------
# config_aon.mk  Flow settings of the always-on part
# ---------------------------------------------------------------------------

export DESIGN_NAME        = aurvex_aon
export DESIGN_NICKNAME    = aurvex_aon

include $(dir $(lastword $(MAKEFILE_LIST)))config_common.mk

# The platform's TopMetal straps need a core of about 55 um on a side, so
# the core is sized for them rather than for the few cells.
export CORE_UTILIZATION   = 6
export PLACE_DENSITY      = 0.50

# No port buffers
# A buffer on ALIVE would sit on VDD with its input floating while the
# switched supply is off, and draw crossbar current in power-down.
export DONT_BUFFER_PORTS  = 1
