# abbtrack: tool, cell views and sign-off

CARGO ?= cargo
PYTHON ?= python3
SIGNOFF ?= signoff

SOURCES := Cargo.toml Cargo.lock $(wildcard build.rs) $(shell find src -name '*.rs') $(wildcard benches/*.sp)
TOOL := build/bin/abbtrack
CELLS := build/cells
INSTANCES := sram16x4 sram16x16
# every view and filled bench is written in one run of the tool
VIEWS := $(CELLS)/written
CONFIGS := signoff/sram16x4.toml signoff/sram16x16.toml

# Runs a command in a subshell, prints its wall time and keeps its exit status.
timed = ( start=$$(date +%s); $(2); status=$$?; \
	echo "time: $(1) took $$(( $$(date +%s) - start )) s"; exit $$status )

.PHONY: all test clean

all: $(TOOL) $(VIEWS)

# tool
target/release/abbtrack: $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

$(TOOL): target/release/abbtrack
	install -D -m 755 $< $@

# views
$(VIEWS): $(TOOL)
	$(TOOL) cells --out $(CELLS) $(addprefix --instance ,$(INSTANCES)) > $(CELLS).list
	mv $(CELLS).list $@

# Both sign-off runs go ahead even when the first fails, and the recipe fails
# at the end. They run one after the other because each uses every core.
test:
	@$(call timed,cargo test,$(CARGO) test --locked)
	@$(call timed,budget study self-test,$(PYTHON) doc/budget_study.py --self-test)
	@$(call timed,make,$(MAKE) --no-print-directory all)
	@failed=""; \
	for config in $(CONFIGS); do \
		$(call timed,signoff run $$config,$(SIGNOFF) run $$config) || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

clean:
	rm -rf build target
