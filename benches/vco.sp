TEAL oscillator band and fine-code map
.include top/clocking.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0
.param f7=0 f6=0 f5=0 f4=0 f3=0 f2=0 f1=0 f0=0

* solver
* At slow_cold the operating point of band 0 at fine 255 found no solution with the default
* solver, and the transient start that ngspice then tries never ended. 10 Gohm shunts on every
* node solve every point at the four corners; KLU failed at typ instead.
* With the shunts alone the operating point at ss, wcs, 105 C and VCC at 2.625 V still ends
* in NaN on every node once all the clock loads hang on the parent. gmin at 1e-10 S solves it.
.option rshunt=1e10 gmin=1e-10

* supplies
* The clocking parent has its own VCC source so i(vccosc) is its current alone.
* dvcc moves every VCC node of the bench for the pushing points. The bias replicas
* below hold vbn and vbm, so the bias block's own share of the pushing is left to
* the model bench.
.param dvcc=0
vccosc vcco 0 dc {vcc+dvcc}
vccload vcc 0 dc {vcc+dvcc}
vddsup vdd 0 dc {vdd}

* bias replicas
* Bench replicas stand in for the bias block: an ideal current into one unit
* device, buffered by a VCVS.
ibn vcc nbn dc 250u
xqbn nbn nbn nbe 0 npn13G2 Nx=1 selft=0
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
vdp ndp 0 dc {vcc+dvcc-0.1}
vdn ndn 0 dc {vcc+dvcc-0.2}

* loads on clock I: data samplers D0 and D1, edge latches, 5 GHz divider
xsd0 ndp ndn ckip ckin sd0p sd0n vbm vcc 0 sampler
xsd1 ndp ndn ckin ckip sd1p sd1n vbm vcc 0 sampler
xle0 ndp ndn ckin ckip le0p le0n vbm vcc 0 cml_latch
xle1 ndp ndn ckip ckin le1p le1n vbm vcc 0 cml_latch
xdiv ckip ckin dvip dvin dvqp dvqn vbm vcc 0 cml_div2

* loads on clock Q: edge samplers E0 and E1, with the clocking parent's own
* matched load (clk_load) standing in for the latches and divider on I
xse0 ndp ndn ckqp ckqn se0p se0n vbm vcc 0 sampler
xse1 ndp ndn ckqn ckqp se1p se1n vbm vcc 0 sampler

.control
set wr_singlescale
set wr_vecnames
echo "band fine f_ghz start_ns iq_deg icc_ma" > vco_map.txt
echo "band fine dvcc_mv f_ghz" > vco_push.txt

* band search window (GHz)
set window_low = 4.75
set window_high = 5.25

* frequency of each band at fine codes 0, 128 and 255, zero until run
* They sit in the const plot, which destroy all keeps.
let fine0 = vector(32) * 0
let fine128 = vector(32) * 0
let fine255 = vector(32) * 0

* The map is monotonic by design (f falls as the band code rises and rises with
* the fine code), so band 31 at fine 0 and band 0 at fine 255 are its ends and
* no band outside the walk below can reach the window. The walk runs
* neighbouring bands in turn, and teal.vco_map fails the table if any two
* points are out of order.
*
* Stage 0 runs the two ends and the slowest start. Stage 1 bisects on band at
* fine 0 for the first band at or below the window top, stage 2 walks on from
* it through both fine ends of each band until one ends below the window,
* stage 3 runs mid code and stage 4 moves VCC on the centre band. The last
* band bisected above the window and the band that ends the walk are the
* neighbours outside it, so a gap at either edge is seen. Loop state is in
* shell variables because every tran opens a new plot and hides the vectors of
* the one before.
set stage = 0
set step = 0
set above = -1
set below = 31
set walk = 0
set centre = -1
set push = 0
while $stage lt 5
  set run = 0

  * ends of the map, and the slowest start
  * Band 31 at fine 255 is no end of the map, but its start is the slowest of
  * the full map at typ and slow_hot.
  if $stage = 0
    if $step lt 3
      let bandv = 31 - 31 * floor($step / 2)
      let finev = 255 * min($step, 1)
      set run = 1
    else
      set stage = 1
      if fine0[31] gt $window_high
        set above = 31
        set below = 32
      end
    end
  end

  * bisection at fine code 0
  if $stage = 1
    if $below - $above gt 1
      let bandv = floor(($above + $below) / 2)
      let finev = 0
      set run = 1
    else
      set stage = 2
      set walk = $below
    end
  end

  * walk through the window
  if $stage = 2
    if $walk gt 31
      set stage = 3
    else
      if fine255[$walk] = 0
        let bandv = $walk
        let finev = 255
        set run = 1
      else
        if fine255[$walk] lt $window_low
          set stage = 3
        else
          if fine0[$walk] = 0
            let bandv = $walk
            let finev = 0
            set run = 1
          else
            let next = $walk + 1
            set walk = "$&next"
          end
        end
      end
    end
  end

  * mid code on the centre band and its neighbours
  * Mid code sits about 3.4 % above fine code 0, so the band whose code 0 is
  * nearest 4.83 GHz is centred nearest 5 GHz. It is kept off the ends so that
  * it has two neighbours, and a neighbour the walk missed gets its fine-code
  * ends first.
  if $stage = 3
    if $centre lt 0
      set bestdist = 1e3
      set band = 0
      while $band lt 32
        if fine0[$band] gt 0
          let dist = abs(fine0[$band] - 4.83)
          if dist lt $bestdist
            set bestdist = "$&dist"
            let nearest = min(max($band, 1), 30)
            set centre = "$&nearest"
          end
        end
        let next = $band + 1
        set band = "$&next"
      end
      set step = 0
    end
    if $step lt 3
      let bandv = $centre - 1 + $step
      set band = "$&bandv"
      set run = 1
      if fine0[$band] = 0
        let finev = 0
      else
        if fine255[$band] = 0
          let finev = 255
        else
          if fine128[$band] = 0
            let finev = 128
          else
            set run = 0
            let next = $step + 1
            set step = "$&next"
          end
        end
      end
    else
      set stage = 4
      set step = 0
    end
  end

  * VCC pushing on the centre band at mid code, VCC 10 mV down and up
  if $stage = 4
    if $step lt 2
      let bandv = $centre
      let finev = 128
      let dvmv = 20 * $step - 10
      set run = 1
      set push = 1
    else
      set stage = 5
    end
  end

  if $run = 1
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

    * supply step
    if $push = 1
      set dvcc = "$&dvmv"
      let dvvolt = dvmv * 1e-3
      alterparam dvcc = $&dvvolt
    end

    * A tran that fails leaves the last plot current and a failed meas leaves
    * its vector as it was, so either would repeat the previous point. We drop
    * every plot first and preset each result to a value no measure can give.
    destroy all
    reset
    if $push = 1
      tran 5p 5.5n 0 5p
    else
      tran 5p 3.5n 0 5p
    end

    * pushing point
    * Ten periods from 2.5 ns resolve a few ppm of difference. Both points run on
    * the same 5 ps step, each from its own operating point, so the step's error and
    * the slow heating of the ring after the kick are nearly the same in both and
    * drop out of the difference.
    if $push = 1
      let ckd = v(ckip) - v(ckin)
      let ta = -1
      let tb = -1
      meas tran ta when ckd=0 rise=1 td=2.5n
      meas tran tb when ckd=0 rise=11 td=2.5n
      if ta lt 0 or tb lt 0
        echo "$band $fine $dvcc failed" >> vco_push.txt
        break
      end
      let fghz = 10e-9 / (tb - ta)
      echo "$band $fine $dvcc $&fghz" >> vco_push.txt
      let next = $step + 1
      set step = "$&next"
      set push = 0
      alterparam dvcc = 0
      continue
    end

    let ckd = v(ckip) - v(ckin)
    let ckq = v(ckqp) - v(ckqn)
    let ckabs = abs(ckd)
    let tstart = -1
    let ta = -1
    let tb = -1
    let tq = -1
    let icc = 1
    meas tran tstart when ckabs=0.2 rise=1
    meas tran ta when ckd=0 rise=1 td=2n
    meas tran tb when ckd=0 rise=4 td=2n
    meas tran tq when ckq=0 rise=1 td=2n
    meas tran icc avg i(vccosc) from=2n to=3.5n
    if tstart lt 0 or ta lt 0 or tb lt 0 or tq lt 0 or icc gt 0
      echo "$band $fine failed failed failed failed" >> vco_map.txt
      break
    end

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
    if $fine = 128 and $band = $centre
      wrdata vco_wave.txt ckd ckq
    end

    * record the point and move the stage on
    if $fine = 0
      let fine0[$band] = fghz
    end
    if $fine = 128
      let fine128[$band] = fghz
    end
    if $fine = 255
      let fine255[$band] = fghz
    end
    if $stage = 0
      let next = $step + 1
      set step = "$&next"
    end
    if $stage = 1
      if fghz le $window_high
        set below = $band
      else
        set above = $band
      end
    end
  end
end
.endc
.end
