TEAL cml2cmos bench, L2 cml_demux into cml2cmos into cmos_demux4, 1010 at 1.25 Gb/s

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias
xmdiode idac idac 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255   ; the fine DAC's reference diode

* L1 output stand-in: 600 ohm loads switched by 0.5 mA, 1100 at 2.5 Gb/s, 30 ps edges
rdp vcc dp 600
rdn vcc dn 600
cdp dp 0 20f
cdn dn 0 20f
idp dp 0 pulse(0 0.5m 0.8n 30p 30p 0.77n 1.6n)
idn dn 0 pulse(0.5m 0 0.8n 30p 30p 0.77n 1.6n)

* clk_buf stand-in: a data-level 1.25 GHz square through npn followers gives the clock level
rcp vcc cdp 600
rcn vcc cdn 600
icp cdp 0 pulse(0 0.5m 1.0n 30p 30p 0.37n 0.8n)
icn cdn 0 pulse(0.5m 0 1.0n 30p 30p 0.37n 0.8n)
xqcp vcc cdp ckp 0 npn13G2 Nx=2 selft=0
xqcn vcc cdn ckn 0 npn13G2 Nx=2 selft=0
iqcp ckp 0 1m
iqcn ckn 0 1m

xdemux dp dn ckp ckn ap an bp bn vbm vcc 0 cml_demux

* converters on both L2 outputs
vicc vcc vccd 0
vidd vdd vddd 0
xdut ap an out vshift vbn vccd vddd 0 cml2cmos
xdutb bp bn outb vshift vbn vcc vdd 0 cml2cmos

* cmos_demux4 loads with bench clocks at 625 and 312.5 MHz through 200 ohm
vck2 ck2s 0 pulse(0 {vdd} 1.2n 30p 30p 0.77n 1.6n)
vck4 ck4s 0 pulse(0 {vdd} 1.2n 30p 30p 1.57n 3.2n)
rck2 ck2s ck2 200
rck4 ck4s ck4 200
xload out ck2 ck4 q3 q2 q1 q0 vdd 0 cmos_demux4
xloadb outb ck2 ck4 qb3 qb2 qb1 qb0 vdd 0 cmos_demux4

* The operating point at slow_cold failed after a NaN in the VBIC temperature limiting; the
* 10 Gohm shunts let it converge.
.option rshunt=1e10

* demux latches that hold at t = 0
* With ckp high at the start, latches a2 and b1 hold, and in the operating point each has two
* stable states and a balanced one. At 105 C direct iteration fails even on a lone npn13G2,
* and gmin stepping lost the point on its way from the balanced state. Each held latch starts
* with its p side high.
.ic v(xdemux.a2p)={vcc} v(xdemux.a2n)={vcc-0.3} v(xdemux.b1p)={vcc} v(xdemux.b1n)={vcc-0.3}

.control
tran 2p 12n
meas tran vddm avg v(vdd) from=4n to=12n
let half = vddm/2
let midnode = (v(xdut.sp)+v(xdut.sn))/2
meas tran midavg avg midnode from=5.2n to=11.6n
meas tran tailmin min v(xdut.tail) from=4n to=12n
meas tran trise when v(out)=$&half rise=3
meas tran trise2 when v(out)=$&half rise=4
meas tran tfall when v(out)=$&half fall=3
if tfall < trise
  meas tran tfall when v(out)=$&half fall=4
end
meas tran tin_rise when v(ap)=v(an) rise=3
meas tran tin_fall when v(ap)=v(an) fall=3
if tin_fall < tin_rise
  meas tran tin_fall when v(ap)=v(an) fall=4
end
let period = trise2 - trise
let duty = 100*(tfall - trise)/period
let drise = 1e12*(trise - tin_rise)
let dfall = 1e12*(tfall - tin_fall)
let delay = drise
if dfall > drise
  let delay = dfall
end
meas tran icc avg i(vicc) from=5.2n to=11.6n
meas tran idd avg i(vidd) from=5.2n to=11.6n
let icc_ua = 1e6*icc
let idd_ua = 1e6*idd
echo "mid_v = $&midavg"
echo "tail_room_v = $&tailmin"
echo "duty_pct = $&duty"
echo "delay_ps = $&delay"
echo "delay_rise_ps = $&drise"
echo "delay_fall_ps = $&dfall"
echo "icc_ua = $&icc_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
