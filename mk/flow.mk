# Stock OpenROAD flow

.PHONY: flow-place

# Place the node logic and report slack at ss_100C_1v60 and ff_n40C_1v95
flow-place:
	bench/flow/place build/flow
