* balanced wddl_and2_1 schematic pin capacitance by AC with every pin, supply and well at 0 V, ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include wddl_and2_1_balanced.spice
.temp 100
.include pin_capacitance_body.spice
.end
