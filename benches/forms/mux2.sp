* WE_MUX2_X2 forms: static against transmission gate, before layout, typ_1p20V_25C.
* Run by `make forms`; welts.views.datasheet.FORMS quotes what it prints (tests/test_forms.py).
* Both forms have the same output inverter; each arc is taken in every side state and the
* slower kept; energy is that of one rise and one fall, the mean over the side states.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 slew=100p ramp={slew/0.6} cl=50f
.option noinit
* static: Sb inverter, n = !(S ? A1 : A0) by two stacked branches, output inverter
.subckt mux_static a0 a1 s x vdd vss
xmn0 sb s vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp0 sb s vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn1 n a0 m1 vss sg13_lv_nmos w=0.74u l=0.13u
xmn2 m1 sb vss vss sg13_lv_nmos w=0.74u l=0.13u
xmn3 n a1 m2 vss sg13_lv_nmos w=0.74u l=0.13u
xmn4 m2 s vss vss sg13_lv_nmos w=0.74u l=0.13u
xmp1 n a0 p1 vdd sg13_lv_pmos w=1.0u l=0.13u
xmp2 p1 s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmp3 n a1 p2 vdd sg13_lv_pmos w=1.0u l=0.13u
xmp4 p2 sb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmn5 x n vss vss sg13_lv_nmos w=1.48u l=0.13u
xmp5 x n vdd vdd sg13_lv_pmos w=2.24u l=0.13u
.ends
* transmission gate: inverters on A0, A1 and S, two gates onto n, output inverter
.subckt mux_tg a0 a1 s x vdd vss
xmn0 sb s vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp0 sb s vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn1 a0b a0 vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp1 a0b a0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn2 a1b a1 vss vss sg13_lv_nmos w=0.55u l=0.13u
xmp2 a1b a1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn3 n sb a0b vss sg13_lv_nmos w=0.74u l=0.13u
xmp3 n s a0b vdd sg13_lv_pmos w=1.0u l=0.13u
xmn4 n s a1b vss sg13_lv_nmos w=0.74u l=0.13u
xmp4 n sb a1b vdd sg13_lv_pmos w=1.0u l=0.13u
xmn5 x n vss vss sg13_lv_nmos w=1.48u l=0.13u
xmp5 x n vdd vdd sg13_lv_pmos w=2.24u l=0.13u
.ends
* One timeline drives both forms, each on its own supply. X after each edge:
*  1 ns A0 rise (S 0, A1 0): X rises      3 ns A0 fall: X falls      4 ns A1 rise: X holds
*  5 ns S rise (A0 0, A1 1): X rises      7 ns S fall: X falls
*  9 ns A0 rise (S 0, A1 1): X rises     11 ns A0 fall: X falls
* 13 ns A0 rise: X rises                 14 ns A1 fall: X holds
* 15 ns S rise (A0 1, A1 0): X falls     17 ns S fall: X rises; the run ends at 19 ns
va0 a0 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0 9n 0 {9n+ramp} {vdd} 11n {vdd} {11n+ramp} 0 13n 0 {13n+ramp} {vdd})
va1 a1 0 pwl(0 0 4n 0 {4n+ramp} {vdd} 14n {vdd} {14n+ramp} 0)
vs s 0 pwl(0 0 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0 15n 0 {15n+ramp} {vdd} 17n {vdd} {17n+ramp} 0)
vvss vss 0 0
vdds vdds 0 {vdd}
vddt vddt 0 {vdd}
xs a0 a1 s xs vdds vss mux_static
xt a0 a1 s xt vddt vss mux_tg
cs xs 0 {cl}
ct xt 0 {cl}
.control
tran 1p 19n
foreach f s t
  meas tran a0r1_$f trig v(a0) val=0.6 rise=1 targ v(x$f) val=0.6 rise=1
  meas tran a0r2_$f trig v(a0) val=0.6 rise=2 targ v(x$f) val=0.6 rise=3
  meas tran a0f1_$f trig v(a0) val=0.6 fall=1 targ v(x$f) val=0.6 fall=1
  meas tran a0f2_$f trig v(a0) val=0.6 fall=2 targ v(x$f) val=0.6 fall=3
  meas tran sr1_$f trig v(s) val=0.6 rise=1 targ v(x$f) val=0.6 rise=2
  meas tran sr2_$f trig v(s) val=0.6 fall=2 targ v(x$f) val=0.6 rise=5
  meas tran sf1_$f trig v(s) val=0.6 fall=1 targ v(x$f) val=0.6 fall=2
  meas tran sf2_$f trig v(s) val=0.6 rise=2 targ v(x$f) val=0.6 fall=4
  meas tran qa1_$f integ i(vdd$f) from=0.5n to=3.9n
  meas tran qa2_$f integ i(vdd$f) from=8.9n to=12.9n
  meas tran qs1_$f integ i(vdd$f) from=4.9n to=8.9n
  meas tran qs2_$f integ i(vdd$f) from=14.9n to=19n
end
* delays in ps; internal energy in fJ: supply energy less the load's C vdd^2, mean of two states
let cv2 = 50e-15 * 1.2 * 1.2
let static_a0_rise_ps = max(a0r1_s, a0r2_s) * 1e12
let static_a0_fall_ps = max(a0f1_s, a0f2_s) * 1e12
let static_s_rise_ps = max(sr1_s, sr2_s) * 1e12
let static_s_fall_ps = max(sf1_s, sf2_s) * 1e12
let static_a0_fj = (-(qa1_s + qa2_s) / 2 * 1.2 - cv2) * 1e15
let static_s_fj = (-(qs1_s + qs2_s) / 2 * 1.2 - cv2) * 1e15
let tg_a0_rise_ps = max(a0r1_t, a0r2_t) * 1e12
let tg_a0_fall_ps = max(a0f1_t, a0f2_t) * 1e12
let tg_s_rise_ps = max(sr1_t, sr2_t) * 1e12
let tg_s_fall_ps = max(sf1_t, sf2_t) * 1e12
let tg_a0_fj = (-(qa1_t + qa2_t) / 2 * 1.2 - cv2) * 1e15
let tg_s_fj = (-(qs1_t + qs2_t) / 2 * 1.2 - cv2) * 1e15
print static_a0_rise_ps static_a0_fall_ps static_s_rise_ps static_s_fall_ps static_a0_fj static_s_fj
print tg_a0_rise_ps tg_a0_fall_ps tg_s_rise_ps tg_s_fall_ps tg_a0_fj tg_s_fj
.endc
.end
