CROSSINGS_JOBS ?= 3

.PHONY: crossings
crossings: rtl
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS)
