# surdo-biquad

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= 2
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := build/xschem/ccii_ea.spice build/xschem/ccii_xstage.spice build/xschem/ccii_zmirror.spice

.PHONY: all netlists layout picture requirements test response crossings dips curves trim-records thd-records clean

all: netlists layout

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

# the drawn leaves, one Magic script each, and the core's schematic that LVS holds it to
LEAVES := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(patsubst %,build/layout/%.gds,$(LEAVES)) build/layout/ccii_core.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -q '^Error' build/layout/$*.log || { grep '^Error' build/layout/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

build/layout/ccii_core.spice: $(CORE_LEAVES) spice/ccii_core.spice
	@mkdir -p build/layout
	cat $^ > $@

# pictures of the drawn leaves, with the klayout module of $(PYTHON_EXE)
picture: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	for leaf in $(LEAVES); do $(PYTHON_EXE) doc/plot_layout.py build/layout/$$leaf.gds doc/$$leaf.png || exit 1; done

test: netlists layout requirements
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ccii_core.toml
	signoff run signoff/trim_bank.toml
	signoff run signoff/filter_res.toml
	signoff run signoff/biquad.toml

# the filter at tt, trimmed, and its response plot
response: netlists layout requirements
	signoff sim signoff/biquad.toml response function --corner tt -j $(JOBS)
	$(PYTHON) doc/plot_response.py build/signoff/biquad.sim.response+function/spec/response/tt/response.txt doc/response_tt.png

# each block's shortest bench at the crossings of the corners' ranges, nominal sample, outside CI
CROSSINGS := slow_1v4,fast_1v2,ss_passives_low,ff_passives_high
crossings: netlists layout
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml startup wake xloop vcmloop vinvloop trim --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/runs > build/crossings/figures.txt 2>&1; \
	  status=$$?; cat build/crossings/figures.txt; exit $$status

# vcm after supply dips, sags, a train of sags and a wake inside a sag, at tt, slow and fast,
# nominal sample, outside CI. A case over 2 mV makes signoff sim exit 1, and the summary
# lists it, so only a status above 1 stops here; the summary fails on a run with no figure.
dips: netlists layout
	@mkdir -p build/dips
	signoff sim benches/dips.toml dip_grid --corner tt,slow,fast --samples 0 -j $(JOBS) \
	  --out build/dips/runs > build/dips/sim.txt 2>&1; status=$$?; tail -5 build/dips/sim.txt; test $$status -le 1
	$(PYTHON) benches/dips_summary.py build/dips/runs build/dips/summary.md \
	  "commit $$(git rev-parse --short HEAD)$$(git status --short | grep -q . && echo ', with uncommitted changes in the tree')"
	cat build/dips/summary.md

# the datasheet's curves and figures at tt, slow and fast, nominal sample, outside CI
CURVE_BENCHES := supply psrr response noise f0_code thd250 thd500 thd thd2k thd3k thd4k thd6k thd8k thd_bp idd_signal idd_amplitude
SIGNOFF_VALUES ?= build/signoff/biquad/spec/values.csv
# signoff sim exits 1 where a row misses at a corner outside its own list (idd at fast), so
# only a status above 1 stops here. It empties its folder first, and the readers below fail
# on any run that left no figure or file.
curves: netlists layout requirements
	@mkdir -p build/curves
	signoff sim benches/curves.toml $(CURVE_BENCHES) --corner tt,slow,fast --samples 0 -j $(JOBS) \
	  --out build/curves/runs > build/curves/sim.txt 2>&1; \
	  status=$$?; cat build/curves/sim.txt; test $$status -le 1
	$(PYTHON) doc/curve_figures.py build/curves/runs/spec > build/curves/figures.md
	cat build/curves/figures.md
	$(PYTHON) doc/plot_response_corners.py build/curves/runs/spec/response doc/response_corners.png
	$(PYTHON) doc/plot_response_corners.py build/curves/runs/spec/response doc/bp_response_corners.png bp
	$(PYTHON) doc/plot_noise_density.py build/curves/runs/spec/noise doc/noise_density.png
	$(PYTHON) doc/plot_thd_frequency.py build/curves/runs/spec doc/thd_frequency.png
	$(PYTHON) doc/plot_f0_code.py build/curves/runs/spec/f0_code doc/f0_code.png
	$(PYTHON) doc/plot_idd_amplitude.py build/curves/runs/spec doc/idd_amplitude.png
	$(PYTHON) doc/plot_mismatch_spread.py $(SIGNOFF_VALUES) doc/mismatch_spread.png

# the production trim on the model over 200 samples a corner, and the model against the transistors
# on the eight samples that the sign-off run draws, outside CI. A sample that misses a record row
# makes signoff sim exit 1, and the records list it, so only a status above 1 stops here.
trim-records: netlists layout requirements
	@mkdir -p build/records
	signoff sim benches/records.toml model_blocks --corner tt,slow,fast --samples 200 -j $(JOBS) \
	  --out build/records/blocks > build/records/blocks.txt 2>&1; status=$$?; tail -5 build/records/blocks.txt; test $$status -le 1
	signoff sim benches/records.toml model --corner tt,slow,fast --samples 8 -j $(JOBS) \
	  --out build/records/agreement > build/records/agreement.txt 2>&1; status=$$?; tail -8 build/records/agreement.txt; test $$status -le 1
	$(PYTHON) benches/trim_records.py build/records doc/trim_records.rst doc/trim_records.png \
	  "commit $$(git rev-parse --short HEAD)"

# THD at 1 kHz over 32 mismatch samples at tt and slow, outside CI. A sample over the limit makes
# signoff sim exit 1, and the summary counts it, so only a status above 1 stops here.
thd-records: netlists layout requirements
	@mkdir -p build/thd_records
	signoff sim signoff/biquad.toml thd --corner tt,slow --samples 32 -j $(JOBS) \
	  --out build/thd_records/runs > build/thd_records/sim.txt 2>&1; status=$$?; tail -5 build/thd_records/sim.txt; test $$status -le 1
	$(PYTHON) benches/thd_records.py build/thd_records/runs build/thd_records/summary.md \
	  "commit $$(git rev-parse --short HEAD)$$(git status --short | grep -q . && echo ', with uncommitted changes in the tree')"
	cat build/thd_records/summary.md

clean:
	rm -rf build
