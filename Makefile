PYTHON ?= .venv/bin/python
SPEC ?= specs/dpp_50k.toml
BUILD ?= build
JOBS ?= 4

.PHONY: all venv size netlist layout extract signoff crossings test clean

all: layout

venv: .venv/.done

.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

size: venv
	$(PYTHON) -m luatap.cli --build $(BUILD) size $(SPEC) --jobs $(JOBS)

netlist: size
	$(PYTHON) -m luatap.cli --build $(BUILD) netlist $(SPEC)

layout: netlist
	$(PYTHON) -m luatap.cli --build $(BUILD) layout $(SPEC)

extract: layout
	signoff extract signoff/dpp.toml dpp_switch dpp_unit

signoff: layout
	signoff run signoff/dpp.toml

crossings: size
	$(PYTHON) -m luatap.crossings --build $(BUILD) --jobs $(JOBS)

test: layout
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
