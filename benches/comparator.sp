comparator offset and decision time at five fine thresholds
* ============================================================================
* comparator.sp   comparator offset search and decision time
* ============================================================================

.param vcm = 0.80  vrp = 1.05  vrn = 0.55

.include ../spice/comparator.spice
.include ../spice/ladder.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdda     vdda     0  {vdd}
vddd     vddd     0  {vddd}
vssa     vssa     0  0
vssd     vssd     0  0

vrefp    refp_src 0  {vrp}
rrefp    refp_src vrefp  10
vrefn    refn_src 0  {vrn}
rrefn    refn_src vrefn  10
xladder  vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+        tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+        tap30 tap31 vssa ladder

vbias    bias_src 0  {vcm}
rbias    bias_src bias  50

* ----------------------------------------------------------------------------
* Fine phases
* ----------------------------------------------------------------------------
* The deck starts at a rising clk edge with the previous conversion still in
* evaluation, so the pair's tail starts from ground as in steady state. A
* start in reset left the tail 0.2 V high at the first strobe and moved the
* switching points by up to 1.7 mV at ss_cold. The first fine strobe comes
* at 106.5 ns and the next ones every 200 ns.
vtrack   track_src   0  pulse(0 {vddd} 1.3n  0.4n 0.4n 98.9n  200n)
vsample  sample_src  0  pulse(0 {vddd} 1.3n  0.4n 0.4n 98.4n  200n)
vcompare compare_src 0  pulse({vddd} 0 0.6n  0.4n 0.4n 100.3n 200n)
vclk     clk_src     0  pulse({vddd} 0 0.1n  0.4n 0.4n 105.8n 200n)
rtrack   track_src   track    50
rsample  sample_src  sample   50
rcompare compare_src compare  50
rclk     clk_src     clk      50

* Complements as in the fine flash, scaled from 31 comparators to 5
xtrackn  trackb   track   vssd vssd sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38  ps=7.38
xtrackp  trackb   track   vddd vddd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.97 as=1.97 pd=14.18 ps=14.18
xsamplen sampleb  sample  vssd vssd sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98  ps=4.98
xsamplep sampleb  sample  vddd vddd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38  ps=9.38
xcompn   compareb compare vssd vssd sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38  ps=7.38
xcompp   compareb compare vddd vddd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.97 as=1.97 pd=14.18 ps=14.18
cwtrackb trackb   0  25f
cwsampb  sampleb  0  25f
cwcompb  compareb 0  25f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The shared step sources stay at zero during the search and set the
* overdrive of the decision-time run.
vstepp   stepp 0  pwl(0 0 160n 0 160.4n 0 360n 0 360.4n 0)
vstepn   stepn 0  pwl(0 0 160n 0 160.4n 0 360n 0 360.4n 0)

vinp1    inp1_src  stepp  {vcm}
vinn1    inn1_src  stepn  {vcm}
vinp8    inp8_src  stepp  {vcm}
vinn8    inn8_src  stepn  {vcm}
vinp16   inp16_src stepp  {vcm}
vinn16   inn16_src stepn  {vcm}
vinp24   inp24_src stepp  {vcm}
vinn24   inn24_src stepn  {vcm}
vinp31   inp31_src stepp  {vcm}
vinn31   inn31_src stepn  {vcm}

rinp1    inp1_src  inp1   1k
rinn1    inn1_src  inn1   1k
rinp8    inp8_src  inp8   1k
rinn8    inn8_src  inn8   1k
rinp16   inp16_src inp16  1k
rinn16   inn16_src inn16  1k
rinp24   inp24_src inp24  1k
rinn24   inn24_src inn24  1k
rinp31   inp31_src inp31  1k
rinn31   inn31_src inn31  1k

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
xcmp1    inp1  inn1  tap1  tap31 bias track trackb sample sampleb compare compareb clk out1p  out1n  vdda vssa vddd vssd comparator
xcmp8    inp8  inn8  tap8  tap24 bias track trackb sample sampleb compare compareb clk out8p  out8n  vdda vssa vddd vssd comparator
xcmp16   inp16 inn16 tap16 tap16 bias track trackb sample sampleb compare compareb clk out16p out16n vdda vssa vddd vssd comparator
xcmp24   inp24 inn24 tap24 tap8  bias track trackb sample sampleb compare compareb clk out24p out24n vdda vssa vddd vssd comparator
xcmp31   inp31 inn31 tap31 tap1  bias track trackb sample sampleb compare compareb clk out31p out31n vdda vssa vddd vssd comparator

* logic input and wiring
cout1p   out1p  0  10f
cout1n   out1n  0  10f
cout8p   out8p  0  10f
cout8n   out8n  0  10f
cout16p  out16p 0  10f
cout16n  out16n 0  10f
cout24p  out24p 0  10f
cout24n  out24n 0  10f
cout31p  out31p 0  10f
cout31n  out31n 0  10f

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. scripts/body_alters.py writes it.
.options klu
.include rbody/comparator.inc

.control
* The default reltol lets the floating plates drift by a millivolt within a
* conversion, which moved the switching points by several millivolts.
option noinit reltol=1e-4
save v(clk) v(vddd) v(vrefp) v(vrefn)
+    v(out1p) v(out1n) v(out8p) v(out8n) v(out16p) v(out16n)
+    v(out24p) v(out24n) v(out31p) v(out31n)

* ----------------------------------------------------------------------------
* Search setup
* ----------------------------------------------------------------------------
* The search state lives in the constants plot, so every transient sees it.
setplot const
let share      = vector(5)*0
let share[0]   = -15/16
let share[1]   = -8/16
let share[3]   = 8/16
let share[4]   = 15/16
let span       = 0.024
let steps      = 8
let vcm        = 0.8
let valid      = vector(5)*0 + 1
let dec        = vector(5)*0
let thr        = vector(5)*0
let low        = vector(5)*0
let high       = vector(5)*0
let level      = vector(5)*0
let offset     = vector(5)*0
let base       = vector(5)*0
let resolution = 0
let round      = 0
let k          = 0

op
let const.thr  = share*(v(vrefp) - v(vrefn))
let const.low  = thr - span
let const.high = thr + span

* ----------------------------------------------------------------------------
* Successive approximation
* ----------------------------------------------------------------------------
* A bracket that still touches an end of the span means the switching point
* lies outside it, and that offset is not printed.
let const.round = 0
while round < steps
  let const.level = (low + high)/2

  let vp = vcm + level[0]/2
  let vn = vcm - level[0]/2
  alter vinp1  dc = $&vp
  alter vinn1  dc = $&vn
  let vp = vcm + level[1]/2
  let vn = vcm - level[1]/2
  alter vinp8  dc = $&vp
  alter vinn8  dc = $&vn
  let vp = vcm + level[2]/2
  let vn = vcm - level[2]/2
  alter vinp16 dc = $&vp
  alter vinn16 dc = $&vn
  let vp = vcm + level[3]/2
  let vn = vcm - level[3]/2
  alter vinp24 dc = $&vp
  alter vinn24 dc = $&vn
  let vp = vcm + level[4]/2
  let vn = vcm - level[4]/2
  alter vinp31 dc = $&vp
  alter vinn31 dc = $&vn

  tran 0.1n 125n 0 1n
  let last = length(time) - 1
  let half = v(vddd)[0]/2
  let const.dec[0] = (v(out1p)[last] - v(out1n)[last])/half
  let const.dec[1] = (v(out8p)[last] - v(out8n)[last])/half
  let const.dec[2] = (v(out16p)[last] - v(out16n)[last])/half
  let const.dec[3] = (v(out24p)[last] - v(out24n)[last])/half
  let const.dec[4] = (v(out31p)[last] - v(out31n)[last])/half

  let const.k = 0
  while k < 5
    if dec[k] > 1
      let const.high[k] = level[k]
    else
      if dec[k] < -1
        let const.low[k] = level[k]
      else
        let const.valid[k] = 0
      end
    end
    let const.k = k + 1
  end
  let const.round = round + 1
end

let const.k = 0
while k < 5
  if low[k] < thr[k] - span + 1e-6
    let const.valid[k] = 0
  end
  if high[k] > thr[k] + span - 1e-6
    let const.valid[k] = 0
  end
  let const.k = k + 1
end

let const.offset = 1000*((low + high)/2 - thr)
let const.resolution = 1000*vecmax(high - low)
echo "search_step_mv = $&resolution"

* ----------------------------------------------------------------------------
* Decision time at 1 mV overdrive
* ----------------------------------------------------------------------------
* Each input is parked 20 mV below its switching point for the first
* conversion, then steps to 1 mV above it and to 1 mV below it. The figure
* is the slowest of the ten decisions.
let const.base = (low + high)/2 - 0.020
let vp = vcm + base[0]/2
let vn = vcm - base[0]/2
alter vinp1  dc = $&vp
alter vinn1  dc = $&vn
let vp = vcm + base[1]/2
let vn = vcm - base[1]/2
alter vinp8  dc = $&vp
alter vinn8  dc = $&vn
let vp = vcm + base[2]/2
let vn = vcm - base[2]/2
alter vinp16 dc = $&vp
alter vinn16 dc = $&vn
let vp = vcm + base[3]/2
let vn = vcm - base[3]/2
alter vinp24 dc = $&vp
alter vinn24 dc = $&vn
let vp = vcm + base[4]/2
let vn = vcm - base[4]/2
alter vinp31 dc = $&vp
alter vinn31 dc = $&vn
alter vstepp pwl = [ 0 0 160n 0 160.4n 0.0105 360n 0.0105 360.4n 0.0095 ]
alter vstepn pwl = [ 0 0 160n 0 160.4n -0.0105 360n -0.0105 360.4n -0.0095 ]

tran 0.1n 530n 0 1n
let half = v(vddd)[0]/2
let low_half = -half
meas tran strobe2 when v(clk)=$&half rise=2
meas tran strobe3 when v(clk)=$&half rise=3
let split1  = v(out1p) - v(out1n)
let split8  = v(out8p) - v(out8n)
let split16 = v(out16p) - v(out16n)
let split24 = v(out24p) - v(out24n)
let split31 = v(out31p) - v(out31n)
meas tran up1    when split1=$&half       rise=1 td=300n
meas tran up8    when split8=$&half       rise=1 td=300n
meas tran up16   when split16=$&half      rise=1 td=300n
meas tran up24   when split24=$&half      rise=1 td=300n
meas tran up31   when split31=$&half      rise=1 td=300n
meas tran down1  when split1=$&low_half   fall=1 td=500n
meas tran down8  when split8=$&low_half   fall=1 td=500n
meas tran down16 when split16=$&low_half  fall=1 td=500n
meas tran down24 when split24=$&low_half  fall=1 td=500n
meas tran down31 when split31=$&low_half  fall=1 td=500n
let rising  = vector(5)*0
let rising[0] = up1 - strobe2
let rising[1] = up8 - strobe2
let rising[2] = up16 - strobe2
let rising[3] = up24 - strobe2
let rising[4] = up31 - strobe2
let falling = vector(5)*0
let falling[0] = down1 - strobe3
let falling[1] = down8 - strobe3
let falling[2] = down16 - strobe3
let falling[3] = down24 - strobe3
let falling[4] = down31 - strobe3
let decision = 1e9*vecmax(rising)
let decision_down = 1e9*vecmax(falling)
if decision_down > decision
  let decision = decision_down
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let value = offset[2]
if valid[2] = 1
  echo "offset_mv = $&value"
else
  echo "offset search failed at threshold 16"
end
let value = offset[0]
if valid[0] = 1
  echo "offset_j1_mv = $&value"
else
  echo "offset search failed at threshold 1"
end
let value = offset[1]
if valid[1] = 1
  echo "offset_j8_mv = $&value"
else
  echo "offset search failed at threshold 8"
end
let value = offset[3]
if valid[3] = 1
  echo "offset_j24_mv = $&value"
else
  echo "offset search failed at threshold 24"
end
let value = offset[4]
if valid[4] = 1
  echo "offset_j31_mv = $&value"
else
  echo "offset search failed at threshold 31"
end
if vecmin(valid) = 1
  echo "decision_ns = $&decision"
else
  echo "decision time not measured"
end
.endc

.end
