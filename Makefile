# lisca targets

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
PYTHON ?= python3
# a Python with the klayout module, for the layout scripts
KPYTHON ?= $(or $(PYTHON_EXE),python3)
SLICE_GDS := build/gds/io_slice.gds

.PHONY: all zap test upath plot clean layout busres slice layout-png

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

# the drawn I/O slice, then its check of the output buffer's ties
layout:
	@mkdir -p build/gds
	$(KPYTHON) layout/io_slice.py $(SLICE_GDS)
	$(KPYTHON) layout/tapcheck.py $(SLICE_GDS)

# drawn bus and strap resistance of the slice
busres: layout
	$(KPYTHON) layout/busres.py $(SLICE_GDS)

# the slice's sign-off: DRC, LVS, extraction, the pulse and the bus rows
slice: layout
	signoff run signoff/io_slice.toml

# picture of the drawn slice
layout-png: layout
	$(KPYTHON) layout/plot_layout.py $(SLICE_GDS) -o doc/io_slice_layout.png --command "make layout-png"

clean:
	rm -rf build
