DECKS := output_load input_charge drain_source two_flops pre_stand_in

.PHONY: all extract pins $(DECKS)

all: $(DECKS) pins

extract:
	cd ../.. && signoff extract signoff/wddl.toml wddl_and2_1

output_load input_charge: extract

# ngspice reads .spiceinit from the working directory, so every deck runs from here
$(DECKS):
	@ngspice -b -o $@.log $@.spice > /dev/null
	@echo $@.spice
	@grep -E '^[a-z_]+ = ' $@.log

# pin capacitance of every library cell at both corners
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("../../signoff/wddl.toml", "rb"))["library"]["cells"])')

pins:
	cd ../.. && signoff extract signoff/wddl.toml $(CELLS)
	@for cell in $(CELLS); do for corner in tt ss; do \
		echo "$$cell $$corner"; python3 pin_capacitance.py $$cell --corner $$corner || exit 1; done; done
