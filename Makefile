# Ometra build, test and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
CONFIGS := signoff/channel.toml signoff/matrix2x2.toml
# Cells drawn with an input transistor, which the guard ring rule checks
RINGED := csa channel pixel

# Specification that make size sizes the channel for
SPEC := --cd 100f --tp 50n --current 5u

.PHONY: all install gmid size build netlist layout rules test pytest signoff pending clean

all: install gmid build

install:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e '.[test]'

# Steps 1 and 2: gm/ID tables, then the sizing, which you commit
gmid:
	$(PYTHON) -m ometra.cli gmid --out build/gmid

size: gmid
	$(PYTHON) -m ometra.cli size $(SPEC) --out design/channel.toml

build: netlist layout

netlist:
	$(PYTHON) -m ometra.cli netlist --out build/netlist

layout: netlist
	$(PYTHON) -m ometra.cli layout --out build/gds

rules: layout
	$(PYTHON) -m ometra.rules $(foreach cell,$(RINGED),build/gds/$(cell).gds)

pytest:
	$(PYTHON) -m pytest -q

# Run every configuration whole; any FAIL or ERROR stops make
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "== signoff/pending"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || echo "(empty)"

test: install gmid build rules pytest signoff pending

clean:
	rm -rf build
