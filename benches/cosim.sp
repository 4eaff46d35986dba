cosim: correction logic in d_cosim behind the clock generator
* ============================================================================
* cosim.sp   correction RTL in Icarus, strobed by the clock generator
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
Vddd     vddd        0  pwl(0 0 100n {vddd})
Vclk     clk_source  0  pulse(0 {vddd} 150n 0.5n 0.5n 99.5n 200n)
Rclk     clk_source  clk  50
Vrst     rst_n       0  pwl(0 0 190n 0 191n {vddd})

Xclockgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2d phi2db phi2e phi2eb clkc clkf vddd 0 clockgen

* ----------------------------------------------------------------------------
* Phase loads
* ----------------------------------------------------------------------------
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
* Comparator decisions
* ----------------------------------------------------------------------------
* Coarse pattern k is held around the k-th rising clock edge and fine pattern k
* around the falling edge after it. Flip-flops on clkc and clkf stand in for
* the comparator latches, so t and f change when the real strobes fire.
* The samples as (d1, d2) are (0, 0) clipped low, (7, 24) and (8, 8) both at
* code 128 across a coarse boundary, (8, 9), (15, 31) clipped high, (3, 17),
* a coarse word of six ones with a bubble and d2 = 12, (12, 2) and (9, 20).
Vtpat0  tpat0  0 pwl(0 0 250n 0 251n {vddd})
Vtpat1  tpat1  0 pwl(0 0 250n 0 251n {vddd})
Vtpat2  tpat2  0 pwl(0 0 250n 0 251n {vddd})
Vtpat3  tpat3  0 pwl(0 0 250n 0 251n {vddd} 1050n {vddd} 1051n 0 1250n 0 1251n {vddd})
Vtpat4  tpat4  0 pwl(0 0 250n 0 251n {vddd} 1050n {vddd} 1051n 0 1250n 0 1251n {vddd})
Vtpat5  tpat5  0 pwl(0 0 250n 0 251n {vddd} 1050n {vddd} 1051n 0 1450n 0 1451n {vddd})
Vtpat6  tpat6  0 pwl(0 0 250n 0 251n {vddd} 1050n {vddd} 1051n 0 1250n 0 1251n {vddd})
Vtpat7  tpat7  0 pwl(0 0 450n 0 451n {vddd} 1050n {vddd} 1051n 0 1450n 0 1451n {vddd})
Vtpat8  tpat8  0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0 1450n 0 1451n {vddd})
Vtpat9  tpat9  0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0 1450n 0 1451n {vddd} 1650n {vddd} 1651n 0)
Vtpat10 tpat10 0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0 1450n 0 1451n {vddd} 1650n {vddd} 1651n 0)
Vtpat11 tpat11 0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0 1450n 0 1451n {vddd} 1650n {vddd} 1651n 0)
Vtpat12 tpat12 0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0)
Vtpat13 tpat13 0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0)
Vtpat14 tpat14 0 pwl(0 0 850n 0 851n {vddd} 1050n {vddd} 1051n 0)
Vfpat0  fpat0  0 pwl(0 0 350n 0 351n {vddd})
Vfpat1  fpat1  0 pwl(0 0 350n 0 351n {vddd})
Vfpat2  fpat2  0 pwl(0 0 350n 0 351n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat3  fpat3  0 pwl(0 0 350n 0 351n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat4  fpat4  0 pwl(0 0 350n 0 351n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat5  fpat5  0 pwl(0 0 350n 0 351n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat6  fpat6  0 pwl(0 0 350n 0 351n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat7  fpat7  0 pwl(0 0 350n 0 351n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat8  fpat8  0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 750n 0 751n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat9  fpat9  0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat10 fpat10 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat11 fpat11 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1550n {vddd} 1551n 0 1750n 0 1751n {vddd})
Vfpat12 fpat12 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1350n {vddd} 1351n 0 1750n 0 1751n {vddd})
Vfpat13 fpat13 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1350n {vddd} 1351n 0 1750n 0 1751n {vddd})
Vfpat14 fpat14 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1350n {vddd} 1351n 0 1750n 0 1751n {vddd})
Vfpat15 fpat15 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1350n {vddd} 1351n 0 1750n 0 1751n {vddd})
Vfpat16 fpat16 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1350n {vddd} 1351n 0 1750n 0 1751n {vddd})
Vfpat17 fpat17 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0 1750n 0 1751n {vddd})
Vfpat18 fpat18 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0 1750n 0 1751n {vddd})
Vfpat19 fpat19 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0 1750n 0 1751n {vddd})
Vfpat20 fpat20 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat21 fpat21 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat22 fpat22 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat23 fpat23 0 pwl(0 0 350n 0 351n {vddd} 550n {vddd} 551n 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat24 fpat24 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat25 fpat25 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat26 fpat26 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat27 fpat27 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat28 fpat28 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat29 fpat29 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)
Vfpat30 fpat30 0 pwl(0 0 950n 0 951n {vddd} 1150n {vddd} 1151n 0)

Apattern [tpat0 tpat1 tpat2 tpat3 tpat4 tpat5 tpat6 tpat7 tpat8 tpat9 tpat10 tpat11 tpat12 tpat13 tpat14 fpat0 fpat1 fpat2 fpat3 fpat4 fpat5 fpat6 fpat7 fpat8 fpat9 fpat10 fpat11 fpat12 fpat13 fpat14 fpat15 fpat16 fpat17 fpat18 fpat19 fpat20 fpat21 fpat22 fpat23 fpat24 fpat25 fpat26 fpat27 fpat28 fpat29 fpat30]
+ [d_tpat0 d_tpat1 d_tpat2 d_tpat3 d_tpat4 d_tpat5 d_tpat6 d_tpat7 d_tpat8 d_tpat9 d_tpat10 d_tpat11 d_tpat12 d_tpat13 d_tpat14 d_fpat0 d_fpat1 d_fpat2 d_fpat3 d_fpat4 d_fpat5 d_fpat6 d_fpat7 d_fpat8 d_fpat9 d_fpat10 d_fpat11 d_fpat12 d_fpat13 d_fpat14 d_fpat15 d_fpat16 d_fpat17 d_fpat18 d_fpat19 d_fpat20 d_fpat21 d_fpat22 d_fpat23 d_fpat24 d_fpat25 d_fpat26 d_fpat27 d_fpat28 d_fpat29 d_fpat30] to_logic
Astrobe  [clkc clkf] [d_clkc d_clkf] to_logic

Acap_t0   d_tpat0   d_clkc NULL NULL q_t0   NULL capture
Acap_t1   d_tpat1   d_clkc NULL NULL q_t1   NULL capture
Acap_t2   d_tpat2   d_clkc NULL NULL q_t2   NULL capture
Acap_t3   d_tpat3   d_clkc NULL NULL q_t3   NULL capture
Acap_t4   d_tpat4   d_clkc NULL NULL q_t4   NULL capture
Acap_t5   d_tpat5   d_clkc NULL NULL q_t5   NULL capture
Acap_t6   d_tpat6   d_clkc NULL NULL q_t6   NULL capture
Acap_t7   d_tpat7   d_clkc NULL NULL q_t7   NULL capture
Acap_t8   d_tpat8   d_clkc NULL NULL q_t8   NULL capture
Acap_t9   d_tpat9   d_clkc NULL NULL q_t9   NULL capture
Acap_t10  d_tpat10  d_clkc NULL NULL q_t10  NULL capture
Acap_t11  d_tpat11  d_clkc NULL NULL q_t11  NULL capture
Acap_t12  d_tpat12  d_clkc NULL NULL q_t12  NULL capture
Acap_t13  d_tpat13  d_clkc NULL NULL q_t13  NULL capture
Acap_t14  d_tpat14  d_clkc NULL NULL q_t14  NULL capture
Acap_f0   d_fpat0   d_clkf NULL NULL q_f0   NULL capture
Acap_f1   d_fpat1   d_clkf NULL NULL q_f1   NULL capture
Acap_f2   d_fpat2   d_clkf NULL NULL q_f2   NULL capture
Acap_f3   d_fpat3   d_clkf NULL NULL q_f3   NULL capture
Acap_f4   d_fpat4   d_clkf NULL NULL q_f4   NULL capture
Acap_f5   d_fpat5   d_clkf NULL NULL q_f5   NULL capture
Acap_f6   d_fpat6   d_clkf NULL NULL q_f6   NULL capture
Acap_f7   d_fpat7   d_clkf NULL NULL q_f7   NULL capture
Acap_f8   d_fpat8   d_clkf NULL NULL q_f8   NULL capture
Acap_f9   d_fpat9   d_clkf NULL NULL q_f9   NULL capture
Acap_f10  d_fpat10  d_clkf NULL NULL q_f10  NULL capture
Acap_f11  d_fpat11  d_clkf NULL NULL q_f11  NULL capture
Acap_f12  d_fpat12  d_clkf NULL NULL q_f12  NULL capture
Acap_f13  d_fpat13  d_clkf NULL NULL q_f13  NULL capture
Acap_f14  d_fpat14  d_clkf NULL NULL q_f14  NULL capture
Acap_f15  d_fpat15  d_clkf NULL NULL q_f15  NULL capture
Acap_f16  d_fpat16  d_clkf NULL NULL q_f16  NULL capture
Acap_f17  d_fpat17  d_clkf NULL NULL q_f17  NULL capture
Acap_f18  d_fpat18  d_clkf NULL NULL q_f18  NULL capture
Acap_f19  d_fpat19  d_clkf NULL NULL q_f19  NULL capture
Acap_f20  d_fpat20  d_clkf NULL NULL q_f20  NULL capture
Acap_f21  d_fpat21  d_clkf NULL NULL q_f21  NULL capture
Acap_f22  d_fpat22  d_clkf NULL NULL q_f22  NULL capture
Acap_f23  d_fpat23  d_clkf NULL NULL q_f23  NULL capture
Acap_f24  d_fpat24  d_clkf NULL NULL q_f24  NULL capture
Acap_f25  d_fpat25  d_clkf NULL NULL q_f25  NULL capture
Acap_f26  d_fpat26  d_clkf NULL NULL q_f26  NULL capture
Acap_f27  d_fpat27  d_clkf NULL NULL q_f27  NULL capture
Acap_f28  d_fpat28  d_clkf NULL NULL q_f28  NULL capture
Acap_f29  d_fpat29  d_clkf NULL NULL q_f29  NULL capture
Acap_f30  d_fpat30  d_clkf NULL NULL q_f30  NULL capture
.model capture d_dff

Adecide  [q_t0 q_t1 q_t2 q_t3 q_t4 q_t5 q_t6 q_t7 q_t8 q_t9 q_t10 q_t11 q_t12 q_t13 q_t14 q_f0 q_f1 q_f2 q_f3 q_f4 q_f5 q_f6 q_f7 q_f8 q_f9 q_f10 q_f11 q_f12 q_f13 q_f14 q_f15 q_f16 q_f17 q_f18 q_f19 q_f20 q_f21 q_f22 q_f23 q_f24 q_f25 q_f26 q_f27 q_f28 q_f29 q_f30]
+ [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30] to_output
.model to_output dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* ----------------------------------------------------------------------------
* Correction logic
* ----------------------------------------------------------------------------
* Clock and data pass through the same bridge delay. Ports in the module's
* order, each vector most significant bit first. ngspice lowercases the
* sim_args path, so the image is linked into the run folder under a lowercase
* name before the run instead of being named by its absolute path.
Alevels  [clk rst_n t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [d_clk d_rst_n d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] to_logic
.model to_logic adc_bridge in_low='vddd/2' in_high='vddd/2' rise_delay=1n fall_delay=1n
Alogic   [d_clk d_rst_n d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] correction_rtl
.model correction_rtl d_cosim simulation="ivlng" sim_args=["correction.vvp"]
Acode    [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [code7 code6 code5 code4 code3 code2 code1 code0] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n

* ----------------------------------------------------------------------------
* Solver and body resistances
* ----------------------------------------------------------------------------
* The include sets rbodymod = 0 on every MOSFET before the analysis, which
* removes three body nodes a device. scripts/body_alters.py writes it.
.options klu
.include rbody/cosim.inc

.control
shell ln -sf $ROOT/build/cosim/correction.vvp correction.vvp
tran 0.1n 2150n 0 0.2n

* ----------------------------------------------------------------------------
* Codes and unknown bits
* ----------------------------------------------------------------------------
let word = 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
let undecided = 0*word
let bit = 0
while bit < 8
  let level = v(code$&bit)
  let undecided = undecided + (level gt 0.1)*(level lt 0.9)
  let bit = bit + 1
end

* Sample k is registered at the rising edge 200 ns after its own and read
* 150 ns later, well after the bridge and flip-flop delays.
let expected = vector(9)
let expected[0] = 0
let expected[1] = 128
let expected[2] = 128
let expected[3] = 129
let expected[4] = 255
let expected[5] = 57
let expected[6] = 100
let expected[7] = 186
let expected[8] = 156

let errors = 0
let unknown = 0
let code = -1
meas tran code find word at=185e-9
meas tran unknown_bits find undecided at=185e-9
echo "code_reset = $&code"
let errors = errors + (code ne 0)
let unknown = unknown + unknown_bits

let k = 0
while k < 9
  let read_at = 500e-9 + 200e-9*k
  let code = -1
  let unknown_bits = 8
  meas tran code find word at=$&read_at
  meas tran unknown_bits find undecided at=$&read_at
  let code = floor(code + 0.5)
  echo "code_$&k = $&code"
  let errors = errors + (code ne expected[k])
  let unknown = unknown + unknown_bits
  let k = k + 1
end

echo "cosim_errors = $&errors"
echo "unknown_bits = $&unknown"
.endc

.end
