PYTHON ?= python3

.PHONY: check
check:
	$(PYTHON) -m pytest -q tests
