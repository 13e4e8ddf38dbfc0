comparator decisions, delay, energy and kickback

.param per=1562.5n thigh=781n t0=2.5u vod=1m
.param t1={t0+per} t2={t0+2*per} t3={t0+3*per} t4={t0+4*per} t5={t0+5*per}

* CDAC LOAD
* Each trial's plates are the CDAC itself, with its bottom plates held by
* sources at the sample-state levels (bp9 and bn0 to bn8 at 0, the rest at
* vref), as they stand during the decision of bit 9.
.subckt bottoms topp topn
vref ref 0 pwl(0 0 100n 0 1.1u {vref})
xcdac topp topn ref ref ref ref ref ref ref ref ref 0 0 0 0 0 0 0 0 0 0 ref 0 cdac
.ends

* DECISION TRIAL
* Inputs ramp with the supplies. Six decisions of alternating sign (large, -vod, +vod, -large, +vod, -vod), so every output edge is a decision.
.subckt trial ckin vsup vbuf cm=0.5 big=1
vp sp 0 pwl(0 0 100n 0 1.1u {cm+big/2} {t1-400n} {cm+big/2} {t1-399n} {cm-vod/2} {t2-400n} {cm-vod/2} {t2-399n} {cm+vod/2}
+ {t3-400n} {cm+vod/2} {t3-399n} {cm-big/2} {t4-400n} {cm-big/2} {t4-399n} {cm+vod/2} {t5-400n} {cm+vod/2} {t5-399n} {cm-vod/2})
vn sn 0 pwl(0 0 100n 0 1.1u {cm-big/2} {t1-400n} {cm-big/2} {t1-399n} {cm+vod/2} {t2-400n} {cm+vod/2} {t2-399n} {cm-vod/2}
+ {t3-400n} {cm-vod/2} {t3-399n} {cm+big/2} {t4-400n} {cm+big/2} {t4-399n} {cm-vod/2} {t5-400n} {cm-vod/2} {t5-399n} {cm+vod/2})
rp sp inp 100
rn sn inn 100
xdac inp inn bottoms
xbck ck ckin vbuf 0 sg13g2_buf_1
xc inp inn ck outp outn vsup 0 comparator
xbp bp outp vbuf 0 sg13g2_buf_1
xbn bn outn vbuf 0 sg13g2_buf_1
.ends

* KICKBACK TRIAL
* A transmission gate opens before the first decision and leaves the plates floating, as in a conversion.
.subckt hold ckin swin vsup vbuf cm=0.5 vd=1m
vp sp 0 pwl(0 0 100n 0 1.1u {cm+vd/2})
vn sn 0 pwl(0 0 100n 0 1.1u {cm-vd/2})
rp sp ap 100
rn sn an 100
xsw sw swin vbuf 0 sg13g2_buf_1
xswb swb sw vbuf 0 sg13g2_inv_1
xtpn ap sw inp 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtpp ap swb inp vbuf sg13_lv_pmos w=2u l=0.13u ng=1
xtnn an sw inn 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtnp an swb inn vbuf sg13_lv_pmos w=2u l=0.13u ng=1
xdac inp inn bottoms
xbck ck ckin vbuf 0 sg13g2_buf_1
xc inp inn ck outp outn vsup 0 comparator
xbp bp outp vbuf 0 sg13g2_buf_1
xbn bn outn vbuf 0 sg13g2_buf_1
.ends

* STEP GUARDS
* Gear damps the latch's regeneration once the step is a few time constants
* (130 ps at fast), so each evaluation gets a breakpoint every 100 ps for its
* first 40 ns. The guards drive nothing but their own resistor.
.subckt guard start=0
vguard g 0 pulse(0 1 {start} 0.1n 0.1n 0.1n 0.4n 100)
rguard g 0 1meg
.ends

xg0 guard start={t0-0.5n}
xg1 guard start={t1-0.5n}
xg2 guard start={t2-0.5n}
xg3 guard start={t3-0.5n}
xg4 guard start={t4-0.5n}
xg5 guard start={t5-0.5n}

* SUPPLIES AND CLOCK
vbuf vbuf 0 pwl(0 0 100n 0 1.1u {vdd})
vs1 vs1 0 pwl(0 0 100n 0 1.1u {vdd})
vs2 vs2 0 pwl(0 0 100n 0 1.1u {vdd})
vs3 vs3 0 pwl(0 0 100n 0 1.1u {vdd})
vs4 vs4 0 pwl(0 0 100n 0 1.1u {vdd})
vs5 vs5 0 pwl(0 0 100n 0 1.1u {vdd})
vck cksrc 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {thigh-1n} {per})
rck cksrc ckin 50
vsw swsrc 0 pulse(0 {vdd} 1.5u 1n 1n {t0-2u} 100u)
rsw swsrc swin 50

* TRIALS
xt1 ckin vs1 vbuf trial cm=0.3 big=0.6
xt2 ckin vs2 vbuf trial cm=0.5 big=1.0
xt3 ckin vs3 vbuf trial cm=0.7 big=0.6
xt4 ckin swin vs4 vbuf hold cm=0.5 vd=1m
xt5 ckin swin vs5 vbuf hold cm=0.5 vd=1.0

.control
set num_threads=1
tran 0.1n 11.9u 0 0.5n

* TIMING FROM THE CLOCK SOURCE
meas tran supply find v(vs2) at=2u
let half = supply/2
meas tran t0 when v(ckin)=$&half rise=1
meas tran t1 when v(ckin)=$&half rise=2
meas tran tfall when v(ckin)=$&half fall=1
let per = t1 - t0
let thigh = tfall - t0

* DECISIONS
* Each measure is preset to a failing value, which stays if the measure fails.
let errors = 0
let delay = 0
let energy = 0
let idle = 0
foreach n 1 2 3
  let dout = v(xt{$n}.outp) - v(xt{$n}.outn)
  let k = 0
  let sign = 1
  repeat 6
    let tk = t0 + k*per
    let tbefore = tk + thigh - 5n
    let tafter = tk + per - 5n
    let dbefore = 0
    let dafter = 0
    meas tran dbefore find dout at=$&tbefore
    meas tran dafter find dout at=$&tafter
    if sign*dbefore < 0.8*supply
      let errors = errors + 1
    end
    if sign*dafter < 0.8*supply
      let errors = errors + 1
    end

    * Delay at the small inputs only. The first output edge after the ramp may be missing.
    let tstart = tk - 20n
    if k = 1 | k = 2 | k = 4 | k = 5
      let d = 1
      if sign > 0
        meas tran d trig v(xt{$n}.ck) val=$&half rise=1 td=$&tstart targ v(xt{$n}.outp) val=$&half rise=1 td=$&tstart
      else
        meas tran d trig v(xt{$n}.ck) val=$&half rise=1 td=$&tstart targ v(xt{$n}.outn) val=$&half rise=1 td=$&tstart
      end
      let delay = max(delay, d)
    end

    let tend = tstart + per
    let q = -1
    meas tran q integ i(vs{$n}) from=$&tstart to=$&tend
    let energy = max(energy, -q*supply)
    let k = k + 1
    let sign = -sign
  end

  * Supply current after the last decision, late in evaluation and late in reset
  let tlast = t0 + 5*per
  let tevaluate = tlast + thigh - 300n
  let tevaluate_end = tlast + thigh - 10n
  let treset = tlast + thigh + 300n
  let treset_end = tlast + per - 10n
  let ievaluate = 1
  let ireset = 1
  meas tran ievaluate avg i(vs{$n}) from=$&tevaluate to=$&tevaluate_end
  meas tran ireset avg i(vs{$n}) from=$&treset to=$&treset_end
  let idle = max(idle, max(abs(ievaluate), abs(ireset)))
end

* UNDECIDED EVALUATIONS
* lp and ln less than half the supply apart as the clock falls
let undecided = 0
foreach n 1 2 3 4 5
  let split = v(xt{$n}.xc.lp) - v(xt{$n}.xc.ln)
  let k = 0
  repeat 6
    let tk = t0 + k*per + thigh
    let end_split = 0
    meas tran end_split find split at=$&tk
    if abs(end_split) < supply/2
      let undecided = undecided + 1
    end
    let k = k + 1
  end
end

* KICKBACK
* Change of the floating plate difference over each decision, taken in reset before each rising clock
let kick = 0
foreach n 4 5
  let plates = v(xt{$n}.inp) - v(xt{$n}.inn)
  let tk = t0 - 100n
  let vprevious = -1
  meas tran vprevious find plates at=$&tk
  let k = 1
  repeat 6
    let tk = t0 + k*per - 100n
    let vnow = 1
    meas tran vnow find plates at=$&tk
    let kick = max(kick, abs(vnow - vprevious))
    let vprevious = vnow
    let k = k + 1
  end
end

let delay_ns = delay*1e9
let energy_fj = energy*1e15
let kickback_mv = kick*1e3
let idle_na = idle*1e9
let failures = errors + undecided
print errors undecided failures delay_ns energy_fj kickback_mv idle_na
.endc

.end
