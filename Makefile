# Nilsa build targets

SEQUENCER_RTL := rtl/nilsa_trimseq.sv
COSIM_RTL     := rtl/nilsa_trimseq_cosim.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/nilsa_trimseq_cosim.so

.PHONY: setup convert test review overload duty trimwindow crossings fullscale sweeps plots draw layout images cosim seqbench lint flow clean

PYTHON ?= python3

DRAWN   := nilsa_amp nilsa_intrc nilsa_comp
REDUCED := $(DRAWN:%=build/extracted/%.reduced.spice)

# Install the Python packages that the measurement code and its tests import
setup:
	$(PYTHON) -m pip install --quiet numpy pytest

# Run the whole modulator at typical and print its SNDR
# RECORD=long runs the 2048-clock record of the conversion_long bench in place of the short one.
# signoff sim prints only the figures at the end, so the bench's own log is followed as it runs.
RECORD ?= short
CONVERT_BENCH_short := conversion_short
CONVERT_BENCH_long  := conversion_long
CONVERT_ABOUT_short := 16 + 1536 clocks, about 21 minutes. Only 3 noise bins lie in its band, so its SNDR is a coarse estimate.
CONVERT_ABOUT_long  := 64 + 2048 clocks, about 30 to 40 minutes.
CONVERT_OUT := build/convert/$(RECORD)
CONVERT_LOG := $(CONVERT_OUT)/spec/$(CONVERT_BENCH_$(RECORD))/tt/command.log
convert: setup $(REDUCED)
	@test -n "$(CONVERT_BENCH_$(RECORD))" || { echo "convert: RECORD is short or long, not '$(RECORD)'"; exit 2; }
	@echo "convert: $(CONVERT_BENCH_$(RECORD)) at tt, $(CONVERT_ABOUT_$(RECORD))"
	@rm -rf $(CONVERT_OUT) && mkdir -p $(CONVERT_OUT)
	@signoff sim signoff/nilsa.toml $(CONVERT_BENCH_$(RECORD)) --corner tt --out $(CONVERT_OUT) > $(CONVERT_OUT).txt 2>&1 & \
	pid=$$!; tail -F -n +1 --pid=$$pid $(CONVERT_LOG) 2>/dev/null; \
	wait $$pid; status=$$?; cat $(CONVERT_OUT).txt; exit $$status

# Run the measurement tests, then every sign-off check
# The drawn cells' runs go beside the modulator's, whose long records set the time, and print afterwards.
test: setup cosim layout
	$(PYTHON) -m pytest -v tests/
	@mkdir -p build/signoff
	@pids=""; for cell in $(DRAWN); do \
		signoff run signoff/$$cell.toml > build/signoff/$$cell.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run signoff/nilsa.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for cell in $(DRAWN); do echo "signoff run signoff/$$cell.toml"; cat build/signoff/$$cell.txt; done; \
	exit $$status

# Print the design review's own figures that no locked row judges
review: setup
	for corner in tt slow fast; do \
		signoff sim signoff/nilsa.toml dac_noise passive_ac --corner $$corner --out build/review/$$corner || exit 1; \
	done
	signoff sim signoff/nilsa.toml switch_ron --corner slow --out build/review/ron_slow
	signoff sim signoff/nilsa.toml switch_ron --corner fast --at vdd=1.08 --out build/review/ron_fast

# Run a 0.45 V peak input at slow and print the recovery after it falls back to 0.25 V
overload: setup cosim
	signoff sim signoff/nilsa.toml overload --corner slow --out build/review/overload

# Run the sine record with the clock high 45% and 55% of the period at tt and slow
duty: setup cosim
	pids=""; for bench in duty45 duty55; do for corner in tt slow; do \
		signoff sim signoff/nilsa.toml $$bench --corner $$corner --out build/review/$$bench-$$corner & \
		pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# Run the sine record at tt at the trimmed code 010 and at the codes one step either side
TRIM_WINDOW := 001 010 011
trimwindow: setup $(REDUCED)
	@mkdir -p build/review
	@pids=""; logs=""; for code in $(TRIM_WINDOW); do \
		rm -rf build/review/trimwindow-$$code; \
		signoff sim signoff/nilsa.toml trimwindow_$$code --corner tt --out build/review/trimwindow-$$code \
			> build/review/trimwindow-$$code.txt 2>&1 & \
		pids="$$pids $$!"; logs="$$logs build/review/trimwindow-$$code/spec/trimwindow_$$code/tt/command.log"; \
	done; \
	tail -F -n +1 $$(for pid in $$pids; do echo --pid=$$pid; done) $$logs 2>/dev/null; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for code in $(TRIM_WINDOW); do \
		echo "trimwindow: code $$code"; \
		grep -E '^(rule_code|code|sndr_db|int_peak_[pn]_v) = ' build/review/trimwindow-$$code/spec/trimwindow_$$code/tt/command.log \
			|| cat build/review/trimwindow-$$code.txt; \
	done; exit $$status

# Run each block's bench at the corner crossings that the specification allows
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_low,ss_passives_fast,ff_passives_slow
crossings: setup
	signoff sim benches/crossings.toml amp_ac amp_swing loop_stb cmfb_stb comparator startup trimref passive_ac switch_ron \
		--corner $(CROSSINGS) -j 2 --out build/review/crossings

# Sweep full scale from the DAC currents times Rin over process, -40 to 105 C and 1.08 to 1.32 V
fullscale: setup
	signoff sim benches/fullscale.toml fullscale -j 2 --out build/review/fullscale
	$(PYTHON) benches/fullscale.py build/review/fullscale

# Sweep the model's SNDR against input level and frequency at typical
sweeps: setup
	signoff sim signoff/nilsa.toml model_sweep --corner tt --out build/review/sweep

# Draw the datasheet plots from the sweep and from the last whole signoff run
plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plot_datasheet.py --sweep build/review/sweep/spec/model_sweep/tt --run build/signoff/nilsa

# Draw the core cells from the kit's PCells
draw:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd OUT=build/layout -r layout/nilsa_layout.py

# Extract the drawn cells and reduce their netlists for the transients
layout: draw
	for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/extracted/$$cell.reduced.spice || exit 1; \
	done

# Draw and extract the core only when its reduced netlists are missing or older than the scripts
$(REDUCED) &: layout/nilsa_layout.py layout/reduce.py
	$(MAKE) layout

# Write the layout pictures of the datasheet
images: draw
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd CELLS=nilsa_amp,nilsa_intrc,nilsa_comp \
		-rd OUT=doc/images -r layout/snapshot.py

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v source and leaves it as a bare
# .so for .sv sources, so the library is renamed afterwards.
$(COSIM_LIB): $(SEQUENCER_RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module nilsa_trimseq_cosim \
		$(CURDIR)/$(SEQUENCER_RTL) $(CURDIR)/$(COSIM_RTL)
	mv $(COSIM_DIR)/.so $@

# Run the sequencer's self-checking bench around the model at typical
seqbench:
	bash benches/seq_bench.sh

lint:
	verilator --lint-only -Wall $(SEQUENCER_RTL)
	verilator --lint-only -Wall --top-module nilsa_trimseq_cosim $(SEQUENCER_RTL) $(COSIM_RTL)

# Run the sequencer through the OpenROAD flow in build/flow and print its violations and slacks
flow:
	env -u SIGNOFF_DIR bash flow/seq_flow.sh

clean:
	rm -rf $(COSIM_DIR)
