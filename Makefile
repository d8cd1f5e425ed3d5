# needle-eye receiver slice
PYTHON ?= python3

# one BLAS thread a process, since benches and tests run side by side
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

CORNER ?= tt
EYE_TITLE ?= Lane at tt, schematic with the extracted summing node, PRBS7 at 2 Gb/s
EYE ?= $(wildcard build/signoff/lane/spec/lane/tt/lane/segment_*/eye.npz)
MODEL_TT ?= build/signoff/lane/spec/model/tt/lane/model.npz
MODEL_SS ?= build/signoff/lane/spec/model/ss/lane/model.npz

.PHONY: setup tables lane bench test unit signoff cpu-table plots results power docs-tables crossed margin-phases lane-short lane-full-registers layout extracted layout-picture flow flow-picture clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	$(PYTHON) tools/gmid.py

# one bench at one corner while designing, e.g. make bench BENCH=ctle CORNER=ss
bench: extracted
	signoff sim signoff/lane.toml $(BENCH) --corner $(CORNER)

lane: setup extracted
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# user plus system seconds of a step of make test, for the CPU table (tools/cpu_table.py)
TIMED = /usr/bin/time -q -f "%U %S" -o build/cpu/$(1).seconds

# four workers, since the channel fits take most of the unit tests' time
unit:
	mkdir -p build/cpu
	$(call TIMED,unit) $(PYTHON) -m pytest -q -n 4 tests

# The drawn blocks' configurations are short, so they run beside the lane's.
signoff:
	mkdir -p build/cpu
	$(call TIMED,extracted) $(MAKE) extracted
	$(call TIMED,summer) signoff run signoff/summer.toml > build/signoff_summer.log 2>&1 & summer=$$!; \
	  $(call TIMED,slicer) signoff run signoff/slicer.toml > build/signoff_slicer.log 2>&1 & slicer=$$!; \
	  $(call TIMED,lane) signoff run signoff/lane.toml | tee build/signoff.log; \
	  wait $$summer; wait $$slicer; \
	  echo "== signoff/summer.toml"; cat build/signoff_summer.log; \
	  echo "== signoff/slicer.toml"; cat build/signoff_slicer.log
	tail -n 1 build/signoff_summer.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/signoff_slicer.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# CPU seconds by bench, corner and fault of the last make test
cpu-table:
	$(PYTHON) tools/cpu_table.py build/signoff --steps build/cpu $(if $(TOTAL),--total $(TOTAL))

test: unit
	mkdir -p build
	$(MAKE) signoff

plots:
	$(PYTHON) -m model.channel --plot doc/channel_loss.png
	$(PYTHON) tools/eye_plot.py --title "$(EYE_TITLE)" $(EYE) doc/eye_tt.png
	$(PYTHON) tools/model_plots.py training $(MODEL_TT) doc/training_tt.png --title "Training on the model at tt"
	$(PYTHON) tools/model_plots.py bathtub $(MODEL_SS) doc/bathtub_ss.png --title "Statistical bathtub at ss, trained codes"
	$(PYTHON) tools/model_plots.py margin $(MODEL_SS) doc/margin_ss.png --title "Model bench at ss: log10 BER over sampling phase and threshold, trained codes"

# the drawn summing node and slicer, and their pictures
layout:
	$(PYTHON) layout/summing_node.py build/layout/summing_node.gds
	$(PYTHON) layout/slicer.py build/layout/slicer.gds

# Magic's extraction through signoff, then each group of parallel units as one device with
# m and the shorted dummies out, which both configurations simulate. The merge compares every
# net's junction area and perimeter with Magic's (the dummies' own net less theirs), and fails
# and writes nothing when any differs.
extracted: layout
	signoff extract signoff/summer.toml summing_node -D merged= --to build/extracted/magic
	$(PYTHON) tools/merge_parallel.py build/extracted/magic/summing_node.spice build/extracted/summing_node_merged.spice
	signoff extract signoff/slicer.toml slicer -D merged= --to build/extracted/magic
	$(PYTHON) tools/merge_parallel.py build/extracted/magic/slicer.spice build/extracted/slicer_merged.spice

layout-picture: layout
	klayout -zz -rd gds=build/layout/summing_node.gds -rd png=doc/summing_node_layout.png -rd width=900 -r layout/picture.py
	klayout -zz -rd gds=build/layout/slicer.gds -rd png=doc/slicer_layout.png -rd width=600 -r layout/picture.py

# the logic through the stock OpenROAD flow, then timed at its slow, typical and fast Liberty corners
FLOW_RESULTS = build/flow/results/ihp-sg13g2/rx_digital/base

flow:
	$(PYTHON) benches/flow.py

flow-picture:
	test -s $(FLOW_RESULTS)/6_final.gds
	mkdir -p build/flow
	klayout -zz -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=build/flow/layout.png -rd width=900 -r layout/picture.py
	$(PYTHON) flow/picture.py build/flow/layout.png doc/flow_layout.png

results:
	$(PYTHON) tools/results.py README.md build/signoff/lane/report.json build/signoff/summer/report.json build/signoff/slicer/report.json

# Power by block at tt: the lane bench's first run at tt of the whole run made in RUN, again,
# with each block group on a supply of its own (about 420 CPU seconds). It fails unless the
# groups add up to the lane bench's energy per bit within 3%.
RUN ?= .
power:
	$(PYTHON) tools/power.py $(RUN) --out build/power

build/power/power.json:
	$(MAKE) power

# the datasheet's and the link budget's tables from the whole run made in RUN
docs-tables: build/power/power.json
	$(PYTHON) tools/datasheet_tables.py $(RUN) --power build/power/power.json

# Crossed corners, outside CI, e.g. make -j3 crossed. Every bench runs to its
# end and its log is kept, failures too; the summary lists every row judged.
# The offset bench takes 3 mismatch samples here, and the dac bench runs at the
# corner's own temperature only, since these corners already set it.
CROSSED_CORNERS ?= ss_cold ff_hot_low ss_bcs ff_wcs
CROSSED_BENCHES ?= term ctle dac codestep offset demux fbtiming cal_feedthrough
CROSSED_TEMP_ss_cold = -40
CROSSED_TEMP_ff_hot_low = 125
CROSSED_TEMP_ss_bcs = 27
CROSSED_TEMP_ff_wcs = 27
CROSSED_RUNS = $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench).$(corner).log))

crossed: $(CROSSED_RUNS)
	grep -h -e "^row " -e "exit status" $(CROSSED_RUNS) | tee build/crossed/summary.txt

build/crossed/%.log:
	mkdir -p build/crossed
	/usr/bin/time -f "CPU seconds %U user %S sys" -o build/crossed/$*.time \
	  signoff sim corners/crossed.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  $(if $(filter offset.%,$*),--samples 3) $(if $(filter dac.%,$*),--at temp=$(CROSSED_TEMP_$(word 2,$(subst ., ,$*)))) -j 1 --out build/crossed/$* > $@.partial 2>&1; \
	  echo "$*: exit status $$?" >> $@.partial; cat build/crossed/$*.time >> $@.partial; mv $@.partial $@

# The transistor lane at tt with the sampling clocks moved from the model's phase, outside CI.
# Each lane run starts three ngspice runs at a time, so the runs go one after another; each
# keeps its log, failures too, and the summary fails on any figure missing.
MARGIN_PHASES ?= lane_phase_early lane_phase_late lane_phase_beyond

margin-phases: extracted $(foreach bench,$(MARGIN_PHASES),build/margin/$(bench).log)
	$(PYTHON) tools/margin_phases.py $(addprefix build/margin/,$(MARGIN_PHASES)) > build/margin/summary.md
	cat build/margin/summary.md build/margin/*.time

build/margin/%.log:
	mkdir -p build/margin
	/usr/bin/time -f "$*: CPU seconds %U user %S sys" -o build/margin/$*.time \
	  signoff sim corners/margin.toml $* --corner tt -j 2 --out build/margin/$* > $@.partial 2>&1; \
	  echo "$*: exit status $$?" >> $@.partial; mv $@.partial $@

# The transistor lane with rx_afe's whole code registers in place of the held ones, same codes,
# phase and pattern, outside CI (about 1.3 times the lane bench's CPU at tt), e.g. make lane-full-registers CORNER=ss
lane-full-registers: extracted
	mkdir -p build/registers
	/usr/bin/time -f "lane_whole_registers $(CORNER): CPU seconds %U user %S sys" -o build/registers/$(CORNER).time \
	  signoff sim corners/registers.toml lane_whole_registers --corner $(CORNER) -j 3 --out build/registers/$(CORNER) \
	  > build/registers/$(CORNER).log 2>&1; status=$$?; cat build/registers/$(CORNER).log build/registers/$(CORNER).time; exit $$status

clean:
	rm -rf build

# The transistor lane on the short channel at CORNER (tt unless given), outside CI. The log
# is kept, failures too, and the target then fails with the bench.
lane-short: extracted
	mkdir -p build/short
	/usr/bin/time -f "lane_short $(CORNER): CPU seconds %U user %S sys" -o build/short/lane_short.$(CORNER).time \
	  signoff sim corners/short.toml lane_short --corner $(CORNER) -j 2 --out build/short/$(CORNER) \
	  > build/short/lane_short.$(CORNER).log.partial 2>&1; status=$$?; \
	  echo "lane_short $(CORNER): exit status $$status" >> build/short/lane_short.$(CORNER).log.partial; \
	  cat build/short/lane_short.$(CORNER).time >> build/short/lane_short.$(CORNER).log.partial; \
	  mv build/short/lane_short.$(CORNER).log.partial build/short/lane_short.$(CORNER).log; \
	  tail -n 3 build/short/lane_short.$(CORNER).log; exit $$status
