DECKS := output_load input_charge pin_capacitance pin_capacitance_ss drain_source two_flops pre_stand_in

.PHONY: all extract $(DECKS)

all: $(DECKS)

extract:
	cd ../.. && signoff extract signoff/wddl.toml wddl_and2_1

output_load input_charge pin_capacitance pin_capacitance_ss: extract

# ngspice reads .spiceinit from the working directory, so every deck runs from here
$(DECKS):
	@ngspice -b -o $@.log $@.spice > /dev/null
	@echo $@.spice
	@grep -E '^[a-z_]+ = ' $@.log
