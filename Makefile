PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80

include $(sort $(wildcard mk/*.mk))

.PHONY: all stimulus test unit signoff frame sizing clean

all: rtl

stimulus:
	$(PYTHON) benches/frames.py

# main job: the reference frames at one corner
frame: rtl
	signoff sim signoff/korrmac.toml frame --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests sizing/tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
