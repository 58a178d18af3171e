* wddl_and2_1 cycle energy with no load, 25 fF and one input pin on each output
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/wddl_and2_1.spice
.include and2_sequence.spice
.temp 25

* cells under test, one supply each
Xbare A_T A_F B_T B_F bare_T bare_F 0 0 vdd_bare vdd_bare wddl_and2_1
Xcap A_T A_F B_T B_F cap_T cap_F 0 0 vdd_cap vdd_cap wddl_and2_1
Xpin A_T A_F B_T B_F pin_T pin_F 0 0 vdd_pin vdd_pin wddl_and2_1
Vbare vdd_bare 0 1.8
Vcap vdd_cap 0 1.8
Vpin vdd_pin 0 1.8

* loads
Ccap_t cap_T 0 25f
Ccap_f cap_F 0 25f

* B held at (1,0) so that the load cell's outputs follow its A pair
Xload pin_T pin_F vdd_load 0 load_T load_F 0 0 vdd_load vdd_load wddl_and2_1
Vload vdd_load 0 1.8

.control
set num_threads=1

* a 5 ps step moves NED by about 0.2 points against 1 ps and 0.5 ps, so every
* deck here steps at 1 ps
tran 1p 68n 0 1p

foreach run bare cap pin
  let energy = vector(16)
  * cycle 0 warms up
  let cycle = 1
  while cycle <= 16
    let start = 4n*cycle
    let stop = start + 4n
    meas tran drawn integ i(v$run) from=$&start to=$&stop
    let energy[cycle-1] = -1.8*drawn*1e15
    let cycle = cycle + 1
  end

  * NSD takes the population standard deviation of the 16 cycles
  let mean_fj = mean(energy)
  let ned_pct = 100*(vecmax(energy) - vecmin(energy))/vecmax(energy)
  let nsd_pct = 100*sqrt(mean((energy - mean_fj)^2))/mean_fj
  echo {$run}_cycles_fj = $&energy
  echo {$run}_energy_fj = $&mean_fj
  echo {$run}_ned_pct = $&ned_pct
  echo {$run}_nsd_pct = $&nsd_pct
end
.endc
.end
