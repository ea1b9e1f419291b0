SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac stability noise openloop outdc power tran prbs startup psrr
PRBS_ARGS := --order 7 --nbits 127 --rate 3k --t0 2m --edge 1u --low 0.3u --high 0.4u \
	--name iph --plus vpd --minus junction

.PHONY: all tt gmid prbs plots rebuild unit signoff test overload crossings clean

all: tt

# CHANNEL AT TT
tt: | build
	@for bench in $(BENCHES); do \
		signoff sim signoff/kontia.toml $$bench --corner tt > build/tt_$$bench.log 2>&1 || { cat build/tt_$$bench.log; exit 1; }; \
		grep -E '^row ' build/tt_$$bench.log; \
	done

build:
	mkdir -p build

# GENERATED FILES
gmid:
	$(PYTHON) -m kontia.gmid --out tables

prbs:
	$(PYTHON) -m kontia.prbs $(PRBS_ARGS) --out benches/prbs7.inc

plots:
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

test: rebuild unit signoff

overload:
	$(PYTHON) -m kontia.overload

crossings:
	$(PYTHON) -m kontia.crossings

clean:
	rm -rf build
