# watchband-lna
#   make sim       the main job at the typical corner: the function bench (power-up, 6 GHz tone)
#   make test      unit tests of the measurement code, then the list of what is not met or
#                  built yet (signoff/pending), then `signoff run` whole on each configuration
#   make bench B=sp [C=tt]   one bench at one corner while designing
#   make results   rewrite the README's results table from the last sign-off run
PYTHON ?= python3
C ?= tt

.PHONY: test unit signoff sim bench results clean

test: unit signoff

unit:
	$(PYTHON) tests/test_rfmeas.py

# every configuration in signoff/ (the .limits.toml files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@for c in $(CONFIGS); do echo "---- signoff run $$c"; signoff run $$c || exit 1; done

sim:
	signoff sim signoff/lna.toml function --corner tt

bench:
	signoff sim signoff/lna.toml $(B) --corner $(C)

results:
	$(PYTHON) doc/results.py build/signoff/lna/spec/values.csv README.md

clean:
	rm -rf build
