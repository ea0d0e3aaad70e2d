# surdo-biquad

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= 2
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists requirements test response crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# matplotlib wants a writable config folder, which an empty HOME may not give
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

requirements:
	$(PYTHON) -m pip install -q -r requirements.txt

test: netlists requirements
	$(PYTHON) -m pytest -q tests
	signoff run signoff/biquad.toml

# the filter at tt, trimmed, and its response plot
response: netlists requirements
	signoff sim signoff/biquad.toml response function --corner tt -j $(JOBS)
	$(PYTHON) doc/plot_response.py build/signoff/biquad.sim.response+function/spec/response/tt/response.txt doc/response_tt.png

# each block's shortest bench at the crossings of the corners' ranges, nominal sample, outside CI
CROSSINGS := slow_1v4,fast_1v2,ss_passives_low,ff_passives_high
crossings: netlists
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml startup xloop vcmloop vinvloop trim --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/runs > build/crossings/figures.txt 2>&1; \
	  status=$$?; cat build/crossings/figures.txt; exit $$status

clean:
	rm -rf build
