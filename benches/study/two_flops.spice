* two sky130_fd_sc_hd__dfxtp_1, one per rail, standing in for wddl_dff_1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25

* the output gating of wddl_dff_1 is left out and Q is unloaded
Xtrue CLK D_T 0 0 vdd vdd Q_T sky130_fd_sc_hd__dfxtp_1
Xfalse CLK D_F 0 0 vdd vdd Q_F sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 1.8

* clock low in evaluate from 4k ns, high in precharge from 4k+2 ns
Vclk CLK 0 pulse(1.8 0 0 50p 50p 1.95n 4n)

* D_T over cycles 0 to 16 is 1 then 0011 four times, changing as the clock falls
Vd_t D_T 0 pulse(1.8 0 4n 50p 50p 7.95n 16n)
Vd_f D_F 0 pulse(0 1.8 4n 50p 50p 7.95n 16n)

.control
set num_threads=1
tran 1p 68n 0 1p

let energy = vector(16)
let changed = vector(16)
* cycle 0 warms up
let cycle = 1
while cycle <= 16
  let start = 4n*cycle
  let stop = start + 4n
  let before = start - 1n
  let after = start + 1n
  meas tran drawn integ i(vdd) from=$&start to=$&stop
  meas tran old find v(d_t) at=$&before
  meas tran new find v(d_t) at=$&after
  let energy[cycle-1] = -1.8*drawn*1e15
  let changed[cycle-1] = abs(new - old) gt 0.9
  let cycle = cycle + 1
end

let mean_fj = mean(energy)
let change_fj = mean(energy*changed)/mean(changed)
let repeat_fj = mean(energy*(1 - changed))/mean(1 - changed)
let ned_pct = 100*(vecmax(energy) - vecmin(energy))/vecmax(energy)
let nsd_pct = 100*sqrt(mean((energy - mean_fj)^2))/mean_fj
echo two_flops_cycles_fj = $&energy
echo two_flops_changed = $&changed
echo two_flops_energy_fj = $&mean_fj
echo two_flops_repeat_fj = $&repeat_fj
echo two_flops_change_fj = $&change_fj
echo two_flops_ned_pct = $&ned_pct
echo two_flops_nsd_pct = $&nsd_pct
.endc
.end
