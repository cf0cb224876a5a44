# ---------------------------------------------------------------------------
# config_fsm.mk  Flow settings of the switched search FSM
# ---------------------------------------------------------------------------

export DESIGN_NAME        = aurvex_fsm
export DESIGN_NICKNAME    = aurvex_fsm

include $(dir $(lastword $(MAKEFILE_LIST)))config_common.mk

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
