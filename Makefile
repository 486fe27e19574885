CHANNEL ?= f2k
PYTHON ?= python3
KABIS = $(PYTHON) -m kabis.cli
CELL = splitter_$(CHANNEL)
CORE = core_$(CHANNEL)
DAC = dac_$(CHANNEL)

.PHONY: all layout netlist benches gds test status clean sizing-study
.DELETE_ON_ERROR:

all: layout

layout: gds benches

netlist: build/$(CHANNEL)/$(CELL).json build/$(CHANNEL)/$(CORE).json build/$(CHANNEL)/$(DAC).json

build/$(CHANNEL)/$(CELL).json: channels/$(CHANNEL).toml kabis/sizing.py kabis/spice.py kabis/layout/splitter.py templates/cells/splitter.sp.j2
	$(KABIS) netlist --channel $(CHANNEL)

build/$(CHANNEL)/$(CORE).json: build/$(CHANNEL)/$(CELL).json kabis/core.py kabis/mismatch.py kabis/sizing.py kabis/spice.py templates/cells/core.sp.j2 templates/cells/splitter.sp.j2
	$(KABIS) core --channel $(CHANNEL)

build/$(CHANNEL)/$(DAC).json: build/$(CHANNEL)/$(CORE).json $(wildcard studies/$(CHANNEL).toml) kabis/dac.py kabis/build.py templates/cells/dac.sp.j2 templates/cells/biquad.sp.j2
	$(KABIS) dac --channel $(CHANNEL)

benches: build/$(CHANNEL)/$(CELL).json build/$(CHANNEL)/$(CORE).json build/$(CHANNEL)/$(DAC).json
	$(KABIS) benches --channel $(CHANNEL)

gds: build/gds/$(CELL).gds

build/gds/$(CELL).gds: build/$(CHANNEL)/$(CELL).json $(wildcard kabis/layout/*.py)
	$(KABIS) gds --channel $(CHANNEL)

test:
	$(PYTHON) -m pytest -q

# Outside CI: sizes and measures every target of the grid, about an hour on 8 cores
sizing-study:
	$(PYTHON) -m kabis.sizing_study

# The run is named by the commit checked out and the report's file date; give COMMIT and DATE for another run
REPORT ?= build/signoff/biquad/report.json
COMMIT ?= $(shell git rev-parse --short HEAD)
DATE ?= $(shell date -u -r $(REPORT) +%Y-%m-%d 2>/dev/null)

status:
	$(PYTHON) -m kabis.status $(REPORT) --commit "$(COMMIT)" --date "$(DATE)" --readme README.md

clean:
	rm -rf build
