TEAL CTLE design bench, channel and pads in front, four samplers behind
.include benches/lib/tx.spice
.include benches/lib/channel.spice
.include benches/lib/pad.spice
.include top/ctle.spice

* supplies
vsup vcc 0 dc {vcc}
vdut vccd 0 dc {vcc}

* vbn bench replica, stands in for the bias block
* An ideal 250 uA into one diode-connected unit source, buffered by a VCVS.
ibn vcc nbn dc 250u
xqbn nbn nbn nbe 0 npn13G2 Nx=1 selft=0
xrbn nbe 0 0 rppd w=1e-6 l=2.84e-6
ebn vbn 0 nbn 0 1

* vbm bench replica for the sampler tails
ibm 0 nbm dc 50u
xmbm nbm nbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
ebm vbm 0 nbm 0 1

* centre tap, stands in for the bias block's vcm
vcm vcm 0 dc {vcc-0.4}

* transmitter and channel
* The data sources carry the .ac drive and a single 100 ps bit out of the idle
* state for the pulse response.
vdp dp 0 dc 0.5 ac 0.5 pulse(0.5 1 1n 25p 25p 75p 1)
vdn dn 0 dc 0.5 ac -0.5 pulse(0.5 0 1n 25p 25p 75p 1)
xtx dp dn txp txn tx_nrz
xtrace txp txn padp padn channel
xpadp padp vcc 0 rx_pad
xpadn padn vcc 0 rx_pad
xterm padp padn vcm 0 rx_term

* device under test
* vinj is the input reference of the .noise run and carries nothing otherwise.
vinj padp inp dc 0 ac 0
xdut inp padn outp outn vbn vccd 0 ctle

* parked clocks, standing in for clk_buf
* With I and Q both high, D1 and E1 track and D0 and E0 hold, which is the
* average input load of a running quadrature clock.
vcki ckid 0 dc {vcc}
vckib ckibd 0 dc {vcc-0.3}
vckq ckqd 0 dc {vcc}
vckqb ckqbd 0 dc {vcc-0.3}
rcki ckid ckib 150
rckib ckibd ckibb 150
rckq ckqd ckqb 150
rckqb ckqbd ckqbb 150
xfi vcc ckib cki 0 npn13G2 Nx=1 selft=0
xfib vcc ckibb ckin 0 npn13G2 Nx=1 selft=0
xfq vcc ckqb ckq 0 npn13G2 Nx=1 selft=0
xfqb vcc ckqbb ckqn 0 npn13G2 Nx=1 selft=0
* The followers are pulled down by resistors, near 1 mA, because ideal sinks
* there drive the operating-point search into NaN at slow_hot.
rfi cki 0 1.6k
rfib ckin 0 1.6k
rfq ckq 0 1.6k
rfqb ckqn 0 1.6k

* four samplers on the output
xd0 outp outn cki ckin qd0p qd0n vbm vcc 0 sampler
xd1 outp outn ckin cki qd1p qd1n vbm vcc 0 sampler
xe0 outp outn ckq ckqn qe0p qe0n vbm vcc 0 sampler
xe1 outp outn ckqn ckq qe1p qe1n vbm vcc 0 sampler

* start values for the replica and the output
.nodeset v(nbn)=0.99 v(outp)=2.3 v(outn)=2.3
.option rshunt=1e12

.control
option sparse
op
let cm = (v(outp) + v(outn)) / 2
let stage = -i(vdut) / 2 * 1000
let drop = v(vcc) - cm
echo "out_cm_v = $&cm"
echo "out_cm_drop_v = $&drop"
echo "stage_ma = $&stage"

* transfer, CTLE from its input pins, channel and pads from the source
ac dec 50 1e6 3e10
let ctle = db((v(outp) - v(outn)) / (v(inp) - v(padn)))
let front = db((v(padp) - v(padn)) / 0.4)
meas ac dc_gain_db find ctle at=10e6
meas ac gain_5g_db find ctle at=5e9
meas ac gain_peak_db max ctle from=10e6 to=3e10
meas ac front_dc_db find front at=10e6
meas ac front_5g_db find front at=5e9
let peaking = gain_5g_db - dc_gain_db
let loss = front_dc_db - front_5g_db
let mismatch = peaking - loss
echo "peaking_db = $&peaking"
echo "loss_5g_db = $&loss"
echo "eq_error_db = $&mismatch"

* pulse response at the sampler input
tran 0.5p 4n
let vd = v(outp) - v(outn)
meas tran base_v find vd at=0.95n
let pulse = vd - base_v
meas tran peak_v max pulse from=1n to=4n
meas tran peak_s max_at pulse from=1n to=4n
let t_m1 = peak_s - 100p
let t_p1 = peak_s + 100p
let t_p2 = peak_s + 200p
let t_p3 = peak_s + 300p
meas tran m1_v find pulse at=t_m1
meas tran p1_v find pulse at=t_p1
meas tran p2_v find pulse at=t_p2
meas tran p3_v find pulse at=t_p3
let peak_mv = peak_v * 1000
let time_ps = (peak_s - 1.05n) * 1e12
let m1_mv = m1_v * 1000
let p1_mv = p1_v * 1000
let p2_mv = p2_v * 1000
let p3_mv = p3_v * 1000
echo "pulse_peak_mv = $&peak_mv"
echo "pulse_time_ps = $&time_ps"
echo "cursor_m1_mv = $&m1_mv"
echo "cursor_p1_mv = $&p1_mv"
echo "cursor_p2_mv = $&p2_mv"
echo "cursor_p3_mv = $&p3_mv"

* noise, input referred at the CTLE pins and total at the sampler input
alter vdp acmag=0
alter vdn acmag=0
alter vinj acmag=1
noise v(outp, outn) vinj dec 20 1e6 1e10
let noise_in = inoise_total * 1000
echo "noise_in_mv = $&noise_in"
noise v(outp, outn) vinj dec 20 1e6 3e10
let noise_out = onoise_total * 1000
echo "noise_out_mv = $&noise_out"
.endc
.end
