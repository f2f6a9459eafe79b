* ------------------------------------------------------------------------------
* trim_mc.sp: every code of one 7-bit and one 5-bit trim DAC
* ------------------------------------------------------------------------------
.include $ROOT/cells/bcd_bias.spice
.include $ROOT/cells/bcd_trim.spice
* One mismatch draw a run. Both DACs hang on the real bias (IREF 31.25 uA);
* their S nodes are held where an MSB cell's switch source sits in
* calibration. With S held, each bit's branch draws its own current whatever
* the other bits do, so every code is code 0 plus the steps of its bits: a
* .dc over eleven states (index below) gives all 128 and all 32 codes. The
* codes of the major carries and full scale are also solved directly; the
* carries and steps come from those, and the run prints no figure when the
* built codes miss them by more than FITMAX.
*   index    0  1  2  3  4  5   6   7   8   9  10
*   7-bit    0  1  2  4  8  16  32  64  63 127  rounding unit alone
*   5-bit    0  1  2  4  8  16  15  31  rounding unit alone  0  0
* Every .dc state falls back to gmin stepping here, and under HSPICE
* compatibility its opening Newton attempt never converges: noopiter goes
* straight to gmin stepping. 162 states without it took 25,800 Newton
* iterations; these eleven take about 1,000.
VDD vdd 0 {vdd}
IREF vdd iref 31.25u
XB iref iref vbn vbc vdd 0 bcd_bias
VS7 vdd s7 0.95
VS5 vdd s5 0.95
X7 s7 b0 b1 b2 b3 b4 b5 b6 r7 vbn vbc vdd 0 bcd_trim7
X5 s5 c0 c1 c2 c3 c4 r5 vbn vbc vdd 0 bcd_trim5
VIDX idx 0 0
* 7-bit bit k high in the states that hold it
B0 b0 0 V = ((abs(v(idx) - 1) < 0.5) + (abs(v(idx) - 8) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
B1 b1 0 V = ((abs(v(idx) - 2) < 0.5) + (abs(v(idx) - 8) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
B2 b2 0 V = ((abs(v(idx) - 3) < 0.5) + (abs(v(idx) - 8) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
B3 b3 0 V = ((abs(v(idx) - 4) < 0.5) + (abs(v(idx) - 8) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
B4 b4 0 V = ((abs(v(idx) - 5) < 0.5) + (abs(v(idx) - 8) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
B5 b5 0 V = ((abs(v(idx) - 6) < 0.5) + (abs(v(idx) - 8) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
B6 b6 0 V = ((abs(v(idx) - 7) < 0.5) + (abs(v(idx) - 9) < 0.5)) * {vdd}
BR7 r7 0 V = (abs(v(idx) - 10) < 0.5) * {vdd}
* 5-bit bit k
B10 c0 0 V = ((abs(v(idx) - 1) < 0.5) + (abs(v(idx) - 6) < 0.5) + (abs(v(idx) - 7) < 0.5)) * {vdd}
B11 c1 0 V = ((abs(v(idx) - 2) < 0.5) + (abs(v(idx) - 6) < 0.5) + (abs(v(idx) - 7) < 0.5)) * {vdd}
B12 c2 0 V = ((abs(v(idx) - 3) < 0.5) + (abs(v(idx) - 6) < 0.5) + (abs(v(idx) - 7) < 0.5)) * {vdd}
B13 c3 0 V = ((abs(v(idx) - 4) < 0.5) + (abs(v(idx) - 6) < 0.5) + (abs(v(idx) - 7) < 0.5)) * {vdd}
B14 c4 0 V = ((abs(v(idx) - 5) < 0.5) + (abs(v(idx) - 7) < 0.5)) * {vdd}
BR5 r5 0 V = (abs(v(idx) - 8) < 0.5) * {vdd}
.save v(idx) i(VS7) i(VS5)
.option noopiter
.control
set num_threads=1
dc VIDX 0 10 1
rusage totiter traniter tranpoints
let lsb = 31.25u / 16
* current each DAC draws from its S node, in LSB
let i7 = i(VS7) / lsb
let i5 = i(VS5) / lsb
* bits of every code
let k7 = vector(128)
let k5 = vector(32)
* 7-bit: every code built from code 0 and the bits' steps
let c7 = i7[0] + 0 * k7
let b = 0
while b < 7
  let c7 = c7 + (floor(k7 / 2^b) - 2 * floor(k7 / 2^(b + 1))) * (i7[b + 1] - i7[0])
  let b = b + 1
end
let fit7 = abs(c7[63] - i7[8])
let f = abs(c7[127] - i7[9])
let fit7 = fit7 + (f - fit7) * (f gt fit7)
* steps against the mean step; mean step and major carry from the solved codes
let st7 = c7[1,127] - c7[0,126]
let m7 = (i7[9] - i7[0]) / 127
let d7 = st7 / m7 - 1
let car7 = (i7[7] - i7[8]) - m7
let rnd7 = i7[10] - i7[0]
* 5-bit, the same way
let c5 = i5[0] + 0 * k5
let b = 0
while b < 5
  let c5 = c5 + (floor(k5 / 2^b) - 2 * floor(k5 / 2^(b + 1))) * (i5[b + 1] - i5[0])
  let b = b + 1
end
let fit5 = abs(c5[15] - i5[6])
let f = abs(c5[31] - i5[7])
let fit5 = fit5 + (f - fit5) * (f gt fit5)
let st5 = c5[1,31] - c5[0,30]
let m5 = (i5[7] - i5[0]) / 31
let d5 = st5 / m5 - 1
let car5 = (i5[5] - i5[6]) - m5
let rnd5 = i5[8] - i5[0]
let dnl7 = vecmax(abs(d7))
let dnl5 = vecmax(abs(d5))
let step7 = m7
let step5 = m5
* residue bound after rounding: the largest step less the rounding unit
let res7 = vecmax(st7) - rnd7
let res7 = res7 + (rnd7 - res7) * (rnd7 gt res7)
let res5 = vecmax(st5) - rnd5
let res5 = res5 + (rnd5 - res5) * (rnd5 gt res5)
let car7a = abs(car7)
let car5a = abs(car5)
echo "trim_mc: built codes off the solved ones by $&fit7 and $&fit5 LSB"
* FITMAX 1e-5 LSB: a five-hundredth of the leak rows' limit
if fit7 gt 1e-5 or fit5 gt 1e-5
  echo "trim_mc: built codes miss the solved ones; no figure"
  quit 1
end
echo "carry7_lsb = $&car7"
echo "carry7_abs_lsb = $&car7a"
echo "carry5_abs_lsb = $&car5a"
echo "carry5_lsb = $&car5"
echo "dnl7_max = $&dnl7"
echo "dnl5_max = $&dnl5"
echo "step7_lsb = $&step7"
echo "step5_lsb = $&step5"
echo "rnd7_lsb = $&rnd7"
echo "rnd5_lsb = $&rnd5"
echo "residue7_lsb = $&res7"
echo "residue5_lsb = $&res5"
.endc
.end
