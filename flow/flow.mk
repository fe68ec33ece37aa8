.PHONY: flow

# ctrl through the stock OpenROAD flow, into build/flow
flow: build/ctrl_gates.v
	python3 flow/ctrl_flow.py --out build/flow
