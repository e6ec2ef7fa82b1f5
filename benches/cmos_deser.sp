* cmos_deser: CMOS 1:4 deserialiser timing with the shared divider
.param skew=0

* supplies, split to read each block's current
vsup vdd 0 {vdd}
vdiv vdd vdd_div 0
vdmx vdd vdd_dmx 0
vload vdd vdd_load 0
vcc vcc 0 {vcc}
vss vss 0 0

* bias block from a bench reference current
iref vcc iref 100u
xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd vss bias
xmdiode idac idac vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=255   ; the fine DAC's reference diode

* 1.25 GHz clock and 1.25 Gb/s PRBS7 data at data level, 30 ps edges
* Stand-in for the L2 cml_demux and cml_div2 output stages: 0.5 mA switched into 600 ohm loads.
* Data lags the clock by 30 ps (the L2 clock-to-q) plus skew, and vbit steers the data current.
rcp vcc ckdp 600
rcn vcc ckdn 600
ccp ckdp vss 20f
ccn ckdn vss 20f
icp ckdp vss pulse(0.5m 0 970p 30p 30p 370p 800p)
icn ckdn vss pulse(0 0.5m 970p 30p 30p 370p 800p)
rdp vcc ddp 600
rdn vcc ddn 600
cdp ddp vss 20f
cdn ddn vss 20f
vbit bit 0 pwl(
+ 0 1 5600p 1 5630p 0 10400p 0 10430p 1 11200p 1 11230p 0 15200p 0 15230p 1 16800p 1 16830p 0 20000p 0 20030p 1 20800p 1 20830p 0
+ 21600p 0 21630p 1 22400p 1 22430p 0 24800p 0 24830p 1 28000p 1 28030p 0 29600p 0 29630p 1 30400p 1 30430p 0 32800p 0 32830p 1 33600p 1 33630p 0
+ 34400p 0 34430p 1 36000p 1 36030p 0 37600p 0 37630p 1 40000p 1 40030p 0 40800p 0 40830p 1 41600p 1 41630p 0 42400p 0 42430p 1 43200p 1 43230p 0
+ 44800p 0 44830p 1 48800p 1 48830p 0 49600p 0 49630p 1 50400p 1 50430p 0
+ ) td={1n+skew}
gdn ddn vss bit 0 0.5m
gdp ddp vss bit 0 -0.5m
idp ddp vss 0.5m

* clock and data converters, as in the deserialiser
xcvck ckdp ckdn ck vshift vbn vcc vdd vss cml2cmos
xcvd ddp ddn d vshift vbn vcc vdd vss cml2cmos

* reset from the logic, stand-in output inverter
vrst rsts 0 pulse(0 {vdd} 1.75n 50p 50p 1 2)
xrsn rst rsts vss vss sg13_lv_nmos w=0.6u l=0.13u
xrsp rst rsts vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* divider, one active lane and the clock pins of the other fifteen
* The fifteen idle lanes are a stand-in: each clock pin carries the gates a demux puts on it (m=15),
* the inverters and nand inputs loaded by fifteen times the nets they drive, the pass gates as plain gates.
xdiv ck ck2 ck4 lane_clk rst vdd_div vss cmos_clkdiv
xdmx d ck2 ck4 q3 q2 q1 q0 vdd_dmx vss cmos_demux4
xl2an l2a ck2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=15
xl2ap l2a ck2 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=15
cl2a l2a vss 50f
xl2bn l2b ck2 vss vss sg13_lv_nmos w=1.2u l=0.13u m=15
xl2bp l2b ck2 vdd_load vdd_load sg13_lv_pmos w=1.2u l=0.13u m=15
cl2b l2b vss 80f
xl4an l4a ck4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=15
xl4ap l4a ck4 vdd_load vdd_load sg13_lv_pmos w=1.0u l=0.13u m=15
cl4a l4a vss 105f
xl4bn l4b ck4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=15
xl4bp l4b ck4 vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u m=15
cl4b l4b vss 80f
xl4cn vss ck4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=15
xl4cp vdd_load ck4 vdd_load vdd_load sg13_lv_pmos w=1.2u l=0.13u m=15

* logic inputs, stand-ins until the routed logic exists
xq0n y0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xq0p y0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq1n y1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1p y1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2n y2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2p y2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq3n y3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xq3p y3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlcn ylc lane_clk vss vss sg13_lv_nmos w=2u l=0.13u
xlcp ylc lane_clk vdd vdd sg13_lv_pmos w=4u l=0.13u

.control
set noaskquit
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0

* capture window and bisection
let settle = 13e-9
let groups = 5
let offset = 0
let got = vector(4*groups)*0
let steps = 5
let runs = 1 + 2*steps
let setup_pass = 0
let setup_fail = 640e-12
let hold_pass = 0
let hold_fail = 640e-12
let bit_errors = 0
let lane_setup = 0
let lane_hold = 0
let clkdiv_current = 0
let demux_current = 0

let r = 0
while r < runs
  let skew = 0
  if r gt 0
    if r le steps
      let skew = (setup_pass + setup_fail)/2
    else
      let skew = -(hold_pass + hold_fail)/2
    end
  end
  alterparam skew = $&skew
  reset
  tran 10p 30n
  let half = v(vdd)[0]/2

  * sample q0..q3 at each rising edge of lane_clk after the start-up
  let errors = 0
  let k = 0
  while k < groups
    let edge = k + 1
    let tcap = 0
    meas tran tcap when v(lane_clk)=$&half rise=$&edge td=$&settle
    if tcap le 0
      let errors = errors + 4
    end
    meas tran level0 find v(q0) at=$&tcap
    meas tran level1 find v(q1) at=$&tcap
    meas tran level2 find v(q2) at=$&tcap
    meas tran level3 find v(q3) at=$&tcap
    let got[4*k] = level0 gt half
    let got[4*k + 1] = level1 gt half
    let got[4*k + 2] = level2 gt half
    let got[4*k + 3] = level3 gt half
    let k = k + 1
  end

  * The group boundary depends on when the divider leaves reset, so the nominal run finds it
  * once, as the logic does, and every later run is compared at that boundary.
  if r = 0
    let best = 4*groups + 1
    let c = 0
    while c < 24
      let miss = mean(got ne prbs[c, c + 4*groups - 1])*length(got)
      if miss lt best
        let best = miss
        let offset = c
      end
      let c = c + 1
    end
  end
  let errors = errors + mean(got ne prbs[offset, offset + 4*groups - 1])*length(got)
  echo "run $&r skew $&skew errors $&errors"

  if r = 0
    let bit_errors = errors
    let lane_setup = 3.2e-9
    let lane_hold = 3.2e-9
    let k = 1
    while k < groups
      let late = k + 1
      meas tran topen when v(lane_clk)=$&half rise=$&k td=$&settle
      meas tran tshut when v(lane_clk)=$&half rise=$&late td=$&settle
      let j = 0
      while j < 4
        let base = offset + 4*k + j
        if prbs[base] ne prbs[base - 4]
          meas tran tq when v(q$&j)=$&half cross=1 td=$&topen
          if tshut - tq lt lane_setup
            let lane_setup = tshut - tq
          end
          if tq - topen lt lane_hold
            let lane_hold = tq - topen
          end
        end
        let j = j + 1
      end
      let k = k + 1
    end
    meas tran tstart when v(lane_clk)=$&half rise=1 td=$&settle
    meas tran tstop when v(lane_clk)=$&half rise=$&groups td=$&settle
    meas tran clkdiv_amp avg i(vdiv) from=$&tstart to=$&tstop
    meas tran demux_amp avg i(vdmx) from=$&tstart to=$&tstop
    let clkdiv_current = clkdiv_amp
    let demux_current = demux_amp
  else
    if r le steps
      if errors = 0
        let setup_pass = skew
      else
        let setup_fail = skew
      end
    else
      if errors = 0
        let hold_pass = -skew
      else
        let hold_fail = -skew
      end
    end
  end
  let r = r + 1
end

let bits = 4*groups
let mid_setup_ps = setup_pass*1e12
let mid_hold_ps = hold_pass*1e12
let lane_setup_ps = lane_setup*1e12
let lane_hold_ps = lane_hold*1e12
let clkdiv_ua = clkdiv_current*1e6
let demux_ua = demux_current*1e6
echo "errors = $&bit_errors"
echo "bits = $&bits"
echo "mid_setup_ps = $&mid_setup_ps"
echo "mid_hold_ps = $&mid_hold_ps"
echo "lane_setup_ps = $&lane_setup_ps"
echo "lane_hold_ps = $&lane_hold_ps"
echo "clkdiv_ua = $&clkdiv_ua"
echo "demux_ua = $&demux_ua"
.endc
.end
