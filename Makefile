# Nilsa build targets

SEQUENCER_RTL := rtl/nilsa_trimseq.sv
COSIM_RTL     := rtl/nilsa_trimseq_cosim.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/nilsa_trimseq_cosim.so

.PHONY: setup convert test review cosim lint clean

PYTHON ?= python3

# Install the Python packages that the measurement code and its tests import
setup:
	$(PYTHON) -m pip install --quiet numpy pytest

# Run the whole modulator at typical and print its SNDR
convert: setup cosim
	signoff sim signoff/nilsa.toml conversion_long --corner tt

# Run the measurement tests, then every sign-off check
test: setup cosim
	$(PYTHON) -m pytest -v tests/
	signoff run signoff/nilsa.toml

# Print the design review's own figures that no locked row judges
review: setup
	for corner in tt slow fast; do \
		signoff sim signoff/nilsa.toml dac_noise --corner $$corner || exit 1; \
	done

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v source and leaves it as a bare
# .so for .sv sources, so the library is renamed afterwards.
$(COSIM_LIB): $(SEQUENCER_RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module nilsa_trimseq_cosim \
		$(CURDIR)/$(SEQUENCER_RTL) $(CURDIR)/$(COSIM_RTL)
	mv $(COSIM_DIR)/.so $@

lint:
	verilator --lint-only -Wall $(SEQUENCER_RTL)
	verilator --lint-only -Wall --top-module nilsa_trimseq_cosim $(SEQUENCER_RTL) $(COSIM_RTL)

clean:
	rm -rf $(COSIM_DIR)
