PYTHON ?= python3
RUN = PYTHONPATH=python $(PYTHON)

.PHONY: netlist test clean

netlist:
	$(RUN) -m huerta_pa.netlist

test:
	$(RUN) -m pytest -q

clean:
	$(RUN) -c "import shutil; shutil.rmtree('build', ignore_errors=True)"
