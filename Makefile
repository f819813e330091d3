PYTHON ?= python3
# A step piped into tee fails when the step fails.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/rodquad.toml
CORNER ?= tt
CORNERS := tt ss_cold ff_hot
RESULTS := build/results
MAIN_BENCHES := cutoff function hd3
DATASHEET := build/datasheet
DATASHEET_BENCHES := rejection delay settle swing response density
CM_OFFSETS := -0.1,0.0,0.1
CM_POINTS := tt cm_offset=-0.1,tt cm_offset=0.0,tt cm_offset=0.1,ss_cold cm_offset=-0.1,ss_cold cm_offset=0.0,ss_cold cm_offset=0.1
CROSSINGS := ss_cold_typ,ff_hot_lowv,ff_hot_lowv_high,ss_cold_low,ff_hot_high,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high

.PHONY: sim test pytest signoff margins step crossings datasheet blocker-mismatch model-speed model-params layout layout-png clean

# MAIN JOB: the whole filter at one corner
sim:
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) > /dev/null || exit 1; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(MAIN_BENCHES); do \
	  tail -n +3 build/signoff/rodquad.sim.$$bench/spec/table.md; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run, so a failure of the first still shows the second.
signoff: layout
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/rq_bq2.toml || status=1; \
	exit $$status

# SATURATION MARGINS at I_min, I_nom and I_max, every corner, input common mode 0.9 V and +-100 mV
margins:
	@mkdir -p $(RESULTS)
	@for corner in $(CORNERS); do \
	  rm -f $(RESULTS)/margins.$$corner.txt; \
	  for offset in 0 -0.1 0.1; do \
	    signoff sim $(CONFIG) margins --corner $$corner --schematic --at cm_offset=$$offset \
	      > /dev/null || exit 1; \
	    grep -h "margin" build/signoff/rodquad.sim.margins/spec/margins/*/post.log \
	      | sed "s/^/$$corner cm_offset=$$offset /" | tee -a $(RESULTS)/margins.$$corner.txt; \
	  done; \
	done

# HD3 STEP CHECK: T/2000 against T/4000, every corner
step:
	@mkdir -p $(RESULTS)
	@rm -f $(RESULTS)/step.txt
	@for corner in $(CORNERS); do \
	  for step in 50n 25n; do \
	    signoff sim $(CONFIG) hd3 --corner $$corner --at step=$$step | grep "^hd3" \
	      | tee -a $(RESULTS)/step.txt || exit 1; \
	  done; \
	done

# CROSSINGS: each block's shortest bench where supply, temperature and passives cross
# A missed row does not stop the target, because the cutoff row holds at tt alone, but a
# corner with no value does.
crossings:
	@mkdir -p $(RESULTS)
	-@signoff sim benches/crossings.toml cutoff tune cmloop startup --corner $(CROSSINGS) \
	  -j 6 --out build/crossings > $(RESULTS)/crossings.log 2>&1
	@$(PYTHON) -m rodquad.results --corners $(CROSSINGS) --complete \
	  build/crossings/spec/values.csv | tee $(RESULTS)/crossings.md

# DATASHEET: figures at tt and ss_cold, the blocker level at every corner, mismatch samples of
# the rejection, plots in doc/
datasheet: records
	@mkdir -p $(DATASHEET)
	@for bench in $(DATASHEET_BENCHES); do \
	  signoff sim benches/datasheet.toml $$bench --corner tt,ss_cold -j 2 \
	    --out $(DATASHEET)/$$bench > $(DATASHEET)/$$bench.log 2>&1 \
	    || { tail -n 5 $(DATASHEET)/$$bench.log; exit 1; }; \
	done
	@signoff sim benches/datasheet.toml tuning --corner tt --out $(DATASHEET)/tuning \
	  > $(DATASHEET)/tuning.log 2>&1 || { tail -n 5 $(DATASHEET)/tuning.log; exit 1; }
	@signoff sim benches/datasheet.toml blocker_level --corner tt,ss_cold,ff_hot -j 2 \
	  --out $(DATASHEET)/blocker_level > $(DATASHEET)/blocker_level.log 2>&1 \
	  || { tail -n 5 $(DATASHEET)/blocker_level.log; exit 1; }
	@signoff sim benches/datasheet.toml rejection --corner tt --samples 30 -j 2 \
	  --out $(DATASHEET)/samples/rejection > $(DATASHEET)/samples.log 2>&1 \
	  || { tail -n 5 $(DATASHEET)/samples.log; exit 1; }
	$(PYTHON) -m rodquad.datasheet table $(DATASHEET) --output $(DATASHEET)/figures.csv \
	  $(foreach bench,$(DATASHEET_BENCHES),$(bench):tt,ss_cold) tuning:tt \
	  blocker_level:tt,ss_cold,ff_hot \
	  "samples/rejection:tt_sample_*"
	$(PYTHON) -m rodquad.plots $(DATASHEET) doc

# RECORDS: the model's long sweeps beside a few transistor points, every corner, the
# two-blocker IM3 from 25 to 200 mVpp, and the transistors at an input common mode of
# 0.9 V and +-100 mV
records: layout
	@mkdir -p $(RESULTS)
	@# model_agreement stands in signoff/pending, so a missed row is not taken as a failed run,
	@# but every corner must have left its parameters.
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 \
	  --out build/records/model > $(RESULTS)/records_model.log
	@for corner in $(CORNERS); do \
	  test -s build/records/model/spec/model/$$corner/params.json \
	    || { echo "records: no model parameters at $$corner"; tail -n 5 $(RESULTS)/records_model.log; exit 1; }; \
	done
	signoff sim $(CONFIG) ota_offset --corner tt --samples 30 -j 6 \
	  --out build/records/offset > $(RESULTS)/records_offset.log
	$(PYTHON) -m rodquad.records build/records/model build/records/offset/spec/values.csv \
	  build/records -j 6 | tee $(RESULTS)/records.txt
	signoff sim $(CONFIG) cutoff hd3 cmrr --corner tt,ss_cold --at cm_offset=$(CM_OFFSETS) -j 6 \
	  --out build/records/cm > $(RESULTS)/records_cm.log
	$(PYTHON) -m rodquad.results --complete \
	  --corners "$(CM_POINTS)" \
	  build/records/cm/spec/values.csv | tee $(RESULTS)/records_cm.md

# MODEL SPEED: the model and the transistors' hd3 deck on the same record at tt
model-speed: layout
	@mkdir -p $(RESULTS)
	signoff sim benches/datasheet.toml speed --corner tt --out build/speed > $(RESULTS)/speed.log
	@grep -h "= " build/speed/spec/speed/tt/command.log | tee $(RESULTS)/speed.txt
	@grep -q "^ratio = " $(RESULTS)/speed.txt

# MODEL PARAMETERS: the committed files that rodquad.model.load reads
# model_agreement stands in signoff/pending, so a missed row is not taken as a failed run,
# but every corner must leave its parameters, which the generator checks.
model-params: layout
	@mkdir -p $(RESULTS)
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/params/model \
	  > $(RESULTS)/params_model.log
	signoff sim $(CONFIG) ota_offset --corner tt --samples 30 -j 6 --out build/params/offset \
	  > $(RESULTS)/params_offset.log
	$(PYTHON) -m rodquad.model_params build/params/model build/params/offset/spec/values.csv \
	  rodquad/parameters | tee $(RESULTS)/params.txt

# BLOCKER MISMATCH: five samples of the two-blocker bench at tt
# No row asks for these samples, so signoff leaves them out of values.csv and the table reads
# each sample's post.log instead. A sample whose post step failed is listed with its error,
# and the target fails after the table is written.
blocker-mismatch:
	@mkdir -p $(RESULTS)
	@status=0; \
	signoff sim $(CONFIG) blocker --corner tt --samples 5 -j 5 --out build/blocker_mismatch \
	  > $(RESULTS)/blocker_mismatch.log 2>&1 || status=1; \
	figures="im3_dbc im3_min_dbc im3_nom_dbc im3_max_dbc im3_rise_min_db im3_rise_nom_db im3_rise_max_db im3_floor_dbc"; \
	{ echo "| Sample | $${figures// / | } | Row, at most -40 dBc |"; \
	  echo "|---|---|---|---|---|---|---|---|---|---|"; \
	  for sample in 1 2 3 4 5; do \
	    log=build/blocker_mismatch/spec/blocker/tt_sample_$$sample/post.log; \
	    line="| $$sample"; \
	    for name in $$figures; do \
	      value=$$(sed -n "s/^$$name = //p" $$log 2>/dev/null); line="$$line | $${value:-none}"; \
	    done; \
	    im3=$$(sed -n "s/^im3_dbc = //p" $$log 2>/dev/null); \
	    reason=$$(grep -h "^post blocker" $$log 2>/dev/null | tail -n 1); \
	    if [ -z "$$im3" ]; then verdict="no value: $${reason:-see run.log}"; \
	    elif awk -v value=$$im3 'BEGIN { exit !(value <= -40) }'; then verdict=met; \
	    else verdict=missed; fi; \
	    echo "$$line | $$verdict |"; \
	  done; } | tee $(RESULTS)/blocker_mismatch.md; \
	exit $$status

# LAYOUT OF BIQUAD 2
# Magic falls back to reading stdin when its script stops on an error, so stdin is closed.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/rq_bq2.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rq_bq2.tcl \
	  < /dev/null > build/layout/rq_bq2.log 2>&1
	@test -s build/layout/rq_bq2.gds || { tail -n 20 build/layout/rq_bq2.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/png.py

clean:
	rm -rf build
