# carpetcap build and test targets
PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all gds netlist views signoff crossings pulses energy sizing test check clean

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
	for bench in ls ls_toggle ls_hold ls_bottom vbn force noc noc_en run; do signoff sim signoff/crossings.toml $$bench --out build/crossings/$$bench || exit 1; done

# the top shifters' shortest input pulse at the corners of the lock, for doc/level_shifters.md; outside CI
pulses: all
	signoff sim signoff/pulses.toml ls_pulse -j 5 --out build/pulses

# doc/energy.md from the cells of the checked-out commit, outside CI
ENERGY_JOBS ?= 2
energy: all
	signoff sim signoff/energy.toml ls ls_bottom noc ron_top ron_bottom -j $(ENERGY_JOBS) --out build/energy
	signoff sim signoff/primitives.toml cmim --corner tt,slow_hot,fast_cold --out build/energy_cmim
	signoff extract signoff/primitives.toml cc_cmim_unit --to build/energy_extracted
	$(PYTHON) -m carpetcap.budget --commit $$(git rev-parse --short HEAD)

# doc/sizing_results.md and doc/sizing_rout.png, outside CI: the 8-unit tile at the six points, once with the
# extracted cells and once with their schematics, 12 runs of about 15 minutes each, SIZING_JOBS at a time
SIZING_JOBS ?= 6
SIZING_POINTS := tt_3v0 tt_3v6 slow_hot_3v0 slow_hot_3v6 fast_cold_3v0 fast_cold_3v6
SIZING_CELLS := cc_nonoverlap cc_level_shifter cc_level_shifter_safe_high cc_level_shifter_bottom cc_vbn_bias \
	cc_run cc_switch_top cc_switch_bottom
sizing: energy
	for cell in $(SIZING_CELLS); do signoff extract signoff/primitives.toml $$cell --to build/sizing_cells || exit 1; done
	printf '%s\n' $(SIZING_POINTS) | xargs -P $(SIZING_JOBS) -I{} sh -c \
		'$(PYTHON) benches/sizing_tile.py {} --views build/sizing_cells --out build/sizing/extracted/{} && \
		 $(PYTHON) benches/sizing_tile.py {} --out build/sizing/schematic/{}'
	$(PYTHON) -m carpetcap.sizing --runs "extracted cells=build/sizing/extracted" \
		"schematic cells=build/sizing/schematic" --commit $$(git rev-parse --short HEAD)
	$(PYTHON) benches/sizing_plot.py --runs build/sizing/extracted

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
