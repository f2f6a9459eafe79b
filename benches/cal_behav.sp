* ------------------------------------------------------------------------------
* cal_behav.sp: calibration logic against a behavioural DAC
* ------------------------------------------------------------------------------
* Hookup of benches/cal_logic.inc end to end without transistors, N = 1.
* Cells as datasheet section 4, each with a fixed error below; every enabled
* cell but the reference steers to OUTP while CAL = 1, the reference to OUTN;
* 200 ohm loads. CMP = 1 when V(OUTP) - V(OUTN) + vos > 0, transparent while
* CLKC is low. codes_wrong counts found codes that differ from the codes
* expected from the errors. Exit 1 when DONE never rises.
.include $ROOT/benches/cal_logic.inc

.param lsb=1.953125u rl=200 vos=1m
* cell errors in LSB (fixed; MSB spread about 2 sigma of the 0.83 LSB budget)
.param eref=1.37
.param em0=0.41 em1=-0.77 em2=1.23 em3=-1.6 em4=0.08 em5=2.1 em6=-2.4
.param em7=0.62 em8=-0.36 em9=1.71 em10=-1.12 em11=0.27 em12=-0.58
.param em13=3.05 em14=-3.3
.param eb0=0.02 eb1=-0.03 eb2=0.05 eb3=-0.04 eb4=0.08 eb5=-0.11 ed=0.01

* expected codes. Step 3 keeps a TRIM_R bit on CMP = 0: largest code with
* REF(c) <= BIN - x; step 4 keeps a TRIM_M bit on CMP = 1: largest code with
* MSB_k(c) < REF(c_r) + rounding unit + x; x = vos / (rl lsb), the offset
* as a current in LSB.
.param bin={64+eb0+eb1+eb2+eb3+eb4+eb5+ed} x={vos/(rl*lsb)}
.param xr={max(0,min(127,floor((bin-x-44-eref)/0.3125)))}
.param reff={44+eref+0.3125*xr+0.15625}
.func xm(e) {max(0,min(31,ceil((reff+x-59-e)/0.3125)-1))}

VVDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
* CLKC 10 MHz, rising at 50 ns + k 100 ns; RST_N released at 1 us, 50 ns
* before the rising edge E0 at 1.05 us
VCLKC CLKC 0 PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
VRST RST_N 0 PWL(0 0 1u 0 1.001u {vdd})
VNAVG NAVG 0 0

* codes as voltages (0..127, 0..31)
Bcr cr 0 V=(v(TR0)+2*v(TR1)+4*v(TR2)+8*v(TR3)+16*v(TR4)+32*v(TR5)+64*v(TR6))/{vdd}
Bc0 c0 0 V=(v(TM0)+2*v(TM1)+4*v(TM2)+8*v(TM3)+16*v(TM4))/{vdd}
Bc1 c1 0 V=(v(TM5)+2*v(TM6)+4*v(TM7)+8*v(TM8)+16*v(TM9))/{vdd}
Bc2 c2 0 V=(v(TM10)+2*v(TM11)+4*v(TM12)+8*v(TM13)+16*v(TM14))/{vdd}
Bc3 c3 0 V=(v(TM15)+2*v(TM16)+4*v(TM17)+8*v(TM18)+16*v(TM19))/{vdd}
Bc4 c4 0 V=(v(TM20)+2*v(TM21)+4*v(TM22)+8*v(TM23)+16*v(TM24))/{vdd}
Bc5 c5 0 V=(v(TM25)+2*v(TM26)+4*v(TM27)+8*v(TM28)+16*v(TM29))/{vdd}
Bc6 c6 0 V=(v(TM30)+2*v(TM31)+4*v(TM32)+8*v(TM33)+16*v(TM34))/{vdd}
Bc7 c7 0 V=(v(TM35)+2*v(TM36)+4*v(TM37)+8*v(TM38)+16*v(TM39))/{vdd}
Bc8 c8 0 V=(v(TM40)+2*v(TM41)+4*v(TM42)+8*v(TM43)+16*v(TM44))/{vdd}
Bc9 c9 0 V=(v(TM45)+2*v(TM46)+4*v(TM47)+8*v(TM48)+16*v(TM49))/{vdd}
Bc10 c10 0 V=(v(TM50)+2*v(TM51)+4*v(TM52)+8*v(TM53)+16*v(TM54))/{vdd}
Bc11 c11 0 V=(v(TM55)+2*v(TM56)+4*v(TM57)+8*v(TM58)+16*v(TM59))/{vdd}
Bc12 c12 0 V=(v(TM60)+2*v(TM61)+4*v(TM62)+8*v(TM63)+16*v(TM64))/{vdd}
Bc13 c13 0 V=(v(TM65)+2*v(TM66)+4*v(TM67)+8*v(TM68)+16*v(TM69))/{vdd}
Bc14 c14 0 V=(v(TM70)+2*v(TM71)+4*v(TM72)+8*v(TM73)+16*v(TM74))/{vdd}

* cell currents in LSB (as voltages), each gated by its enable
.func on(n) {n/vdd}
Bi0 i0 0 V=on(v(EN0))*(59+em0+0.3125*v(c0)+0.15625*on(v(RND0)))
Bi1 i1 0 V=on(v(EN1))*(59+em1+0.3125*v(c1)+0.15625*on(v(RND1)))
Bi2 i2 0 V=on(v(EN2))*(59+em2+0.3125*v(c2)+0.15625*on(v(RND2)))
Bi3 i3 0 V=on(v(EN3))*(59+em3+0.3125*v(c3)+0.15625*on(v(RND3)))
Bi4 i4 0 V=on(v(EN4))*(59+em4+0.3125*v(c4)+0.15625*on(v(RND4)))
Bi5 i5 0 V=on(v(EN5))*(59+em5+0.3125*v(c5)+0.15625*on(v(RND5)))
Bi6 i6 0 V=on(v(EN6))*(59+em6+0.3125*v(c6)+0.15625*on(v(RND6)))
Bi7 i7 0 V=on(v(EN7))*(59+em7+0.3125*v(c7)+0.15625*on(v(RND7)))
Bi8 i8 0 V=on(v(EN8))*(59+em8+0.3125*v(c8)+0.15625*on(v(RND8)))
Bi9 i9 0 V=on(v(EN9))*(59+em9+0.3125*v(c9)+0.15625*on(v(RND9)))
Bi10 i10 0 V=on(v(EN10))*(59+em10+0.3125*v(c10)+0.15625*on(v(RND10)))
Bi11 i11 0 V=on(v(EN11))*(59+em11+0.3125*v(c11)+0.15625*on(v(RND11)))
Bi12 i12 0 V=on(v(EN12))*(59+em12+0.3125*v(c12)+0.15625*on(v(RND12)))
Bi13 i13 0 V=on(v(EN13))*(59+em13+0.3125*v(c13)+0.15625*on(v(RND13)))
Bi14 i14 0 V=on(v(EN14))*(59+em14+0.3125*v(c14)+0.15625*on(v(RND14)))
Bib ib 0 V=on(v(EN16))*(1+eb0)+on(v(EN17))*(2+eb1)+on(v(EN18))*(4+eb2)
+ +on(v(EN19))*(8+eb3)+on(v(EN20))*(16+eb4)+on(v(EN21))*(32+eb5)+on(v(EN22))*(1+ed)
Bir ir 0 V=on(v(EN15))*(44+eref+0.3125*v(cr)+0.15625*on(v(RND15)))
Bis is 0 V=v(i0)+v(i1)+v(i2)+v(i3)+v(i4)+v(i5)+v(i6)+v(i7)+v(i8)+v(i9)
+ +v(i10)+v(i11)+v(i12)+v(i13)+v(i14)+v(ib)

* steering (driver truth table, D = 0): CAL = 1 to OUTP, else OUTN;
* reference always OUTN. Loads 200 ohm to VDD, 1 pF a side.
BOP OUTP 0 I={lsb}*v(is)*on(v(CAL))
BON OUTN 0 I={lsb}*(v(is)*(1-on(v(CAL)))+v(ir))
RLP VDD OUTP {rl}
RLN VDD OUTN {rl}
CLP OUTP 0 1p
CLN OUTN 0 1p

* comparator: decision V(OUTP) - V(OUTN) + vos > 0, latch transparent while
* CLKC is low and STB is high (enable = not CLKC and STB), holds otherwise;
* 2 ns to CMP plus a 1 ns ramp, inside the 5 ns of the logic's header
* (rtl/bcd_cal.sv)
Bcd cdec 0 V={vdd}*u(v(OUTP)-v(OUTN)+{vos})
acmp_in [cdec CLKC STB] [cmp_d clkc_d stb_d] cmp_adc
.model cmp_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acmp_inv clkc_d clkc_n cmp_inv
.model cmp_inv d_inverter (rise_delay=10p fall_delay=10p)
acmp_and [clkc_n stb_d] cmp_en cmp_and
.model cmp_and d_and (rise_delay=10p fall_delay=10p)
acmp_lat cmp_d cmp_en null null cmp_q cmp_qn cmp_lat
.model cmp_lat d_dlatch (data_delay=1n enable_delay=1n set_delay=1n reset_delay=1n
+ rise_delay=1n fall_delay=1n ic=0)
acmp_out [cmp_q] [CMP] cmp_dac
.model cmp_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1n t_fall=1n)

* expected codes as sources, read at the end
VXR xr 0 {xr}
VX0 x0 0 {xm(em0)}
VX1 x1 0 {xm(em1)}
VX2 x2 0 {xm(em2)}
VX3 x3 0 {xm(em3)}
VX4 x4 0 {xm(em4)}
VX5 x5 0 {xm(em5)}
VX6 x6 0 {xm(em6)}
VX7 x7 0 {xm(em7)}
VX8 x8 0 {xm(em8)}
VX9 x9 0 {xm(em9)}
VX10 x10 0 {xm(em10)}
VX11 x11 0 {xm(em11)}
VX12 x12 0 {xm(em12)}
VX13 x13 0 {xm(em13)}
VX14 x14 0 {xm(em14)}

.control
set num_threads=1
save v(CLKC) v(RST_N) v(CAL) v(DONE) v(ERR) v(CMP) v(OUTP) v(OUTN) v(vhalf)
+ v(cr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)
+ v(c11) v(c12) v(c13) v(c14) v(xr) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5)
+ v(x6) v(x7) v(x8) v(x9) v(x10) v(x11) v(x12) v(x13) v(x14)
tran 1n 16.5u 0 10n
* sentinels: a failed meas keeps the value it had (tool notes)
let t_rst = -1
let t_done = -1
meas tran t_rst when v(RST_N)=v(vhalf) rise=1
meas tran t_done when v(DONE)=v(vhalf) rise=1
if t_done < 0
  echo "cal_behav: DONE never rose (d_cosim library missing or logic dead)"
  quit 1
end
if t_rst < 0
  echo "cal_behav: RST_N never rose"
  quit 1
end
let cal_time_us = (t_done - t_rst) * 1e6
echo "cal_time_us = $&cal_time_us"
* reset state at 20 ns, before the first CLKC edge (d_cosim holds its
* outputs at 0 at the operating point): CAL = 1, codes 64 and 16
let cal_20n = -1
let cr_20n = -1
let c0_20n = -1
meas tran cal_20n find v(CAL) at=20n
meas tran cr_20n find v(cr) at=20n
meas tran c0_20n find v(c0) at=20n
let vh = v(vhalf)[0]
let reset_cal = cal_20n gt vh
let reset_tr_code = floor(cr_20n + 0.5)
let reset_tm_code0 = floor(c0_20n + 0.5)
echo "reset_cal = $&reset_cal"
echo "reset_tr_code = $&reset_tr_code"
echo "reset_tm_code0 = $&reset_tm_code0"
* values at the last point, rounded to the nearest code
let nl = length(time) - 1
let done = v(DONE)[nl] gt vh
let err = v(ERR)[nl] gt vh
let tr_code = floor(v(cr)[nl] + 0.5)
let exp_tr_code = v(xr)[nl]
let codes_wrong = abs(tr_code - exp_tr_code) gt 0.5
let exp_err = (exp_tr_code eq 0) or (exp_tr_code eq 127)
echo "tr_code = $&tr_code"
echo "exp_tr_code = $&exp_tr_code"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tm = floor(v(c$k)[nl] + 0.5)
  let xm = v(x$k)[nl]
  echo "tm_code$k = $&tm"
  echo "exp_tm_code$k = $&xm"
  let codes_wrong = codes_wrong + (abs(tm - xm) gt 0.5)
  let exp_err = exp_err or (xm eq 0) or (xm eq 31)
end
echo "err = $&err"
echo "exp_err = $&exp_err"
echo "done = $&done"
echo "codes_wrong = $&codes_wrong"
.endc
.end
