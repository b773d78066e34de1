# Python unit tests of the measurements and the bench helpers

PYTHON ?= python3

.PHONY: test-measure

# Fail when the tests are gone, since unittest passes an empty run
test-measure:
	@ls tests/test_*.py >/dev/null 2>&1 || { echo "no tests/test_*.py found"; exit 1; }
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
