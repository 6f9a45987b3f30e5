# mk/flow.mk - sar_ctrl through the stock OpenROAD flow (sky130hd).
# Included by the top Makefile; paths are relative to the project root.
#
#   make flow        flow/sar_ctrl_flow.py: the flow in build/flow/, then violations and the
#                    worst slack at the slow and fast corners (the sign-off's flow bench)

.PHONY: flow
flow:
	python3 flow/sar_ctrl_flow.py
