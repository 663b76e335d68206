# ==============================================================================
#  Makefile  ·  usdyn views, sign-off and tests
# ==============================================================================

PYTHON    ?= python3
VENV      := build/venv
HDL21     := build/venv-hdl21
VIEWS     := build/views
CONFIG    := signoff/usdyn.toml
CELLS     := $(sort $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml)))
KIT       := sky130_fd_sc_hd__and3_4 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 \
             sky130_fd_sc_hd__o21a_4 sky130_fd_sc_hd__a22o_4 sky130_fd_sc_hd__and2_4
TIMES     := build/stage-times.txt
FLOW_HOME ?= /opt/orfs/flow
PLATFORM  := build/platform/usdyn
BLOCK     := build/block

# Run a stage and append its wall time to $(TIMES).
timed = start=$$(date +%s); $(2); status=$$?; \
        echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES); exit $$status

.PHONY: all venv netlists layout extract lef liberty verilog datasheets views update platform block \
        signoff test results compare keeper ntp sweep clean

all: views block signoff

# ------------------------------------------------------------------------------
#  Environment
# ------------------------------------------------------------------------------
venv: $(VENV)/installed $(HDL21)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL21)/installed: requirements-hdl21.txt
	$(PYTHON) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

# ------------------------------------------------------------------------------
#  Views, rebuilt under build/views
# ------------------------------------------------------------------------------
netlists: venv
	@mkdir -p build
	@$(call timed,netlists,$(HDL21)/bin/python -m usdyn.netlists --into $(VIEWS) $(CELLS))

layout: venv
	@mkdir -p build
	@$(call timed,layout,$(VENV)/bin/python -m usdyn.layout --into $(VIEWS) $(CELLS))

extract: layout
	@$(call timed,extract,signoff extract $(CONFIG) $(CELLS) $(KIT))

lef: layout
	@$(call timed,lef,$(VENV)/bin/python -m usdyn.layout.lef --into $(VIEWS) --site $(CELLS))

liberty: extract lef
	@$(call timed,characterise,$(VENV)/bin/python -m usdyn.liberty --into $(VIEWS) $(CELLS))

# Verilog and datasheets read the committed Liberty, which the sign-off holds
# to its rebuild within 1%, so they compare to the byte.
verilog: venv
	@$(call timed,verilog,$(VENV)/bin/python -m usdyn.views.verilog --into $(VIEWS) $(CELLS))

datasheets: venv
	@$(call timed,datasheets,$(VENV)/bin/python -m usdyn.views.datasheets --into $(VIEWS) $(CELLS))

views: netlists layout lef liberty verilog datasheets

# Copy the rebuilt views over the committed ones in the order they read each
# other: extraction takes the committed schematic, the Liberty the committed
# LEF, and the Verilog and datasheets the committed Liberty.
update: netlists layout lef
	cp -r $(VIEWS)/cells $(VIEWS)/lef .
	$(MAKE) liberty
	cp -r $(VIEWS)/lib .
	$(MAKE) verilog datasheets
	cp -r $(VIEWS)/. .

# ------------------------------------------------------------------------------
#  Platform and the carry4 block
# ------------------------------------------------------------------------------
platform: venv
	$(VENV)/bin/python -m usdyn.block.platform --into $(dir $(PLATFORM))

# The flow reads the committed LEF and Liberty and the GDS of make layout. Its
# log goes to $(BLOCK)/flow.log, whose tail is printed when a step fails.
block: platform layout
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@$(call timed,block,$(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(abspath block/carry4/config.mk) PLATFORM_DIR=$(abspath $(PLATFORM)) \
	    WORK_HOME=$(abspath $(BLOCK)) > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; false; })

# ------------------------------------------------------------------------------
#  Sign-off and tests
# ------------------------------------------------------------------------------
signoff: views block
	@$(call timed,signoff,signoff run $(CONFIG))

# Run the sign-off even when pytest fails, so that CI prints both verdicts.
test: views block
	@failed=""; \
	( $(call timed,pytest,$(VENV)/bin/python -m pytest -q -n auto --dist loadfile tests) ) \
	    || failed="pytest"; \
	( $(call timed,signoff,signoff run $(CONFIG)) ) || failed="$$failed sign-off"; \
	if [ -n "$$failed" ]; then echo "make test: failed:$$failed" >&2; exit 1; fi

# ------------------------------------------------------------------------------
#  Reports
# ------------------------------------------------------------------------------
results:
	$(VENV)/bin/python -m usdyn.reports.results

compare: extract
	$(VENV)/bin/python -m usdyn.reports.compare

# The keeper sweep of each domino cell, on schematic netlists.
keeper: venv
	for cell in dnand2_kp_4 dnor2_kp_4 dao22_kp_4; do \
	    $(VENV)/bin/python -m usdyn.benches.keeper $$cell || exit 1; done

# The NTP strength and nfet trim of each NTP cell, on schematic netlists.
ntp: venv
	for cell in dnand2_ntp_4 dnor2_ntp_4; do \
	    $(VENV)/bin/python -m usdyn.benches.ntp $$cell || exit 1; done

# Delay against noise margin for s of 0.06 to 0.30 in both styles, each point
# drawn and extracted; the NTP trims compare with the twins of make extract.
sweep: extract
	$(VENV)/bin/python -m usdyn.benches.sweep

clean:
	rm -rf build/views build/gds build/layout build/extracted build/characterise build/signoff \
	       build/compare build/platform build/keeper build/ntp build/sweep $(BLOCK) $(TIMES)
