PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: layout signoff test clean

layout:
	$(PYTHON) -m sadel layout --gds build/gds --spice cells

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
