PYTHON ?= python3
VENV = build/venv-hdl21

# time one target, keep its exit status
define timed
start=$$(date +%s); status=0; \
$(MAKE) --no-print-directory $(1) || status=$$?; \
echo "step $(1): $$(( $$(date +%s) - start )) s"; \
exit $$status
endef

.PHONY: all venv build views rowcheck signoff pytest test clean

# build before sign-off, also under -j
.NOTPARALLEL: all

all: build rowcheck signoff

# hdl21 export environment
venv: $(VENV)/.installed

$(VENV)/bin/python:
	python3 -m venv $(VENV)

$(VENV)/.installed: requirements-hdl21.txt $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet -r requirements-hdl21.txt
	touch $@

build: venv
	$(PYTHON) -m ssvbb.build --out build

views: build
	mkdir -p netlists lef
	cp build/netlists/*.spice netlists/
	cp build/lef/*.lef lef/

# body ties of an abutted row, through the kit's LVS deck
rowcheck:
	$(PYTHON) -m ssvbb.rowcheck cells.ssk_inv_x1

signoff:
	@echo "pending list (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/ssvbb.toml

pytest:
	$(PYTHON) -m pytest -q tests

test:
	@echo "nproc: $$(nproc)"
	@+$(call timed,pytest)
	@+$(call timed,build)
	@+$(call timed,rowcheck)
	@+$(call timed,signoff)

# keep the venv, it is slow to rebuild
clean:
	if [ -d build ]; then \
		find build -mindepth 1 -maxdepth 1 ! -name $(notdir $(VENV)) -exec rm -rf {} +; \
	fi
