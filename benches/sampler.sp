* TEAL sampler offset bench

* supplies
vsup vcc 0 dc {vcc}
vdut vccd 0 dc {vcc}

* vbm bench replica, stands in for the bias block
ibm 0 nbm dc 50u
xmbm nbm nbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
ebm vbm 0 nbm 0 1

* clock, 5 GHz at clock level
* Stand-in for clk_buf: data-level pulses with 30 ps edges through 150 ohm into
* kit emitter followers, so the clock level tracks Vbe at every corner.
vckpd ckpd 0 pulse({vcc-0.3} {vcc} 185p 30p 30p 70p 200p)
vcknd cknd 0 pulse({vcc} {vcc-0.3} 185p 30p 30p 70p 200p)
rckp ckpd ckpb 150
rckn cknd cknb 150
xqfp vcc ckpb ckp 0 npn13G2 Nx=1 selft=0
xqfn vcc cknb ckn 0 npn13G2 Nx=1 selft=0
ifp ckp 0 dc 1m
ifn ckn 0 dc 1m

* data source
* Each side is the common mode, half the DC input under test (vofp, vofn) and a
* 100 ps preset bit around the first rising clock edge (eprp, eprn), behind 86 ohm,
* the ctle_stage load resistance. The preset fixes the previous decision, because
* the slave's kickback moves the threshold by about 1.5 mV towards it.
vcm ncm 0 dc {vcc-0.15}
vofp nop ncm dc 0
vofn non ncm dc 0
vbit nbit 0 pulse(0 1 135p 30p 30p 70p 1)
eprp npp nop nbit 0 50m
eprn npn non nbit 0 -50m
rdp npp dp 86
rdn npn dn 86

* device under test
xdut dp dn ckp ckn qp qn vbm vccd 0 sampler

* next stage, an edge retiming latch
xload qp qn ckn ckp lp ln vbm vcc 0 cml_latch

.control
* A transient that stops early leaves no decision, so the run prints no figure.
set decision_time = 0.49n
setplot const
let end_time = 0.489n
let ok = 1
let threshold = vector(2)
let index = 0

foreach preset 1 -1
  setplot const
  let preset_half = $preset * 50m
  let npreset_half = -preset_half
  alter eprp gain = $&preset_half
  alter eprn gain = $&npreset_half

  * bracket, the input must win against the preset
  let bound = -32m * $preset
  let half = bound / 2
  let nhalf = -half
  alter vofp dc = $&half
  alter vofn dc = $&nhalf
  unset decision
  unset supply
  tran 1p $decision_time
  let vq = v(qp)[length(time) - 1] - v(qn)[length(time) - 1]
  if time[length(time) - 1] ge end_time
    set decision = $&vq
  end
  let supply_a = -i(vdut)[0]
  set supply = $&supply_a
  destroy all
  setplot const
  if $?decision = 0
    let ok = 0
  else
    let vb = $decision
    if vb * bound le 0
      let ok = 0
    end
    if abs(vb) lt 0.2
      let ok = 0
    end
  end

  * binary search on the DC input
  let lo = -32m
  let hi = 32m
  let step = 0
  while step lt 8
    setplot const
    let mid = (lo + hi) / 2
    let half = mid / 2
    let nhalf = -half
    alter vofp dc = $&half
    alter vofn dc = $&nhalf
    unset decision
    tran 1p $decision_time
    let vq = v(qp)[length(time) - 1] - v(qn)[length(time) - 1]
    if time[length(time) - 1] ge end_time
      set decision = $&vq
    end
    destroy all
    setplot const
    if $?decision = 0
      let ok = 0
      break
    end
    let vm = $decision
    if vm gt 0
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let threshold[index] = (lo + hi) / 2
  let index = index + 1
end

setplot const
if $?supply = 0
  let ok = 0
end
if ok = 1
  let offset = (threshold[0] + threshold[1]) / 2 * 1000
  let hysteresis = (threshold[1] - threshold[0]) / 2 * 1000
  let supply_ma = $supply * 1000
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
  echo "supply_ma = $&supply_ma"
else
  echo "error: offset search saw no valid decision, no figure printed"
end
.endc

.end
