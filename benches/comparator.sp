* ------------------------------------------------------------------------------
* comparator.sp: decision time, polarity, kick and quiet state
* ------------------------------------------------------------------------------
.include $ROOT/cells/bcd_comparator.spice
* Inputs as in calibration: 200 ohm to a common mode of VDD - 25 mV plus the
* 1 pF bench load per side; +-0.39 mV (0.5 LSB), sign alternating each CLKC
* cycle, changed at the rising edge as the logic does. CAL = 1 and STB = 1
* for six decisions (falling edges at 50 .. 550 ns); then STB = 0 with CAL = 1
* for two cycles (600 .. 800 ns) with the input turned against the held Q;
* then CAL = 0 from 800 ns with CLKC running and the inputs held.
* CLKC: deciding (falling) edge 1 ns, rising edge 0.5 ns, as in calibration
* (datasheet section 10); clkc_rise is the rising edge.
VDD vdd 0 {vdd}
VDIF dif 0 PWL(0 0.39m 100n 0.39m 100.2n -0.39m 200n -0.39m 200.2n 0.39m
+ 300n 0.39m 300.2n -0.39m 400n -0.39m 400.2n 0.39m 500n 0.39m 500.2n -0.39m
+ 600n -0.39m 600.2n 0.39m)
BSP sp 0 V = {vdd - 0.025} + 0.5*v(dif)
BSN sn 0 V = {vdd - 0.025} - 0.5*v(dif)
RP sp inp 200
RN sn inn 200
CP inp 0 1p
CN inn 0 1p
.param clkc_rise=0.5n
VCLKC clkc 0 PULSE({vdd} 0 50n 1n {clkc_rise} {50n - 1n} 100n)
* CAL and STB change 1 ns after a rising CLKC edge, as the logic's flops do
VCAL cal 0 PWL(0 {vdd} 801n {vdd} 801.2n 0)
VSTB stb 0 PWL(0 {vdd} 601n {vdd} 601.2n 0)
X1 inp inn clkc cal stb q vdd1 0 bcd_comparator
CQ q 0 5f
* Input capacitance (.ac at 10 MHz, inputs at VDD - 25 mV, CLKC high): X2 in
* calibration with INN held (single-ended), X3 in calibration driven
* differentially (+-0.5), X4 with CAL = 0 (normal use) and INN held. While
* the StrongARM evaluates, only the static preamp faces the inputs.
VA2 a2p 0 DC {vdd - 0.025} AC 1
VB2 a2n 0 DC {vdd - 0.025}
X2 a2p a2n vdd vdd vdd q2 vdd 0 bcd_comparator
VA3 a3p 0 DC {vdd - 0.025} AC 0.5
VB3 a3n 0 DC {vdd - 0.025} AC -0.5
X3 a3p a3n vdd vdd vdd q3 vdd 0 bcd_comparator
VA4 a4p 0 DC {vdd - 0.025} AC 1
VB4 a4n 0 DC {vdd - 0.025}
X4 a4p a4n vdd 0 0 q4 vdd 0 bcd_comparator
VDD1 vdd1 0 {vdd}
.save i(va2) i(va3) i(va4) i(vdd1) v(x1.pp) v(x1.pn) v(vdd) v(clkc) v(q) v(inp) v(inn) v(sp) v(sn) v(x1.op) v(x1.on) v(x1.dp) v(x1.dn) v(x1.cki) v(x1.src) v(x1.q1) v(x1.qn) v(x1.xp) v(x1.xn)
.control
set num_threads=1
ac lin 1 10e6 10e6
let cin_cal1_ff = -1e15*imag(i(va2))/(2*pi*10e6)
let cin_diff_ff = -1e15*imag(i(va3))/(2*pi*10e6*0.5)
let cin_cal0_ff = -1e15*imag(i(va4))/(2*pi*10e6)
echo "cin_cal1_ff = $&cin_cal1_ff"
echo "cin_diff_ff = $&cin_diff_ff"
echo "cin_cal0_ff = $&cin_cal0_ff"
* steps of 50 ps at most: the truncation error shortens them through each
* regeneration; against 10 ps steps (120,176 points) the decision time moved
* by 0.01 ns at tt, ss_hot and ff_cold with 24,190 points (doc/failures.md)
tran 10p 1200n 0 50p
rusage totiter tranpoints
* evaluate on a uniform 10 ps grid: index = t / 10 ps
linearize
let dt = 10e-12
let vh = v(vdd)[0]/2
* decision k (k = 1..5): CLKC crosses vdd/2 falling at 50.5 + 100 k ns
* (source: 1 ns falling edge); Q toggles at every decision (1 at even k), so the
* time Q stays on its old side of vdd/2 is the decision time
let tqw = 0
foreach k 1 2 3 4 5
  let i0 = nint((50.5e-9 + $k*100e-9)/dt)
  let w = v(q)[i0, i0 + 4000]
  if $k % 2 = 0
    let old = w lt vh
  else
    let old = w gt vh
  end
  let tqk = mean(old)*length(old)*dt
  if tqk > tqw
    let tqw = tqk
  end
end
let tq_ns = 1e9*tqw
echo "tq_ns = $&tq_ns"
* Q just before each rising edge (decisions 0..5) must be 1 at even k, 0 at odd
let qwrong = 0
foreach k 0 1 2 3 4 5
  let qk = v(q)[nint((99e-9 + $k*100e-9)/dt)]
  if $k % 2 = 0
    if qk < vh
      let qwrong = 1
    end
  else
    if qk > vh
      let qwrong = 1
    end
  end
end
echo "q_wrong = $&qwrong"
* kickback at the inputs (against the source) while CAL = 1, for information
let kp = abs(v(inp) - v(sp))
let kn = abs(v(inn) - v(sn))
let cal1_kick_uv = 1e6*max(vecmax(kp[4000,59000]), vecmax(kn[4000,59000]))
echo "cal1_kick_uv = $&cal1_kick_uv"
* its differential part, which is what a decision could see
let kdif = abs(v(inp) - v(sp) - v(inn) + v(sn))
let cal1_kick_diff_uv = 1e6*vecmax(kdif[4000,59000])
echo "cal1_kick_diff_uv = $&cal1_kick_diff_uv"
* and what is left of it when the next decision starts (1 ns before each
* falling edge, decisions 1..5)
let kres = 0
foreach k 1 2 3 4 5
  let kr = kdif[nint((49.1e-9 + $k*100e-9)/dt)]
  if kr > kres
    let kres = kr
  end
end
let kick_at_decision_uv = 1e6*kres
echo "kick_at_decision_uv = $&kick_at_decision_uv"
* supply current: CAL = 1 with the StrongARM in reset (preamp and bias,
* 145 ns), and CAL = 0 (1190 ns)
let ical_ua = -1e6*i(vdd1)[nint(145e-9/dt)]
let icaloff_ua = -1e6*i(vdd1)[nint(1190e-9/dt)]
* STB = 0 window with CAL = 1, 620 .. 800 ns: the input turned against Q at
* 600 ns and two falling CLKC edges (650, 750 ns) follow; Q, the StrongARM
* and the latch must stay put (the preamplifier stays on and follows its
* input, so PP and PN are left out)
let mv = 0
foreach nd q x1.op x1.on x1.dp x1.dn x1.cki x1.q1 x1.qn x1.xp x1.xn
  let w = v($nd)[62000, 80000]
  let mvn = vecmax(w) - vecmin(w)
  if mvn > mv
    let mv = mvn
  end
end
let stb0_move_mv = 1e3*mv
echo "stb0_move_mv = $&stb0_move_mv"
let stb0_q_moves = 0
if mv > 0.01
  let stb0_q_moves = 1
end
echo "stb0_q_moves = $&stb0_q_moves"
echo "ical_ua = $&ical_ua"
echo "icaloff_ua = $&icaloff_ua"
* CAL = 0 window, 900 ns .. 1200 ns (the preamp switching off at 801 ns has
* settled; three CLKC falling edges follow): preamp outputs, StrongARM nodes,
* latch and Q must stay put
let mv = 0
foreach nd q x1.pp x1.pn x1.op x1.on x1.dp x1.dn x1.cki x1.q1 x1.qn x1.xp x1.xn
  let w = v($nd)[90000, 119999]
  let mvn = vecmax(w) - vecmin(w)
  if mvn > mv
    let mv = mvn
  end
end
let cal0_move_mv = 1e3*mv
echo "cal0_move_mv = $&cal0_move_mv"
let cal0_q_moves = 0
if mv > 0.01
  let cal0_q_moves = 1
end
echo "cal0_q_moves = $&cal0_q_moves"
let cal0_kick_uv = 1e6*max(vecmax(kp[90000,119999]), vecmax(kn[90000,119999]))
echo "cal0_kick_uv = $&cal0_kick_uv"
* the part of it that moves within 1 ns (clock-synchronous kick; the rest is
* the slow sub-threshold recharge of the pair's source node after the last
* decision, which decays over microseconds)
let dkp = abs(kp[90100,119999] - kp[90000,119899])
let dkn = abs(kn[90100,119999] - kn[90000,119899])
let cal0_kick_step_uv = 1e6*max(vecmax(dkp), vecmax(dkn))
echo "cal0_kick_step_uv = $&cal0_kick_step_uv"
.endc
.end
