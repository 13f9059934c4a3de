PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/leoci.toml
CORNER ?= typical

.PHONY: deps rtl test typical bench signoff clean layout model-records figures

deps:
	@for tool in ngspice iverilog $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build/leoci_encoder.vvp: rtl/leoci_encoder.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

rtl: build/leoci_encoder.vvp

test: deps rtl
	$(PYTHON) -m pytest -q tests

typical: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) codes --corner typical

bench: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps rtl layout
	$(SIGNOFF) run $(CONFIG)

# long records on the model, three mismatch samples at one corner
model-records: deps rtl layout
	$(SIGNOFF) sim benches/blocks.toml model_records --corner $(CORNER)

# datasheet curves from the run folders of a whole sign-off run, RUN names that run
figures:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r doc/requirements.txt
	$(PYTHON) doc/figures.py build/signoff/leoci "$(RUN)"

clean:
	rm -rf build

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/leoci_frontend.tcl > magic.log 2>&1
	$(or $(PYTHON_EXE),python3) layout/extblock.py build/layout/leoci_frontend.gds
