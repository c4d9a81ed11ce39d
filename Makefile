# carpetcap build and test targets
PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all gds netlist views signoff crossings energy test check clean

all: gds netlist

gds:
	$(PYTHON) -m carpetcap.build --gds build/gds

netlist:
	$(PYTHON) -m carpetcap.build --spice build/spice

# committed netlists; signoff's rebuilt check holds them equal to build/spice
views: netlist
	cp build/spice/*.spice views/

signoff: all
	signoff run signoff/primitives.toml

# once per design change, outside CI
crossings: all
	for bench in ls ls_toggle ls_hold ls_bottom vbn force noc run; do signoff sim signoff/crossings.toml $$bench --out build/crossings/$$bench || exit 1; done

# doc/energy.md from the cells of the checked-out commit, outside CI
energy: all
	signoff sim signoff/energy.toml ls ls_bottom noc ron_top ron_bottom -j 2 --out build/energy
	signoff sim signoff/primitives.toml cmim --corner tt,slow_hot,fast_cold --out build/energy_cmim
	signoff extract signoff/primitives.toml cc_cmim_unit --to build/energy_extracted
	$(PYTHON) -m carpetcap.budget --commit $$(git rev-parse --short HEAD)

test:
	$(PYTHON) -m pytest -q

# Each stage prints its own time, for doc/ci_timing.md.
check:
	@echo "== pending rows (signoff/pending)"
	@cat signoff/pending
	@start=$$(date +%s); $(MAKE) --no-print-directory all && echo "== stage build: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff && echo "== stage signoff: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory test && echo "== stage pytest: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
