* one copy a pin, that pin driven and the rest grounded
Xa_t a_t 0 0 0 0 0 0 0 0 0 wddl_and2_1
Xa_f 0 a_f 0 0 0 0 0 0 0 0 wddl_and2_1
Xb_t 0 0 b_t 0 0 0 0 0 0 0 wddl_and2_1
Xb_f 0 0 0 b_f 0 0 0 0 0 0 wddl_and2_1
Xx_t 0 0 0 0 x_t 0 0 0 0 0 wddl_and2_1
Xx_f 0 0 0 0 0 x_f 0 0 0 0 wddl_and2_1
Va_t a_t 0 dc 0 ac 1
Va_f a_f 0 dc 0 ac 1
Vb_t b_t 0 dc 0 ac 1
Vb_f b_f 0 dc 0 ac 1
Vx_t x_t 0 dc 0 ac 1
Vx_f x_f 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6

foreach pin a_t a_f b_t b_f x_t x_f
  let c_af = -imag(i(v$pin))/(2*pi*1e6)*1e18
  echo {$pin}_af = $&c_af
end
foreach pair a b x
  let t = -imag(i(v{$pair}_t))/(2*pi*1e6)*1e18
  let f = -imag(i(v{$pair}_f))/(2*pi*1e6)*1e18
  let larger = t
  if f > t
    let larger = f
  end
  let spread = 100*abs(t - f)/larger
  echo {$pair}_spread_pct = $&spread
end
.endc
