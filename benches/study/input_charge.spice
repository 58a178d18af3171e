* wddl_and2_1 driving one input pin per output, with the charge its own inputs take
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/wddl_and2_1.spice
.include and2_sequence.spice
.temp 25

Xpin A_T A_F B_T B_F pin_T pin_F 0 0 vdd_pin vdd_pin wddl_and2_1
Vpin vdd_pin 0 1.8

* B held at (1,0) so that the load cell's outputs follow its A pair
Xload pin_T pin_F vdd_load 0 load_T load_F 0 0 vdd_load vdd_load wddl_and2_1
Vload vdd_load 0 1.8

.control
set num_threads=1
tran 1p 68n 0 1p

let supply = vector(16)
let inputs = vector(16)
* cycle 0 warms up
let cycle = 1
while cycle <= 16
  let start = 4n*cycle
  let probe = start + 1n
  let middle = start + 2n
  let stop = start + 4n
  meas tran drawn integ i(vpin) from=$&start to=$&stop
  let supply[cycle-1] = -1.8*drawn*1e15

  * a pin counts only in an evaluate phase in which its source drives it high, and over
  * the whole phase, so that the charge drawn after the 50 ps ramp is included
  let charge = 0
  foreach pin a_t a_f b_t b_f
    meas tran taken integ i(v$pin) from=$&start to=$&middle
    meas tran level find v($pin) at=$&probe
    let charge = charge - taken*(level gt 0.9)
  end
  let inputs[cycle-1] = 1.8*charge*1e15
  let cycle = cycle + 1
end

let total = supply + inputs
foreach run supply total
  let energy = $run
  let mean_fj = mean(energy)
  let ned_pct = 100*(vecmax(energy) - vecmin(energy))/vecmax(energy)
  let nsd_pct = 100*sqrt(mean((energy - mean_fj)^2))/mean_fj
  echo {$run}_cycles_fj = $&energy
  echo {$run}_energy_fj = $&mean_fj
  echo {$run}_ned_pct = $&ned_pct
  echo {$run}_nsd_pct = $&nsd_pct
end
echo input_cycles_fj = $&inputs
let input_fj = mean(inputs)
echo input_energy_fj = $&input_fj
.endc
.end
