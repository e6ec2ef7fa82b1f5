TEAL ring phase noise from a seeded transient-noise run of the clocking parent
.include top/clocking.spice

.param centre=14 fine=128 sigma=0 shot_only=0
.param band={centre}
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

* ring noise
* With shot_only = 1 only the loads' thermal noise and the collector shot noise are
* injected, the two sources of the model's estimate.
* itest is the .noise input at stage I's outputs. The noise of stage I's own devices, referred
* to a differential current there, is injected as a seeded Gaussian current held for 5 ps a
* value (one-sided density 2 sigma^2 5 ps), and stage Q gets an independent source of the
* same density. Referring every source of the ring to one stage would also count the other
* stage's noise through its gain, about 10 dB too much.
itest xclk.ip xclk.in dc 0 ac 1
vshot nshot 0 dc {shot_only}
itrni xclk.ip xclk.in dc 0 trrandom(2 5p 0 {sigma} 0)
itrnq xclk.qp xclk.qn dc 0 trrandom(2 5p 0 {sigma} 0)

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
set wr_singlescale
set wr_vecnames

* white level of stage I's own devices between 100 MHz and 1 GHz, below the ring and above
* any flicker corner
op
let shotonly = v(nshot)
set shottext = "$&shotonly"
noise v(xclk.ip, xclk.in) itest dec 10 1e8 1e9 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let loads = onoise_n.xclk.xcore.xr1.nr1^2 + onoise_n.xclk.xcore.xr2.nr1^2
let pairs = onoise_q.xclk.xcore.xq1.qnpn13g2^2 + onoise_q.xclk.xcore.xq2.qnpn13g2^2
let cross = onoise_q.xclk.xcore.xq3.qnpn13g2^2 + onoise_q.xclk.xcore.xq4.qnpn13g2^2
let tails = onoise_q.xclk.xcore.xq9.qnpn13g2^2 + onoise_q.xclk.xcore.xq12.qnpn13g2^2
let tailr = onoise_n.xclk.xcore.xr6.nr1^2 + onoise_n.xclk.xcore.xr12.nr1^2
let shot = onoise_q.xclk.xcore.xq1.qnpn13g2_ic^2 + onoise_q.xclk.xcore.xq2.qnpn13g2_ic^2
let shot = shot + onoise_q.xclk.xcore.xq3.qnpn13g2_ic^2 + onoise_q.xclk.xcore.xq4.qnpn13g2_ic^2
let density = sqrt(mean((loads + pairs + cross + tails + tailr) / gain^2))
let shot_density = sqrt(mean((loads + shot) / gain^2))
let shot_pa = shot_density * 1e12
echo "shot_noise_pa_rthz = $&shot_pa"
if $shottext gt 0.5
  let density = shot_density
end
let whole = mean(inoise_spectrum)
let sigmav = density / sqrt(2 * 5e-12)
set sigmatext = "$&sigmav"
let density_pa = density * 1e12
let whole_pa = whole * 1e12
echo "stage_noise_pa_rthz = $&density_pa"
echo "referred_noise_pa_rthz = $&whole_pa"
if density le 0
  echo "ring_noise: no stage noise from .noise"
  quit 1
end

* floor run without noise, then the noise run
* Both start from the same kick. The first 20 ns, where the ring and its bias line
* settle, are left out of the fit.
tran 5p 50n 0 5p
let ckd = v(ckip) - v(ckin)
wrdata ring_floor_wave.txt ckd
alterparam sigma = $sigmatext
reset
tran 5p 150n 0 5p
let ckd = v(ckip) - v(ckin)
wrdata ring_noise_wave.txt ckd
echo "itrn_sigma_a = $sigmatext"
.endc
.end
