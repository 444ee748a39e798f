PYTHON ?= python3
KIT ?= sky130

.PHONY: all layout extract test signoff clean

all: layout

layout:
	$(PYTHON) -m empix.layout $(KIT)

extract: layout
	signoff extract signoff/frontend_$(KIT).toml channel

test: extract
	$(PYTHON) -m pytest -v tests

signoff: layout
	signoff run signoff/frontend_$(KIT).toml

clean:
	rm -rf build spec
