TEAL bias bench, unit currents, reference levels and the ready output at power-up

.param ramp=1n vdd_delay=0
vcc vcc 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 {vdd_delay} 0 {vdd_delay+ramp} {vdd})
vccb vcc vccbias 0
vddb vdd vddbias 0
iref vcc iref dc 100u pwl(0 0 {ramp} 100u)
xbias iref vbn vbm vcm vshift idac ready vccbias vddbias 0 bias
cready ready 0 5f

* idac load: the fine DAC's reference diode behind a meter
vdacm idac idacd 0
xmdiode idacd idacd 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255

* vbn load: one measured unit and 150 more on a 1.2 V collector supply
vcol col 0 1.2
vun col colu 0
xqu colu vbn eu 0 npn13G2 Nx=1 selft=0
xru eu 0 0 rppd w=1e-6 l=2.84e-6
xql1 col vbn el1 0 npn13G2 Nx=10 selft=0
xrl1 el1 0 0 rppd w=2e-6 l=0.38e-6
xql2 col vbn el2 0 npn13G2 Nx=10 selft=0
xrl2 el2 0 0 rppd w=2e-6 l=0.38e-6
xql3 col vbn el3 0 npn13G2 Nx=10 selft=0
xrl3 el3 0 0 rppd w=2e-6 l=0.38e-6
xql4 col vbn el4 0 npn13G2 Nx=10 selft=0
xrl4 el4 0 0 rppd w=2e-6 l=0.38e-6
xql5 col vbn el5 0 npn13G2 Nx=10 selft=0
xrl5 el5 0 0 rppd w=2e-6 l=0.38e-6
xql6 col vbn el6 0 npn13G2 Nx=10 selft=0
xrl6 el6 0 0 rppd w=2e-6 l=0.38e-6
xql7 col vbn el7 0 npn13G2 Nx=10 selft=0
xrl7 el7 0 0 rppd w=2e-6 l=0.38e-6
xql8 col vbn el8 0 npn13G2 Nx=10 selft=0
xrl8 el8 0 0 rppd w=2e-6 l=0.38e-6
xql9 col vbn el9 0 npn13G2 Nx=10 selft=0
xrl9 el9 0 0 rppd w=2e-6 l=0.38e-6
xql10 col vbn el10 0 npn13G2 Nx=10 selft=0
xrl10 el10 0 0 rppd w=2e-6 l=0.38e-6
xql11 col vbn el11 0 npn13G2 Nx=10 selft=0
xrl11 el11 0 0 rppd w=2e-6 l=0.38e-6
xql12 col vbn el12 0 npn13G2 Nx=10 selft=0
xrl12 el12 0 0 rppd w=2e-6 l=0.38e-6
xql13 col vbn el13 0 npn13G2 Nx=10 selft=0
xrl13 el13 0 0 rppd w=2e-6 l=0.38e-6
xql14 col vbn el14 0 npn13G2 Nx=10 selft=0
xrl14 el14 0 0 rppd w=2e-6 l=0.38e-6
xql15 col vbn el15 0 npn13G2 Nx=10 selft=0
xrl15 el15 0 0 rppd w=2e-6 l=0.38e-6

* vbm load: one measured unit at 0.3 V drain and 800 tail units
vdm dm 0 0.3
xmu dm vbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
vtails tails 0 0.3
xmtails tails vbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=800

* vcm load: the rx_term centre-tap capacitor and the CTLE input base currents
xcterm vcm 0 cap_cmim w=51e-6 l=51e-6
iterm vcm 0 5u

* vshift load: the shift sources and pair tails of 17 converters
vshifted shifted 0 0.85
xmshift shifted vshift 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=34
vtailroom tailroom 0 0.4
xmshtail tailroom vshift 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=17

.control
op
let unit_hbt = 1e6*i(vun)
let unit_mos = -1e6*i(vdm)
let drop = v(vcc) - v(vcm)
let icc = 1e6*i(vccb)
let idd = 1e6*i(vddb)
let iload = -1e3*i(vcol)
let idac_current = 1e6*i(vdacm)
echo "unit_hbt_ua = $&unit_hbt"
echo "unit_mos_ua = $&unit_mos"
echo "vbn_v = $&v(vbn)"
echo "vbm_v = $&v(vbm)"
echo "idac_ua = $&idac_current"
echo "dac_reference_v = $&v(idac)"
echo "vcm_v = $&v(vcm)"
echo "vcm_drop_v = $&drop"
echo "vshift_v = $&v(vshift)"
echo "shift_mid_v = $&v(xbias.rs)"
echo "vref_v = $&v(xbias.vref)"
echo "ready_v = $&v(ready)"
echo "icc_ua = $&icc"
echo "idd_ua = $&idd"
echo "load_ma = $&iload"

* Power-up: both supplies and IREF together in 1 ns, then VCC and IREF in 10 us followed by VDD
* in 10 us
set ramp = fast
tran 1n 1.5u
let vdd_trace = v(vdd)
let vdd_end = vdd_trace[length(vdd_trace)-1]
let ready_over = v(ready) - 0.5 * vdd_end
meas tran ready_at when ready_over=0 rise=1
meas tran ready_last when ready_over=0 rise=last
meas tran vcc_at_ready find v(vcc) at=$&ready_at
let drop = v(vcc) - v(vcm)
let mid = v(xbias.rs)
let ready_ns = 1e9 * ready_at
let later = 1e9 * (ready_last - ready_at)
echo "ready_{$ramp}_ns = $&ready_ns"
echo "ready_{$ramp}_later_rise_ns = $&later"
echo "ready_{$ramp}_vcc_v = $&vcc_at_ready"
foreach net vbn vbm vshift idac drop mid
  meas tran at_ready find $net at=$&ready_at
  let trace = $net
  let at_end = trace[length(trace)-1]
  let error = 1e3 * (at_ready - at_end)
  echo "{$ramp}_{$net}_final_v = $&at_end"
  echo "{$ramp}_{$net}_error_mv = $&error"
end

set ramp = slow
alterparam ramp = 10u
alterparam vdd_delay = 10u
reset
tran 10n 25u
let vdd_trace = v(vdd)
let vdd_end = vdd_trace[length(vdd_trace)-1]
let ready_over = v(ready) - 0.5 * vdd_end
meas tran ready_at when ready_over=0 rise=1
meas tran ready_last when ready_over=0 rise=last
meas tran vcc_at_ready find v(vcc) at=$&ready_at
let drop = v(vcc) - v(vcm)
let mid = v(xbias.rs)
let ready_ns = 1e9 * ready_at
let later = 1e9 * (ready_last - ready_at)
echo "ready_{$ramp}_ns = $&ready_ns"
echo "ready_{$ramp}_later_rise_ns = $&later"
echo "ready_{$ramp}_vcc_v = $&vcc_at_ready"
foreach net vbn vbm vshift idac drop mid
  meas tran at_ready find $net at=$&ready_at
  let trace = $net
  let at_end = trace[length(trace)-1]
  let error = 1e3 * (at_ready - at_end)
  echo "{$ramp}_{$net}_final_v = $&at_end"
  echo "{$ramp}_{$net}_error_mv = $&error"
end
.endc
.end
