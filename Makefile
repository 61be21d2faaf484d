# gyrail: build the sequencer, run benches, sign off

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := startup scenario dc_accuracy iq undershoot_high undershoot_low stability range_change psrr
CORNERS := typical slow_cold fast_hot
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
VVP := build/rtl/gyrail_seq.vvp

.PHONY: all rtl bench block unit test pending check-env

all: rtl check-env
	signoff sim signoff/gyrail.toml startup --corner typical
	signoff sim signoff/gyrail.toml scenario --corner typical

check-env:
	@[ -n "$$PDK_ROOT" ] || { echo "PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2" >&2; exit 2; }
	@[ -d "$$PDK_ROOT/ihp-sg13g2" ] || { echo "PDK_ROOT=$$PDK_ROOT has no ihp-sg13g2" >&2; exit 2; }

rtl: $(VVP)

$(VVP): rtl/gyrail_seq.sv benches/gyrail_seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s gyrail_seq_cosim -o $@ $^

# make bench BENCH=iq CORNER=slow_cold [AT="cload=1e-10,4.7e-9"]
bench: rtl check-env
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; one of: $(BENCHES)" >&2; exit 2 ;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; one of: $(CORNERS)" >&2; exit 2 ;; esac
	signoff sim signoff/gyrail.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# make block BLOCK=ea [CORNER=typical]: a block's own bench, outside signoff
block: rtl check-env
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; *) echo "unknown block bench '$(BLOCK)'; one of: $(BLOCKS)" >&2; exit 2 ;; esac
	scripts/run_deck.sh benches/blocks/$(BLOCK).sp $(or $(CORNER),typical)

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

PRINT_PENDING = echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending | sed 's/^/  /'

pending:
	@$(PRINT_PENDING)

# every configuration is run whole, and the pending list is printed whatever the verdict
test: rtl check-env unit
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	$(PRINT_PENDING); exit $$status
