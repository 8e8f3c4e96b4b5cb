# plots and tables of the datasheet, from the spec folder of one signoff run
RUN ?= build/signoff/korrmac/spec
SCHEMATIC_VALUES ?=

.PHONY: datasheet datasheet-plots datasheet-tables

datasheet: datasheet-plots datasheet-tables

datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN)

datasheet-tables:
	$(PYTHON) doc/datasheet_tables.py $(RUN) $(if $(SCHEMATIC_VALUES),--schematic $(SCHEMATIC_VALUES))
