PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

GDS = build/gds/guard_ring.gds build/gds/cc_pair_n.gds build/gds/cc_pair_p.gds \
      build/gds/ota_input_stage.gds
CONFIGS = primitives ccia

.PHONY: setup lock views sizing layout-check test signoff clean

setup:
	$(PYTHON) -m pip install --quiet -e .

# Copies the locked specification; signoff/pending is the project's own.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

views:
	$(PYTHON) blocks/primitives/layout.py build/gds
	$(PYTHON) blocks/ota_input_stage/layout.py build/gds

# Regenerates the committed sizing tables and the CCIA design table.
sizing:
	$(PYTHON) -m konlay.sizing.mos
	$(PYTHON) -m konlay.sizing.pseudo
	$(PYTHON) -m konlay.sizing.passives
	$(PYTHON) blocks/ccia/sizing.py

layout-check:
	$(PYTHON) -m konlay.check $(GDS)

test:
	$(PYTHON) -m pytest -q tests

# Runs every configuration even when one fails, and fails at the end.
signoff: views layout-check
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

clean:
	rm -rf build
