* wddl_and2_1 pin capacitance by AC with every pin, supply and well at 0 V, ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/extracted/wddl_and2_1.spice
.temp 100
.include pin_capacitance_body.spice
.end
