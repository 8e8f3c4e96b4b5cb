PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80
PYTHON_DEPS := build/python-deps.stamp

# the cheap build, ahead of the targets of mk/
.DEFAULT_GOAL := all

include $(sort $(wildcard mk/*.mk))

.PHONY: all stimulus test unit signoff frame sizing clean

all: rtl layout

# python packages of the scripts and tests, into the running interpreter
$(PYTHON_DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

stimulus:
	$(PYTHON) benches/frames.py

# main job: the reference frames at one corner
frame: rtl layout
	signoff sim signoff/korrmac.toml frame --corner $(CORNER)

unit: $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q tests sizing/tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

sizing: $(PYTHON_DEPS)
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
