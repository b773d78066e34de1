# Measurement library tests

PYTHON ?= python3

.PHONY: test-measure

# Fail when the tests are gone, since unittest passes an empty run
test-measure:
	@ls tests/test_measure*.py >/dev/null 2>&1 || { echo "no tests/test_measure*.py found"; exit 1; }
	$(PYTHON) -m unittest discover -s tests -p 'test_measure*.py' -v
