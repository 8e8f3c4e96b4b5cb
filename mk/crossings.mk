CROSSINGS_JOBS ?= 3

.PHONY: crossings
crossings: rtl layout
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS)
