# elm-drive's flows. `make build` sets up the package and draws the cells; `make test` is what CI runs.
# Each step prints "time: STEP: N s", the wall time that the project's time budget records.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
ELM := $(VENV)/bin/elm

# $(call timed,STEP,COMMAND) runs COMMAND, prints its wall time, and keeps its exit status.
timed = start=$$(date +%s); status=0; $(2) || status=$$?; \
	echo "time: $(1): $$(( $$(date +%s) - start )) s"; exit $$status

# elm char's runs at once; empty for every core
JOBS ?=
CHAR = $(ELM) char $(if $(JOBS),--jobs $(JOBS))
# the cells that elm char characterises
CHAR_CELLS = elm_ls12_33,elm_pd2dio_x8,elm_pu3st_x8
FULL_CORNERS = $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' signoff/corners-full.toml | paste -sd, -)

.PHONY: build test check views corners levelup

$(VENV)/.installed: pyproject.toml
	@$(call timed,install,$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q -e '.[test]')
	@touch $@

build: $(VENV)/.installed
	@$(call timed,elm build --set core,$(ELM) build --set core --out build)
	@$(call timed,elm build --set devices,$(ELM) build --set devices --out build)

# Order of finding D1: build, extract, elm char, pytest, then signoff run whole. Both runs go on even when the
# first fails, so that CI prints every verdict; make test fails when either is not 0 (FAIL or ERROR).
test: build
	@$(call timed,signoff extract elm,signoff extract signoff/elm.toml)
	@$(call timed,signoff extract devices,signoff extract signoff/devices.toml)
	@$(call timed,elm char,$(CHAR) --cell $(CHAR_CELLS) --corners $(FULL_CORNERS) --out build)
	@$(call timed,pytest,$(VENV)/bin/pytest -q)
	@echo "---- signoff/pending ----"; \
	  if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi
	@failed=""; \
	  ( $(call timed,signoff run devices,signoff run signoff/devices.toml --only drawn) ) || failed="$$failed devices"; \
	  ( $(call timed,signoff run elm,signoff run signoff/elm.toml) ) || failed="$$failed elm"; \
	  if [ -n "$$failed" ]; then echo "make test: signoff run failed for:$$failed"; exit 1; fi

check: build
	@$(call timed,elm check,$(ELM) check build)

views: build
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

corners: build
	@$(call timed,signoff extract elm,signoff extract signoff/elm.toml)
	@$(call timed,elm char corners=full,$(CHAR) --cell $(CHAR_CELLS) --corners $(FULL_CORNERS) --out build)
	@$(call timed,signoff run corners=full,signoff run signoff/elm.toml -D corners=full)

# Compare elm_ls12_33 with the kit's sg13g2_LevelUp on a fresh extraction; writes build/study/levelup.md
levelup: build
	@$(call timed,signoff extract elm,signoff extract signoff/elm.toml)
	@$(call timed,levelup,$(VENV)/bin/python -m elm_drive.study.levelup --out build)
