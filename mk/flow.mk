# logic flow target

.PHONY: flow
flow:
	python3 flow/sar_ctrl_flow.py
