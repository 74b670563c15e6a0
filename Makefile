PYTHON ?= python3
RUN = PYTHONPATH=python $(PYTHON)

.PHONY: netlist layout extracted sim test clean golden plots datasheet

netlist:
	$(RUN) -m huerta_pa.netlist

layout:
	$(RUN) -m huerta_pa.layout $(CELLS)

extracted:
	$(RUN) -m huerta_pa.fingers $(CELLS)

sim:
	$(MAKE) netlist
	$(MAKE) layout
	$(MAKE) extracted
	PYTHONPATH=python signoff sim signoff/huerta_pa.toml function --corner tt

test:
	$(RUN) -m pytest -q

clean:
	$(RUN) -c "import shutil; shutil.rmtree('build', ignore_errors=True)"

golden:
	$(RUN) -m huerta_pa.netlist --golden tests/cases/leaves_reference.spice

plots: datasheet
	$(RUN) -m huerta_pa.plots

datasheet:
	$(RUN) -m huerta_pa.datasheet
