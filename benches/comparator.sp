bcd_comparator bench: decision time and polarity at 0.5 LSB, CAL = 0 quiet
.include $ROOT/cells/bcd_comparator.spice
* Inputs: OUTP/OUTN as the comparator sees them in calibration: 200 ohm to a
* source at a common mode of VDD - 25 mV, plus the 1 pF bench load of each
* output. Differential +-0.39 mV (0.5 LSB at 200 ohm), sign alternating each
* CLKC cycle (changed at the rising edge, as the logic does), so Q toggles at
* every decision and both polarities are timed. CAL = 1 for six decisions
* (falling edges at 50, 150, ... 550 ns), then CAL = 0 from 600 ns (a rising
* edge) with CLKC still running and the inputs held: the quiet window.
VDD vdd 0 {vdd}
VDIF dif 0 PWL(0 0.39m 100n 0.39m 100.2n -0.39m 200n -0.39m 200.2n 0.39m
+ 300n 0.39m 300.2n -0.39m 400n -0.39m 400.2n 0.39m 500n 0.39m 500.2n -0.39m)
BSP sp 0 V = {vdd - 0.025} + 0.5*v(dif)
BSN sn 0 V = {vdd - 0.025} - 0.5*v(dif)
RP sp inp 200
RN sn inn 200
CP inp 0 1p
CN inn 0 1p
VCLKC clkc 0 PULSE({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
VCAL cal 0 PWL(0 {vdd} 600n {vdd} 600.2n 0)
X1 inp inn clkc cal q vdd 0 bcd_comparator
CQ q 0 5f
.save v(vdd) v(clkc) v(q) v(inp) v(inn) v(sp) v(sn) v(x1.op) v(x1.on) v(x1.dp) v(x1.dn) v(x1.cki) v(x1.src) v(x1.q1) v(x1.qn) v(x1.xp) v(x1.xn)
.control
set num_threads=1
tran 10p 1000n
* evaluate on a uniform 10 ps grid: index = t / 10 ps
linearize
let dt = 10e-12
let vh = v(vdd)[0]/2
* decision k (k = 1..5): CLKC crosses vdd/2 falling at 50.1 + 100 k ns
* (source: 0.2 ns edges); Q toggles at every decision (1 at even k), so the
* time Q stays on its old side of vdd/2 is the decision time
let tqw = 0
foreach k 1 2 3 4 5
  let i0 = nint((50.1e-9 + $k*100e-9)/dt)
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
* CAL = 0 window, 620 ns .. 1000 ns (the reset that began at 600 ns has
* settled; four CLKC falling edges follow): StrongARM nodes, latch and Q must
* stay put
let mv = 0
foreach nd q x1.op x1.on x1.dp x1.dn x1.cki x1.q1 x1.qn x1.xp x1.xn
  let w = v($nd)[62000, 99999]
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
let cal0_kick_uv = 1e6*max(vecmax(kp[62000,99999]), vecmax(kn[62000,99999]))
echo "cal0_kick_uv = $&cal0_kick_uv"
* the part of it that moves within 1 ns (clock-synchronous kick; the rest is
* the slow sub-threshold recharge of the pair's source node after the last
* decision, which decays over microseconds)
let dkp = abs(kp[62100,99999] - kp[62000,99899])
let dkn = abs(kn[62100,99999] - kn[62000,99899])
let cal0_kick_step_uv = 1e6*max(vecmax(dkp), vecmax(dkn))
echo "cal0_kick_step_uv = $&cal0_kick_step_uv"
.endc
.end
