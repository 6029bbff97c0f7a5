PYTHON ?= python3.11
VENV := .venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
DESIGN := designs/dac6.toml
CONFIG := signoff/dac6.toml
DESIGN8S := designs/dac8s.toml
ORDER := build/order/switching_order.toml

TABLES := build/tables
TABLE_SOURCES := necma/gmid.py necma/pelgrom.py necma/spice.py signoff/dac6.limits.toml

.PHONY: venv tables design views dac dac5 test signoff signoff-dac5 crossings order design-dac8s views-dac8s \
	signoff-dac8s signoff-dac8s-mc crossings-dac8s check clean

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tables: $(TABLES)/done

$(TABLES)/done: $(TABLE_SOURCES) | venv
	$(RUN) -m necma tables --out $(TABLES)
	touch $@

design: tables
	$(RUN) -m necma design --out $(DESIGN)

views: venv
	$(RUN) -m necma views --design $(DESIGN) --out build

dac: views

test: venv tables views views-dac8s
	$(RUN) -m pytest -q -n $$(nproc) --dist loadfile

signoff: views
	signoff run $(CONFIG)

crossings: views
	signoff run signoff/dac6-crossings.toml --only spec

# the generated block that CI signs off beside dac6
dac5: venv tables
	$(RUN) -m necma dac --bits 5 --unit-current 2u --name dac5

signoff-dac5: dac5
	signoff run build/dac5/signoff/dac5.toml

# the segmented block; its record takes the switching order of the order study
order: $(ORDER)

$(ORDER): necma/order.py | venv
	$(RUN) -m necma order --out build/order

design-dac8s: tables order
	$(RUN) -m necma design --bits 8 --unary-bits 6 --unit-current 1u --limits signoff/dac8s.limits.toml \
		--order $(ORDER) --out $(DESIGN8S)

views-dac8s: venv
	$(RUN) -m necma views --design $(DESIGN8S) --out build

signoff-dac8s: views-dac8s
	signoff run signoff/dac8s.toml

# the locked Monte Carlo rows of dac8s, 40 samples each, outside CI
signoff-dac8s-mc: views-dac8s
	signoff run signoff/dac8s-mc.toml

# the crossings of dac8s's ranges, outside CI
crossings-dac8s: views-dac8s
	signoff run signoff/dac8s-crossings.toml --only spec

check: test signoff signoff-dac5 signoff-dac8s

clean:
	rm -rf build
