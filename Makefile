# Hulra

PYTHON ?= python3
CONFIG := signoff/hulra.toml
CORNER ?= tt

.PHONY: setup burst bench test signoff lock clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

burst:
	signoff sim $(CONFIG) burst --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
