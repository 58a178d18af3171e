ROOT := $(abspath ../..)
PLATFORM := sky130hs
PLATFORM_DIR = $(FLOW_HOME)/platforms/$(PLATFORM)
CELL_LEF ?= build/lef/wddl_and2_1.lef
OUTPUT := build/route
REPORT ?= benches/route/report.txt
PYTHON ?= python3
COMMAND := make -C benches/route$(if $(filter-out file,$(origin CELL_LEF)), CELL_LEF=$(CELL_LEF))

.PHONY: all route report clean

all: report

ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME is not set)
endif

# the platform's own settings, as the flow reads them
include $(PLATFORM_DIR)/config.mk
export PLATFORM PLATFORM_DIR CELL_LEF

# every command runs from the repository root, so CELL_LEF and REPORT are paths
# from there
# old reports are removed first, so that a failed run never leaves one to judge
route:
	cd $(ROOT) && test -f $(CELL_LEF) || { echo "no cell abstract $(CELL_LEF), run make layout first" >&2; exit 1; }
	cd $(ROOT) && rm -rf $(OUTPUT) && mkdir -p $(OUTPUT)
	cd $(ROOT) && openroad -no_init -no_splash -threads 1 -exit benches/route/trial.tcl > $(OUTPUT)/trial.log 2>&1 \
		|| { tail -n 20 $(OUTPUT)/trial.log; echo "routing failed, see $(OUTPUT)/trial.log" >&2; exit 1; }

report: route
	cd $(ROOT) && openroad -python -no_splash benches/route/dump.py $(OUTPUT)/trial.odb $(OUTPUT)/trial.shapes > $(OUTPUT)/dump.log 2>&1 \
		|| { tail -n 20 $(OUTPUT)/dump.log; exit 1; }
	cd $(ROOT) && $(PYTHON) benches/route/check.py --command '$(COMMAND)' \
		--log $(OUTPUT)/trial.log --drc $(OUTPUT)/drc.rpt --shapes $(OUTPUT)/trial.shapes \
		--lef $(CELL_LEF) --report $(REPORT)

clean:
	rm -rf $(ROOT)/$(OUTPUT)
