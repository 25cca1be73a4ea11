censlew gated load check

.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supplies
vsupply vdd 0 {vdd}
vlow vdd_low 0 1.62

* adder patterns, 1 until 20 ns and 2 after
vpattern_a va 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpattern_b vb 0 pwl(0 0 20n 0 20.1n {vdd})
vpattern_c vc 0 {vdd}
xdrive vdd 0 va vb vc a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 cin adder_drive
xload vdd vgnd 0 a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 cin
+ s7 s6 s5 s4 s3 s2 s1 s0 cout gated_load

* VGND tie and charge step
* The tie is about 1 ohm of poly, 1 um long and 50 um wide. The step source stays at 0 V
* while the sums are read, then takes vgnd up to vdd and back down in 20 ns, the order of
* a phase-2 discharge.
xtie vgnd step sky130_fd_pr__res_generic_po w=50 l=1
vstep step 0 pwl(0 0 40n 0 50n {vdd} 70n {vdd} 90n 0)

* return path, on at both supplies and off
xreturn_on vdd return_on 0 0 vgnd_return
vreturn_on return_on 0 0
xreturn_low vdd_low return_low 0 0 vgnd_return
vreturn_low return_low 0 0
xreturn_off vdd return_off vdd 0 vgnd_return
vreturn_off return_off 0 0

.control
set num_threads=1
tran 20p 110n

* sums, MSB first on cout s7..s0
let sum1 = 0
let sum2 = 0
let unresolved = 0
foreach bit cout s7 s6 s5 s4 s3 s2 s1 s0
  meas tran level1 find v($bit) at=18n
  meas tran level2 find v($bit) at=38n
  let sum1 = 2 * sum1 + (level1 gt 0.9)
  let sum2 = 2 * sum2 + (level2 gt 0.9)
  let unresolved = unresolved + ((level1 gt 0.54) and (level1 lt 1.26))
  let unresolved = unresolved + ((level2 gt 0.54) and (level2 lt 1.26))
end
let sum1_expected = 256
let sum2_expected = 255

* domain capacitance from the charge that leaves vgnd on the way down
meas tran charge_down integ i(vstep) from=70n to=110n
let supply = v(vdd)[0]
let cdomain_pf = charge_down / supply * 1e12

* return resistance
meas tran i_return_on find i(vreturn_on) at=18n
meas tran i_return_low find i(vreturn_low) at=18n
meas tran i_return_off find i(vreturn_off) at=18n
let vgnd_return_ohm = supply / i_return_on
let vgnd_return_ohm_1v62 = 1.62 / i_return_low
let vgnd_return_off_na = i_return_off * 1e9

let load_ok = (sum1 eq sum1_expected) and (sum2 eq sum2_expected) and (unresolved eq 0)

* ngspice joins a word that starts with v to a following " = ", so the sign comes from a variable
set equals = "="
echo "sum1 $equals $&sum1"
echo "sum1_expected $equals $&sum1_expected"
echo "sum2 $equals $&sum2"
echo "sum2_expected $equals $&sum2_expected"
echo "unresolved_bits $equals $&unresolved"
echo "cdomain_pf $equals $&cdomain_pf"
echo "vgnd_return_ohm $equals $&vgnd_return_ohm"
echo "vgnd_return_ohm_1v62 $equals $&vgnd_return_ohm_1v62"
echo "vgnd_return_off_na $equals $&vgnd_return_off_na"
echo "load_ok $equals $&load_ok"
quit 0
.endc

.end
