PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER := typ
CELLS := sg13g2_nand2b_2,sg13g2_buf_8,sg13g2_xnor2_1,sg13g2_mux2_1,sg13g2_a221oi_1,sg13g2_ebufn_2
LIB := build/items_$(CORNER).lib
ALL_LIB = $(LIB:.lib=_all.lib)
JOBS ?=
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: venv run test sample monte_carlo lib compare paths signoff pending report proof bench clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

venv: $(VENV)/installed

sample: venv
	$(PY) -m items sample --cells $(CELLS) --corner $(CORNER) $(JOBS_FLAG)

monte_carlo: venv
	$(PY) -m items sample --run ci --corner $(CORNER) $(JOBS_FLAG)
	$(PY) -m items fit --method brute --run ci --corner $(CORNER)
	$(PY) -m items sample --run ci --method smos --corner $(CORNER) $(JOBS_FLAG)
	$(PY) -m items fit --method smos --run ci --corner $(CORNER)
	$(PY) -m items check round-trip --plan --run ci --corner $(CORNER)
	$(PY) -m items sample --run ci --method round_trip --corner $(CORNER) $(JOBS_FLAG)
	$(PY) -m items fit --method bpv --run ci --corner $(CORNER)

lib: venv
	$(PY) -m items lib --corner $(CORNER) -o $(LIB)

compare: venv
	$(PY) -m items compare --against kit --hist build/hist/ --lib $(ALL_LIB)
	$(PY) -m items compare --against direct --lib $(ALL_LIB) $(JOBS_FLAG)

paths: venv
	$(PY) -m items check paths --lib $(LIB) $(JOBS_FLAG)

signoff:
	signoff run signoff/items.toml

pending: venv
	$(PY) -m items pending

report: venv
	$(PY) -m items report

proof: venv
	PY=$(PY) CORNER=$(CORNER) JOBS="$(JOBS)" bash tests/proof.sh

bench: venv
	$(PY) -m items bench --corner $(CORNER) -o build/bench_$(CORNER).md $(JOBS_FLAG)

run: sample monte_carlo lib compare

test: venv
	PY=$(PY) CELLS=$(CELLS) CORNER=$(CORNER) LIB=$(LIB) JOBS="$(JOBS)" bash tests/stages.sh

clean:
	rm -rf build
