# lisca targets

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
PYTHON ?= python3
# a Python with the klayout module, for the layout scripts
KPYTHON ?= $(or $(PYTHON_EXE),python3)
SLICE_GDS := build/gds/io_slice.gds
ROW_GDS := build/gds/io_slice_row.gds

# records: cores, benches (default all), samples as CORNER:TEMP:COUNT, figures;
# REREAD=1 writes a record from the last run's folders without simulating
JOBS ?= 2
BENCHES ?=
SAMPLES_TT ?= 100
SAMPLES_FAST ?= 20
MISMATCH_SETS ?= tt:27:$(SAMPLES_TT) fast_hot:-20:$(SAMPLES_FAST)
MISMATCH_FIGURES ?= hold_ns gate_refires
given = $(strip $(foreach v,$(1),$(if $(filter command line environment,$(origin $(v))),$(v)="$($(v))")))

.PHONY: all zap test upath plot plot-hold plot-pulse plot-ramp plot-powered plot-cdm plot-cross crossings mismatch compare model-compare cdm domains clean layout busres slice layout-png

all: zap

# eight-pad zap at the typical corner, 27 C
zap:
	@mkdir -p build/zap-tt
	@cp $(SPICEINIT) build/zap-tt/
	@echo "zap: eight pads at tt, 27 C, in build/zap-tt"
	@cd build/zap-tt && ngspice -b ../../benches/zap.sp > zap.log 2>&1 || { tail -20 zap.log; exit 1; }
	@! grep -q "failed" build/zap-tt/zap.log || { grep "failed\|missing" build/zap-tt/zap.log; exit 1; }
	@printf "%-5s %-10s %-10s\n" pad "vbuf (V)" "jd (mA/um)"
	@for k in 1 2 3 4 5 6 7 8; do \
	  v=$$(sed -n "s/^vbuf_pad$$k = //p" build/zap-tt/zap.log); \
	  j=$$(sed -n "s/^jd_pad$$k = //p" build/zap-tt/zap.log); \
	  test -n "$$v" -a -n "$$j" || { echo "pad $$k: no figure"; exit 1; }; \
	  printf "%-5s %-10s %-10s\n" $$k $$v $$j; done
	@grep -E "^(vbuf_max|vbuf_spread_pct|clamp_jd_max) = " build/zap-tt/zap.log

# project tests, the drawn slice, then the whole sign-off run of each
# configuration: the slice alone first, the bank with its extraction last
test:
	$(PYTHON) tests/run_tests.py
	$(MAKE) layout
	signoff run signoff/io_slice.toml
	signoff run signoff/lisca.toml

# up-path of one slice's output PMOS, 0 to 0.7 A at -20, 27 and 85 C
upath:
	$(PYTHON) scripts/upath.py

# zap waveforms on pad 1, from the main job's run
plot:
	@test -s build/zap-tt/zap_pad1.dat || $(MAKE) zap
	$(PYTHON) scripts/plot_zap.py build/zap-tt/zap_pad1.dat -o doc/zap_pad1.png --command "make plot"

# one deck at tt, 27 C, on the schematic, in its own folder: $(call deck,NAME,FOLDER);
# a stale waveform file is removed first, and a printed failed figure stops make
define deck
	@rm -rf $(2) && mkdir -p $(2) && cp $(SPICEINIT) $(2)/
	@echo "$(1): tt, 27 C, schematic, in $(2)"
	@cd $(2) && ngspice -b ../../benches/$(1).sp > $(1).log 2>&1 || { tail -20 $(1).log; exit 1; }
	@! grep -q "= failed" $(2)/$(1).log || { grep "= failed" $(2)/$(1).log; exit 1; }
endef

# hold test gates and rails
plot-hold:
	$(call deck,hold,build/hold-tt)
	$(PYTHON) benches/hold_measure.py build/hold-tt
	$(PYTHON) scripts/plot_hold.py build/hold-tt/hold.dat -o doc/hold.png --command "make plot-hold"

# slice alone, 150 mA pulse
plot-pulse:
	$(call deck,slice_pulse,build/pulse-tt)
	@grep -E "^(vpad_peak|ipad_peak_ma|vdd_peak) = " build/pulse-tt/slice_pulse.log
	$(PYTHON) scripts/plot_pulse.py build/pulse-tt/slice_pulse.dat -o doc/slice_pulse.png --command "make plot-pulse"

# supply ramp at tt, 3.3 V
plot-ramp:
	$(call deck,ramp,build/ramp-tt)
	@grep -E "^clamp_ipeak_ma = " build/ramp-tt/ramp.log
	$(PYTHON) scripts/plot_ramp.py build/ramp-tt/ramp.dat -o doc/ramp.png --command "make plot-ramp"

# powered zap on pads 1 and 8 at tt, 3.3 V, 27 C; the plot shows pad 1
plot-powered:
	$(call deck,zap_powered,build/zap_powered-tt)
	@grep -E "^(vbuf_powered|isup_after_ua|powered_settle_mv)(_pad[18])? = " build/zap_powered-tt/zap_powered.log
	$(PYTHON) scripts/plot_powered.py build/zap_powered-tt/zap_powered_pad1.dat -o doc/zap_powered_pad1.png --command "make plot-powered"

# the drawn I/O slice, its check of the output buffer's ties, and the row of
# eight abutting slices that the sign-off checks across the slice edges
layout:
	@mkdir -p build/gds
	$(KPYTHON) layout/io_slice.py $(SLICE_GDS)
	$(KPYTHON) layout/tapcheck.py $(SLICE_GDS)
	$(KPYTHON) layout/io_slice_row.py $(SLICE_GDS) $(ROW_GDS)

# drawn bus and strap resistance of the slice
busres: layout
	$(KPYTHON) layout/busres.py $(SLICE_GDS)

# the slice's sign-off: DRC, LVS and extraction of the slice and of a row of
# eight, the pulse and the bus rows
slice: layout
	signoff run signoff/io_slice.toml

# picture of the drawn slice
layout-png: layout
	$(KPYTHON) layout/plot_layout.py $(SLICE_GDS) -o doc/io_slice_layout.png --command "make layout-png"

# each bench once at each crossing of runs/crossings.toml, into runs/crossings.md
crossings: layout
	$(PYTHON) scripts/records.py crossings --config runs/crossings.toml \
	  --benches "$(BENCHES)" -j $(JOBS) $(if $(REREAD),--no-run) --runs build/records/crossings \
	  --out runs/crossings.md --command '$(strip make crossings $(call given,BENCHES JOBS REREAD))'

# hold bench over fixed-seed mismatch at tt, 27 C, and fast_hot, -20 C, into runs/mismatch.md
mismatch: layout
	$(PYTHON) scripts/records.py mismatch --config signoff/lisca.toml --bench hold \
	  $(foreach set,$(MISMATCH_SETS),--set $(set)) $(if $(REREAD),--no-run) \
	  --figures "$(MISMATCH_FIGURES)" -j $(JOBS) --runs build/records/mismatch \
	  --out runs/mismatch.md \
	  --command '$(strip make mismatch $(call given,SAMPLES_TT SAMPLES_FAST MISMATCH_SETS MISMATCH_FIGURES JOBS REREAD))'

# tt zap of each pad on the schematic and on the extracted slice, into runs/extracted.md
compare: layout
	$(PYTHON) scripts/records.py compare --config signoff/lisca.toml --bench zap \
	  --corner tt --temp 27 --figures "$(foreach k,1 2 3 4 5 6 7 8,vbuf_pad$(k))" \
	  --within 0.2 --unit V -j $(JOBS) $(if $(REREAD),--no-run) --runs build/records/compare \
	  --out runs/extracted.md --command '$(strip make compare $(call given,JOBS REREAD))'

# the model beside the transistors at each corner: hold time, the pad 1 zap
# and the supply ramp, with run times, into runs/model.md
model-compare: layout
	$(PYTHON) scripts/records.py model --config signoff/lisca.toml -j $(JOBS) \
	  $(if $(REREAD),--no-run) --runs build/records/model --out runs/model.md \
	  --command '$(strip make model-compare $(call given,JOBS REREAD))'

# CDM at 125, 250 and 500 V, both polarities, pads 1 and 8, at tt, 27 C, on
# the extracted slice, into runs/cdm.md
cdm: layout
	$(PYTHON) scripts/records.py cdm --config signoff/lisca.toml --corner tt --temp 27 \
	  -j $(JOBS) $(if $(REREAD),--no-run) --runs build/records/cdm --out runs/cdm.md \
	  --command '$(strip make cdm $(call given,JOBS REREAD))'

# every cross zap on every pad of both banks at tt, 27 C, on the extracted
# slice, and the sequence bench at each crossing of runs/crossings.toml with
# both domains at 3.0 and 3.6 V, into runs/domains.md
domains: layout
	$(PYTHON) scripts/records.py domains --config signoff/lisca.toml --crossings runs/crossings.toml \
	  --corner tt --temp 27 -j $(JOBS) $(if $(REREAD),--no-run) --runs build/records/domains \
	  --out runs/domains.md --command '$(strip make domains $(call given,JOBS REREAD))'

# cross zaps of pad 1 of A and of pad 1 of B, tt, 27 C, schematic
plot-cross:
	$(call deck,cross_zap,build/cross_zap-tt)
	$(call deck,cross_zap_back,build/cross_zap_back-tt)
	@grep -E "^(vbuf_cross|xing_gate|vss_offset|link_jd|rail_cross) = " build/cross_zap-tt/cross_zap.log build/cross_zap_back-tt/cross_zap_back.log
	$(PYTHON) scripts/plot_cross.py build/cross_zap-tt/cross_zap_a1_pos.dat build/cross_zap_back-tt/cross_zap_b1_pos.dat \
	  -o doc/cross_zap_pad1.png --run "tt, 27 C, schematic" --command "make plot-cross"

# CDM waveforms of pad 1 at +250 and -250 V, tt, 27 C, schematic
plot-cdm:
	$(call deck,cdm,build/cdm-tt)
	$(PYTHON) benches/cdm_measure.py build/cdm-tt | grep -E "^cdm_(vbuf|rail|jd|ipeak)(_125)? = "
	$(PYTHON) scripts/plot_cdm.py build/cdm-tt -o doc/cdm_pad1.png --command "make plot-cdm"

clean:
	rm -rf build
