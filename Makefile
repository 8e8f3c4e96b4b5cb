PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80

include mk/rtl.mk

.PHONY: all stimulus test unit signoff frame sizing crossings clean

all: rtl

stimulus:
	$(PYTHON) benches/frames.py

# main job: the reference frames at one corner
frame: rtl
	signoff sim signoff/korrmac.toml frame --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests sizing/tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
