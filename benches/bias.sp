TEAL bias bench, unit currents and reference levels

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccb vcc vccbias 0
vddb vdd vddbias 0
iref vcc iref 100u
xbias iref vbn vbm vcm vshift vccbias vddbias 0 bias

* vbn load: one measured unit and 90 more units on a 1.2 V collector supply
vcol col 0 1.2
vun col colu 0
xqu colu vbn eu 0 npn13G2 Nx=1
xru eu 0 0 rppd w=1e-6 l=2.84e-6
xql1 col vbn el1 0 npn13G2 Nx=10
xrl1 el1 0 0 rppd w=2e-6 l=0.38e-6
xql2 col vbn el2 0 npn13G2 Nx=10
xrl2 el2 0 0 rppd w=2e-6 l=0.38e-6
xql3 col vbn el3 0 npn13G2 Nx=10
xrl3 el3 0 0 rppd w=2e-6 l=0.38e-6
xql4 col vbn el4 0 npn13G2 Nx=10
xrl4 el4 0 0 rppd w=2e-6 l=0.38e-6
xql5 col vbn el5 0 npn13G2 Nx=10
xrl5 el5 0 0 rppd w=2e-6 l=0.38e-6
xql6 col vbn el6 0 npn13G2 Nx=10
xrl6 el6 0 0 rppd w=2e-6 l=0.38e-6
xql7 col vbn el7 0 npn13G2 Nx=10
xrl7 el7 0 0 rppd w=2e-6 l=0.38e-6
xql8 col vbn el8 0 npn13G2 Nx=10
xrl8 el8 0 0 rppd w=2e-6 l=0.38e-6
xql9 col vbn el9 0 npn13G2 Nx=10
xrl9 el9 0 0 rppd w=2e-6 l=0.38e-6

* vbm unit at 0.3 V drain
vdm dm 0 0.3
xmu dm vbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

.control
op
let unit_hbt = 1e6*i(vun)
let unit_mos = -1e6*i(vdm)
let drop = v(vcc) - v(vcm)
let icc = 1e6*i(vccb)
let idd = 1e6*i(vddb)
let iload = -1e3*i(vcol)
echo "unit_hbt_ua = $&unit_hbt"
echo "unit_mos_ua = $&unit_mos"
echo "vbn_v = $&v(vbn)"
echo "vbm_v = $&v(vbm)"
echo "vcm_v = $&v(vcm)"
echo "vcm_drop_v = $&drop"
echo "vshift_v = $&v(vshift)"
echo "shift_mid_v = $&v(xbias.rs)"
echo "vref_v = $&v(xbias.vref)"
echo "icc_ua = $&icc"
echo "idd_ua = $&idd"
echo "load_ma = $&iload"
.endc
.end
