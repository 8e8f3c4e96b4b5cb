MODEL_CORNERS := tt_027C_1v80 ss_n40C_1v62 ss_125C_1v62 ff_125C_1v98
MODEL_RUN ?= build/signoff/korrmac/spec/model

.PHONY: model model-test linearity

# the model bench at the four corners, four runs at once of two decks each, into build/model/CORNER
model: rtl layout
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 4 -I{} \
	  signoff sim signoff/korrmac.toml model --corner {} --out build/model/{}

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py

# every code against the input at each corner, from the parameters of the last run
linearity:
	cd model && $(PYTHON) linearity.py $(abspath $(wildcard $(MODEL_RUN)/*/model_parameters.json)) \
	  --table ../doc/linearity.md --plot ../doc/linearity.png
