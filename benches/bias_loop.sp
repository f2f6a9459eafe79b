* ------------------------------------------------------------------------------
* bias_loop.sp: loop gain and phase margin of the VBN loop
* ------------------------------------------------------------------------------
* The bias drives the two source arrays (their gates are its load); every
* cell node S sits at VDD - 0.9 V, near the on switch's source, and the
* trims hold their mid code as in use. The loop is opened at FG (the
* follower's gate, tied to IREF at the top level) by a series source:
* IREF is a capacitive node (13 pF) and FG sees about 20 fF, so the
* injection reads the loop gain within 0.2 % up to 10 MHz.
.include $ROOT/cells/bcd_bias.spice
.include $ROOT/cells/bcd_msb_array.spice
.include $ROOT/cells/bcd_lsb_array.spice
VSUP VDDA 0 {vdd}
VSS VSS 0 0
IREF VDDA IREF 31.25u
VINJ FG IREF DC 0 AC 1
XB IREF FG VBN VBC VDDA VSS bcd_bias
VS S 0 {vdd - 0.9}
VHI HI 0 {vdd}
XMSB S S S S S S S S S S S S S S S S VBN VBC VDDA VSS
+ 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI
+ 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI
+ 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI
+ 0 0 0 0 0 0 HI
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bcd_msb_array
XLSB S S S S S S S VBN VBC VSS bcd_lsb_array
.control
set num_threads=1
op
let vbn0 = v(vbn)
let vbc0 = v(vbc)
let iref_v = v(iref)
echo "loop_vbn_v = $&vbn0"
echo "loop_vbc_v = $&vbc0"
let comp = v(vdda) - iref_v
echo "loop_iref_headroom_v = $&comp"
ac dec 40 1k 1g
let tl = -v(iref)/v(fg)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac loop_dc_gain_db find tdb at=1k
meas ac ugf_hz when tdb=0 cross=1
meas ac ph_ugf find tph at=ugf_hz
let loop_pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
echo "loop_ugf_mhz = $&ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
meas ac gm_margin_db find tdb when tph=-180 cross=1
let f_hi = 3*ugf_hz
meas ac loop_hf_peak_db max tdb from=f_hi to=1g
.endc
.end
