tracking: switch resistance, tracking transient and aperture of the MDAC and coarse samplers
* ============================================================================
* tracking.sp   input switches, tracking and aperture skew
* ============================================================================

.include ../spice/mdac.spice

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
* The operating-point sweep below sees the dc value of 1; the transient
* starts from zero and ramps the supplies over 1 us.
Vramp    ramp     0  dc 1 pwl(0 0 1u 1)
Bdda     vdda     0  v={vdd}*v(ramp)
Bddd     vddd     0  v={vddd}*v(ramp)
Vssa     vssa     0  0
Vssd     vssd     0  0
Brp      vrefps   0  v=1.05*v(ramp)
Brn      vrefns   0  v=0.55*v(ramp)
Bcm      vcms     0  v=0.80*v(ramp)
Rrp      vrefps   vrefp  10
Rrn      vrefns   vrefn  10
Rcm      vcms     vcm    10
Bbias    vdda     ibias  i=10u*v(ramp)

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* clk rises at 1700 ns + k x 200 ns for conversion k, after the start-up
* bench's settled phase. Each level is set 150 ns
* before its conversion's clk edge, while the switches are open.
*   k       level (V)         purpose
*   0, 1    0                 start, then the zero calibration point
*   2, 3    +0.5, 0           tracking from plates at the full-scale DAC levels
*   4, 5    -0.5, 0           the same with the opposite plates
*   6 to 9  -0.4456 to +0.4456  static calibration of both paths
*   10..25  sine              -1 dBFS at 7/16 of 5 MHz, 16 coherent samples
* Every level is delayed by 1600 ns. The sine starts at 3600 ns, when the DC
* part returns to zero.
Vlevp    lvpu   0  pwl(0 0.8 350n 0.8 351n 1.05 550n 1.05 551n 0.8 750n 0.8 751n 0.55 950n 0.55 951n 0.8
+                      1150n 0.8 1151n 0.5772 1350n 0.5772 1351n 0.6886 1550n 0.6886 1551n 0.9114
+                      1750n 0.9114 1751n 1.0228 1999n 1.0228 2000n 0.8) td=1600n
Vlevn    lvnu   0  pwl(0 0.8 350n 0.8 351n 0.55 550n 0.55 551n 0.8 750n 0.8 751n 1.05 950n 1.05 951n 0.8
+                      1150n 0.8 1151n 1.0228 1350n 1.0228 1351n 0.9114 1550n 0.9114 1551n 0.6886
+                      1750n 0.6886 1751n 0.5772 1999n 0.5772 2000n 0.8) td=1600n
Blevp    lvp    0  v=v(lvpu)*v(ramp)
Blevn    lvn    0  v=v(lvnu)*v(ramp)
Vsinp    vinps  lvp   sin(0  0.2228 2.1875meg 3600n)
Vsinn    vinns  lvn   sin(0 -0.2228 2.1875meg 3600n)
Vswp     vinps2 vinps 0
Vswn     vinns2 vinns 0
Rvinp    vinps2 vinp  50
Rvinn    vinns2 vinn  50

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------
Vclk     clku   0  pulse(0 1 99.75n 0.5n 0.5n 99.5n 200n)
Bclk     clks   0  v=v(vddd)*v(clku)
Rclk     clks   clk  50
Xclock   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf vddd vssd clockgen

* The other 14 coarse and 31 fine comparators on each phase line at 8 fF
* each, with the wires of both flashes and of adc_core
Cophi1   phi1   vssd 620f
Cophi1e  phi1e  vssd 217f
Cophi2   phi2   vssd 620f
Cophi2e  phi2e  vssd 423f
Coclkc   clkc   vssd 207f
Coclkf   clkf   vssd 433f

* ----------------------------------------------------------------------------
* Coarse sampler path
* ----------------------------------------------------------------------------
* Comparator 8 of the coarse flash, on tap 16 at both plates, with one
* fifteenth of the flash's complement drivers and wires. The other 14
* samplers load each input line with about 50 fF apiece.
Xladder  vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+        tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+        vssa ladder

xtrackn  trackb   phi1   vssd vssd sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
xtrackp  trackb   phi1   vddd vddd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 ad=0.39 as=0.39 pd=3.26 ps=3.26
xsamplen sampleb  phi1e  vssd vssd sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46
xsamplep sampleb  phi1e  vddd vddd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.26 as=0.26 pd=2.34 ps=2.34
xcompn   compareb phi2   vssd vssd sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
xcompp   compareb phi2   vddd vddd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 ad=0.39 as=0.39 pd=3.26 ps=3.26
Cwtrackb trackb   vssd 5f
Cwsampb  sampleb  vssd 5f
Cwcompb  compareb vssd 5f

Xcomp    vinp vinn tap16 tap16 vcm phi1 trackb phi1e sampleb phi2 compareb clkc dec decb vdda vssa vddd vssd comparator
Cdec     dec    vssd 10f
Cdecb    decb   vssd 10f
Covinp   vinp   vssa 775f
Covinn   vinn   vssa 775f

* ----------------------------------------------------------------------------
* MDAC
* ----------------------------------------------------------------------------
* The thermometer code of each conversion is the one that the coarse flash
* gives for the source at the sampling instant, and it changes 3 ns after
* clk rises, before phi2d.
Vcode0  ucode0  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1503n 0 1503.5n 1 3703n 1
+                        3703.5n 0 3903n 0 3903.5n 1) td=1600n
Vcode1  ucode1  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1503n 0 1503.5n 1 3703n 1
+                        3703.5n 0 3903n 0 3903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode2  ucode2  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1503n 0 1503.5n 1 2303n 1
+                        2303.5n 0 2503n 0 2503.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1 3703n 1 3703.5n 0
+                        3903n 0 3903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode3  ucode3  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1503n 0 1503.5n 1 2303n 1
+                        2303.5n 0 2503n 0 2503.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1 3703n 1 3703.5n 0
+                        3903n 0 3903.5n 1 4103n 1 4103.5n 0 4303n 0 4303.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode4  ucode4  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1703n 0 1703.5n 1 2303n 1
+                        2303.5n 0 2503n 0 2503.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1 3703n 1 3703.5n 0
+                        3903n 0 3903.5n 1 4103n 1 4103.5n 0 4303n 0 4303.5n 1 4703n 1 4703.5n 0 4903n 0
+                        4903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode5  ucode5  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1703n 0 1703.5n 1 2303n 1
+                        2303.5n 0 2503n 0 2503.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1 3703n 1 3703.5n 0
+                        3903n 0 3903.5n 1 4103n 1 4103.5n 0 4303n 0 4303.5n 1 4703n 1 4703.5n 0 4903n 0
+                        4903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode6  ucode6  0  pwl(0 1 903n 1 903.5n 0 1103n 0 1103.5n 1 1303n 1 1303.5n 0 1703n 0 1703.5n 1 2303n 1
+                        2303.5n 0 2503n 0 2503.5n 1 2703n 1 2703.5n 0 3103n 0 3103.5n 1 3303n 1 3303.5n 0
+                        3503n 0 3503.5n 1 3703n 1 3703.5n 0 3903n 0 3903.5n 1 4103n 1 4103.5n 0 4303n 0
+                        4303.5n 1 4703n 1 4703.5n 0 4903n 0 4903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode7  ucode7  0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1703n 0 1703.5n 1 2303n 1 2303.5n 0 2503n 0
+                        2503.5n 1 2703n 1 2703.5n 0 3103n 0 3103.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1
+                        3703n 1 3703.5n 0 3903n 0 3903.5n 1 4103n 1 4103.5n 0 4303n 0 4303.5n 1 4703n 1
+                        4703.5n 0 4903n 0 4903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode8  ucode8  0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1703n 0 1703.5n 1 2303n 1 2303.5n 0 2503n 0
+                        2503.5n 1 2703n 1 2703.5n 0 3103n 0 3103.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1
+                        3703n 1 3703.5n 0 3903n 0 3903.5n 1 4103n 1 4103.5n 0 4303n 0 4303.5n 1 4703n 1
+                        4703.5n 0 4903n 0 4903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode9  ucode9  0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1703n 0 1703.5n 1 2303n 1 2303.5n 0 2503n 0
+                        2503.5n 1 2703n 1 2703.5n 0 3103n 0 3103.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1
+                        3703n 1 3703.5n 0 3903n 0 3903.5n 1 4103n 1 4103.5n 0 4903n 0 4903.5n 1 5103n 1
+                        5103.5n 0) td=1600n
Vcode10 ucode10 0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1703n 0 1703.5n 1 2303n 1 2303.5n 0 2503n 0
+                        2503.5n 1 2703n 1 2703.5n 0 3103n 0 3103.5n 1 3303n 1 3303.5n 0 3503n 0 3503.5n 1
+                        3703n 1 3703.5n 0 3903n 0 3903.5n 1 4103n 1 4103.5n 0 4903n 0 4903.5n 1 5103n 1
+                        5103.5n 0) td=1600n
Vcode11 ucode11 0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1903n 0 1903.5n 1 2303n 1 2303.5n 0 2503n 0
+                        2503.5n 1 2703n 1 2703.5n 0 3503n 0 3503.5n 1 3703n 1 3703.5n 0 3903n 0 3903.5n 1
+                        4103n 1 4103.5n 0 4903n 0 4903.5n 1 5103n 1 5103.5n 0) td=1600n
Vcode12 ucode12 0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1903n 0 1903.5n 1 2303n 1 2303.5n 0 3503n 0
+                        3503.5n 1 3703n 1 3703.5n 0 3903n 0 3903.5n 1 4103n 1 4103.5n 0 4903n 0 4903.5n 1
+                        5103n 1 5103.5n 0) td=1600n
Vcode13 ucode13 0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1903n 0 1903.5n 1 2303n 1 2303.5n 0 3503n 0
+                        3503.5n 1 3703n 1 3703.5n 0) td=1600n
Vcode14 ucode14 0  pwl(0 0 503n 0 503.5n 1 703n 1 703.5n 0 1903n 0 1903.5n 1 2303n 1 2303.5n 0) td=1600n
Bcode0  scode0  0  v=v(vddd)*v(ucode0)
Bcode1  scode1  0  v=v(vddd)*v(ucode1)
Bcode2  scode2  0  v=v(vddd)*v(ucode2)
Bcode3  scode3  0  v=v(vddd)*v(ucode3)
Bcode4  scode4  0  v=v(vddd)*v(ucode4)
Bcode5  scode5  0  v=v(vddd)*v(ucode5)
Bcode6  scode6  0  v=v(vddd)*v(ucode6)
Bcode7  scode7  0  v=v(vddd)*v(ucode7)
Bcode8  scode8  0  v=v(vddd)*v(ucode8)
Bcode9  scode9  0  v=v(vddd)*v(ucode9)
Bcode10 scode10 0  v=v(vddd)*v(ucode10)
Bcode11 scode11 0  v=v(vddd)*v(ucode11)
Bcode12 scode12 0  v=v(vddd)*v(ucode12)
Bcode13 scode13 0  v=v(vddd)*v(ucode13)
Bcode14 scode14 0  v=v(vddd)*v(ucode14)
Rcode0  scode0  t0   50
Rcode1  scode1  t1   50
Rcode2  scode2  t2   50
Rcode3  scode3  t3   50
Rcode4  scode4  t4   50
Rcode5  scode5  t5   50
Rcode6  scode6  t6   50
Rcode7  scode7  t7   50
Rcode8  scode8  t8   50
Rcode9  scode9  t9   50
Rcode10 scode10 t10  50
Rcode11 scode11 t11  50
Rcode12 scode12 t12  50
Rcode13 scode13 t13  50
Rcode14 scode14 t14  50

Xmdac    vinp vinn vrefp vrefn vcm vcm ibias
+        t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+        phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db outp outn vdda vssa vddd vssd mdac

* The fine flash is left out to keep the run short. Its tracking load of
* 2.5 pF a line and the adc_core wire stand in for it, because this bench
* reads only the settled residue.
Cfresp   outp   vssa 2.5p
Cfresn   outn   vssa 2.5p
Cwresp   outp   vssa 20f
Cwresn   outn   vssa 20f

* The CMFB node holds only charge. The transient reaches it from the supply
* ramp, as in the converter.

.csparam half = 'vddd/2'

.control
option noinit reltol=1e-4
setplot const
let levels    = 13
let swept     = vector(levels)*0.05 + 0.5
let rin_comp  = vector(levels)*0
let rtop_comp = 0
let vcmi      = 0
let index     = 0

* ----------------------------------------------------------------------------
* Switch resistance at the operating point, clk low, tracking
* ----------------------------------------------------------------------------
* Each gate's resistance is 1/(gds_n + gds_p) with both plates at the level.
* The top-plate switch sits at the comparator bias (vcm), so it has one
* value. Only the schematic comparator is probed: the drawn array's devices
* are renumbered by extraction, so the MDAC path is judged by its nets.
while index < levels
  let step = swept[index] - 0.8
  alter vswp dc = $&step
  alter vswn dc = $&step
  op
  let gn = @m.xcomp.xtrkpn.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gp = @m.xcomp.xtrkpp.msky130_fd_pr__pfet_01v8_lvt[gds]
  let const.rin_comp[index] = 1/(gn + gp)
  if index = 6
    let gn = @m.xcomp.xtoppn.msky130_fd_pr__nfet_01v8_lvt[gds]
    let gp = @m.xcomp.xtoppp.msky130_fd_pr__pfet_01v8_lvt[gds]
    let const.rtop_comp = 1/(gn + gp)
    let const.vcmi = v(xmdac.vcmi)
  end
  let const.index = const.index + 1
end
setplot const
alter vswp dc = 0
alter vswn dc = 0

let comparator_track_switch_kohm = vecmax(rin_comp)/1000
let comparator_top_switch_kohm = rtop_comp/1000
let index = 0
while index < levels
  let level = swept[index]
  let rc = rin_comp[index]/1000
  echo "switches at $&level V: comparator track $&rc kohm"
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
save v(vinps2) v(vinns2) v(phi1e) v(clkc) v(outp) v(outn) v(vrefp) v(vrefn)
+    v(xcomp.topp) v(xcomp.topn)
+    v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(clk)
tran 0.1n 6800n 0 1n

let conversions = 26
let source  = v(vinps2) - v(vinns2)
let slope   = deriv(source)
let residue = v(outp) - v(outn)
let held    = v(xcomp.topn) - v(xcomp.topp)
let vref    = v(vrefp) - v(vrefn)
let ones    = 0*time
foreach bit t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
  let ones = ones + (v($bit) gt half)
end

* ----------------------------------------------------------------------------
* Readout of every conversion
* ----------------------------------------------------------------------------
* The source is read where phi1e crosses half the supply. The coarse plates
* are read 0.2 ns before clkc rises, with the bottom plates on the taps, and
* the residue 0.5 ns before clk falls. Both are held charge, so they depend
* only on the instant at which each path opened its switches.
let instant  = vector(conversions)*0
let input    = vector(conversions)*0
let rate     = vector(conversions)*0
let coarse   = vector(conversions)*0
let mdac     = vector(conversions)*0
let failures = 0
let k = 0
while k < conversions
  let edge = 1700n + 200n*k
  let from = edge - 1n
  let tphi = -1
  let tclkc = -1
  meas tran tphi  when v(phi1e)=$&half fall=1 td=$&from
  meas tran tclkc when v(clkc)=$&half rise=1 td=$&from
  if (tphi lt edge) or (tphi gt edge + 5n)
    let failures = failures + 1
  end
  if (tclkc lt edge + 2n) or (tclkc gt edge + 20n)
    let failures = failures + 1
  end
  let tread = tclkc - 0.2n
  let tres  = edge + 99.5n
  meas tran vsource find source  at=$&tphi
  meas tran vslope  find slope   at=$&tphi
  meas tran vheld   find held    at=$&tread
  meas tran vres    find residue at=$&tres
  meas tran vones   find ones    at=$&tres
  meas tran vvref   find vref    at=$&tres
  let instant[k] = tphi
  let input[k]   = vsource
  let rate[k]    = vslope
  let coarse[k]  = vheld
  let mdac[k]    = vres/8 + (vones - 7.5)*vvref/8
  let shown_input  = 1000*vsource
  let shown_coarse = 1000*vheld
  let shown_mdac   = 1000*mdac[k]
  echo "conversion $&k: source $&shown_input mV, coarse plates $&shown_coarse mV, MDAC $&shown_mdac mV, ones $&vones"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Static calibration
* ----------------------------------------------------------------------------
* Conversions 6 to 9 and 1 give each path's held value for five DC inputs.
* A polynomial through the five points maps a held value back to an input,
* so the gains, offsets and static bends of both readouts drop out.
let points = vector(5)
let points[0] = 6
let points[1] = 7
let points[2] = 1
let points[3] = 8
let points[4] = 9
let mapped_coarse = vector(conversions)*0
let mapped_mdac   = vector(conversions)*0
let k = 0
while k < conversions
  let sum_coarse = 0
  let sum_mdac   = 0
  let i = 0
  while i < 5
    let wc = 1
    let wm = 1
    let j = 0
    while j < 5
      if j ne i
        let a = points[i]
        let b = points[j]
        let wc = wc*(coarse[k] - coarse[b])/(coarse[a] - coarse[b])
        let wm = wm*(mdac[k] - mdac[b])/(mdac[a] - mdac[b])
      end
      let j = j + 1
    end
    let a = points[i]
    let sum_coarse = sum_coarse + wc*input[a]
    let sum_mdac   = sum_mdac + wm*input[a]
    let i = i + 1
  end
  let mapped_coarse[k] = sum_coarse
  let mapped_mdac[k]   = sum_mdac
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Tracking from the full-scale plates
* ----------------------------------------------------------------------------
let recovery_mdac   = vector(2)
let recovery_coarse = vector(2)
let recovery_mdac[0]   = abs(mapped_mdac[3] - input[3] - mapped_mdac[1] + input[1])
let recovery_mdac[1]   = abs(mapped_mdac[5] - input[5] - mapped_mdac[1] + input[1])
let recovery_coarse[0] = abs(mapped_coarse[3] - input[3] - mapped_coarse[1] + input[1])
let recovery_coarse[1] = abs(mapped_coarse[5] - input[5] - mapped_coarse[1] + input[1])
let mdac_recovery_mv   = 1000*vecmax(recovery_mdac)
let coarse_recovery_mv = 1000*vecmax(recovery_coarse)

* ----------------------------------------------------------------------------
* Sine: delay of each path, tracking error and skew
* ----------------------------------------------------------------------------
* Each path's error against the source at the phi1e crossing is fitted with
* a fixed delay times the slope. What the delay leaves is tracking error,
* and the difference between the two paths is what the coarse budget sees.
let samples = 16
let first   = 10
let error_mdac   = vector(samples)
let error_coarse = vector(samples)
let skew         = vector(samples)
let slopes       = vector(samples)
let values_mdac  = vector(samples)
let values_coarse = vector(samples)
let k = 0
while k < samples
  let m = first + k
  let error_mdac[k]    = mapped_mdac[m] - input[m]
  let error_coarse[k]  = mapped_coarse[m] - input[m]
  let skew[k]          = mapped_mdac[m] - mapped_coarse[m]
  let slopes[k]        = rate[m]
  let values_mdac[k]   = mapped_mdac[m]
  let values_coarse[k] = mapped_coarse[m]
  let k = k + 1
end
let delay_mdac   = mean(error_mdac*slopes)/mean(slopes*slopes)
let delay_coarse = mean(error_coarse*slopes)/mean(slopes*slopes)
let mdac_delay_ns      = 1e9*delay_mdac
let coarse_delay_ns    = 1e9*delay_coarse
let path_skew_ns       = 1e9*(delay_mdac - delay_coarse)
let mdac_tracking_mv   = 1000*vecmax(abs(error_mdac - delay_mdac*slopes))
let coarse_tracking_mv = 1000*vecmax(abs(error_coarse - delay_coarse*slopes))
let aperture_skew_mv   = 1000*vecmax(abs(skew))

* ----------------------------------------------------------------------------
* Third harmonic of the held samples
* ----------------------------------------------------------------------------
* With 7 cycles in 16 samples the fundamental falls in bin 7 and the third
* harmonic, 21 cycles, in bin 5.
let phase = 2*pi*vector(samples)/samples
let c7 = mean(values_mdac*cos(7*phase))
let s7 = mean(values_mdac*sin(7*phase))
let c5 = mean(values_mdac*cos(5*phase))
let s5 = mean(values_mdac*sin(5*phase))
let mdac_hd3_dbc = 10*log10((c5*c5 + s5*s5)/(c7*c7 + s7*s7))
let c7 = mean(values_coarse*cos(7*phase))
let s7 = mean(values_coarse*sin(7*phase))
let c5 = mean(values_coarse*cos(5*phase))
let s5 = mean(values_coarse*sin(5*phase))
let coarse_hd3_dbc = 10*log10((c5*c5 + s5*s5)/(c7*c7 + s7*s7))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let k = 0
while k < samples
  let m = first + k
  let vs = 1000*input[m]
  let em = 1000*error_mdac[k]
  let ec = 1000*error_coarse[k]
  echo "sine sample $&k: source $&vs mV, MDAC error $&em mV, coarse error $&ec mV"
  let k = k + 1
end
echo "comparator_track_switch_kohm = $&comparator_track_switch_kohm"
echo "comparator_top_switch_kohm = $&comparator_top_switch_kohm"
let vcmi_v = const.vcmi
echo "vcmi_v = $&vcmi_v"
if failures = 0
  echo "mdac_recovery_mv = $&mdac_recovery_mv"
  echo "coarse_recovery_mv = $&coarse_recovery_mv"
  echo "mdac_delay_ns = $&mdac_delay_ns"
  echo "coarse_delay_ns = $&coarse_delay_ns"
  echo "path_skew_ns = $&path_skew_ns"
  echo "mdac_tracking_mv = $&mdac_tracking_mv"
  echo "coarse_tracking_mv = $&coarse_tracking_mv"
  echo "aperture_skew_mv = $&aperture_skew_mv"
  echo "mdac_hd3_dbc = $&mdac_hd3_dbc"
  echo "coarse_hd3_dbc = $&coarse_hd3_dbc"
else
  echo "phase edges not found in $&failures readouts"
end
.endc

.end
