.PHONY: flow flow-png

flow:
	$(PYTHON) flow/run.py

# rewrites the committed picture of the routed block, so CI never runs it
flow-png: flow
	$(PLOT_PYTHON) flow/plot.py
