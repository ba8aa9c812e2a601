odila_latch comparator bench
.param vdd=1.8
.param cm=1.0
.param vd=0
.param vprior=-0.05
.param vfinal=0
.param toff=20u
.param rinp=10k
.param rinn=10k
.param cinp=1f
.param cinn=1f
.param mirror=0

* The decision near the trip point rests on millivolt differences of nodes at 1.8 V, which
* the default reltol of 1e-3 integrates with a false offset of a few mV.
.option reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}
Vsense vdd vlatch 0

* INPUTS
* The differential input takes vprior for the first decision and vd for the second one,
* then vfinal from 2.2 us on, so each search step starts from a known state.
Vinp srcp 0 pwl(0 {cm+vprior/2} 1.1u {cm+vprior/2} 1.2u {cm+vd/2} 2.1u {cm+vd/2} 2.2u {cm+vfinal/2})
Vinn srcn 0 pwl(0 {cm-vprior/2} 1.1u {cm-vprior/2} 1.2u {cm-vd/2} 2.1u {cm-vd/2} 2.2u {cm-vfinal/2})
Rinp srcp inp {rinp}
Rinn srcn inn {rinn}
Cinp inp 0 {cinp}
Cinn inn 0 {cinn}
* With mirror set, the current that recharges inn is copied into inp, as the OTA's load
* mirror copies the current that recharges mir into out.
Gmirror 0 inp srcn inn {mirror/rinn}

* CONTROLS
* Four evaluations at 1 MHz, then strobe stays low
Vclk clk 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.0u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2.0u {vdd} 2.001u 0
+ 2.5u 0 2.501u {vdd} 3.0u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4.0u {vdd} 4.001u 0)
Rclk clk clk_a 1k
Xstrobe clk_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Vpwr pwr 0 pwl(0 0 {toff} 0 {toff+1n} {vdd})
Rpwr pwr pwr_a 1k
Xpwr pwr_a 0 0 vdd vdd pwr_n sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST AND ITS NEXT STAGE
Xdut vlatch 0 inp inn strobe pwr_n cmp odila_latch
Xnext cmp 0 0 vdd vdd cmp_next sky130_fd_sc_hd__buf_2

.control
option num_threads=1
save v(cmp) v(strobe) v(vdd) i(vsense)

* SEARCH CASES
* Vectors made before the first run sit in the constants plot and stay visible after every run.
* The fourth case drives inp from the high-impedance OTA output and inn from its mirror node.
* Its impedances are the extracted core's at tt in calibration, with the pass block and no latch.
let cms = vector(5)
let cms[0] = 1.0
let cms[1] = 0.7
let cms[2] = 1.3
let cms[3] = 1.0
let cms[4] = 0.5
let rps = vector(5)
let rps = rps*0 + 10e3
let rps[3] = 240e3
let rns = rps
let rns[3] = 6.8e3
let cps = vector(5)
let cps = cps*0 + 1e-15
let cps[3] = 71e-15
let cns = cps
let cns[3] = 103e-15
let mirrors = vector(5)*0
let mirrors[3] = 1
let spans = vector(5)
let spans = spans*0 + 0.064
let spans[3] = 0.256
let trips = vector(10)
let clipped = 0

* OFFSET SEARCH
* Each step decides first against vprior and then against vd, and cmp is read late in the
* second evaluation. Searching from both prior states shows any memory of the last decision.
* A 5 ns step limit moves no trip point by more than one search step against 2 ns, and
* halves the time of each search run.
let k = 0
repeat 5
  let value = cms[k]
  alterparam cm = $&value
  let value = rps[k]
  alterparam rinp = $&value
  let value = rns[k]
  alterparam rinn = $&value
  let value = cps[k]
  alterparam cinp = $&value
  let value = cns[k]
  alterparam cinn = $&value
  let value = mirrors[k]
  alterparam mirror = $&value
  let side = 0
  repeat 2
    let lo = -spans[k]
    let hi = spans[k]
    let value = 1.5*spans[k]*(2*side - 1)
    alterparam vprior = $&value
    while hi - lo > 0.15e-3
      let mid = (lo + hi)/2
      alterparam vd = $&mid
      reset
      tran 0.05n 1.95u 0 5n
      meas tran level find v(cmp) at=1.95u
      meas tran supply find v(vdd) at=1.95u
      if level > supply/2
        let hi = mid
      else
        let lo = mid
      end
    end
    let trips[2*k + side] = (lo + hi)/2
    if abs(trips[2*k + side]) > spans[k] - 1e-3
      let clipped = 1
    end
    let side = side + 1
  end
  let k = k + 1
end

* DECISION DELAY AND POWER-DOWN
* A step 1 mV past the trip point follows a low decision, and a step 1 mV short of it a high one.
* The latch is then unpowered with strobe low, and its supply current is averaged late.
alterparam cm = 1.0
alterparam rinp = 10e3
alterparam rinn = 10e3
alterparam cinp = 1e-15
alterparam cinn = 1e-15
alterparam mirror = 0
alterparam vprior = -0.1
let value = trips[0] + 0.001
alterparam vd = $&value
let value = trips[1] - 0.001
alterparam vfinal = $&value
alterparam toff = 4.2u
reset
tran 0.05n 8u 0 1n
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran tpos trig v(strobe) val=$&half rise=1 td=1.3u targ v(cmp) val=$&half rise=1 td=1.3u
meas tran tneg trig v(strobe) val=$&half rise=1 td=2.3u targ v(cmp) val=$&half fall=1 td=2.3u
meas tran ioff avg i(vsense) from=6u to=8u
meas tran vcmp_off avg v(cmp) from=6u to=8u

* FIGURES
let offset_mv = 500*(trips[0] + trips[1])
let hysteresis_mv = 1000*(trips[0] - trips[1])
let offset_cm0p7_mv = 500*(trips[2] + trips[3])
let offset_cm1p3_mv = 500*(trips[4] + trips[5])
let offset_ota_source_mv = 500*(trips[6] + trips[7])
let offset_cm0p5_mv = 500*(trips[8] + trips[9])
let delay_pos_ns = 1e9*tpos
let delay_neg_ns = 1e9*tneg
let off_current_na = 1e9*ioff
let off_cmp_mv = 1e3*vcmp_off
* A trip point at the edge of its window is no measurement, so the figures are withheld.
if clipped eq 0
  print offset_mv offset_cm0p7_mv offset_cm1p3_mv offset_cm0p5_mv hysteresis_mv offset_ota_source_mv
else
  echo "error: an offset search ended at the edge of its window"
end
print delay_pos_ns delay_neg_ns off_current_na off_cmp_mv
.endc
.end
