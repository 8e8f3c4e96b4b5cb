.PHONY: logic

# the logic's own benches in Icarus, without signoff
logic:
	$(PYTHON) benches/logic.py --strict
