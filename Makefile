# watchband-lna
#   make sim       the main job at the typical corner: the function bench (power-up, 6 GHz tone)
#   make test      unit tests, the drawn core built and extracted, its space beside wide metal
#                  (make wide-space), the list of what is not met or built yet (signoff/pending),
#                  then `signoff run` whole on each configuration, then the schematic beside the
#                  extracted core (make compare), and the Touchstone files written and read back
#                  against that run
#   make gds       the drawn core, build/gds/lna_core.gds
#   make wide-space  space beside wide metal on the drawn core (M1.e-f, Mn.e-f), which the kit's
#                  KLayout deck does not report
#   make lef       the core's LEF abstract, build/lef/lna_core.lef
#   make s2p [RUN=build/signoff]   Touchstone files of each locked corner and state in build/s2p,
#                  from the sp runs of the sign-off run RUN/lna
#   make bench B=sp [C=tt] [CONFIG=signoff/lna_schematic.toml]   one bench at one corner
#   make results   rewrite the README's results table from the last sign-off runs
#   make crossings [ONLY=NAME,NAME]   every crossing of process, supply, temperature and passives, outside CI
#   make png       the layout picture doc/lna_core.png
#   make wires     ip/lna_wires.sp, the schematic's wire loads, from the extraction
#   make model-params  the model's tt parameter file with its modes, from the extracted core
#   make sweeps    the model's longer records at tt and the extreme corners, outside CI (about 11 min)
#   make datasheet [RUN=build/signoff]   doc/datasheet.md and its plots from the sign-off runs in RUN
PYTHON ?= python3
C ?= tt
JOBS ?= 6
CONFIG ?= signoff/lna.toml
PYLIB := build/pylib
RUN ?= build/signoff
DATASHEET_FLAGS ?=
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

GDS := build/gds/lna_core.gds
LVS_NETLIST := build/lvs/lna_core.sp
EXTRACTED := build/extracted/lna_core_cpara.spice
LEF := build/lef/lna_core.lef
BLOCKS := ip/lna_core.sp ip/lna_cg.sp ip/lna_cs.sp ip/lna_sf.sp ip/lna_bias.sp ip/lna_vddf.sp ip/lna_step.sp

.PHONY: test unit core wide-space signoff compare wires sim bench results gds lef png crossings datasheet model-params sweeps s2p s2p-readback clean

test: unit core wide-space signoff compare s2p-readback

unit:
	$(PYTHON) -m unittest discover -s tests

gds: $(GDS)

# The kit's PCell library writes its preprocessed modules to TMPDIR under fixed names, so
# drawings made at once (the faults' copies) each get a TMPDIR of their own.
$(GDS): layout/lna_core.py
	mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/lna_core.py -rd out=$@; rc=$$?; rm -rf $$tmp; exit $$rc

$(LVS_NETLIST): layout/lvs_netlist.py $(BLOCKS)
	mkdir -p $(dir $@)
	$(PYTHON) layout/lvs_netlist.py $@

# Magic's extraction through signoff, then every wiring capacitor scaled by the kit's cap_cpara
$(EXTRACTED): $(GDS) $(LVS_NETLIST) layout/cpara.py signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/cpara.py build/extracted/lna_core.spice $@

core: $(GDS) $(LVS_NETLIST) $(EXTRACTED) $(LEF)

wide-space: $(GDS)
	$(PYTHON) layout/wide_space.py $(GDS)

lef: $(LEF)

$(LEF): $(GDS) views/lef.py
	mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r views/lef.py -rd gds=$(GDS) -rd out=$@; rc=$$?; rm -rf $$tmp; exit $$rc

png: $(GDS)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/png.py -rd gds=$(GDS) -rd out=doc/lna_core.png; rc=$$?; rm -rf $$tmp; exit $$rc

# every configuration in signoff/ (the .limits.toml files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each with its own log and TMPDIR, and the logs print in turn.
signoff:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@mkdir -p build/logs; pids=""; tmps=""; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); t=$$(mktemp -d /tmp/lna-signoff-$$n.XXXXXX); tmps="$$tmps $$t"; \
	  TMPDIR=$$t signoff run $$c > build/logs/$$n.log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; set -- $$pids; \
	for c in $(CONFIGS); do wait $$1 || rc=1; shift; echo "---- signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; \
	rm -rf $$tmps; exit $$rc

# the schematic's wire loads, checked against this extraction, and its figures beside the extracted core's
compare:
	$(PYTHON) layout/wireloads.py --check build/extracted/lna_core.spice ip/lna_wires.sp
	$(PYTHON) doc/compare.py

wires: core
	$(PYTHON) layout/wireloads.py build/extracted/lna_core.spice ip/lna_wires.sp

sim: core
	signoff sim signoff/lna.toml function --corner tt

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

results:
	$(PYTHON) doc/results.py

# RF benches on the extracted core and headroom on the schematic, 48 crossings; writes
# doc/crossings.md, or build/crossings/crossings.md for ONLY=NAME,NAME
crossings: core
	$(PYTHON) crossings/run.py -j $(JOBS) $(if $(ONLY),--only $(ONLY))

# high gain from the bench model, low gain, power-down and the mode times from model_modes
model-params: core
	signoff sim signoff/lna.toml model --corner tt --samples 0 --out build/model_params
	signoff sim signoff/lna.toml model_modes --corner tt --samples 0 --out build/model_params_modes
	$(PYTHON) model/rnmfit.py merge model/lna_rnm_tt.params build/model_params/spec/model/tt/lna_rnm.params build/model_params_modes/spec/model_modes/tt/lna_rnm.params

sweeps: core
	$(PYTHON) sweeps/run.py

# pip asks rustc for its version, and rustup's proxy then writes its settings under RUSTUP_HOME, so keep those in build/
$(PYLIB)/matplotlib/__init__.py:
	RUSTUP_HOME=$(CURDIR)/build/rustup $(PYTHON) -m pip install --quiet --no-cache-dir --no-warn-conflicts --disable-pip-version-check --root-user-action=ignore --target $(PYLIB) matplotlib==3.11.2

$(PYLIB)/skrf/__init__.py:
	RUSTUP_HOME=$(CURDIR)/build/rustup $(PYTHON) -m pip install --quiet --no-cache-dir --no-warn-conflicts --disable-pip-version-check --root-user-action=ignore --target $(PYLIB) scikit-rf==2.3.0

s2p:
	$(PYTHON) views/s2p.py $(RUN)/lna --out build/s2p

# It reads the last sign-off run, so it runs after that and not in make unit.
s2p-readback: s2p $(PYLIB)/skrf/__init__.py
	PYTHONPATH=$(PYLIB) $(PYTHON) tests/s2p_readback.py $(RUN)/lna --s2p build/s2p

datasheet: $(PYLIB)/matplotlib/__init__.py
	PYTHONPATH=$(PYLIB) MPLCONFIGDIR=build/mplconfig $(PYTHON) doc/datasheet.py --run $(RUN) $(DATASHEET_FLAGS)

clean:
	rm -rf build
