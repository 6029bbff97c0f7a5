PYTHON ?= python3.11
VENV := .venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
DESIGN := designs/dac6.toml
CONFIG := signoff/dac6.toml

.PHONY: venv views dac test signoff check clean

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: venv
	$(RUN) -m necma views --design $(DESIGN) --out build

dac: views

test: venv
	$(RUN) -m pytest -q

signoff: views
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
