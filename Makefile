# -----------------------------------------------------------------------------
# Makefile    nutwake build, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
STDLIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all setup rtl gmid layout demo test unit signoff crossings overload clean FORCE

all: rtl gmid build/layout/pga_stage1.gds

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---------------------------------------------------------------- logic
build/rtl/typ.lib: $(STDLIB)
	mkdir -p build/rtl
	cp $< $@

build/rtl/decode.json: rtl/decode.sv tools/synth_decode.ys build/rtl/typ.lib
	yosys -q -l build/rtl/synth.log -s tools/synth_decode.ys

build/rtl/decode.spice: build/rtl/decode.json tools/decode_spice.py
	$(PYTHON) tools/decode_spice.py $< $@

build/rtl/decode_flat.v: build/rtl/decode.json
	yosys -q -p "read_liberty -ignore_miss_func build/rtl/typ.lib; read_verilog build/rtl/decode.v; \
	  hierarchy -top decode; flatten; opt_clean; write_verilog -noattr $@"

rtl: build/rtl/decode.spice build/rtl/decode_flat.v

# ---------------------------------------------------------------- sizing tables
build/gmid/summary.md: tools/gmid.py
	$(PYTHON) tools/gmid.py

gmid: build/gmid/summary.md

# ---------------------------------------------------------------- layout
build/layout/pga_stage1.gds: layout/pga_stage1.py
	$(PYTHON) layout/pga_stage1.py

doc/pga_stage1_layout.png: build/layout/pga_stage1.gds layout/snapshot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

layout: build/layout/pga_stage1.gds doc/pga_stage1_layout.png

# ---------------------------------------------------------------- main job
demo: setup rtl build/layout/pga_stage1.gds
	$(PYTHON) -m pip install -q -r requirements-plot.txt
	$(SIGNOFF) sim signoff/nutwake.toml function --corner tt
	$(PYTHON) tools/plot_function.py build/signoff/nutwake.sim.function/spec/function/tt doc/function_tt.png

# ---------------------------------------------------------------- tests
unit: setup rtl
	$(PYTHON) -m unittest discover -s tests -v
	mkdir -p build/tests
	iverilog -g2012 -o build/tests/decode_rtl tests/decode_tb.sv rtl/decode.sv
	vvp -n build/tests/decode_rtl | tee build/tests/decode_rtl.txt
	grep -q '^PASS' build/tests/decode_rtl.txt
	iverilog -g2012 -o build/tests/decode_gates tests/decode_tb.sv build/rtl/decode_flat.v
	vvp -n build/tests/decode_gates | tee build/tests/decode_gates.txt
	grep -q '^PASS' build/tests/decode_gates.txt

signoff: rtl build/layout/pga_stage1.gds
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "%U %S" -o build/signoff-$$name.cpu $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.txt; \
	  echo "make: $$config took $$(tail -n 1 build/signoff-$$name.cpu | awk '{printf "%.1f", ($$1 + $$2) / 60}') CPU minutes"; \
	  $(PYTHON) tools/run_times.py build/signoff/$$name/spec --top 5 || echo "make: no bench run times for $$name"; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make: $$config ended with: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "---------------------------------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: unit signoff

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the supply and corner crossings. A failed
# run is kept in the summary with its last lines. Every run has its own
# folder, because signoff empties the folder of a run first.
CROSSINGS        := signoff/crossings/nutwake_crossings.toml
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES := startup follower stage1 stability

CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).txt))

# Each run is a target of its own, so make -j runs several at once.
build/crossings/%.txt: rtl build/layout/pga_stage1.gds FORCE
	@mkdir -p build/crossings
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	if $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0 \
	     --out build/signoff/crossings.$$bench.$$corner > $@ 2>&1; then result=ran; else result=failed; fi; \
	echo "== $$bench $$corner $$result" > $@.head

crossings: $(CROSSING_RUNS)
	@: > build/crossings/summary.txt; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    log=build/crossings/$$bench.$$corner.txt; \
	    cat $$log.head >> build/crossings/summary.txt; \
	    grep -E "^$$bench $$corner|run.*failed|exited|error" $$log >> build/crossings/summary.txt; \
	  done; \
	done; \
	cat build/crossings/summary.txt

FORCE:

# ---------------------------------------------------------------- overload
# A loud burst and then silence through the whole chain, one run per corner.
# Too long for the sign-off, so its own configuration lies outside signoff/.
OVERLOAD         := signoff/overload/nutwake_overload.toml
OVERLOAD_CORNERS := tt slow_cold fast_hot

build/overload/%.txt: rtl build/layout/pga_stage1.gds FORCE
	@mkdir -p build/overload
	@run=build/signoff/overload.$*/spec/overload/$*; \
	if $(SIGNOFF) sim $(OVERLOAD) overload --corner $* --samples 0 \
	     --out build/signoff/overload.$* > $@ 2>&1; then result=ran; else result=failed; fi; \
	echo "== overload $* $$result" > $@.summary; \
	grep -E "run.*failed|exited|error|too small" $@ >> $@.summary; \
	grep -hE "^[a-z0-9_]+_(mv|uv|us|ms|wakes) = |^recover" $$run/run.log $$run/post.log >> $@.summary; \
	true

overload: $(foreach corner,$(OVERLOAD_CORNERS),build/overload/$(corner).txt)
	@cat $(foreach corner,$(OVERLOAD_CORNERS),build/overload/$(corner).txt.summary) > build/overload/summary.txt; \
	cat build/overload/summary.txt

clean:
	rm -rf build
