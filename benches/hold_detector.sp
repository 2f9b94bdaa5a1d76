* shifter hold detector

.param vrail={max(vdda, vdd)}

* VDDP settles, falls slowly to 0 V and rises again, then drops in 10 ns
vvdda vdda 0 {vrail}
vvddp vddp 0 pwl(0 {vdd} 2u {vdd} 12u 0 14u 0 24u {vdd} 26u {vdd} 26.01u 0 27u 0)

xhold hold vddp vdda 0 hold_detector

* hold gates of 16 row drivers and 6 shifters, the 16 wordline clamps, and the line's wire
XMH0 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH1 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH2 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH3 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH4 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH5 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH6 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH7 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH8 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH9 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH10 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH11 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH12 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH13 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH14 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH15 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH16 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH17 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH18 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH19 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH20 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH21 0 hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC0 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC1 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC2 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC3 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC4 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC5 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC6 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC7 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC8 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC9 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC10 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC11 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC12 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC13 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC14 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC15 0 hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cw_hold hold 0 {0.15f*70*cwire}

.control
set num_threads=1
save v(vddp) v(vdda) v(hold) i(vvdda) i(vvddp)
tran 1n 27u 0 10n
let va = v(vdda)[0]
let half = va / 2
let high = 0.9 * va

* static current from both rails with VDDP up, and HOLD low there
let current_a = 1
let current_p = 1
let hold_up = -1
meas tran current_a avg i(vvdda) from=1u to=2u
meas tran current_p avg i(vvddp) from=1u to=2u
meas tran hold_up max v(hold) from=1u to=2u

* VDDP at which HOLD crosses VDDA/2 on the slow fall and on the slow rise
let trip = -1
let release = -1
meas tran trip find v(vddp) when v(hold)=$&half rise=1
meas tran release find v(vddp) when v(hold)=$&half fall=1

* from the start of the 10 ns drop to HOLD at 90% of VDDA
let asserted = -1
meas tran asserted when v(hold)=$&high rise=2
let failed = (current_a gt 0) + (hold_up lt 0) + (trip lt 0) + (release lt 0) + (asserted lt 0)
if failed eq 0
  let current_na = -1e9 * (current_a + current_p)
  let hold_idle_mv = 1e3 * hold_up
  let trip_mv = 1e3 * trip
  let release_mv = 1e3 * release
  let assert_ns = 1e9 * (asserted - 26e-6)
  echo "current_na = $&current_na"
  echo "hold_idle_mv = $&hold_idle_mv"
  echo "trip_mv = $&trip_mv"
  echo "release_mv = $&release_mv"
  echo "assert_ns = $&assert_ns"
else
  echo hold_detector: a measure failed
end
.endc

.end
