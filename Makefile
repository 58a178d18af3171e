CELLS := wddl_and2_1 wddl_pre_1
PYTHON := .venv/jaspr/bin/python
HDL21 := .venv/hdl21/bin/python
JASPR_STAMP := .venv/jaspr/installed
HDL21_STAMP := .venv/hdl21/installed
SIGNOFF := signoff/wddl.toml

.PHONY: all venv venv-jaspr venv-hdl21 netlists spice layout lef mag test pytest signoff extract compare route lock clean

all: netlists layout mag

# virtual environments
venv: venv-jaspr venv-hdl21
venv-jaspr: $(JASPR_STAMP)
venv-hdl21: $(HDL21_STAMP)

# the interpreters are links out of the tree, so stamps mark a finished install
# the kit is installed as a package, so any change to its sources reinstalls it
$(JASPR_STAMP): pyproject.toml $(wildcard jaspr/*.py jaspr/*.tcl layout/*.py layout/*.tcl)
	python3 -m venv .venv/jaspr
	$(PYTHON) -m pip install --quiet ".[test]"
	touch $@

$(HDL21_STAMP): cells/schematic/requirements.txt
	python3 -m venv .venv/hdl21
	$(HDL21) -m pip install --quiet -r cells/schematic/requirements.txt
	touch $@

# schematic netlists
netlists: $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: cells/schematic/wddl.py cells/schematic/netlist.py cells/schematic/spicefix.py | $(HDL21_STAMP)
	$(HDL21) cells/schematic/netlist.py $* $@

spice: netlists
	cp $(CELLS:%=build/spice/%.spice) cells/spice/

# layout and abstracts
layout: | $(JASPR_STAMP)
	$(PYTHON) -m layout $(CELLS)

lef: layout
	cp $(CELLS:%=build/lef/%.lef) lef/

mag: layout
	for cell in $(CELLS); do layout/mag.sh $$cell || exit 1; done

# checks
test: all pytest route signoff

pytest: | $(JASPR_STAMP)
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(SIGNOFF)

extract:
	signoff extract $(SIGNOFF) $(CELL)

# sixteen cells placed and routed by OpenROAD on the platform
route: layout
	$(MAKE) -C benches/route

# the kit's cells beside ours on the balance bench, for doc/cells.rst
compare: all | $(JASPR_STAMP)
	$(PYTHON) benches/compare.py

# refreshes the locked files from the shared lock; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
