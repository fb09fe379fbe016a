# numpix build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/numpix.toml

.PHONY: all function deps pytest brackets signoff test gds layout layout-png blocks nodeset loop-hold tolerance crossings sigma-breakdown scurves map plots clean

all: function

# Run the function bench at the typical corner, on the extracted core
function: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Install what the tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# Check that a mismatch sample keeps its threshold whatever the bisection bracket
brackets: layout
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --samples 4 --at bracket_low=0 --out build/brackets_0 >/dev/null
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --samples 4 --at bracket_low=37 --out build/brackets_37 >/dev/null
	$(PYTHON) extract/brackets.py build/brackets_0/spec/threshold build/brackets_37/spec/threshold

# Sign off every configuration and print what is still open
# The configurations run side by side, so that the drawn core's runs fill the cores that the last long
# runs of the models configuration leave idle; each log is printed whole when all have finished.
signoff: layout
	@mkdir -p build/logs; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config (log in build/logs/$$name.log)"; \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "make: open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

test: pytest layout brackets signoff

# Draw the core and write its LVS netlists, the schematics without their estimated wire loads (cwire_)
gds:
	mkdir -p build/gds build/lvs
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/numpix_core.py
	for cell in cells/*.spice; do grep -v '^cwire_' $$cell > build/lvs/$$(basename $$cell); done

# Extract the core and switch on the non-quasi-static model on its long signal-path devices
# The extraction reads a copy of the configuration without the [[cell]] that names the switched netlist,
# which does not exist yet.
layout: gds
	sed '/^\[\[cell\]\]/,/^extracted/d' signoff/numpix_core.toml > build/extract.toml
	$(SIGNOFF) extract build/extract.toml numpix_core
	$(PYTHON) layout/extracted_nqs.py build/extracted/numpix_core.spice build/extracted/numpix_core_nqs.spice

# Plot the drawn core into doc/layout.png, with a Python that has the klayout module
layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/numpix_core.gds doc/layout.png

# Write the Newton start levels of the benches from the nominal operating points
nodeset: build/kit.spiceinit
	$(PYTHON) runs/nodeset.py build/kit.spiceinit

# Write the start-up file that finds the kit's models for the plain decks run outside signoff
build/kit.spiceinit:
	mkdir -p build
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi' \
	  'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi' \
	  'setcs sourcepath = ( $$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice $(CURDIR) )' \
	  > $@

# Run the block benches at the typical corner
blocks: build/kit.spiceinit
	mkdir -p build/blocks
	cp build/kit.spiceinit build/blocks/.spiceinit
	for deck in benches/blocks/*.sp; do echo "make: $$deck"; (cd build/blocks && ngspice -b $(CURDIR)/$$deck 2>&1) | grep -E ' = |rror'; done

# Recorded runs, outside CI
loop-hold:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --at iref_bias_na=25,30 --out build/loop_hold

tolerance:
	$(SIGNOFF) sim runs/tolerance.toml function threshold --corner tt --samples 0 --out build/tolerance

crossings:
	$(SIGNOFF) sim runs/crossings.toml speed stability startup power \
	  --corner ss_cold_high,ff_hot_low,ff_cold,ss_hot_passives_fast,ff_hot_passives_slow --samples 0 --out build/crossings

sigma-breakdown:
	$(PYTHON) runs/sigma_breakdown.py --samples 40

# Recorded runs on the model: the thresholds of 200 samples and the ENC give each pixel of the S-curves
scurves: layout
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --samples 200 --out build/scurves/threshold
	$(SIGNOFF) sim $(CONFIG) noise model --corner tt --samples 0 --out build/scurves/nominal
	$(PYTHON) model/scurves.py --threshold build/scurves/threshold --nominal build/scurves/nominal --out build/scurves

# signoff sim exits 1 where a figure misses a row, as these runs do away from tt and above 10000 e-, so its
# status is ignored here; map.py fails on any run that printed no time over threshold.
map: layout
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ff_hot --out build/map/sim
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --at qhit=600,2000,5000,10000,20000 --out build/map/charges
	-$(SIGNOFF) sim $(CONFIG) model --corner ss_hot,ff_hot --at qhit=10000 --out build/map/hot
	$(PYTHON) model/map.py --sim build/map/sim --charges build/map/charges build/map/hot --out build/map

# Datasheet plots from the transient bench and the outputs of make scurves and make map
plots: layout
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore matplotlib
	$(SIGNOFF) sim runs/plots.toml transient --corner tt --out build/plots/sim
	$(PYTHON) runs/plots.py --transient build/plots/sim/spec/transient/tt --map build/map --scurves build/scurves \
	  --run "commit $$(git rev-parse --short HEAD), $$(date +%F)"

clean:
	rm -rf build
