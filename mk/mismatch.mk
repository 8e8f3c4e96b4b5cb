MISMATCH_SEEDS ?= 40
MISMATCH_RUN ?= build/mismatch
MISMATCH_CORNER := tt_027C_1v80

.PHONY: mismatch mismatch-table

# the full-scale frame over many seeds in both modes, outside CI, recorded in doc/mismatch.md
mismatch: rtl layout
	signoff sim signoff/korrmac.toml offset --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SEEDS) --out $(MISMATCH_RUN)/offset
	signoff sim signoff/korrmac.toml fullscale --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SEEDS) --out $(MISMATCH_RUN)/fullscale
	signoff sim signoff/korrmac.toml fullscale --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SEEDS) --schematic --out $(MISMATCH_RUN)/fullscale_schematic
	signoff sim signoff/korrmac.toml fullscale_az --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SEEDS) --out $(MISMATCH_RUN)/fullscale_az
	signoff sim signoff/korrmac.toml azoffset --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SEEDS) --out $(MISMATCH_RUN)/azoffset
	signoff sim signoff/korrmac.toml model --corner $(MISMATCH_CORNER) --out $(MISMATCH_RUN)/model
	$(MAKE) mismatch-table

mismatch-table:
	$(PYTHON) model/mismatch.py $(MISMATCH_RUN) --table doc/mismatch.md
