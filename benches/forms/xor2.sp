* WE_XOR2_X2 forms: static against transmission gate, before layout, typ_1p20V_25C.
* Run by `make forms`; welts.views.datasheet.FORMS quotes what it prints (tests/test_forms.py).
* Both forms have the same output drive; each arc is taken in both states of the other input
* and the slower kept; energy is that of one rise and one fall, the mean over the two states.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 slew=100p ramp={slew/0.6} cl=50f
.option noinit
* static: n = !(A | B), X = !((A & B) | n), the AOI21 at twice sg13g2_xor2_1's widths;
* devices, sizes and series order as cells/WE_XOR2_X2/WE_XOR2_X2.cdl
.subckt xor_static a b x vdd vss
xmn0 n a vss vss sg13_lv_nmos w=0.55u l=0.13u
xmn1 n b vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp0 m b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmp1 n a m vdd sg13_lv_pmos w=1.0u l=0.13u
xmn2 y a vss vss sg13_lv_nmos w=1.48u l=0.13u
xmn3 x b y vss sg13_lv_nmos w=1.48u l=0.13u
xmn4 x n vss vss sg13_lv_nmos w=1.48u l=0.13u
xmp2 p a vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xmp3 p b vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xmp4 x n p vdd sg13_lv_pmos w=2.24u l=0.13u
.ends
* transmission gate: A buffered twice (Ab, Ac), B inverted (Bb); n = B ? Ac : Ab = !(A ^ B);
* X = !n, an output inverter of the static form's drive
.subckt xor_tg a b x vdd vss
xmn0 ab a vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp0 ab a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn1 ac ab vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp1 ac ab vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn2 bb b vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp2 bb b vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn3 n b ac vss sg13_lv_nmos w=0.74u l=0.13u
xmp3 n bb ac vdd sg13_lv_pmos w=1.0u l=0.13u
xmn4 n bb ab vss sg13_lv_nmos w=0.74u l=0.13u
xmp4 n b ab vdd sg13_lv_pmos w=1.0u l=0.13u
xmn5 x n vss vss sg13_lv_nmos w=1.48u l=0.13u
xmp5 x n vdd vdd sg13_lv_pmos w=2.24u l=0.13u
.ends
* One timeline drives both forms, each on its own supply. X after each edge:
*  1 ns A rise (B 0): X rises      3 ns A fall: X falls
*  5 ns B rise (A 0): X rises      7 ns B fall: X falls      9 ns A rise: X rises
* 11 ns B rise (A 1): X falls     13 ns B fall: X rises     15 ns B rise: X falls
* 17 ns A fall (B 1): X rises     19 ns A rise: X falls; the run ends at 21 ns
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0 9n 0 {9n+ramp} {vdd} 17n {vdd} {17n+ramp} 0 19n 0 {19n+ramp} {vdd})
vb b 0 pwl(0 0 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0 11n 0 {11n+ramp} {vdd} 13n {vdd} {13n+ramp} 0 15n 0 {15n+ramp} {vdd})
vvss vss 0 0
vdds vdds 0 {vdd}
vddt vddt 0 {vdd}
xs a b xs vdds vss xor_static
xt a b xt vddt vss xor_tg
cs xs 0 {cl}
ct xt 0 {cl}
.control
tran 1p 21n
foreach f s t
  meas tran ar1_$f trig v(a) val=0.6 rise=1 targ v(x$f) val=0.6 rise=1
  meas tran ar2_$f trig v(a) val=0.6 fall=2 targ v(x$f) val=0.6 rise=5
  meas tran af1_$f trig v(a) val=0.6 fall=1 targ v(x$f) val=0.6 fall=1
  meas tran af2_$f trig v(a) val=0.6 rise=3 targ v(x$f) val=0.6 fall=5
  meas tran br1_$f trig v(b) val=0.6 rise=1 targ v(x$f) val=0.6 rise=2
  meas tran br2_$f trig v(b) val=0.6 fall=2 targ v(x$f) val=0.6 rise=4
  meas tran bf1_$f trig v(b) val=0.6 fall=1 targ v(x$f) val=0.6 fall=2
  meas tran bf2_$f trig v(b) val=0.6 rise=2 targ v(x$f) val=0.6 fall=3
  meas tran qa1_$f integ i(vdd$f) from=0.5n to=4.9n
  meas tran qa2_$f integ i(vdd$f) from=16.9n to=21n
  meas tran qb1_$f integ i(vdd$f) from=4.9n to=8.9n
  meas tran qb2_$f integ i(vdd$f) from=10.9n to=14.9n
end
* delays in ps; internal energy in fJ: supply energy less the load's C vdd^2, mean of two states
let cv2 = 50e-15 * 1.2 * 1.2
let static_a_rise_ps = max(ar1_s, ar2_s) * 1e12
let static_a_fall_ps = max(af1_s, af2_s) * 1e12
let static_b_rise_ps = max(br1_s, br2_s) * 1e12
let static_b_fall_ps = max(bf1_s, bf2_s) * 1e12
let static_a_fj = (-(qa1_s + qa2_s) / 2 * 1.2 - cv2) * 1e15
let static_b_fj = (-(qb1_s + qb2_s) / 2 * 1.2 - cv2) * 1e15
let tg_a_rise_ps = max(ar1_t, ar2_t) * 1e12
let tg_a_fall_ps = max(af1_t, af2_t) * 1e12
let tg_b_rise_ps = max(br1_t, br2_t) * 1e12
let tg_b_fall_ps = max(bf1_t, bf2_t) * 1e12
let tg_a_fj = (-(qa1_t + qa2_t) / 2 * 1.2 - cv2) * 1e15
let tg_b_fj = (-(qb1_t + qb2_t) / 2 * 1.2 - cv2) * 1e15
print static_a_rise_ps static_a_fall_ps static_b_rise_ps static_b_fall_ps static_a_fj static_b_fj
print tg_a_rise_ps tg_a_fall_ps tg_b_rise_ps tg_b_fall_ps tg_a_fj tg_b_fj
.endc
.end
