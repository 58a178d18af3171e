* stand-in for wddl_pre_1, X_T = A_T & !PRE and X_F = A_F & !PRE
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

.subckt pre_stand_in A_T A_F PRE X_T X_F VGND VNB VPB VPWR
* true rail
Xinv_nt inverse_T A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_pt inverse_T A_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnor_nat X_T inverse_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnor_npt X_T PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnor_ppt stack_T PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnor_pat X_T inverse_T stack_T VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* false rail
Xinv_nf inverse_F A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_pf inverse_F A_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnor_naf X_F inverse_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnor_npf X_F PRE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnor_ppf stack_F PRE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnor_paf X_F inverse_F stack_F VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

Xgeneric generic_A_T generic_A_F PRE generic_X_T generic_X_F 0 0 vdd_generic vdd_generic pre_stand_in
Xblock block_A_T block_A_F PRE block_X_T block_X_F 0 0 vdd_block vdd_block pre_stand_in
Vgeneric vdd_generic 0 1.8
Vblock vdd_block 0 1.8

* PRE low in evaluate from 4k ns, high in precharge from 4k+2 ns
Vpre PRE 0 pulse(0 1.8 2n 50p 50p 1.95n 4n)

* (a) generic bench, A at (0,0) in every precharge
* A over cycles 0 to 16 is 1 then 0011 four times
Vgeneric_t generic_A_T 0 pwl(
+ 0n 0 0.05n 1.8 2n 1.8 2.05n 0
+ 12n 0 12.05n 1.8 14n 1.8 14.05n 0
+ 16n 0 16.05n 1.8 18n 1.8 18.05n 0
+ 28n 0 28.05n 1.8 30n 1.8 30.05n 0
+ 32n 0 32.05n 1.8 34n 1.8 34.05n 0
+ 44n 0 44.05n 1.8 46n 1.8 46.05n 0
+ 48n 0 48.05n 1.8 50n 1.8 50.05n 0
+ 60n 0 60.05n 1.8 62n 1.8 62.05n 0
+ 64n 0 64.05n 1.8 66n 1.8 66.05n 0)
Vgeneric_f generic_A_F 0 pwl(
+ 4n 0 4.05n 1.8 6n 1.8 6.05n 0
+ 8n 0 8.05n 1.8 10n 1.8 10.05n 0
+ 20n 0 20.05n 1.8 22n 1.8 22.05n 0
+ 24n 0 24.05n 1.8 26n 1.8 26.05n 0
+ 36n 0 36.05n 1.8 38n 1.8 38.05n 0
+ 40n 0 40.05n 1.8 42n 1.8 42.05n 0
+ 52n 0 52.05n 1.8 54n 1.8 54.05n 0
+ 56n 0 56.05n 1.8 58n 1.8 58.05n 0)

* (b) as in the block, A complementary throughout
* the same values, each set 1 ns into the precharge before its cycle
Vblock_t block_A_T 0 pulse(1.8 0 3n 50p 50p 7.95n 16n)
Vblock_f block_A_F 0 pulse(0 1.8 3n 50p 50p 7.95n 16n)

.control
set num_threads=1
tran 1p 68n 0 1p

* a cycle counts as changed when A differs between the two probe times, the previous
* and this evaluate for (a), this evaluate and the value set in this precharge for (b)
let before_generic = -3n
let after_generic = 1n
let before_block = 1n
let after_block = 3.5n

foreach run generic block
  let energy = vector(16)
  let changed = vector(16)
  * cycle 0 warms up
  let cycle = 1
  while cycle <= 16
    let start = 4n*cycle
    let stop = start + 4n
    let before = start + before_$run
    let after = start + after_$run
    meas tran drawn integ i(v$run) from=$&start to=$&stop
    meas tran old find v({$run}_a_t) at=$&before
    meas tran new find v({$run}_a_t) at=$&after
    let energy[cycle-1] = -1.8*drawn*1e15
    let changed[cycle-1] = abs(new - old) gt 0.9
    let cycle = cycle + 1
  end

  let mean_fj = mean(energy)
  let change_fj = mean(energy*changed)/mean(changed)
  let repeat_fj = mean(energy*(1 - changed))/mean(1 - changed)
  let ned_pct = 100*(vecmax(energy) - vecmin(energy))/vecmax(energy)
  let nsd_pct = 100*sqrt(mean((energy - mean_fj)^2))/mean_fj
  echo {$run}_cycles_fj = $&energy
  echo {$run}_changed = $&changed
  echo {$run}_energy_fj = $&mean_fj
  echo {$run}_repeat_fj = $&repeat_fj
  echo {$run}_change_fj = $&change_fj
  echo {$run}_ned_pct = $&ned_pct
  echo {$run}_nsd_pct = $&nsd_pct
end
.endc
.end
