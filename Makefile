# Photon counter channel
PYTHON ?= python3
CONFIG := signoff/counter.toml

.PHONY: all typical test unit signoff slow fast pending clean

# typical low-range count, the main function
all: typical

typical:
	signoff sim $(CONFIG) count_low --corner tt

# unit tests of the measurement scripts, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true
	signoff run $(CONFIG)

slow:
	signoff sim $(CONFIG) count_low --corner ss_cold
	signoff sim $(CONFIG) count_high --corner ss_cold

fast:
	signoff sim $(CONFIG) count_low --corner ff_hot
	signoff sim $(CONFIG) count_high --corner ff_hot

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
