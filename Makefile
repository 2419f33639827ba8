# sarsen-rail builds and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl string check-generated unit signoff test sim review review-vin-late review-sink clean

all: rtl string

# Python packages of the plots and the unit tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl:
	bash scripts/build_rtl.sh

string:
	$(PYTHON) scripts/gen_feedback_string.py

# the committed string netlist must be what its script writes
check-generated:
	mkdir -p build/check
	cp spice/feedback_string.spice build/check/feedback_string.committed
	$(PYTHON) scripts/gen_feedback_string.py
	diff -u build/check/feedback_string.committed spice/feedback_string.spice

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: deps rtl check-generated unit signoff

# whole macro waking up at the typical corner, with its plot
sim: deps rtl
	signoff sim signoff/sarsen_rail.toml wakeup --corner tt --at vset=1.2
	$(PYTHON) scripts/plot_wakeup.py build/signoff/sarsen_rail.sim.wakeup/spec/wakeup/tt_vset_1.2/wakeup.dat doc/wakeup_tt.png

# design review runs too long for CI, at 1.2 V; each prints its figures and keeps its runs in build/review
review: review-vin-late review-sink

# vin arrives 300 us after en, with vcore up
review-vin-late: rtl
	signoff sim signoff/sarsen_rail.toml wakeup --corner tt --at vset=1.2 --at tvin=300u --at tstop=500u --out build/review/vin_late

# a 10 mA load through wake-up, at fast, slow_cold, and 1.98 V at 105 C
review-sink: rtl
	signoff sim signoff/sarsen_rail.toml wakeup --corner fast,slow_cold --at vset=1.2 --at rload=120 --out build/review/sink
	signoff sim signoff/sarsen_rail.toml wakeup --corner tt --at vset=1.2 --at rload=120 --at vdd=1.98 --at temp=105 --out build/review/sink_hot

clean:
	rm -rf build spec
