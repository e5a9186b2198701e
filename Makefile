# retbit: netlists, stimuli, the main bench and the tests

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/retbit.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: all netlists stimuli layout row-loads decoder layout-rules checkerboard test pytest signoff pending margins offset-corners sense-corners refcell cell-leakage offcurrent energy-split hold-snm crossings model-record bist flow plots clean

BUILT := netlists stimuli layout row-loads

all: $(BUILT)

netlists:
	$(PYTHON) cells/generate.py
	$(PYTHON) cells/generate_decoder.py

stimuli:
	$(PYTHON) -m retbit.stimulus build/stimuli

# every drawn block, written to build/layout and never committed
layout:
	$(PYTHON) layout/column.py build/layout/column.gds
	$(PYTHON) layout/array.py build/layout/array.gds
	$(PYTHON) layout/decoder.py build/layout/column.gds build/layout/decoder.gds

# the row-line loads of 16 columns for the decoder's bench, from the column as extracted
row-loads: layout
	$(SIGNOFF) extract signoff/column.toml column
	$(PYTHON) benches/row_loads.py build/extracted/column.spice build/decoder/row_loads.sp

# the decoder alone through its address sweep at typical
decoder: $(BUILT)
	$(SIGNOFF) sim signoff/decoder.toml decoder --corner tt

# the project's own measure of LU.b and the wide-metal spacing rules on the column and the array
layout-rules: layout
	$(PYTHON) layout/rules.py build/layout/column.gds --top column
	$(PYTHON) layout/rules.py build/layout/array.gds --top array

# main job: the whole macro writes and reads the checkerboard at typical
checkerboard: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner tt

test: pytest layout-rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(BUILT)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# longer sweeps, not run in CI; results are recorded in doc/verification.md
margins: $(BUILT)
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) snm --corner $$corner; \
	  $(SIGNOFF) sim $(CONFIG) wm --corner $$corner; \
	done

offset-corners: $(BUILT)
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 30; done

sense-corners: $(BUILT)
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) sense --corner $$corner --samples 30; done

refcell: $(BUILT)
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) refratio --corner $$corner; done

cell-leakage: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) cell_leakage --corner ff_hot

offcurrent: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) offcurrent --corner ff_hot

# read energy by block at typical, and the hold snm in standby at every corner with 200 samples at
# the two hot corners, where it is least
energy-split: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) energy_split --corner tt

hold-snm: $(BUILT)
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) hold_snm --corner $$corner --samples 0; done
	$(SIGNOFF) sim $(CONFIG) hold_snm --corner ss_cold --at temp=0 --samples 0
	@for corner in ff_hot fs_hot; do $(SIGNOFF) sim $(CONFIG) hold_snm --corner $$corner --samples 200; done

# the real-number model's long record: its parameters at each corner, with the offset and the read
# currents drawn from 100-sample mismatch runs, over 100,000 reads; results go to doc/verification.md
RECORD_CORNERS := tt ss_cold
model-record: $(BUILT)
	@for corner in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model_record/$$corner/model || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) read_current --corner $$corner --samples 100 --out build/model_record/$$corner/current || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 100 --out build/model_record/$$corner/offset || exit 1; \
	  echo "== $$corner"; $(PYTHON) -m retbit.record build/model_record/$$corner || exit 1; \
	done

# the march c- engine over the model, and its reset test
bist:
	bash benches/bist.sh

# the engine through the kit's openroad flow, written to build/flow
flow:
	bash flow/run.sh

# each block's shortest bench and the whole macro's access bench at the crossings of supply,
# temperature and process that the corners leave out; results go to doc/verification.md
crossings: $(BUILT)
	@while read name corner settings; do \
	  for bench in snm wm offset refratio leakage sense access; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner $$settings --samples 0 --out build/crossings/$$name/$$bench; \
	  done; \
	  $(SIGNOFF) sim signoff/column.toml column --corner $$corner $$settings --out build/crossings/$$name/column; \
	done < benches/crossings.txt

# datasheet plots, schematic runs at the corners named in each plot
plots: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) snm --corner tt --samples 0 --out build/plots/snm_tt
	$(SIGNOFF) sim $(CONFIG) snm --corner fs_hot --samples 0 --out build/plots/snm_fs_hot
	$(SIGNOFF) sim $(CONFIG) read_waves --corner tt --out build/plots/read_waves_tt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots/model_tt
	$(PYTHON) -m retbit.plots --runs build/plots --out doc/img
	$(PYTHON) layout/plot.py build/layout/column.gds doc/img/column.png
	$(PYTHON) layout/plot.py build/layout/decoder.gds doc/img/decoder.png --right build/layout/column.gds \
	  --window 0 -21 34.8 37.4

clean:
	rm -rf build
