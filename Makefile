PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
CONFIG := signoff/pohx6.toml
CORNER ?= tt

.PHONY: all venv check test signoff gds extracted layout-png spectrum slice settling loop stress crossed noise products sweep clean

all: venv check gds extracted ctrl

venv: $(VENV)/ok
$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every deck and configuration reads, every Python module compiles
check: venv
	signoff validate $(CONFIG)
	signoff validate signoff/pu_core.toml
	signoff validate signoff/pohx6.limits.toml
	signoff validate benches/noise.toml
	signoff validate benches/sweep.toml
	signoff validate benches/products.toml
	$(VENV)/bin/python -m compileall -q model measure tools tests

test: venv
	$(VENV)/bin/python -m pytest -q

signoff: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# the drawn path array, and its picture for the docs
gds:
	$(PYTHON_EXE) layout/pu_core.py

# the path array as extracted, fingers merged
extracted: gds
	signoff extract signoff/pu_core.toml pu_core
	$(PYTHON) tools/merge_fingers.py build/extracted/pu_core.spice build/extracted/pu_core_merged.spice

layout-png: gds
	klayout -zz -r layout/snapshot.py

# the 500 MHz spectrum at one corner, with its plot
spectrum: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) spec500 --corner $(CORNER)
	$(VENV)/bin/python -m measure.plot_spectrum build/signoff/pohx6.sim.spec500/spec/spec500/$(CORNER)/vdiff.txt doc/spectrum500_$(CORNER).png "pohx6 output, fLO 500 MHz, fBB = fLO/32, $(CORNER), extracted core (spec500)"

# level chain of one slice at 500 and 50 MHz
slice: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/slice.toml slice --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/slice.toml slice50 --corner $(CORNER)

# two consecutive baseband periods at each fLO, for the settling record
settling: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/settling.toml settle500 --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/settling.toml settle50 --corner $(CORNER)

# gain and phase margin of the bias replica loop at every corner
loop: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/loop.toml loop --corner tt,ss_hot,ss_cold,ff_cold

# peak device voltages in the path array at 500 and 50 MHz, one corner
stress: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/stress.toml stress500 --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/stress.toml stress50 --corner $(CORNER)

# the model against the transistors, product by product, at 500 and 50 MHz
products: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/products.toml model --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) spec500 --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) spec50 --corner $(CORNER)
	$(VENV)/bin/python -m measure.products build/signoff/products.sim.model/spec/model/$(CORNER)/model_params.json \
	  500e6 build/signoff/pohx6.sim.spec500/spec/spec500/$(CORNER)/vdiff.txt 1 \
	  50e6 build/signoff/pohx6.sim.spec50/spec/spec50/$(CORNER)/vdiff.txt 1

# the model over fLO 50 MHz to 1 GHz and fBB 1 to 50 MHz, transistor points beside it
sweep: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) model --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/sweep.toml spec200 --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/sweep.toml spec500_bb50 --corner $(CORNER)
	$(VENV)/bin/python -m measure.sweep build/signoff/pohx6.sim.model/spec/model/$(CORNER)/model_params.json \
	  200e6 6.25e6 build/signoff/sweep.sim.spec200/spec/spec200/$(CORNER)/vdiff.txt \
	  500e6 50e6 build/signoff/sweep.sim.spec500_bb50/spec/spec500_bb50/$(CORNER)/vdiff.txt

# output noise density at every corner, an estimate from .noise with one path on
noise: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/noise.toml noise --corner tt,ss_hot,ss_cold,ff_cold

# bias, loop, combiner, slice and LO start-up benches at the four crossed corners
crossed: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/crossed.toml bias loop combiner slice lostart --corner ss_high_cold,ff_low_hot,ss_res_bcs,ff_res_wcs

.PHONY: spectrum50 twotone sweep-png mismatch-png

# the 50 MHz spectrum at one corner, with its plot
spectrum50: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) spec50 --corner $(CORNER)
	$(VENV)/bin/python -m measure.plot_spectrum build/signoff/pohx6.sim.spec50/spec/spec50/$(CORNER)/vdiff.txt doc/spectrum50_$(CORNER).png "pohx6 output, fLO 50 MHz, fBB = fLO/32, $(CORNER), extracted core (spec50)"

# the model with two baseband tones at fLO 500 MHz, fed the model bench of one corner
twotone: venv extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) model --corner $(CORNER)
	$(VENV)/bin/python -m measure.plot_twotone build/signoff/pohx6.sim.model/spec/model/$(CORNER)/model_params.json doc/twotone_$(CORNER).png \
	  "pohx6 model, two tones at fLO + 15.6 and + 23.4 MHz, fLO 500 MHz, $(CORNER)"

# plot only: the model against fLO and the transistor records that make sweep, spectrum and spectrum50 leave
sweep-png: venv
	$(VENV)/bin/python -m measure.plot_sweep build/signoff/pohx6.sim.model/spec/model/$(CORNER)/model_params.json doc/sweep_$(CORNER).png \
	  "pohx6 against fLO, $(CORNER): model (pulse) and extracted core" \
	  50e6 1.5625e6 build/signoff/pohx6.sim.spec50/spec/spec50/$(CORNER)/vdiff.txt \
	  200e6 6.25e6 build/signoff/sweep.sim.spec200/spec/spec200/$(CORNER)/vdiff.txt \
	  500e6 15.625e6 build/signoff/pohx6.sim.spec500/spec/spec500/$(CORNER)/vdiff.txt \
	  500e6 50e6 build/signoff/sweep.sim.spec500_bb50/spec/spec500_bb50/$(CORNER)/vdiff.txt

# plot only: each mismatch sample of the last make signoff
mismatch-png: venv
	$(VENV)/bin/python -m measure.plot_mismatch build/signoff/pohx6/report.json doc/mismatch_tt.png \
	  "pohx6 mismatch run, fixed-seed samples, fLO 500 MHz, tt, extracted core" --corner tt

.PHONY: ctrl logic

CTRL_DIR := build/ctrl
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# the controller through the OpenROAD flow, then its routed netlist on the kit's stdcell transistors
ctrl: $(CTRL_DIR)/pohx6_ctrl.spice
$(CTRL_DIR)/pohx6_ctrl.spice: rtl/pohx6_ctrl.sv $(wildcard flow/*) measure/flow.py tools/ctrl_spice.py
	$(PYTHON) -m measure.flow --out $(CTRL_DIR)/flow
	$(PYTHON) tools/ctrl_spice.py $(CTRL_DIR)/flow/results/ihp-sg13g2/pohx6_ctrl/base/6_final.v $(STDCELL_SPICE) $@

# the controller's Icarus bench and reset test
logic:
	$(PYTHON) -m measure.logic

clean:
	rm -rf build
