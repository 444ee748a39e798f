PYTHON ?= python3
KIT ?= sky130
TABLE_KITS ?= sky130 sg13g2

.PHONY: all deps tables ci-tables layout extract test signoff predict agree clean

all: layout

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"

tables: deps
	for kit in $(TABLE_KITS); do $(PYTHON) -m empix tables $$kit || exit 1; done

ci-tables: deps
	for kit in $(TABLE_KITS); do $(PYTHON) -m empix tables $$kit --ci || exit 1; done

layout:
	$(PYTHON) -m empix.layout $(KIT)

extract: layout
	signoff extract signoff/frontend_$(KIT).toml channel

test: deps ci-tables extract
	$(PYTHON) -m pytest -v --durations=0 tests

signoff: deps layout
	signoff run signoff/frontend_$(KIT).toml

predict: deps
	$(PYTHON) -m empix predict $(KIT)

agree: deps
	$(PYTHON) -m empix agree $(KIT)

clean:
	rm -rf build spec
