TEAL oscillator frequency at fixed codes for the temperature span
.include top/clocking.spice

* The centre band comes from the corner's parameters, and offset walks its neighbours.
.param centre=14 offset=0 fine=128
.param band={centre+offset}
.param b4={floor(band/16)} b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.param f7={floor(fine/128)} f6={floor(fine/64)-2*floor(fine/128)} f5={floor(fine/32)-2*floor(fine/64)}
.param f4={floor(fine/16)-2*floor(fine/32)} f3={floor(fine/8)-2*floor(fine/16)}
.param f2={floor(fine/4)-2*floor(fine/8)} f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}

.option rshunt=1e10

* supplies and bias replicas, as on the vco bench
vccosc vcco 0 dc {vcc}
vccload vcc 0 dc {vcc}
vddsup vdd 0 dc {vdd}
ibn vcc nbn dc 250u
xqbn nbn nbn nbe 0 npn13G2 Nx=1 selft=0
xrbn nbe 0 0 rppd w=1e-6 l=2.84e-6
ebn vbn 0 nbn 0 1
ibm vdd nbm dc 50u
xmbm nbm nbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
ebm vbm 0 nbm 0 1
idac vcc idac dc 70u
vbypass dac_bypass 0 dc 0

* codes
vband nband 0 dc {band}
vb4 nb4 0 dc {b4*vdd}
vb3 nb3 0 dc {b3*vdd}
vb2 nb2 0 dc {b2*vdd}
vb1 nb1 0 dc {b1*vdd}
vb0 nb0 0 dc {b0*vdd}
vf7 nf7 0 dc {f7*vdd}
vf6 nf6 0 dc {f6*vdd}
vf5 nf5 0 dc {f5*vdd}
vf4 nf4 0 dc {f4*vdd}
vf3 nf3 0 dc {f3*vdd}
vf2 nf2 0 dc {f2*vdd}
vf1 nf1 0 dc {f1*vdd}
vf0 nf0 0 dc {f0*vdd}

xclk ckip ckin ckqp ckqn nb4 nb3 nb2 nb1 nb0 nf7 nf6 nf5 nf4 nf3 nf2 nf1 nf0 vbn idac dac_bypass vcco vdd 0 clocking
ikick ckip 0 pulse(0 10u 10p 10p 10p 20p 1)

* clock loads of the vco bench
vdp ndp 0 dc {vcc-0.1}
vdn ndn 0 dc {vcc-0.2}
xsd0 ndp ndn ckip ckin sd0p sd0n vbm vcc 0 sampler
xsd1 ndp ndn ckin ckip sd1p sd1n vbm vcc 0 sampler
xle0 ndp ndn ckin ckip le0p le0n vbm vcc 0 cml_latch
xle1 ndp ndn ckip ckin le1p le1n vbm vcc 0 cml_latch
xdiv ckip ckin dvip dvin dvqp dvqn vbm vcc 0 cml_div2
xse0 ndp ndn ckqp ckqn se0p se0n vbm vcc 0 sampler
xse1 ndp ndn ckqn ckqp se1p se1n vbm vcc 0 sampler

.control
* mid code on the centre band and two bands either side, then its fine-code ends
* The band offset is the band code's, so f_upper1 is one band lower in frequency.
let offsets = vector(7) - 2
let offsets[5] = 0
let offsets[6] = 0
let codes = vector(7) * 0 + 128
let codes[5] = 0
let codes[6] = 255
set point = 0
foreach label lower2 lower1 centre upper1 upper2 centre_fine0 centre_fine255
  let offv = const.offsets[$point]
  let codev = const.codes[$point]
  alterparam offset = $&offv
  alterparam fine = $&codev
  destroy all
  reset
  tran 5p 3.5n 0 5p

  let ckd = v(ckip) - v(ckin)
  let ta = -1
  let tb = -1
  meas tran ta when ckd=0 rise=1 td=2n
  meas tran tb when ckd=0 rise=4 td=2n
  if ta lt 0 or tb lt 0
    echo "vco_temp: no frequency at $label"
    quit 1
  end
  let fghz = 3e-9 / (tb - ta)
  echo "f_$label = $&fghz"

  if $point = 2
    let bandnow = v(nband)[0]
    echo "centre_band = $&bandnow"
    let icc = 1
    meas tran icc avg i(vccosc) from=2n to=3.5n
    let iccma = -icc * 1e3
    echo "icc_ma = $&iccma"
  end
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
