# SAR LOGIC LAYOUT

.PHONY: flow

# one run of the flow bench, as CI runs it
flow:
	signoff sim $(CONFIG) flow
