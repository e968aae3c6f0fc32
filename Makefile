PYTHON ?= .venv/bin/python
SPEC ?= specs/dpp_50k.toml
BUILD ?= build
JOBS ?= 4

DEFAULT_SPEC := specs/dpp_50k.toml
STAMPS := $(BUILD)/stamps
SOURCES := $(wildcard luatap/*.py luatap/layout/*.py luatap/templates/*) benches/switch.sp \
	signoff/dpp.toml signoff/dpp.limits.toml
LUATAP := $(PYTHON) -m luatap.cli --build $(BUILD)

.PHONY: all venv size netlist layout extract wells decoder string-decoder signoff crossings predict rank ranking-doc default-spec \
	compare compare-extracted bench-model test clean FORCE

all: layout

venv: .venv/.done

.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

size: $(STAMPS)/size
netlist: $(STAMPS)/netlist
layout: $(STAMPS)/layout

# The build holds the outputs of one specification at a time. This stamp holds the digest of the specification and
# of the size report that the build holds, and changes only when either does, so that another specification, or a
# report that `luatap size` wrote outside make, runs every step again.
$(STAMPS)/spec: FORCE .venv/.done
	@mkdir -p $(STAMPS)
	@$(LUATAP) digest $(SPEC) > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

$(STAMPS)/size: $(STAMPS)/spec $(SOURCES)
	$(LUATAP) size $(SPEC) --jobs $(JOBS)
	$(LUATAP) digest $(SPEC) > $(STAMPS)/spec
	touch $@

$(STAMPS)/netlist: $(STAMPS)/size
	$(LUATAP) netlist $(SPEC)
	touch $@

$(STAMPS)/layout: $(STAMPS)/netlist
	$(LUATAP) layout $(SPEC)
	touch $@

extract: layout
	signoff extract signoff/dpp.toml dpp_switch dpp_shunt dpp_unit dpp_decoder -D build=$(abspath $(BUILD)) \
		--to $(BUILD)/extracted --out $(BUILD)/signoff/extract

# the well bench of the switch and the shunt at every condition, with its own check
wells: size
	$(PYTHON) -m luatap.wellbench $(SPEC) --build $(BUILD) --jobs $(JOBS)

# the decoder's static bench at every condition and its step bench on the b44 string, with their own check
decoder: extract
	$(PYTHON) -m luatap.decoderbench $(SPEC) --build $(BUILD) --jobs $(JOBS)

# the schematic string driven by the decoder over every code at tt, timed (outside CI)
string-decoder: size
	$(PYTHON) -m luatap.decoderbench $(SPEC) --build $(BUILD) --sweep

signoff: layout
	signoff run signoff/dpp.toml -D build=$(abspath $(BUILD)) --out $(BUILD)/signoff/dpp

crossings: extract
	$(PYTHON) -m luatap.crossings $(SPEC) --build $(BUILD) --jobs $(JOBS)
	$(PYTHON) -m luatap.decoderbench $(SPEC) --build $(BUILD) --jobs $(JOBS) --crossings
	$(PYTHON) -m luatap.wellbench $(SPEC) --build $(BUILD) --jobs $(JOBS) --crossings

predict: extract
	$(LUATAP) predict $(SPEC) --jobs $(JOBS)

# the ranking of every architecture and split, a report that gates nothing
rank: layout
	$(LUATAP) rank $(SPEC) --jobs $(JOBS)

# doc/ranking.rst, the committed ranking, is written from the default specification only
ranking-doc: $(if $(filter $(realpath $(DEFAULT_SPEC)),$(realpath $(SPEC))),layout,default-spec)
	@echo "writing doc/ranking.rst, the committed ranking of $(DEFAULT_SPEC)"
	$(LUATAP) rank $(SPEC) --jobs $(JOBS) --out doc/ranking.rst

default-spec:
	@echo "ranking-doc writes doc/ranking.rst from $(DEFAULT_SPEC) only, not from $(SPEC)" >&2; exit 2

# the model against the string's schematic in ngspice at three conditions and the other generators at tt,
# about a minute a run
compare: size
	$(PYTHON) -m luatap.compare $(SPEC) --build $(BUILD) --jobs 2

# the model on the extracted switch curves against the string of extracted cells at ss_res_high 85 C 2.7 V and
# tt 27 C 2.7 V, with its own check, a few minutes a run
compare-extracted: extract
	$(PYTHON) -m luatap.compare $(SPEC) --build $(BUILD) --jobs 2 --source extracted

# a benchmark of the model against one ngspice run of the string, not a test
bench-model: size
	$(PYTHON) -m luatap.bench_model $(SPEC) --build $(BUILD) --jobs $(JOBS)

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

FORCE:
