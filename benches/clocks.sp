clocks: clock generator timing from a supply ramp
* ============================================================================
* clocks.sp   clock generator phases, strobes and power
* ============================================================================

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Switch gates of the MDAC on each phase, one comparator input, the global wire
.param cmdac = 1.5p
.param ccomp = 8f
.param cwire = 50f

Cphi1    phi1    0  {cmdac + 46*ccomp + cwire}
Cphi1b   phi1b   0  {cmdac + cwire}
Cphi1e   phi1e   0  {cmdac + 15*ccomp + cwire}
Cphi1eb  phi1eb  0  {cmdac + cwire}
Cphi2    phi2    0  {cmdac + 46*ccomp + cwire}
Cphi2b   phi2b   0  {cmdac + cwire}
Cphi2d   phi2d   0  {cmdac + cwire}
Cphi2db  phi2db  0  {cmdac + cwire}
Cphi2e   phi2e   0  {31*ccomp + cwire}
Cphi2eb  phi2eb  0  {cwire}
Cclkc    clkc    0  {15*ccomp + cwire}
Cclkf    clkf    0  {31*ccomp + cwire}

* ----------------------------------------------------------------------------
* Supply ramp and clock
* ----------------------------------------------------------------------------
* The clock starts once the supply is up. The conversion that begins at 150 ns
* is the first after power-up and is not measured.
Vddd     vddd        0  pwl(0 0 100n {vddd})
Vclk     clk_source  0  pulse(0 {vddd} 150n 0.5n 0.5n 99.5n 200n)
Rclk     clk_source  clk  50

Xclockgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf vddd 0 clockgen

.csparam half = 'vddd/2'

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. scripts/body_alters.py writes it.
.options klu
.include rbody/clocks.inc

.control
tran 10p 560n 0 20p

* ----------------------------------------------------------------------------
* Edges of the second conversion
* ----------------------------------------------------------------------------
meas tran phi1e_fall  when v(phi1e)=half  fall=1 td=300n
meas tran phi1_fall   when v(phi1)=half   fall=1 td=300n
meas tran phi2e_rise  when v(phi2e)=half  rise=1 td=300n
meas tran phi2_rise   when v(phi2)=half   rise=1 td=300n
meas tran clkc_rise   when v(clkc)=half   rise=1 td=300n
meas tran phi2d_rise  when v(phi2d)=half  rise=1 td=300n
meas tran phi2e_fall  when v(phi2e)=half  fall=1 td=400n
meas tran clkc_fall   when v(clkc)=half   fall=1 td=400n
meas tran phi2_fall   when v(phi2)=half   fall=1 td=400n
meas tran phi2d_fall  when v(phi2d)=half  fall=1 td=400n
meas tran phi1e_rise  when v(phi1e)=half  rise=1 td=400n
meas tran phi1_rise   when v(phi1)=half   rise=1 td=400n
meas tran clkf_rise   when v(clkf)=half   rise=1 td=400n
meas tran phi1_next   when v(phi1)=half   fall=1 td=500n

meas tran phi1b_rise  when v(phi1b)=half  rise=1 td=300n
meas tran phi1eb_rise when v(phi1eb)=half rise=1 td=300n
meas tran phi2b_fall  when v(phi2b)=half  fall=1 td=300n
meas tran phi2db_fall when v(phi2db)=half fall=1 td=300n
meas tran phi2b_rise  when v(phi2b)=half  rise=1 td=400n
meas tran phi2db_rise when v(phi2db)=half rise=1 td=400n
meas tran phi1b_fall  when v(phi1b)=half  fall=1 td=400n
meas tran phi1eb_fall when v(phi1eb)=half fall=1 td=400n

meas tran supply_current avg i(Vddd)  from=350n to=550n
meas tran supply_voltage avg v(vddd)  from=350n to=550n

* ----------------------------------------------------------------------------
* Rules
* ----------------------------------------------------------------------------
let ns = 1e9
let phi1e_lead_ns       = ns*(phi1_fall - phi1e_fall)
let phi2e_lead_ns       = ns*(phi2_fall - phi2e_fall)
let clkc_after_phi2_ns  = ns*(clkc_rise - phi2_rise)
let phi2d_after_clkc_ns = ns*(phi2d_rise - clkc_rise)
let clkf_after_phi1_ns  = ns*(clkf_rise - phi1_rise)
let tracking_ns         = ns*(phi1_next - phi1_rise)
let clkc_lead_ns        = ns*(phi2_fall - clkc_fall)
let phi2d_fall_skew_ns  = ns*abs(phi2d_fall - phi2_fall)

* The early phases count in the gap, since phi1e and phi2e switch the
* sampler top plates.
let gap_rise       = phi2_rise - phi1_fall
let gap_fall       = phi1_rise - phi2_fall
let gap_early_rise = phi2e_rise - phi1_fall
let gap_early_fall = phi1e_rise - phi2_fall
let gaps = vector(4)
let gaps[0] = gap_rise
let gaps[1] = gap_fall
let gaps[2] = gap_early_rise
let gaps[3] = gap_early_fall
let nonoverlap_ns = ns*vecmin(gaps)

let skews = vector(8)
let skews[0] = abs(phi1b_rise - phi1_fall)
let skews[1] = abs(phi1eb_rise - phi1e_fall)
let skews[2] = abs(phi2b_fall - phi2_rise)
let skews[3] = abs(phi2db_fall - phi2d_rise)
let skews[4] = abs(phi2b_rise - phi2_fall)
let skews[5] = abs(phi2db_rise - phi2d_fall)
let skews[6] = abs(phi1b_fall - phi1_rise)
let skews[7] = abs(phi1eb_fall - phi1e_rise)
let complement_skew_ns = ns*vecmax(skews)

let power_uw = -1e6*supply_current*supply_voltage

echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "clkc_after_phi2_ns = $&clkc_after_phi2_ns"
echo "phi2d_after_clkc_ns = $&phi2d_after_clkc_ns"
echo "clkf_after_phi1_ns = $&clkf_after_phi1_ns"
echo "tracking_ns = $&tracking_ns"
echo "phi2e_lead_ns = $&phi2e_lead_ns"
echo "clkc_lead_ns = $&clkc_lead_ns"
echo "phi2d_fall_skew_ns = $&phi2d_fall_skew_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "power_uw = $&power_uw"
.endc

.end
