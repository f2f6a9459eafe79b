* ------------------------------------------------------------------------------
* trim_mc.sp: every code of one 7-bit and one 5-bit trim DAC
* ------------------------------------------------------------------------------
.include $ROOT/cells/bcd_bias.spice
.include $ROOT/cells/bcd_trim.spice
* One mismatch draw a run. Both DACs hang on the real bias (IREF 31.25 uA);
* their S nodes are held where an MSB cell's switch source sits in
* calibration. Codes are swept by a .dc over an index whose bit tables drive
* the bit gates; index 0..127 is the 7-bit code, 128 the rounding unit alone,
* 129..160 the 5-bit code, 161 its rounding unit alone.
VDD vdd 0 {vdd}
IREF vdd iref 31.25u
XB iref iref vbn vbc vdd 0 bcd_bias
VS7 vdd s7 0.95
VS5 vdd s5 0.95
X7 s7 b0 b1 b2 b3 b4 b5 b6 r7 vbn vbc vdd 0 bcd_trim7
X5 s5 c0 c1 c2 c3 c4 r5 vbn vbc vdd 0 bcd_trim5
VIDX idx 0 0
* bit k of the 7-bit code while idx < 128, else low
B0 b0 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 1) - 2 * floor((v(idx) + 0.5) / 2)) * {vdd}
B1 b1 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 2) - 2 * floor((v(idx) + 0.5) / 4)) * {vdd}
B2 b2 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 4) - 2 * floor((v(idx) + 0.5) / 8)) * {vdd}
B3 b3 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 8) - 2 * floor((v(idx) + 0.5) / 16)) * {vdd}
B4 b4 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 16) - 2 * floor((v(idx) + 0.5) / 32)) * {vdd}
B5 b5 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 32) - 2 * floor((v(idx) + 0.5) / 64)) * {vdd}
B6 b6 0 V = (v(idx) < 127.5) * (floor((v(idx) + 0.5) / 64) - 2 * floor((v(idx) + 0.5) / 128)) * {vdd}
BR7 r7 0 V = (v(idx) > 127.5) * (v(idx) < 128.5) * {vdd}
* 5-bit code = idx - 129 while 129 <= idx <= 160
B10 c0 0 V = (v(idx) > 128.5) * (v(idx) < 160.5) * (floor((v(idx) - 128.5) / 1) - 2 * floor((v(idx) - 128.5) / 2)) * {vdd}
B11 c1 0 V = (v(idx) > 128.5) * (v(idx) < 160.5) * (floor((v(idx) - 128.5) / 2) - 2 * floor((v(idx) - 128.5) / 4)) * {vdd}
B12 c2 0 V = (v(idx) > 128.5) * (v(idx) < 160.5) * (floor((v(idx) - 128.5) / 4) - 2 * floor((v(idx) - 128.5) / 8)) * {vdd}
B13 c3 0 V = (v(idx) > 128.5) * (v(idx) < 160.5) * (floor((v(idx) - 128.5) / 8) - 2 * floor((v(idx) - 128.5) / 16)) * {vdd}
B14 c4 0 V = (v(idx) > 128.5) * (v(idx) < 160.5) * (floor((v(idx) - 128.5) / 16) - 2 * floor((v(idx) - 128.5) / 32)) * {vdd}
BR5 r5 0 V = (v(idx) > 160.5) * {vdd}
.save v(idx) i(VS7) i(VS5)
.control
set num_threads=1
dc VIDX 0 161 1
let lsb = 31.25u / 16
* current each DAC draws from its S node, in LSB
let i7 = i(VS7) / lsb
let i5 = i(VS5) / lsb
* 7-bit: code c at index c; steps against the mean step
let c7 = i7[0,127]
let st7 = c7[1,127] - c7[0,126]
let m7 = (c7[127] - c7[0]) / 127
let d7 = st7 / m7 - 1
let car7 = (st7[63] - m7)
let rnd7 = i7[128] - i7[0]
* 5-bit: code c at index 129 + c
let c5 = i5[129,160]
let st5 = c5[1,31] - c5[0,30]
let m5 = (c5[31] - c5[0]) / 31
let d5 = st5 / m5 - 1
let car5 = (st5[15] - m5)
let rnd5 = i5[161] - i5[129]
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
