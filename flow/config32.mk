include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = fuse_seq32
export DESIGN_NICKNAME = fuse_seq32
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint32.sdc

# With 0.2 ns, nearly every one of the 250 registers needed a hold buffer and repair stopped at its buffer
# limit (RSZ-0060) after clock tree synthesis.
export HOLD_SLACK_MARGIN = 0.1

# At 30% the die was 193 um wide, and detailed routing kept 11 metal 3 spacing errors between the pins
# on the right edge and a VDD shape 1 um inside it.
export CORE_UTILIZATION = 25
