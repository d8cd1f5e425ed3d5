# needle-eye receiver slice
PYTHON ?= python3
CORNER ?= tt
EYE_TITLE ?= Lane at tt, schematic, PRBS7 at 2 Gb/s
EYE ?= $(wildcard build/signoff/lane/spec/lane/tt/lane/segment_*/eye.npz)
MODEL_TT ?= build/signoff/lane/spec/model/tt/lane/model.npz
MODEL_SS ?= build/signoff/lane/spec/model/ss/lane/model.npz

.PHONY: setup tables lane bench test unit signoff plots results clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	$(PYTHON) tools/gmid.py

# one bench at one corner while designing, e.g. make bench BENCH=ctle CORNER=ss
bench:
	signoff sim signoff/lane.toml $(BENCH) --corner $(CORNER)

lane: setup
	signoff sim signoff/lane.toml lane --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit
	mkdir -p build
	$(MAKE) signoff

plots:
	$(PYTHON) -m model.channel --plot doc/channel_loss.png
	$(PYTHON) tools/eye_plot.py --title "$(EYE_TITLE)" $(EYE) doc/eye_tt.png
	$(PYTHON) tools/model_plots.py training $(MODEL_TT) doc/training_tt.png --title "Training on the model at tt"
	$(PYTHON) tools/model_plots.py bathtub $(MODEL_SS) doc/bathtub_ss.png --title "Statistical bathtub at ss, trained codes"

results:
	$(PYTHON) tools/results.py build/signoff/lane/report.json README.md

clean:
	rm -rf build
