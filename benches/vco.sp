TEAL oscillator band and fine-code map
.include top/clocking.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0
.param f7=0 f6=0 f5=0 f4=0 f3=0 f2=0 f1=0 f0=0

* supplies
* The clocking parent has its own VCC source so i(vccosc) is its current alone.
vccosc vcco 0 dc {vcc}
vccload vcc 0 dc {vcc}
vddsup vdd 0 dc {vdd}

* bias replicas
* Bench replicas stand in for the bias block: an ideal current into one unit
* device, buffered by a VCVS.
ibn vcc nbn dc 250u
xqbn nbn nbn nbe 0 npn13G2 Nx=1
xrbn nbe 0 0 rppd w=1e-6 l=2.84e-6
ebn vbn 0 nbn 0 1
ibm vdd nbm dc 50u
xmbm nbm nbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
ebm vbm 0 nbm 0 1

* code bits at CMOS levels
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

* oscillator and clock buffers
xclk ckip ckin ckqp ckqn nb4 nb3 nb2 nb1 nb0 nf7 nf6 nf5 nf4 nf3 nf2 nf1 nf0 vbn vbm vcco vdd 0 clocking

* start kick
* A 20 ps, 10 uA pull on one clock pin reaches the ring only through the buffer,
* a few microvolts, so the start time covers nearly the whole growth of the
* oscillation.
ikick ckip 0 pulse(0 10u 10p 10p 10p 20p 1)

* sampler and divider data inputs, static at data level
vdp ndp 0 dc {vcc-0.1}
vdn ndn 0 dc {vcc-0.2}

* loads on clock I: data samplers D0 and D1, edge latches, 5 GHz divider
xsd0 ndp ndn ckip ckin sd0p sd0n vbm vcc 0 sampler
xsd1 ndp ndn ckin ckip sd1p sd1n vbm vcc 0 sampler
xle0 ndp ndn ckin ckip le0p le0n vbm vcc 0 cml_latch
xle1 ndp ndn ckip ckin le1p le1n vbm vcc 0 cml_latch
xdiv ckip ckin dvip dvin dvqp dvqn vbm vcc 0 cml_div2

* loads on clock Q: edge samplers E0 and E1
xse0 ndp ndn ckqp ckqn se0p se0n vbm vcc 0 sampler
xse1 ndp ndn ckqn ckqp se1p se1n vbm vcc 0 sampler

.control
set wr_singlescale
set wr_vecnames
echo "band fine f_ghz start_ns iq_deg icc_ma" > vco_map.txt

* Loop counters are shell variables because every tran opens a new plot and
* hides the vectors of the one before. Points 0 to 31 are every band at fine
* code 0, points 32 to 63 every band at fine code 255, and points 64 to 66 mid
* code on the band centred nearest 5 GHz and its two neighbours.
set bestband = 1
set bestdist = 1e3
set point = 0
while $point < 67
  if $point lt 64
    let bandv = $point - 32 * floor($point / 32)
    let finev = 255 * floor($point / 32)
  else
    let bandv = $bestband + $point - 65
    let finev = 128
  end
  set band = "$&bandv"
  set fine = "$&finev"

  set rest = $band
  foreach bit 0 1 2 3 4
    let bitval = $rest - 2 * floor($rest / 2)
    let next = floor($rest / 2)
    set rest = "$&next"
    alterparam b$bit = $&bitval
  end
  set rest = $fine
  foreach bit 0 1 2 3 4 5 6 7
    let bitval = $rest - 2 * floor($rest / 2)
    let next = floor($rest / 2)
    set rest = "$&next"
    alterparam f$bit = $&bitval
  end

  reset
  tran 5p 3.5n 0 5p
  let ckd = v(ckip) - v(ckin)
  let ckq = v(ckqp) - v(ckqn)
  let ckabs = abs(ckd)
  meas tran tstart when ckabs=0.2 rise=1
  meas tran ta when ckd=0 rise=1 td=2n
  meas tran tb when ckd=0 rise=4 td=2n
  meas tran tq when ckq=0 rise=1 td=2n
  meas tran icc avg i(vccosc) from=2n to=3.5n
  let period = (tb - ta) / 3
  let fghz = 1e-9 / period
  let iq = 360 * (tq - ta) / period
  if iq gt 180
    let iq = iq - 360
  end
  if iq le -180
    let iq = iq + 360
  end
  let startns = tstart * 1e9
  let iccma = -icc * 1e3
  echo "$band $fine $&fghz $&startns $&iq $&iccma" >> vco_map.txt
  if $point = 65
    wrdata vco_wave.txt ckd ckq
  end

  * Mid code sits about 3.4 % above fine code 0, so the band whose code 0 is
  * nearest 4.83 GHz is centred nearest 5 GHz. It is kept off the ends so that
  * it has two neighbours.
  if $fine = 0
    let dist = abs(fghz - 4.83)
    if dist lt $bestdist
      set bestdist = "$&dist"
      let centre = min(max($band, 1), 30)
      set bestband = "$&centre"
    end
  end

  let next = $point + 1
  set point = "$&next"
end
.endc
.end
