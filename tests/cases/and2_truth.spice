* wddl_and2_1 truth table, precharge (0,0) between evaluations
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/spice/wddl_and2_1.spice

* evaluate windows at 1-2, 3-4, 5-6 and 7-8 ns for (A,B) = 00, 01, 10, 11
Vat A_T 0 pwl(0 0 5n 0 5.05n 1.8 6n 1.8 6.05n 0 7n 0 7.05n 1.8 8n 1.8 8.05n 0)
Vaf A_F 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 3n 0 3.05n 1.8 4n 1.8 4.05n 0)
Vbt B_T 0 pwl(0 0 3n 0 3.05n 1.8 4n 1.8 4.05n 0 7n 0 7.05n 1.8 8n 1.8 8.05n 0)
Vbf B_F 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 5n 0 5.05n 1.8 6n 1.8 6.05n 0)
Vdd VPWR 0 1.8
Xdut A_T A_F B_T B_F X_T X_F 0 0 VPWR VPWR wddl_and2_1
Ct X_T 0 2f
Cf X_F 0 2f

.control
set num_threads=1
tran 5p 8.5n
let failures = 0
echo "t/ns A_T A_F B_T B_F X_T X_F"
foreach t 0.9 1.9 2.9 3.9 4.9 5.9 6.9 7.9
  meas tran at find v(A_T) at=$t*1e-9
  meas tran af find v(A_F) at=$t*1e-9
  meas tran bt find v(B_T) at=$t*1e-9
  meas tran bf find v(B_F) at=$t*1e-9
  meas tran xt find v(X_T) at=$t*1e-9
  meas tran xf find v(X_F) at=$t*1e-9
  let expect_t = (at gt 0.9) and (bt gt 0.9)
  let expect_f = (af gt 0.9) or (bf gt 0.9)
  let failures = failures + ((xt gt 0.9) ne expect_t) + ((xf gt 0.9) ne expect_f)
  echo $t $&at $&af $&bt $&bf $&xt $&xf
end
echo "failures $&failures"
if failures > 0
  quit 1
end
.endc
.end
