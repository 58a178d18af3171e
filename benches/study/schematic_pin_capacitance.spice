* balanced wddl_and2_1 schematic pin capacitance by AC with every pin, supply and well at 0 V, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include wddl_and2_1_balanced.spice
.temp 25
.include pin_capacitance_body.spice
.end
