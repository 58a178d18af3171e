* drain and source sides of one output device by AC at zero bias, ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
Xn_drain nd 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1188 pd=1.05 as=0.1188 ps=1.05 w=0.72 l=0.15
Xn_source 0 0 ns 0 sky130_fd_pr__nfet_01v8 ad=0.1188 pd=1.05 as=0.1188 ps=1.05 w=0.72 l=0.15
Xp_drain pd 0 0 0 sky130_fd_pr__pfet_01v8 ad=0.1283 pd=1.09 as=0.1283 ps=1.09 w=0.755 l=0.15
Xp_source 0 0 ps 0 sky130_fd_pr__pfet_01v8 ad=0.1283 pd=1.09 as=0.1283 ps=1.09 w=0.755 l=0.15
Vnd nd 0 dc 0 ac 1
Vns ns 0 dc 0 ac 1
Vpd pd 0 dc 0 ac 1
Vps ps 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6
foreach side nd ns pd ps
  let c_af = -imag(i(v$side))/(2*pi*1e6)*1e18
  echo {$side}_af = $&c_af
end
.endc
.end
