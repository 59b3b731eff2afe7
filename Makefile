PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sizes netlists layouts views rings antenna balance shares pytest signoff results test images datasheet clean

# every view is built under build/, and signoff compares the committed copies with it
all: tables sizes netlists layouts

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync coreutils util-linux iverilog >/dev/null
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'

tables:
	$(PYTHON) -m habitgrid.sizing.tables build/tables

sizes:
	$(PYTHON) -m habitgrid.sizing.primitives build/sizes/primitives.toml
	$(PYTHON) -m habitgrid.sizing.integrating_sampler build/sizes/integrating_sampler.toml

netlists:
	$(PYTHON) -m habitgrid.netlist.primitives sizes/primitives.toml build/cells
	$(PYTHON) -m habitgrid.netlist.integrating_sampler sizes/integrating_sampler.toml build/cells

BLOCK_LOGIC := inverter sense_inverter nor2 delay_inverter
layouts:
	$(PYTHON) -m habitgrid.build
	$(PYTHON) -m habitgrid.build --sizes sizes/integrating_sampler.toml $(BLOCK_LOGIC)
	$(PYTHON) -m habitgrid.blocks.strongarm
	$(PYTHON) -m habitgrid.blocks.latch_sampler
	$(PYTHON) -m habitgrid.blocks.integrator
	$(PYTHON) -m habitgrid.blocks.integrating_sampler

# committed views, each step built from the committed output of the one before
views:
	$(MAKE) tables && cp build/tables/*.csv sizes/tables/
	$(MAKE) sizes && cp build/sizes/*.toml sizes/
	$(MAKE) netlists layouts && cp build/cells/*.spice cells/ && cp build/lef/*.lef lef/

images: layouts
	$(PYTHON) -m habitgrid.images
	$(PYTHON) -m habitgrid.images strongarm latch_sampler integrator integrating_sampler

# results tables and plots from the sign-off run RUN, which lies in build/signoff of a clean checkout of COMMIT
datasheet:
	$(PYTHON) -m habitgrid.datasheet $(or $(RUN),build/signoff/integrating_sampler) --commit $(or $(COMMIT),HEAD) \
		--output doc/integrating_sampler_results.rst
	signoff extract -j 1 --out build/datasheet/extract --to build/datasheet signoff/integrating_sampler.toml integrating_sampler
	$(PYTHON) -m habitgrid.datasheet_plots $(or $(RUN),build/signoff/integrating_sampler) --commit $(or $(COMMIT),HEAD)

rings:
	$(PYTHON) -m habitgrid.checks.rings --config signoff/primitives.toml --sizes sizes/primitives.toml
	$(PYTHON) -m habitgrid.checks.rings --config signoff/integrating_sampler.toml --sizes sizes/integrating_sampler.toml

antenna:
	@status=0; for config in $(CONFIGS); do $(PYTHON) -m habitgrid.checks.antenna --config $$config || status=1; done; exit $$status

# wiring capacitance of the matched halves after extraction
BALANCED := input_pair centroid_pair_wide
balance:
	signoff extract signoff/primitives.toml $(BALANCED)
	@for cell in $(BALANCED); do \
		$(PYTHON) -m habitgrid.checks.balance build/extracted/$$cell.spice --cell $$cell \
			--pair GP:GN:VSS --pair DP:DN --percent 5 || exit 1; \
	done
	signoff extract signoff/integrating_sampler.toml strongarm latch_sampler integrator integrating_sampler
	$(PYTHON) -m habitgrid.checks.balance build/extracted/strongarm.spice --cell strongarm \
		--pair P:Q --pair OUTP:OUTN --femtofarads 0.3
	$(PYTHON) -m habitgrid.checks.balance build/extracted/latch_sampler.spice --cell latch_sampler \
		--pair xlatch_P:xlatch_Q --pair OUTP:OUTN --femtofarads 0.3
	$(PYTHON) -m habitgrid.checks.balance build/extracted/integrator.spice --cell integrator \
		--pair OUTP:OUTN --femtofarads 2
	$(PYTHON) -m habitgrid.checks.balance build/extracted/integrator.spice --cell integrator \
		--pair OUTP:OUTN:RSTN --femtofarads 0.3
	$(PYTHON) -m habitgrid.checks.balance build/extracted/integrator.spice --cell integrator \
		--pair INP:INN --percent 5
	$(PYTHON) -m habitgrid.checks.balance build/extracted/integrating_sampler.spice --cell integrating_sampler \
		--pair outp:outn --femtofarads 2
	$(PYTHON) -m habitgrid.checks.balance build/extracted/integrating_sampler.spice --cell integrating_sampler \
		--pair outp:outn:RSTN --pair outp:outn:clock --pair outp:outn:clock_n --pair outp:outn:CLK --femtofarads 0.3

# each device's share of the sampler offset on the extracted latch sampler
shares:
	signoff extract signoff/integrating_sampler.toml latch_sampler
	$(PYTHON) -m habitgrid.sizing.extracted_offset build/extracted/latch_sampler.spice --cell latch_sampler \
		--probe OUTP --corner tt --common-mode 1.1 --common-mode 1.6

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); signoff run $$config || status=1; \
		echo "signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# committed results tables against the sign-off run that make signoff has just made in this clean work tree
results:
	$(PYTHON) -m habitgrid.datasheet build/signoff/integrating_sampler --commit HEAD \
		--check doc/integrating_sampler_results.rst

test: all
	@start=$$(date +%s); $(MAKE) pytest; status=$$?; echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) rings; status=$$?; echo "stage rings: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) antenna; status=$$?; echo "stage antenna: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) balance; status=$$?; echo "stage balance: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) signoff; status=$$?; echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) results; status=$$?; echo "stage results: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build spec
