# xorkit build

CELLS := xk_fill_1 xk_inv_4 xk_xorxnor2_kim22_1 xk_xor2_1 xk_xorxnor2_kk14_1 xk_xorxnor2_kn17_1 xk_xorxnor2_kim19_1 xk_xor2tg_1 xk_buf_4
NO_DEVICE_CELLS := xk_fill_1

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

GDS := $(CELLS:%=build/gds/%.gds)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS := $(CORNERS:%=build/lib/xorkit_%.lib)

.PHONY: all venv cells lef lib verilog datasheets views ringcheck study test pytest signoff update-views clean

all: views ringcheck block

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS)

build/gds/%.gds: cells/%/layout.py tech/rules.toml xorkit/*.py | venv
	$(PY) cells/$*/layout.py $@

lef: build/lef/xorkit.lef

build/lef/xorkit.lef: $(GDS) xorkit/lef.py | venv
	$(PY) -m xorkit.lef $(CELLS)

lib: $(LIBS)

# one corner at a time; the characteriser runs the arcs of a corner on every core
build/lib/xorkit_%.lib: $(GDS) build/lef/xorkit.lef xorkit/characterise.py xorkit/liberty.py | venv
	$(PY) -m xorkit.characterise --corner $* $(CELLS)

verilog: build/verilog/xorkit.v

build/verilog/xorkit.v: build/lib/xorkit_typ_1p20V_25C.lib xorkit/verilog.py | venv
	$(PY) -m xorkit.verilog $(CELLS)

# datasheets read the committed Liberty, so a rebuild gives the committed text
datasheets: $(CELLS:%=build/datasheets/%.rst)

build/datasheets/%.rst: lib/xorkit_typ_1p20V_25C.lib lib/xorkit_slow_1p08V_125C.lib lib/xorkit_fast_1p32V_m40C.lib xorkit/datasheet.py | venv
	$(PY) -m xorkit.datasheet $*

views: lef lib verilog datasheets

ringcheck: $(GDS) | venv
	$(PY) -m xorkit.ring_check --no-devices $(NO_DEVICE_CELLS) $(GDS)

# copy freshly built views over the committed ones
update-views: views
	cp build/lef/xorkit.lef build/lef/xorkit_site.lef lef/
	mkdir -p lib && cp $(LIBS) lib/
	cp build/verilog/xorkit.v verilog/
	$(PY) -m xorkit.datasheet $(CELLS)
	mkdir -p doc/datasheets && cp $(CELLS:%=build/datasheets/%.rst) doc/datasheets/
	cp build/datasheets/*.svg doc/datasheets/

# the ranking table from the last whole signoff run
study: | venv
	$(PY) -m xorkit.study --run "the signoff run of commit $$(git rev-parse --short HEAD)" \
		--figures doc/frames/second.csv --first doc/frames/first.csv

pytest: | venv
	$(PY) -m pytest

signoff:
	signoff run signoff/xorkit.toml

test: | venv
	@status=0; \
	$(PY) -m pytest || status=1; \
	$(MAKE) --no-print-directory ringcheck || status=1; \
	signoff run signoff/xorkit.toml || status=1; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; \
	exit $$status

clean:
	rm -rf build

include block/prbs_parity/block.mk
