# ==============================================================================
#  Makefile  ·  usdyn views, sign-off and tests
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
HDL21   := build/venv-hdl21
VIEWS   := build/views
CONFIG  := signoff/usdyn.toml
CELLS   := $(sort $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml)))
TIMES   := build/stage-times.txt

# Run a stage and append its wall time to $(TIMES).
timed = start=$$(date +%s); $(2); status=$$?; \
        echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES); exit $$status

.PHONY: all venv netlists layout extract lef views update signoff test clean

all: views signoff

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
	@$(call timed,netlists,$(HDL21)/bin/python -m usdyn.circuits --into $(VIEWS) $(CELLS))

layout: venv
	@mkdir -p build
	@$(call timed,layout,$(VENV)/bin/python -m usdyn.magic --into $(VIEWS) $(CELLS))

extract: layout
	@$(call timed,extract,signoff extract $(CONFIG) $(CELLS))

lef: layout
	@$(call timed,lef,$(VENV)/bin/python -m usdyn.lef --into $(VIEWS) --site $(CELLS))

views: netlists layout lef

# Copy the rebuilt views over the committed ones.
update: views
	cp -r $(VIEWS)/. .

# ------------------------------------------------------------------------------
#  Sign-off and tests
# ------------------------------------------------------------------------------
signoff: views
	@$(call timed,signoff,signoff run $(CONFIG))

test: views extract
	@$(call timed,pytest,$(VENV)/bin/python -m pytest -q tests)
	@$(call timed,signoff,signoff run $(CONFIG))

clean:
	rm -rf build/views build/gds build/layout build/extracted build/signoff $(TIMES)
