PYTHON ?= python3
KIT ?= sky130

.PHONY: all deps layout extract test signoff clean

all: layout

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"

layout:
	$(PYTHON) -m empix.layout $(KIT)

extract: layout
	signoff extract signoff/frontend_$(KIT).toml channel

test: deps extract
	$(PYTHON) -m pytest -v tests

signoff: deps layout
	signoff run signoff/frontend_$(KIT).toml

clean:
	rm -rf build spec
