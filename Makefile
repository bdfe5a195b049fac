PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/lastide.toml
CONFIGS = $(wildcard signoff/*.toml)
BLOCKS = build/blocks

.PHONY: check test tables tables-check signoff loop settle loop-check model-check injection bank cap_bank quadrature \
	pulse pump pump_enable envelope \
	sweep-injection blocks plots noise logic logic-reset logic-synth clean

check: test tables-check signoff

test:
	$(PYTHON) -m pytest -q tests

# sizing tables
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/npn.py
	$(PYTHON) sizing/cml_delay.py

tables-check:
	rm -rf build/sizing
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/npn.py --out build/sizing
	$(PYTHON) sizing/cml_delay.py --out build/sizing
	diff -r sizing/tables build/sizing

# the whole sign-off, every configuration
signoff:
	@status=0; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# the whole transistor loop settling after the phase step, with the lock-transient plot
# (about 100 CPU minutes at tt, single-threaded)
loop:
	$(PYTHON) -m benches.loop --full --corner $(CORNER)
	cp build/loop/$(CORNER)/lock.png doc/plots/lock_$(CORNER).png

# the loop bench as signoff runs it, with the model's settling plot
settle:
	$(PYTHON) -m benches.loop --corner $(CORNER)
	cp build/loop/$(CORNER)/lock.png doc/plots/settling_$(CORNER).png

# one signoff bench at one corner
loop-check model-check bank cap_bank quadrature pulse pump pump_enable:
	signoff sim $(CONFIG) $(subst -check,,$@) --corner $(CORNER)

# logic bench: every case of the RTL closed around the behavioural plant, and the reset test
logic:
	$(PYTHON) -m benches.logic

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_test.vvp tb/reset_test.sv rtl/*.sv
	vvp -n build/logic/reset_test.vvp

logic-synth:
	yosys -q -p "read_slang rtl/*.sv --top lastide_logic; synth -top lastide_logic; check -assert; \
		select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

# envelope bench by hand: gated tests of the detector chain on the loaded tank
envelope:
	$(PYTHON) -m benches.envelope --corner $(CORNER)

# injection bench by hand: gated search, spur and least-spur sweep on the whole top cell
injection:
	$(PYTHON) -m benches.injection --corner $(CORNER)

# tuning curves at the three corners, from the bank bench
plots:
	signoff sim $(CONFIG) bank
	$(PYTHON) benches/bank_plot.py $(foreach corner,tt slow fast,$(corner)=build/signoff/lastide.sim.bank/spec/bank/$(corner)/tuning.txt)

# noise budget by hand, with the first-cut loop values (about 5 to 6 CPU minutes a corner)
noise:
	$(PYTHON) -m model.noise --corner $(CORNER)

# recorded sweeps, outside CI
sweep-injection:
	SWEEP=full $(PYTHON) -m benches.injection --corner $(CORNER)

# block benches by hand
blocks:
	@for deck in benches/blocks/*.sp; do \
		$(PYTHON) -m lastide.spice $$deck --corner $(CORNER) > /dev/null || exit 1; \
	done
	$(PYTHON) benches/blocks/gamma_post.py $(BLOCKS)/gamma/$(CORNER)/deck.log

clean:
	rm -rf build
