tap recovery and flash decisions with both flashes on the ladder
* ============================================================================
* taps.sp   ladder taps under both flashes, flash decisions
* ============================================================================

.param vcm = 0.80  vrp = 1.05  vrn = 0.55

.include ../spice/comparator.spice
.include ../spice/ladder.spice
.include ../spice/flash_coarse.spice
.include ../spice/flash_fine.spice

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vdda     vdda     0  {vdd}
vddd     vddd     0  {vddd}
vssa     vssa     0  0
vssd     vssd     0  0

vrefp    refp_src 0  {vrp}
rrefp    refp_src vrefp  10
vrefn    refn_src 0  {vrn}
rrefn    refn_src vrefn  10
vbias    bias_src 0  {vcm}
rbias    bias_src bias   50

xladder  vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 vssa ladder

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* clk rises at 0 and the edges are 0.5 ns. phi2e starts high, so the first
* fine sample phase runs from the operating point. clkf rises 24 ns after
* phi1 and phi2d 4 ns after phi2, the clock generator's shortest waits
* (ff_cold).
vphi1    phi1_src  0  pulse({vddd} 0 0.55n   0.5n 0.5n 100.2n 200n)
vphi1e   phi1e_src 0  pulse({vddd} 0 0.05n   0.5n 0.5n 100.7n 200n)
vphi2    phi2_src  0  pulse(0 {vddd} 1.25n   0.5n 0.5n 98.8n  200n)
vphi2e   phi2e_src 0  pulse({vddd} 0 100.05n 0.5n 0.5n 100.7n 200n)
vphi2d   phi2d_src 0  pulse(0 {vddd} 5.25n   0.5n 0.5n 94.8n  200n)
vphi2db  phi2db_src 0 pulse({vddd} 0 5.25n   0.5n 0.5n 94.8n  200n)
vclkc    clkc_src  0  pulse(0 {vddd} 3.75n   0.5n 0.5n 95.8n  200n)
vclkf    clkf_src  0  pulse(0 {vddd} 125.25n 0.5n 0.5n 74.3n  200n)
rphi1    phi1_src  phi1   50
rphi1e   phi1e_src phi1e  50
rphi2    phi2_src  phi2   50
rphi2e   phi2e_src phi2e  50
rphi2d   phi2d_src phi2d  50
rphi2db  phi2db_src phi2db 50
rclkc    clkc_src  clkc   50
rclkf    clkf_src  clkf   50

* ----------------------------------------------------------------------------
* Input and residue
* ----------------------------------------------------------------------------
* Full-scale swings first, then a level inside the range. The input steps at
* 150 ns in each period, during coarse tracking, and the residue at 40 ns,
* during fine tracking. Every level lies half a step from a threshold.
vinp     vinp_src 0  pwl(0n 1.05 150n 1.05 151n 0.55 350n 0.55 351n 0.721875)
vinn     vinn_src 0  pwl(0n 0.55 150n 0.55 151n 1.05 350n 1.05 351n 0.878125)
rinp     vinp_src vinp  50
rinn     vinn_src vinn  50
vresp    resp_src 0  pwl(0n 1.042188 240n 1.042188 241n 0.5578125 440n 0.5578125 441n 0.8546875)
vresn    resn_src 0  pwl(0n 0.5578125 240n 0.5578125 241n 1.042188 440n 1.042188 441n 0.7453125)
rresp    resp_src resp  1k
rresn    resn_src resn  1k

* ----------------------------------------------------------------------------
* Flashes
* ----------------------------------------------------------------------------
xcoarse  vinp vinn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ bias phi1 phi1e phi2 clkc
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa vddd vssd flash_coarse
xfine    resp resn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ bias phi2 phi2d phi2db phi2e phi1 clkf
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 vdda vssa vddd vssd flash_fine

* MDAC drivers, logic inputs and their wiring
cloadt0   t0    0 10f
cloadt1   t1    0 10f
cloadt2   t2    0 10f
cloadt3   t3    0 10f
cloadt4   t4    0 10f
cloadt5   t5    0 10f
cloadt6   t6    0 10f
cloadt7   t7    0 10f
cloadt8   t8    0 10f
cloadt9   t9    0 10f
cloadt10  t10   0 10f
cloadt11  t11   0 10f
cloadt12  t12   0 10f
cloadt13  t13   0 10f
cloadt14  t14   0 10f
cloadf0   f0    0 10f
cloadf1   f1    0 10f
cloadf2   f2    0 10f
cloadf3   f3    0 10f
cloadf4   f4    0 10f
cloadf5   f5    0 10f
cloadf6   f6    0 10f
cloadf7   f7    0 10f
cloadf8   f8    0 10f
cloadf9   f9    0 10f
cloadf10  f10   0 10f
cloadf11  f11   0 10f
cloadf12  f12   0 10f
cloadf13  f13   0 10f
cloadf14  f14   0 10f
cloadf15  f15   0 10f
cloadf16  f16   0 10f
cloadf17  f17   0 10f
cloadf18  f18   0 10f
cloadf19  f19   0 10f
cloadf20  f20   0 10f
cloadf21  f21   0 10f
cloadf22  f22   0 10f
cloadf23  f23   0 10f
cloadf24  f24   0 10f
cloadf25  f25   0 10f
cloadf26  f26   0 10f
cloadf27  f27   0 10f
cloadf28  f28   0 10f
cloadf29  f29   0 10f
cloadf30  f30   0 10f

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. scripts/body_alters.py writes it.
.options klu
.include rbody/taps.inc

.control
* Millivolt errors need reltol below the default 1e-3.
option noinit reltol=1e-4
save v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
+    v(vddd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+    v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26) v(f27) v(f28) v(f29) v(f30)

* ----------------------------------------------------------------------------
* Schedule and results
* ----------------------------------------------------------------------------
setplot const
let periods      = 3
let vin          = vector(periods)*0
let residue      = vector(periods)*0
let vin[0]       = 0.5
let vin[1]       = -0.5
let vin[2]       = -0.15625
let residue[0]   = 0.484375
let residue[1]   = -0.484375
let residue[2]   = 0.109375
let coarse_error = 0
let fine_error   = 0
let coarse_wrong = 0
let fine_wrong   = 0
let k            = 0
let index        = 0
let deviation    = 0
let position     = 0
let expected     = 0
let decided      = 0

tran 0.05n 600n 0 2n
linearize
let half = v(vddd)[0]/2

* ----------------------------------------------------------------------------
* Tap error at the strobes
* ----------------------------------------------------------------------------
* Taps are read where each strobe edge starts, before the strobe's own kick
* reaches them, and compared with their operating-point values, where no
* sampler draws current.
foreach tap tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30
  let const.k = 0
  while k lt periods
    let const.index = floor((3.75n + 200n*k)/0.05n + 0.5)
    let const.deviation = abs(v($tap)[index] - v($tap)[0])
    if deviation gt coarse_error
      let const.coarse_error = deviation
    end
    let const.k = k + 1
  end
end

foreach tap tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
  let const.k = 0
  while k lt periods
    let const.index = floor((125.25n + 200n*k)/0.05n + 0.5)
    let const.deviation = abs(v($tap)[index] - v($tap)[0])
    if deviation gt fine_error
      let const.fine_error = deviation
    end
    let const.k = k + 1
  end
end

* ----------------------------------------------------------------------------
* Flash decisions
* ----------------------------------------------------------------------------
* Outputs are read 86 ns after each strobe, against the level sampled in
* that period. An output between a quarter and three quarters of vddd
* counts as wrong.
let const.position = 1
foreach out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
  let const.k = 0
  while k lt periods
    let const.index = floor((90n + 200n*k)/0.05n + 0.5)
    let const.expected = vin[k] gt (position - 8)*0.0625
    let const.decided = v($out)[index]/half
    if abs(decided - 1) lt 0.5
      let const.coarse_wrong = coarse_wrong + 1
    else
      if (decided gt 1) ne expected
        let const.coarse_wrong = coarse_wrong + 1
      end
    end
    let const.k = k + 1
  end
  let const.position = position + 1
end

let const.position = 1
foreach out f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
  let const.k = 0
  while k lt periods
    let const.index = floor((190n + 200n*k)/0.05n + 0.5)
    let const.expected = residue[k] gt (position - 16)*0.03125
    let const.decided = v($out)[index]/half
    if abs(decided - 1) lt 0.5
      let const.fine_wrong = fine_wrong + 1
    else
      if (decided gt 1) ne expected
        let const.fine_wrong = fine_wrong + 1
      end
    end
    let const.k = k + 1
  end
  let const.position = position + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let coarse_error_mv = 1000*coarse_error
let fine_error_mv   = 1000*fine_error
echo "coarse_error_mv = $&coarse_error_mv"
echo "fine_error_mv = $&fine_error_mv"
echo "coarse_wrong = $&coarse_wrong"
echo "fine_wrong = $&fine_wrong"
.endc

.end
