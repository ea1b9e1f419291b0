SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("signoff/kontia.toml", "rb"))["bench"]))')
JOBS ?= 8
LAYOUTS := kontia_core kontia_boost_n kontia_boost_p kontia_bias kontia_sink kontia_follower kontia_feedback kontia_enable
PRBS_ARGS := --order 7 --nbits 127 --rate 3k --t0 2m --edge 1u --low 0.3u --high 0.4u \
	--name iph --plus vpd --minus junction

.PHONY: all tt gmid prbs plots layout rebuild unit signoff test overload crossings ppg prbs31 clean

all: tt

# CHANNEL AT TT
# Every bench of signoff/kontia.toml in one call. The full log stays in build/tt.log.
tt: layout | build
	@test -n "$(BENCHES)" || { echo "tt: no [[bench]] read from signoff/kontia.toml"; exit 1; }
	@set -o pipefail; signoff sim signoff/kontia.toml $(BENCHES) --corner tt -j $(JOBS) --out build/tt 2>&1 \
		| tee build/tt.log | grep --line-buffered '^row ' || { cat build/tt.log; exit 1; }

build:
	mkdir -p build

# DRAWN CELLS
# Each script runs every time: they take about a second, and a planted fault edits a script in place.
layout:
	@for cell in $(LAYOUTS); do $(PYTHON) layout/$$cell.py || exit 1; done
	@$(PYTHON) layout/kontia.py && $(PYTHON) layout/abstract.py kontia

# GENERATED FILES
gmid:
	$(PYTHON) -m kontia.gmid --out tables

prbs:
	$(PYTHON) -m kontia.prbs $(PRBS_ARGS) --out benches/prbs7.inc

plots: layout
	$(PYTHON) -m kontia.plots --out doc

# Both generators run again into build/ and must give the committed files.
rebuild: | build
	rm -rf build/tables && $(PYTHON) -m kontia.gmid --out build/tables
	diff -r tables build/tables
	$(PYTHON) -m kontia.prbs $(PRBS_ARGS) --out build/prbs7.inc
	diff <(tail -n +3 benches/prbs7.inc) <(tail -n +3 build/prbs7.inc)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: rebuild unit layout signoff

overload: layout
	$(PYTHON) -m kontia.overload

crossings: layout
	$(PYTHON) -m kontia.crossings

# MODEL RECORDS
ppg: layout | build
	$(PYTHON) -m kontia.records ppg

prbs31: layout | build
	$(PYTHON) -m kontia.records prbs31

clean:
	rm -rf build
