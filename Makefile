VENV := build/venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: venv layout signoff check test clean

venv: $(INSTALLED)

# python3-venv comes from apt only where the interpreter lacks ensurepip
$(INSTALLED): pyproject.toml
	python3 -m venv --clear $(VENV) || { \
		apt-get update -q && apt-get install -y -q python3-venv && \
		python3 -m venv --clear $(VENV); }
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

layout: $(INSTALLED)
	$(PYTHON) -m sadel layout --gds build/gds --spice cells

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# every block with transistors
check: layout
	$(PYTHON) -m sadel.checks.guard_ring build/gds/lif_neuron.gds lif_neuron
	$(PYTHON) -m sadel.checks.guard_ring build/gds/cam_tag.gds cam_tag
	$(PYTHON) -m sadel.checks.guard_ring build/gds/dpi_synapse.gds dpi_synapse

test: $(INSTALLED)
	$(PYTHON) -m pytest -q -n auto

clean:
	rm -rf build
