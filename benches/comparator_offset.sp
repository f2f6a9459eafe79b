* ------------------------------------------------------------------------------
* comparator_offset.sp: input offset by binary search
* ------------------------------------------------------------------------------
.include $ROOT/cells/bcd_comparator.spice
* One mismatch draw a run. Inputs as in calibration: 200 ohm and 1 pF per
* side from VDD - 25 mV; the difference vd sits on a 1 F integrator node.
* One decision a CLKC cycle: in 80..90 ns of cycle k vd moves by 8 mV / 2^k,
* down when Q = 1, up when Q = 0; 14 decisions end within 1 uV of the trip
* point. The search assumes a monotonic comparator (comparator_transfer
* bench).
VDD vdd 0 {vdd}
* CLKC as in calibration: deciding (falling) edge 1 ns, rising edge 0.5 ns
VCLKC clkc 0 PULSE({vdd} 0 50n 1n 0.5n 49n 100n)
VCAL cal 0 {vdd}
VSTB stb 0 {vdd}
VWIN win 0 PULSE(0 1 80n 0.5n 0.5n 9.5n 100n)
VSTP stp 0 PWL(0 0.008 1e-07 0.008 1e-07 0.004 2e-07 0.004 2e-07 0.002 3e-07 0.002 3e-07 0.001 4e-07 0.001 4e-07 0.0005 5e-07 0.0005 5e-07 0.00025 6e-07 0.00025 6e-07 0.000125 7e-07 0.000125 7e-07 6.25e-05 8e-07 6.25e-05 8e-07 3.125e-05 9e-07 3.125e-05 9e-07 1.5625e-05 1e-06 1.5625e-05 1e-06 7.8125e-06 1.1e-06 7.8125e-06 1.1e-06 3.90625e-06 1.2e-06 3.90625e-06 1.2e-06 1.95313e-06 1.3e-06 1.95313e-06 1.3e-06 9.76563e-07 1.4e-06 9.76563e-07)
BI 0 vd I = v(win)*v(stp)/10n*(v(q) > {vdd/2} ? -1 : 1)
CI vd 0 1
RI vd 0 1e12
BSP sp 0 V = {vdd - 0.025} + 0.5*v(vd)
BSN sn 0 V = {vdd - 0.025} - 0.5*v(vd)
RP sp inp 200
RN sn inn 200
CP inp 0 1p
CN inn 0 1p
X1 inp inn clkc cal stb q vdd 0 bcd_comparator
CQ q 0 5f
.ic v(vd)=0
.save v(vd) v(q)
.control
set num_threads=1
tran 0.1n 1.395e-06
let offset_mv = 1e3*v(vd)[length(v(vd)) - 1]
echo "offset_mv = $&offset_mv"
.endc
.end
